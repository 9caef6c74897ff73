Virbel design
=============

Core floorplan
--------------

The core, virbel_core, holds the transconductor (M1, M2), the steering pairs (MK1, MB1, MK2,
MB2) and the quad (MQ1 to MQ4), placed and routed as one layout. The inductors, the input and LO
networks, the load, the CMFB, the translator and the bias stay outside it. The core is drawn by
one Magic script from the kit's nfet_01v8 generator, with the straps between the devices painted
explicitly (``make layout``). ``make plot`` draws the top view below from the GDS.

.. image:: virbel_core.png
   :width: 50%

Placement
~~~~~~~~~

The core is stacked in three bands, from the RF side at the bottom to the IF side at the top.
Every unit has 5 um fingers of 0.15 um length.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Band
     - Devices and units
     - Arrangement
   * - gm
     - M1 and M2, each as four units of six fingers (W = 30 um per unit), and four dummies of
       one finger
     - Two rows, A B B A over B A A B (A is M1, B is M2), a dummy at each row end
   * - steering
     - MK1, MB1, MK2, MB2, each as six units of two fingers (W = 10 um per unit)
     - Side + on the left and side - on the right. In each side's row the keep and bleed units
       alternate (K B K B ...) and abut, so that neighbours share their outer contact and the
       row is one diffusion whose sources are all X of that side
   * - quad
     - MQ1 to MQ4, each as two units of four fingers (W = 20 um per unit)
     - Two rows, Q4 Q3 Q2 Q1 over Q1 Q2 Q3 Q4

The gm band is point-symmetric about its own centre. Its lower row is the upper row turned by 180
degrees, which maps M1 onto M2 and each strap of one side onto the same strap of the other. The
steering band, the quad and the runs between the bands are mirror images about the core's vertical
centre line instead, with side + on the left. A turn would not serve there because X enters both
steering rows from below and Y leaves them upwards, and only the mirror keeps both sides' routes
pointing the same way. The quad's mirror maps MQ1 onto MQ4 and MQ2 onto MQ3, which exchanges Y+
with Y- and qgp with qgn. The lower quad row starts with Q1 Q2, so that each quarter of the quad
holds one Y net (Q1 Q2 at the lower left are both on Y+), and Y can reach every quarter with a
single crossing.

The dummies are tied to the guard ring. The schematic has two dummies and the layout four. LVS drops dummies whose terminals are all on
one net, so the counts need not agree. A ptap guard ring on vss, with li and metal1 over it,
surrounds the core, and it is the only substrate tie.

Matching
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Devices
     - Arrangement
     - Why
   * - M1, M2
     - two-dimensional common centroid, dummies at the row ends, the two sides turned by 180
       degrees
     - input offset, even-order products, gain balance
   * - MK1, MB1 and MK2, MB2
     - each side's keep and bleed units interleaved on a shared X diffusion, the two sides
       mirrored
     - the kept share must track between the sides over the whole control range
   * - MQ1 to MQ4
     - two-dimensional common centroid, the two Y sides mirrored
     - LO feedthrough and IF offset

Routes
~~~~~~

Metal1 carries the gate rings, bars and stubs, metal2 the horizontal straps and metal3 the vertical
runs. Each gm row has four metal2 straps over its units (sp, xp, xn and sn from the top), and the
gate straps gp and gn run between the rows. Every gm unit has metal1 bars over its top and bottom
gate contacts, joined down one side of the unit, and that side drops to its gate strap. The gates and sources leave at the bottom edge on
metal3, towards Ls.

The xp straps reach past the left end of the gm rows and the xn straps past the right end, where
a metal3 run takes each X up to the X strap of its own steering row, so X+ and X- never cross.
Each steering row has three metal2 straps: X at the bottom, vdd in the middle and Y at the top. The
vdd strap runs across the band to the left edge. The steering gates vk and vb run as two straps
above the rows, fed by a metal1 stub from each unit's top gate contact, and they enter at the left
edge.

Y+ rises from the left steering row and feeds the lower left quarter of the quad through the gap
between its two units, and the upper right quarter through a metal3 run in the quad's centre.
Y- does the same in mirror. The two cross once, at the centre, where Y+ passes on metal3 over Y-
on metal2. The lower quad row is fed from below, so its units have metal1 gate rings that are open
towards the Y feed and drop to the LO straps between the rows. The upper row's gates go to LO
straps below and above it. qgp enters at the left edge and qgn at the right edge. Both LO nets run
up each side of the quad on metal3, and two links over the top of the quad, which cross each
other, join the sides. The LO routes stay at the sides and above the quad, so they
cross no X or Y strap. The IF straps run across each quad row, and ifp and ifn leave at the top
edge on metal3, away from the RF inputs. Every port is labelled on metal at the core's edge, in
the top cell.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Ports
     - Edge
     - Layer
   * - gp, gn, sp, sn
     - bottom
     - metal3
   * - vk, vb, vdd
     - left
     - metal2
   * - qgp, qgn
     - left, right
     - metal2
   * - ifp, ifn
     - top
     - metal3
   * - vss
     - left, on the guard ring
     - metal1

Gates of M1, M2 and the quad are fed at both ends of each finger, since a capacitance-only
extraction shows no gate resistance. The finger pitch is too small for a contact on every finger,
so the generator contacts every other finger at each end. A poly bar along each end of the unit
joins the finger ends, and every finger then has a contact at one end and a short piece of bar to
the next contacts at the other. The poly of a 5 um by 0.15 um finger is about 33 squares, about
1.6 kOhm at 48 Ohm per square. Fed at both ends it adds R/12, about 134 Ohm a finger, so each side
of the gm pair (24 fingers in parallel) has about 5.6 Ohm of gate resistance against 22 Ohm with
one end fed. Each quad device (8 fingers) has about 17 Ohm.

The coupling from X to Y of each side is budgeted at 5 fF. At maximum control it only adds to the
kept current. At minimum control it sets the floor of the gain range with the off keep device's
own overlap capacitance, but the quad then carries almost no current, so Y is a high impedance
and passes little of the coupled current. Most of the coupling sits in the steering rows, where
X and Y contacts alternate at 0.48 um. With metal1 over the whole contacts it extracts at
10.4 fF, so the steering units keep their X metal1 to the lower quarter of the finger and their
Y metal1 to the upper quarter, each under its own strap.

Extracted figures
~~~~~~~~~~~~~~~~~

From the capacitance-only extraction of the signoff flow. Totals are the wiring capacitance on
the net, to every other net and to the substrate, without the devices' own capacitance.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - X+ to Y+, X- to Y-
     - 4.52 fF, 4.52 fF
   * - X+ to X-
     - 3.24 fF
   * - Y+ to Y-
     - 1.84 fF
   * - X+ total, X- total
     - 45.9 fF, 45.8 fF
   * - Y+ total, Y- total
     - 31.5 fF, 31.3 fF
   * - Core, width x height
     - 29.25 um x 44.35 um (1297 um2)
