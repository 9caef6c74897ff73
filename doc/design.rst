Virbel design
=============

Virbel is a double-balanced active down-conversion mixer for the 2.4 GHz ISM band. A
pseudo-differential common-source transconductor with inductive source degeneration turns the RF
voltage into current. At each transconductor drain (X) a steering pair splits that current
between the LO quad and the supply. The control translator moves the keep and bleed gates in
opposite directions, so the kept share, and with it the conversion gain, follows vctrl while the
supply current stays the same. The quad commutates the kept current into a resistive IF load with
PMOS sources in parallel. The PMOS gates come from a master diode fed by a replica of the kept
current, and an integrating CMFB trim adds the keep-alive share and the rest. A constant-gm bias
feeds every block and is switched off by pd.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - Cell
     - Contents
     - Drawn
   * - virbel_gm
     - M1, M2 (nfet_01v8, 120 um, 24 fingers), sources to Ls, dummies
     - in virbel_core
   * - virbel_bleed
     - keep pair MK1, MK2 (drains to the quad) and bleed pair MB1, MB2 (drains to vdd), 60 um each
     - in virbel_core
   * - virbel_quad
     - MQ1 to MQ4 (40 um each), cross-coupled drains
     - in virbel_core
   * - virbel_rf_in
     - MIM coupling caps, gate bias resistors from vb_gm
     - no
   * - virbel_lo_in
     - MIM coupling caps and res_high_po bias resistors from vb_lo
     - no
   * - virbel_ctrl
     - differential pair with res_high_po loads against a replica of the steering pair, maps vctrl
       onto the keep-minus-bleed gate drive
     - no
   * - virbel_load
     - 330 Ohm res_high_po R_L per side with a centre tap, 400 um PMOS sources, 0.34 mA keep-alive
       sinks, power-down clamps
     - own layout
   * - virbel_cmfb
     - master PMOS diode (a load side / 20) fed by a replica of the kept current, folded through
       a PMOS and an NMOS mirror, integrating trim with its amplifier against vb_cm
     - own layout
   * - virbel_bias
     - constant-gm core with res_high_po, start-up, replicas for vb_gm, vb_lo, the translator
       reference and the sinks, a switched divider for vb_cm, pd buffer
     - no
   * - virbel_ifbw
     - IF bandwidth bank: three switched units of MOS capacitors in isolated p-wells between
       ifp and ifn, and the thermometer decoder that drives their switches from bw1 and bw0
     - no

The inductors Lg (6.5 nH) and Ls (1.2 nH) are lumped models with Q = 10 at 2.44 GHz and a
self-resonance of 12 GHz, placed at the top level outside the core. Every bias voltage under a
transistor stack comes from a replica of that transistor at a scaled current, so the stack tracks
the threshold over process and temperature. The constant-gm core sets gm = 1/R with the same
resistor type as R_L, so gm times R_L, and the gain, stay nearly constant across corners.

Operating point
---------------

Targets are at tt, 1.8 V and maximum control. The last column must still hold at ss_cold (1.7 V,
-40 C). The kit's thresholds (about 0.7 V for nfet_01v8 and 1.0 V for pfet_01v8 at tt) put the
bias points somewhat above a first hand estimate.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Node
     - Target
     - Rule at every corner
   * - M1 source
     - 0 V
     - Ls carries the DC current
   * - vb_gm
     - about 0.8 V
     - 1.5 mA per side, mirrored from the bias through a one-finger replica
   * - X (M1 drain)
     - 0.4 V
     - Vds - Vdsat of M1 at least 0.1 V at every control setting
   * - steering gates
     - about 1.0 V common, up to 0.38 V apart either way
     - at maximum control the bleed pair costs at most 0.6 dB of gain (about 0.25 dB at tt, 0.6 dB at ff_hot)
   * - Y (quad sources)
     - 0.6 V mean
     - keep pair saturated at the middle of the control range
   * - vb_lo, LO DC
     - from a quad replica
     - quad devices on at balance with 0.1 V of margin
   * - ifp, ifn common mode
     - 0.69 vdd (1.24 V at 1.8 V)
     - PMOS Vsd at least 0.3 V with 0.15 V of swing per side at 1.7 V, PMOS gate down to about
       0.4 V at ss_cold

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Item
     - Target at tt
     - Specification limit
   * - current
     - 3.0 mA transconductor, 0.7 mA keep-alive, CMFB, bias and translator, the same at every
       control setting
     - 12 mW at tt
   * - gain at maximum control
     - +6 dB port to gate, gm 20 mS per side, 1.5 dB lost to parasitics at X and Y, 2/pi times
       0.85 for commutation, 330 Ohm per side: about 15 dB
     - 8 dB at every corner, extracted core
   * - gain range
     - at least 40 dB, the floor set by the control law well above the RF leaking past the
       off keep devices
     - 30 dB and monotonic
   * - IIP3
     - about -10 dBm, set by 0.15 V of swing per side at 1.7 V (the model and the two-tone
       record both put it between -6 and -2 dBm, see Model)
     - -18 dBm, model
   * - DSB noise figure
     - 10 dB, estimate
     - 12 dB, stretch
   * - supply rejection
     - at least 45 dB, worst seed
     - 35 dB
   * - wake-up
     - bias up in 100 ns, bias RCs of at most 10 ns, common mode settled in 150 ns: 350 ns at
       ss_cold
     - 500 ns
   * - power-down current
     - 0.5 uA at ff_hot
     - 2 uA
   * - CMFB loop
     - crossover at least 3 MHz, 60 degrees of phase margin at both ends of the control range.
       With every cell drawn the margin is 54 to 56 degrees, under its target (design review
       DM5), and the crossover 5 to 11.5 MHz (doc/notes/cmfb-keep-replica-headroom.md)
     - 45 degrees
   * - bandwidth bank
     - MOS capacitors in isolated p-wells, off units counted in each code, each code centred on
       its window's geometric mean with about 5 % of room (5.9 to 7.6 % measured), imbalance
       under 20 fF, each unit's zero above 1 GHz, each code's share of code 11 within 3 %
     - project rows: -3 dB bandwidth within 25 % of nominal at each code
   * - sign-off time
     - the signoff runs within 28 minutes on 8 cores; measured 37 minutes (2249 s) on commit
       0195521, unmet (doc/notes/signoff-time.md)
     - CI aims at 30 minutes

Macro floorplan and wire loads
------------------------------

The core sits in the middle of the macro. The input network and the four spirals are placed
below it, on the RF side, and the LO network, the load and the bank above it, on the IF side. The
spirals are a few hundred um across, so the RF wires are taken at 150 um. The LO pins are on the
IF side, and each phase runs down its own edge to its half of the LO network, so the LO feed
never passes the RF inputs. The bias, the translator and the CMFB sit at the left edge.

The main configuration simulates each leaf from its own extraction, so each net between the
leaves carries a load at the top level (spice/wire_loads.spice). Those loads are taken from the
drawn macro: each is what the macro's extraction adds to the net beyond the leaves' own
extractions, to ground and to every other net, lumped to vss. They stay estimates there, because
a listed parent would hide its children's layouts. The RF source wires and the IF run to the bank
also get their series resistance, as a pi, at 47 mOhm per square of metal 3.

.. list-table::
   :header-rows: 1
   :widths: 40 20 22 18

   * - Nets
     - Strap length
     - Load, p and n
     - Series
   * - gp, gn (input network to core)
     - 14 um
     - 1.9 fF, 1.8 fF
     - 0.3 Ohm
   * - sp, sn (core to Ls and the ls pins)
     - 23 um
     - 3.7 fF, 3.4 fF
     - 0.4 Ohm
   * - lop, lon (pins down each outer edge)
     - 180 um
     - 17.8 fF, 16.2 fF
     -
   * - qgp, qgn (LO network to core)
     - 31 um
     - 3.3 fF, 2.9 fF
     -
   * - ifp, ifn (core to load, bank and pins)
     - 223 um
     - 29.8 fF, 26.1 fF
     - 3.4 Ohm to the bank
   * - ct, vcmfb (load to CMFB)
     - 252 um, 227 um
     - 30.4 fF, 26.2 fF
     -
   * - vk, vb (translator to core)
     - 161 um, 164 um
     - 25.2 fF, 24.3 fF
     -
   * - vb_gm, vb_lo, vr, vbn, vbp, vb_cm (bias lines)
     - 50 to 288 um
     - 7.4 to 40.8 fF
     -
   * - bw1, bw0 (pins to the bank)
     - 158 um
     - 14.7 fF, 14.1 fF
     -
   * - w1p to w3n (the bank's wells to the deep n-well)
     - each drawn well's area and edge
     - the kit's junction
     -

pd, pdb and vctrl carry no load in the file: every bench drives pd and vctrl from ideal sources,
and pdb's 17 fF is a few picoseconds on the bias cell's inverter.

The gate resistance of M1, M2 and the quad is put in the same file as an estimate, since the
core's extraction is capacitance only (see Routes): 5.6 Ohm in series with each side's gate at
the core's edge and 8.5 Ohm with each LO side, which drives two quad devices of about 17 Ohm each.

The nets inside the core (X, Y and the core's share of the others) come from its extraction. The
input match is set by Lg, Ls, the gate capacitance of M1 and a 15 um by 15 um MIM capacitor from
each gate to its source (about 0.45 pF) in virbel_rf_in, next to the input coupling capacitors.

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
     - MK1, MB1, MK2, MB2, each as six units of two fingers (W = 10 um per unit), and four
       dummies of one finger
     - Side + on the left and side - on the right. Each side's row runs K B B K K B B K K B B K
       on one diffusion whose shared contacts are all X of that side, with a dummy at each end
   * - quad
     - MQ1 to MQ4, each as two units of four fingers (W = 20 um per unit), and four dummies of
       one finger
     - Two rows, Q4 Q3 Q2 Q1 over Q1 Q2 Q3 Q4, a dummy at each row end

The gm band is point-symmetric about its own centre. Its lower row is the upper row turned by 180
degrees, which maps M1 onto M2 and each strap of one side onto the same strap of the other. The
steering band, the quad and the runs between the bands are mirror images about the core's vertical
centre line instead, with side + on the left. A turn would not serve there because X enters both
steering rows from below and Y leaves them upwards, and only the mirror keeps both sides' routes
pointing the same way. The quad's mirror maps MQ1 onto MQ4 and MQ2 onto MQ3, which exchanges Y+
with Y- and qgp with qgn. The lower quad row starts with Q1 Q2, so that each quarter of the quad
holds one Y net (Q1 Q2 at the lower left are both on Y+), and Y can reach every quarter with a
single crossing.

In the steering rows the units abut and neighbours share their outer contact. Every unit is drawn
as source, drain, source with X on both sources, which makes every shared contact X whatever the
order of the units. The order is chosen for matching. With K B K B the keep units of a twelve-unit
row would sit at positions 0, 2, ..., 10 and the bleed units at 1, 3, ..., 11, one unit apart, and
because the two rows are mirrored a gradient along the band would move the kept share up on one
side and down on the other. With K B B K both centroids sit at 5.5, the middle of the row.

Every row of the core ends in a one-finger dummy with all its terminals on vss. The gm and quad
dummies sit about as far from the row as the units sit from each other, which gives the end units
the same neighbours as the inner ones. The steering dummies sit just beyond the diffusion spacing
from the row's end. The layout has twelve dummies and the schematic two. LVS drops dummies whose
terminals are all on one net, so the counts need not agree.

A ptap guard ring on vss, with li and metal1 over it, surrounds the core. Two ptap rows of the
same build cross the core from ring to ring, one between the gm and steering bands and one
between the steering band and the quad, and a ptap column joins them in the gap between the two
steering rows. Every point of the steering diffusion is then within 4.3 um of a substrate tie,
where the ring alone left the inner units about 13 um away. This matters because substrate
resistance couples the X diffusion to the Y diffusion, and a capacitance-only extraction cannot
show it. The rows and the column join the ring, and the core keeps a single vss net. The gm
dummies are tied to the ring, and the steering and quad dummies drop on metal1 to the tap row
below their band.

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
     - each side's keep and bleed units as K B B K on a shared X diffusion, common centroid
       along the row, dummies at the row ends, the two sides mirrored
     - the kept share must track between the sides over the whole control range
   * - MQ1 to MQ4
     - two-dimensional common centroid, dummies at the row ends, the two Y sides mirrored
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
between its two units, and the upper right quarter through a metal3 run in the quad's centre. Y-
does the same in mirror. The two cross once, at the centre, where Y+ passes on metal3 over Y- on
metal2. The upper tap row is centred between the two Y straps of the crossing, so that Y+ and Y-
couple to it alike. The tap rows carry only li and metal1, and every route crosses them on metal2
or metal3. The lower quad row is fed from below, so its units have metal1 gate rings that are open
towards the Y feed and drop to the LO straps between the rows. The upper row's gates go to LO
straps below and above it. qgp enters at the left edge and qgn at the right edge. Both LO nets run
up each side of the quad on metal3, and two links over the top of the quad, which cross each other,
join the sides. The LO routes stay at the sides and above the quad, so they cross no X or Y strap.
The IF straps run across each quad row, and ifp and ifn leave at the top edge on metal3, away from
the RF inputs. Every port is labelled on metal at the core's edge, in the top cell.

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
kept current. At minimum control it leaks RF past the keep devices together with their own
overlap capacitance, which on the extracted core puts a leakage floor near -93 dB at tt. The
control law must keep the kept share well above that floor, or the rising kept current cancels
the leakage on its way up and the law dips (see the note on the gain law's floor). The
translator therefore stops at a floor of about -57 dB at tt. Most of the coupling sits in the steering rows, where
X and Y contacts alternate at 0.48 um. With metal1 over the whole contacts it extracts at
10.4 fF, so the steering units keep their X metal1 to the lower quarter of the finger and their
Y metal1 to the upper quarter, each under its own strap.

Extracted figures
~~~~~~~~~~~~~~~~~

From the capacitance-only extraction (``signoff extract signoff/virbel_core.toml virbel_core`` on
the layout of commit 61b3d78). Totals are the wiring capacitance on the net, to every other net
and to the substrate, without the devices' own capacitance.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - X+ to Y+, X- to Y-
     - 4.52 fF, 4.52 fF
   * - X+ to X-
     - 3.15 fF
   * - Y+ to Y-
     - 1.82 fF
   * - Y+ to qgp, Y- to qgn
     - 1.79 fF, 1.82 fF
   * - Y+ to qgn, Y- to qgp
     - 1.53 fF, 1.55 fF
   * - ifp to Y+, ifp to Y-
     - 7.99 fF, 8.54 fF
   * - ifn to Y+, ifn to Y-
     - 8.00 fF, 7.50 fF
   * - X+ total, X- total
     - 46.4 fF, 46.3 fF
   * - Y+ total, Y- total
     - 32.1 fF, 31.8 fF
   * - Core, width x height
     - 31.05 um x 44.55 um (1383 um2)

The pairs are listed so that each side's figure stands next to its mirror image. X to Y agrees
between the sides to within 0.01 fF and Y to LO to within 0.03 fF. The Y totals differ by
0.3 fF, mostly because the Y+ strap of the crossing runs 0.8 um nearer the vb strap than the Y-
strap does. The IF exits are the one part that the mirror does not map onto itself, since both
leave at the top and the mirror keeps ifp as ifp. The IF-to-Y couplings therefore differ by up
to 0.55 fF. That imbalance can let a little of the ripple at twice the LO frequency on Y reach
the IF as a differential signal. It has not been measured on its own.

Extraction for simulation
~~~~~~~~~~~~~~~~~~~~~~~~~

Magic writes every finger of the core as its own device, 140 lines where the schematic has 12
devices, and the simulator pays for each one. One conversion point at tt with that netlist took
18.3 CPU-s against 7.2 CPU-s with the core's schematic (each run alone, commit 6fb7a37). So we
simulate our own extraction instead, which the configurations name with the core's ``extracted``
key. ``make pex`` runs layout/extract.tcl, which flattens the GDS and writes Magic's netlist
finger by finger with every coupling capacitance, and ``python3 -m virbel.extraction`` then
merges the fingers that sit in parallel. signoff matches the result against the schematic and
compares its capacitance with Magic's own extraction.

Fingers merge when they share the model, gate, bulk, the pair of drain and source nets, the
length and the finger width. Each merged device is written the way the schematic writes it: w is
the sum over the fingers, nf counts them, and ad, as, pd and ps are summed, with a finger that
was drawn the other way round giving its areas crosswise. There is no m and no mult. Magic's own
merge writes one finger's w with M=N, and we must not simulate that form, because the kit draws
mismatch per device from 1/sqrt(l w mult): all the fingers would share one draw of a single
finger's size (the quad's threshold sigma 2.8 times too large, M1's 4.9 times). Sixteen seeds
cannot show that, since they resolve a ratio of sigmas only above about 1.5, so the merge is
guarded by its tests on the netlist's text (tests/test_extraction.py). The twelve one-finger
dummies merge into one device with every terminal on vss.

The merged core has 11 MOS devices and the same 239.3 fF of wiring as Magic's, and the whole
circuit 88 MOS devices where it had 217. The layout labels X and Y on their straps, so the inner
nets keep the schematic's names, which the noise bench probes. One conversion point at tt takes
7.3 CPU-s, and its gain moved from 14.856 dB to 14.839 dB (``signoff sim
signoff/virbel_core.toml gain --corner tt``, each run alone on commit 291b7ab against 6fb7a37).

A merged device carries the current of its fingers: signoff runs ngspice with ngbehavior=hsa,
which picks a many-finger device's model bin by its finger width. Two things do change. The kit
scales its corner threshold shift by the instance's w, so at ss and ff the merged device moves a
little less than its fingers (about 2.5 mV less for M1 at ss), as the schematic does too. That
was enough to take the CMFB trim past its range at ss with low passives, and the trim was
strengthened (doc/notes/cmfb-trim-floor-merged-core.md). And every device draws its mismatch
once, so the core now makes 11 draws where it made 140, and every device after it in the netlist
draws another number at the same seed. The 16-seed figures therefore moved, although over 48
seeds the bias nodes spread alike on both netlists.

Load and CMFB layouts
---------------------

The load and the CMFB amplifier are drawn by their own Magic scripts (layout/virbel_load.tcl and
layout/virbel_cmfb.tcl) in the same way as the core, from the kit's generators with painted straps,
and each is checked alone by its own configuration. Both are ringed by a ptap guard ring on vss.

virbel_load is 39.2 um by 48.8 um. The keep-alive sinks and the power-down clamps sit in the
bottom row, R_L in the middle and the PMOS sources at the top in an n-well with an ntap row above
and below them. In each PMOS row the vdd strap runs along the middle with ifp and ifn at equal
distances either side, and in the sink row ifp and ifn lie between vss and pd at equal distances,
so that both outputs couple alike to the supply and to ground. The first cut had vdd, ifp and ifn
in that order, and the extracted load gave 79 dB of supply rejection at 10 MHz against 87 dB on
the schematic. Balanced, it gives 85 dB with the CMFB drawn as well. R_L is drawn as four segments of 2.85 um by 4.7 um, two in parallel per side, so a
segment is 2.85 um wide where the schematic has one 5.73 um resistor per side. ifp and ifn rise on
metal3 to the top edge on either side of the axis, with ct between them.

virbel_cmfb is 61.0 um by 68.0 um, most of it the two 27 um units of CI. Below CI, one NMOS row
holds the clamps, the output stage, the tail, the input pair and the fold's NMOS mirror, and a
second row holds the PMOS loads, MPT, MPU and the master diode in an n-well, the NMOS replicas,
and the fold's PMOS diode and mirror in a well of their own. The resistors stand in a column on
the left. Every gate is contacted at the top only, so source and drain straps
leave downwards on metal1 to horizontal metal2 tracks in the channel under their row, and gates go
up to the channel above. Nets that span channels run on metal3 spines at the right.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Devices
     - Arrangement
     - Why
   * - RLP, RLN
     - segments D P N N P D, dummies tied to vss, centre tap on the axis
     - IF offset
   * - MPP, MPN
     - units of ten fingers, A B B A over B A A B
     - IF offset, and the conversion of supply ripple on the common mode into a differential
       signal
   * - MKP1, MKP2 and MKN1, MKN2
     - P N N P in one row, four fingers per unit with sources at both ends
     - IF offset, and equal wiring on ifp and ifn
   * - MA, MB and MLA, MLB
     - single-finger units A B B A, the loads over the pair at the same centres
     - trim range under mismatch (design review B7)
   * - MPM and MRK, MRG, MRB
     - side by side in one row
     - trim range under mismatch (design review B7)
   * - MPK, MPK2 and MNK, MNK2
     - each pair side by side, four and two fingers
     - the fold's 1:1 ratio

Each configuration holds one row on its block alone. The load's differential resistance at 50 MHz
(benches/load.sp) is taken with ideal sinks for the quad's current and an ideal common-mode loop
on the centre tap. It must lie within R_L's corner spread, 2 x 299 to 2 x 395 ohm, less at most
10 % from the transistors' output resistance. The CMFB's row is the trim's range with the PMOS
gate line held at 0.35 V, the lowest level the output stage must reach (benches/trim.sp), which
is about 0.33 V over RT.

In the whole circuit at tt, with every cell simulated from its extraction, the CMFB loop keeps
53.9 degrees at 11.5 MHz, and the margin stays between 53.9 and 55.5 degrees at the four corners
(signoff run in .ci/run on commit 0195521). This is above the 45 degree limit but under the 60
degree target. The drawn CMFB crosses over higher than its first sizing because RT was halved for
the trim's range, and RTR, which with CI sets the integrator's zero, was kept
(doc/notes/cmfb-keep-replica-headroom.md).

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18 16

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Limits
   * - load_resistance (ohm)
     - 628.8
     - 687.7
     - 560.7
     - 538 to 790
   * - cmfb_trim_top (uA)
     - 72.4
     - 69.0
     - 70.7
     - 57.6 to 86.4

Macro layout
------------

virbel_macro is assembled by layout/virbel_macro.tcl. The script reads the eight leaf GDS files
read-only, so every leaf goes into the macro exactly as its own sign-off saw it, places them with
``getcell`` and paints the straps, a ptap ring round the core and the pins. It writes
build/layout/virbel_macro.gds and, with Magic's ``lef write -hide``, the abstract
build/layout/virbel_macro.lef, where vdd and vss are the power and ground pins. The macro is
254.0 um by 316.4 um (0.080 mm2). Coordinates here put the macro's axis at x = 0 and the input
network's lower edge at y = 0, so the outline runs from (-174.0, -4.0) to (80.0, 312.4). The
4 um under the input network carry its vss strap along the spiral edge.

.. image:: virbel_macro.png
   :width: 60%

Floorplan
~~~~~~~~~

The centre column follows the signal up from the spiral edge: virbel_rf_in (0 to 112 um),
virbel_core at 121 um inside its ring, virbel_lo_in at 170 um, virbel_load turned upside down
(206 to 255 um) so that its ifp, ct and ifn face the core, and the bank, virbel_ifbw, centred on
the axis at 263 um with nothing drawn over it. The bias generator and the translator are mirrored
left to right so that their pins face the centre, and stand with the CMFB in a column whose pin
edge is at x = -100 um. Beside them runs a channel of fifteen metal3 risers, one per net, with
vdd and vss 2 um wide. Every strap between a riser and a leaf is a metal2 horizontal (metal1 for
vss and vdd where they land on metal1), so it crosses the other risers freely.

Two things differ from the first floorplan. The left column is 212 um tall, more than the centre
column up to the LO turn (197 um), so it stands wholly left of the LO and IF runs rather than
beside the input network and the core. That leaves an empty strip about 45 um wide between the
channel and the centre column, and the macro still stays at 0.080 mm2. The CMFB is not
mirrored, because seven of its twelve pins are already on the side facing the channel. The other
five (pd, vb_cm, ct, vdd, vss) go out to short risers at its left and under it to the channel.

Routes
~~~~~~

The RF gates rise from the input network on metal1, step in on metal2 and enter the core on
metal3, and the sources stay on metal3 above them. vb_gm leaves the input network between the
gates and runs left on metal2 under the p side's gate and source straps, and a stub of the same
length runs under the n side, so both gates cross it alike. The quad gates drop on metal3 from
lo_in's lower corners and enter the core's sides on metal2 across the ring. The ring has its own
vss strap to the channel, and the core's vss joins the ring on metal1.

The IF lines rise on metal3 from the core's top edge through the empty middle of lo_in. At
201 um each turns out to x = +-68.25 um on a 2.5 um strap and rises on a 3 um strap beside the
load and the bank to the top edge, so that the bank sits 3.4 Ohm from the load
(doc/notes/if-strap-to-bank.md),
where a short jog takes it onto the bank's corner pin and the IF pin above it. A stub from the
same turn rises to the load's pin. The LO feed comes down each outer side on 2 um metal4 at
x = +-79 um, turns in at 198 um, below the IF turn, and drops onto lo_in's metal4 pins. Every
route of a differential pair is drawn once and mirrored, the IF exits included.

The LO and IF runs enclose the load and the bank, so every line that reaches them from the
channel (ct, vcmfb, vbn, pd, vdd, vss, bw1 and bw0) crosses lop and ifp once on the left. These
crossings are at right angles on metal1 or metal2. They give ifp about 1.4 fF more than ifn to
static and supply nets (ct 0.88 against 0.27 fF, vdd 0.50 against 0.12 fF, pd 0.31 fF,
vcmfb 0.18 against 0.05 fF), against about 1 pF on each IF node. ct also passes under a mirrored
stub on the ifn side where it crosses ifp's stub to the load.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 56

   * - Pins
     - Edge
     - Layer
     - Position (um)
   * - ginp, ginn
     - bottom
     - metal4
     - x = -20.0 to -14.0 and 14.0 to 20.0
   * - ls_p, ls_n
     - bottom
     - metal2
     - x = -30.5 to -29.7 and 29.7 to 30.5
   * - ifp, ifn
     - top
     - metal3
     - x = -60.3 to -59.7 and 59.7 to 60.3
   * - lop, lon
     - top
     - metal4
     - x = -80.0 to -78.0 and 78.0 to 80.0
   * - vss, vdd
     - left
     - metal2
     - y = 87.4 to 88.4 and 88.9 to 89.9
   * - pd, vctrl
     - left
     - metal2
     - y = 90.5 to 90.8 and 91.4 to 91.7
   * - bw1, bw0
     - left
     - metal2
     - y = 258.85 to 259.15 and 260.35 to 260.65

Extracted figures
~~~~~~~~~~~~~~~~~

From the macro's merged extraction (``make pex``, build/pex/virbel_macro.spice), which carries
Magic's capacitance unchanged, with the first drawn bank (43, 34 and 37 fingers, commit 00a302e).
With the re-centred bank, ifp to ifn reads 28.54 fF in all and ifp to lop 0.78 fF (commit
6006015). The macro's own configuration keeps the bank's wells as Magic extracts them, plain
capacitors with no leakage, since its one row is the gain at code 00. Each side's figure stands beside its mirror. No coupling was
extracted between the IF and the RF gates, between ifp and lon or ifn and lop, or between X or Y
and vb_gm, vbn, vbp or vb_lo.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Coupling (fF)
     - p side
     - n side
   * - ifp to lop, ifn to lon
     - 0.78
     - 0.78
   * - ifp to qgp, ifn to qgn (the core's own share)
     - 2.17 (1.47)
     - 2.51 (1.82)
   * - ifp to qgn, ifn to qgp (all in the core)
     - 1.59
     - 1.95
   * - ifp to ifn (the macro's straps add 0.63)
     - 28.74
     -
   * - X to vk, X to vb (all in the core)
     - 0.90, 0.88
     - 0.90, 0.88
   * - Y to vk, Y to vb (all in the core)
     - 1.40, 0.71
     - 1.40, 0.45

The IF-to-LO coupling comes from the IF turn running 1.5 um above the LO turn for 65 um, and
ifp to qgp gains 0.70 fF where the IF passes lo_in's coupling capacitor. Both are the same on
the two sides. The differences between the sides come from inside the core (see its own
figures).

Each strap between cells, from the drawn macro: its length from the top cell's own metal, and
the capacitance that the macro adds to the net, that is the macro's figure less the sum of the
leaves' own extractions of the same net.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 18 20

   * - Net
     - Length (um)
     - To ground (fF)
     - In all (fF)
     - Estimate in the wire file (fF)
   * - gp, gn
     - 14, 14
     - 0.6, 0.5
     - 1.9, 1.8
     - 15
   * - sp, sn (and ls_p, ls_n to the pins)
     - 23, 23 (5, 5)
     - 2.5, 2.2
     - 3.7, 3.4
     - 20
   * - lop, lon
     - 180, 180
     - 15.8, 15.3
     - 17.8, 16.2
     - 20
   * - qgp, qgn
     - 31, 31
     - 2.0, 2.1
     - 3.3, 2.9
     - 10
   * - ifp, ifn, core to load, bank and pins
     - 223, 223
     - 17.9, 18.2
     - 22.5, 20.9
     - 15 and 5
   * - ct, vcmfb
     - 252, 227
     - 10.3, 11.7
     - 30.4, 26.2
     - 10, 10
   * - vk, vb
     - 161, 164
     - 4.2, 6.6
     - 25.2, 24.3
     - 15, 15
   * - vb_gm, vb_lo
     - 265, 209
     - 11.9, 10.8
     - 36.6, 26.8
     - 20, 20
   * - vr, vbn, vbp, vb_cm
     - 50, 288, 123, 242
     - 1.6, 9.0, 3.3, 7.9
     - 7.4, 40.8, 18.1, 32.8
     - 20 each
   * - pdb, pd, vctrl
     - 117, 547, 135
     - 6.0, 19.1, 5.3
     - 16.9, 67.2, 15.0
     -
   * - bw1, bw0
     - 158, 156
     - 6.5, 8.4
     - 14.7, 14.1
     - 20, 20

The RF straps are far shorter than the 150 um of the estimates, because the input network abuts
the core and the spirals are outside the macro. The bias lines carry more coupling than ground,
mostly to their neighbours in the channel and to the supplies.

Sign-off
~~~~~~~~

signoff/virbel_macro.toml lists virbel_macro alone with its layout, its schematic
(build/macro/virbel_macro.spice, which make builds from the SPICE level and every leaf netlist)
and its abstract. It runs DRC, LVS, the extraction and the LEF check, and holds one row, the
conversion gain at maximum control of the extracted macro with the inductor models in the deck
(benches/macro_gain.sp). The simulated netlist is the merged extraction. A conversion point takes
21 s with it against 108 s with Magic's finger-by-finger netlist, and the gain differs by
0.02 dB at tt. A planted fault (tests/faults/macro_strap_on_neighbour.patch) lands the vk strap
on the core's vb pin, and LVS must refuse it.

The main configuration cannot simulate the flat macro, because a listed parent hides its
children's layouts, and every row there must be judged on each leaf's own extraction. So its
top level, ``virbel`` in spice/virbel.spice, joins the same eight cells as
spice/virbel_macro.spice, with the wire file between them and the four inductor models outside,
and keeps the CMFB apart (virbel_mixer) so that the cmfb bench can open the loop at vcmfb. The two
netlists must join the cells alike; the macro's LVS checks spice/virbel_macro.spice against the
drawing, and spice/virbel.spice is checked only by reading it against the former.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18 16

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - macro_gain_max (dB)
     - 15.30
     - 15.57
     - 12.34
     - at least 8

The figures are from ``.ci/run`` on a clean clone of commit 0195521, where the macro's run took
60 s.

Model
-----

The model (virbel/model.py) predicts the conversion gain against control, the compression and
third-order terms, the noise figure and the supply coupling from block figures that the model
bench (``python3 -m virbel.blocks``) simulates at the same corner. The drawn core's extraction is
flat, so the front end is characterised on the extracted core itself with its other inputs held:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Deck (benches/model/)
     - What it holds
     - Figures
   * - operating.sp
     - whole circuit, RF idle, LO sources at 0 V so the quad is balanced
     - IF common mode, vb_gm and vb_lo, LO amplitude at the quad gates, IF impedance with the
       quad balanced
   * - frontend_dc.sp
     - extracted core with the RF gates, the LO gates and the IF pins held, maximum control
     - M1 transconductance from a differential fit to seventh order, one side alone for the
       second-order term, quad DC transfer, IF swing on the quad side
   * - load.sp
     - load and CMFB with ideal sinks for the quad's DC current, the core left out
     - IF noise, IF impedance at each bank code, supply to IF common mode at 10 MHz, DC swing
       at 1 dB compression
   * - frontend_ac.sp
     - extracted core and input network, LO held at its peak, IF pins held at their DC level,
       then the LO held at 25 phases from one peak to the other
     - RF pin to gate-source voltage and gate-source voltage to IF current at every 0.1 V of
       vctrl, RF-stage noise, IF current noise at 50 MHz and 2.44 GHz at each LO phase
   * - conversion_two_tone.sp
     - extracted core, input network and LO network with the LO running, the IF pins joined
       through two 0 V sources to the load, CMFB, bank and next stage
     - IF current at -30 and -25 dBm per tone with the IF difference held at zero and the IF
       common mode free
   * - load_two_tone.sp
     - load and CMFB with ideal sinks, as load.sp, and two tones of differential current
     - IF voltage for the currents that the conversion delivers at -30 and -25 dBm
   * - benches/gain.sp
     - whole circuit at maximum control with RF and LO running
     - the transistor gain that the model is compared with

The gain at each control setting is the product of the pin-to-gate gain, the transconductance,
the kept share of the RF current, the commutation gain and the IF impedance. The commutation gain
is half the first Fourier term of the quad's DC transfer over one LO period, so an ideal quad
gives 2/pi. The IF impedance is the load's, with the output admittance of the balanced quad added
in proportion to the share of the LO period in which both devices of a pair conduct (the mean of
1 - s^2 over the period, where s is the DC transfer scaled to 1 at the LO peak). Without that term
the model was 1.5 dB high at ff_hot (doc/notes/model-quad-output-admittance.md).

The third-order terms come from the two two-tone blocks. Each block's products are divided by
the tones next to them with the tones' phases taken out, which gives a third-order ratio r at each
input power. For a cubic y = a1 x + a3 x^3 with tones of amplitude A at its input, r is
(3/4)(a3/a1)A^2 on either side, negative when the cubic compresses. The load is driven by the currents that the conversion delivers,
so its ratio is already referred to the same input power, and a product made in the conversion is
carried through the load like the tones. The mixer's ratio is therefore the sum of the two as
phasors, and the IIP3 at each power is P - 10 log10 abs(r). The model's figure is the mean over
the two powers, as in the two-tone record, and each block's own figure beside it is found the same
way. The products must rise by 3 dB per dB within 1 between the two powers, not the record's 0.3,
because with two points the bend that the IF common mode gives at ss_hot and ff_hot (about 3.5)
would otherwise fail the bench. A floor or a null still fails it.

The conversion block keeps what a DC fit drops: the gate and junction capacitances, the steering
pair, the commutation of the quad, and the IF common mode that the tones' second-order current
drives through the load above the CMFB's crossover, which modulates the gain. It holds the IF
difference at zero, so it misses the way the IF swing shifts the RF current between the two
devices of a quad pair while both conduct. The model is within 0.7 dB of the two-tone record at
tt, ss_cold and ss_hot and 2.0 dB optimistic at ff_hot, where the overlap is widest
(doc/notes/model-iip3-if-interaction.md). The tones' second-order current also raises the quad's
DC current, and the CMFB needs longer than the block's 30 ns of settling to follow. The block
therefore takes an estimate of that rise (g2 v^2 per side from the DC fit, times the kept share)
off the IF common node before t = 0 and lets go at t = 0, so that its settling is enough.

The 1 dB compression point is the lower of the input at which the mixer's third-order ratio
compresses a lone tone by 1 dB (abs(1 + r) falls to -1 dB, r growing with the power) and the
input that drives the IF to its swing limit. The third-order term sets it at every corner.

The noise figure adds the RF stage's noise at RF and image, taken with the LO held at its peak and
carried to the IF like the signal, and the noise currents of the load and the quad in the switched
IF impedance. The quad's noise comes from the LO phases held in frontend_ac.sp. At each phase the
RF stage's own noise passes the quad as s^2, and it is taken out with the noise at the first peak,
where the quad adds nothing. The quad's white noise folds onto the IF from every LO harmonic, so
its mean over the period counts. Its flicker noise, about three quarters of its noise at 50 MHz
when balanced, reaches the IF only through the mean of each device's transfer, so the mean of its
root is squared. The white part is read at 2.44 GHz, where the flicker has mostly faded. The model
reads about 6 dB below the noise bench's estimate, and the gap lies in the bench's approximations
(doc/notes/model-noise-against-bench.md).

The supply figure is the load's common-mode gain from vdd at 10 MHz, and a rejection for a 1%
imbalance between the two halves of the load. At nominal devices the differential coupling is
zero, so the supply row itself stays on the psrr bench's mismatch seeds.

IF bandwidth bank
-----------------

Two static pins, bw1 and bw0, narrow the IF from the intrinsic pole (code 00) to about 100 MHz
(code 11). They must be driven, never left open. The bank sits between ifp and ifn only, so it
loads the differential mode and leaves the common mode, and with it the CMFB loop, the wake-up
and the supply rejection, nearly as they are.

Each of the three units is a capacitor from ifp to an inner node, an NMOS switch between the two
inner nodes, and the mirror capacitor from the other inner node to ifn. The capacitors are
nfet_01v8 devices in strong inversion, with the gate on the IF and source, drain and body on the
inner node. Their gate capacitance is about 8 fF/um2 and moves by under 1 % over the corners,
where a MIM moves by about 13 % each way with the cap corner. The MIM's spread came on top of the
IF resistance's, and together they spread each code by more than its window allows
(doc/notes/ifbw-corner-spread.md). With the MOS capacitors each code spreads with the IF
resistance alone.

.. list-table::
   :header-rows: 1
   :widths: 10 18 22 22 28

   * - Unit
     - On at codes
     - Capacitors, each side
     - Switch, two halves
     - Why
   * - u1
     - 01, 10, 11
     - 39 fingers of 5 um by 1 um
     - 2 x 5 um by 0.15 um
     - centres code 01 with u2 and u3 off
   * - u2
     - 10, 11
     - 35 fingers
     - 2 x 4 um
     - centres code 10 with u3 off
   * - u3
     - 11
     - 38 fingers
     - 2 x 4 um
     - centres code 11

The units are centred with every cell simulated from its extraction, at the four corners, so
that the lowest and highest corner of each code sit at equal ratios inside its window. With 39,
35 and 38 fingers the geometric middle of each code's extremes is within 0.3 % of its window's,
with 6.0 to 8.1 % of room to the nearer edge (``signoff sim signoff/virbel.toml ifbw`` at each
corner on commit 45415d1). The first drawn bank had 43, 34 and 37 fingers, centred with the well
junction taken from the extraction alone; with the kit's junction (below) codes 01 and 10 read
about 2 % low, and the load's and CMFB's own extractions moved every code by about 1 %.

The decoding is a thermometer, so each code's capacitance is set by one more unit and every code
can be centred in its own window: u1 follows bw1 OR bw0 (a NOR and an inverter), u2 follows bw1
(two inverters) and u3 follows bw1 AND bw0 (a NAND and an inverter). The gates are static CMOS and
draw no current once the code is set. Each switch gate is driven to vdd and its channel sits near
vss, so it has the whole supply as gate drive at every corner. A switch at the IF common mode
would not turn on at ss_cold, where the common mode is about 1.17 V.

Each inner node is its own p-well in a deep n-well at vdd. On the substrate, a MOS capacitor's
channel depletion and junctions would hang about 0.4 of its capacitance from the inner node to
vss, so an off unit would still load each output by about 0.3 of its size and pull code 00 under
its row at the slow corners. In the isolated well the source, drain, channel and well move
together, and only the well's junction to the deep n-well stays, about 0.24 fF/um2 of well at
tt with vdd across it. The drawn bank puts all six wells in one deep
n-well, ringed by nwell with its n-tap on vdd, with nwell between the rows and along the axis so
that each well is its own island. Each well is 7.15 um tall and runs from the axis to just past
its capacitor's last finger, and a p-tap strip runs its length on the inner node, since every
diffusion in a deep n-well must be within 15 um of a tap. The extraction shows each transistor's
body on its well and the junction as a plain capacitor from the inner node to vdd, 0.136 fF/um2
of well with its edge. The kit's junction model gives 2.4 times as much with 1.7 V across it
(141.5 fF against 59.2 fF for the first u1 well, 436 um2 with a 136 um edge). The extraction carries no leakage either. So
make leaves those six capacitors out of the bank's extraction (virbel.extraction's
``--junction``, which fails if a named pair has no capacitor) and the wire file hangs the kit's
junction on each inner node (virbel_wells), with each drawn well's area and perimeter. With both
in, the junction was counted twice and bank_share_01 failed; with the extraction's capacitor
alone, code 01 sat about 2 % higher than the kit's junction puts it
(doc/notes/bank-drawn-wells.md). The kit's own subcircuit for that junction has a
series resistance of 0.9 nOhm that
makes ngspice's matrix singular at the inner node, so the wire file has a model card with the
kit's parameters and none (doc/notes/well-junction-series-resistance.md). The units are
sized with the off units' wells counted, since they load every code but 11.

Each inner node is held near vss by a diode-connected nfet_01v8 in its well (10 um by 0.15 um),
with gate and drain on the inner node and source on vss. At the operating point it is off, and
the node sits at about 0.03 to 0.2 V, where its subthreshold current meets the well's leakage.
Its gigaohms put the inner node's pole and zero far below the CMFB loop's crossover, so the
common mode sees each unit as the capacitor in series with its well junction, about 0.33 pF per
side for the whole bank at 50 MHz. A resistor of 100 kOhm would put that pair on the crossover,
below which the common mode sees the whole bank as if it were grounded. The diode has a second
duty. When the IF rises on wake-up, the channel's charge has to come through the inner node,
which is pumped up with the IF. The diode clamps it near 0.5 V within the rise, where the
capacitor is still inverted, and it then decays over microseconds. At code 11 the gain after
700 ns of wake-up is within 0.04 dB of its final value at every corner.

Entering power-down, the load's clamps pull the IF to vss within about 10 ns and kick the inner
nodes below vss by most of that fall. Left there, they would stay near -1.2 V for the whole
power-down (the diode holds only pull down), and a switch whose gate is at vdd would see about
3.1 V from gate to channel at ff_hot, well over its oxide's rating. A 2 um nfet_01v8 in each well,
gated by pd, clamps the inner node to vss in power-down, so the kick is about 70 mV and lasts
tens of ns. Its current comes through its channel, and the wells' junctions to the deep n-well
are only ever biased further off, so no junction current flows into the substrate (the pd-entry
record).

The kit's nfet_01v8 model has no channel or gate resistance, so the capacitors simulate without
either, and the bank bench's zeros show only the switches. The channel's share is worked by
hand. At ss_cold, with the IF at 1.17 V and the inner node at 0.2 V, the overdrive is about
0.37 V, so the inverted channel is about 10 kOhm per square (un Cox about 270 uA/V2). A finger of
5 um by 1 um is 2 kOhm end to end, and fed from both source and drain its distributed RC acts as
a twelfth of that, 170 Ohm. The gate poly adds about 80 Ohm a finger, fed from one end. Over 37
fingers that is 6.8 Ohm per capacitor, 14 Ohm for the two in series, against the 0.70 pF that u3
puts across the IF: a zero near 17 GHz. The unit's measured zero, set by its switch, is 1.30 GHz
at worst (ss_hot), and the channel moves it down by under a tenth. u1 and u2 come out alike.

The figures below come from the signoff run in ``.ci/run`` on a clean clone of commit a4f7b03
(ifbw, bank and model benches). Overlap is the model's share of the LO period in which both
devices of a quad pair conduct. The IF resistance per side and the IF node's own capacitance per
side come from a straight-line fit of each corner's four codes, taking 1/(2 pi f) as R times the
node's capacitance plus twice the bank's capacitance across the IF. The line fits every code within
2.1 %. C is the bank's capacitance across the IF at 50 MHz (bank bench).

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 14 12 12 12 12

   * - Corner
     - Overlap
     - R per side
     - IF node, per side
     - C at 00
     - C at 01
     - C at 10
     - C at 11
   * - tt
     - 0.24
     - 289 Ohm
     - 1.29 pF
     - 0.18 pF
     - 0.97 pF
     - 1.64 pF
     - 2.34 pF
   * - ss_cold
     - 0.18
     - 334 Ohm
     - 1.29 pF
     - 0.21 pF
     - 0.98 pF
     - 1.63 pF
     - 2.31 pF
   * - ss_hot
     - 0.28
     - 333 Ohm
     - 1.32 pF
     - 0.22 pF
     - 0.99 pF
     - 1.63 pF
     - 2.31 pF
   * - ff_hot
     - 0.34
     - 230 Ohm
     - 1.31 pF
     - 0.15 pF
     - 0.96 pF
     - 1.63 pF
     - 2.34 pF

The capacitance at each code moves by at most about 3 % over the corners, and code 00's, which is only
the off units' wells, by about 20 %. The IF resistance moves by 1.45 between the slow corners and
ff_hot: R_L moves by 1.29, and the rest is the quad's output conductance, weighted by the overlap,
which is widest at ff_hot. That is now the whole spread of each code.

.. list-table::
   :header-rows: 1
   :widths: 14 20 20 20 20

   * - Corner
     - Code 00
     - Code 01
     - Code 10
     - Code 11
   * - tt
     - 338 MHz
     - 169 MHz
     - 120 MHz
     - 92.7 MHz
   * - ss_cold
     - 281 MHz
     - 145 MHz
     - 104 MHz
     - 80.7 MHz
   * - ss_hot
     - 276 MHz
     - 144 MHz
     - 104 MHz
     - 80.9 MHz
   * - ff_hot
     - 439 MHz
     - 212 MHz
     - 151 MHz
     - 116 MHz

Each code is centred when the geometric mean of its lowest and highest corner equals its window's,
and its room is the distance from those corners to the window's edges.

.. list-table::
   :header-rows: 1
   :widths: 10 20 16 16 16 22

   * - Code
     - Window
     - Lowest
     - Highest
     - Geometric mean
     - Room, low and high
   * - 00
     - at least 200 MHz
     - 276 MHz (ss_hot)
     - 439 MHz (ff_hot)
     - 
     - 38 %
   * - 01
     - 135 to 225 MHz
     - 144.3 MHz (ss_hot)
     - 211.8 MHz (ff_hot)
     - 174.8 MHz (174.3)
     - 6.9 % and 5.9 %
   * - 10
     - 97.5 to 162.5 MHz
     - 104.3 MHz (ss_hot)
     - 150.8 MHz (ff_hot)
     - 125.4 MHz (125.9)
     - 7.0 % and 7.2 %
   * - 11
     - 75 to 125 MHz
     - 80.7 MHz (ss_cold)
     - 116.0 MHz (ff_hot)
     - 96.8 MHz (96.8)
     - 7.6 % and 7.2 %

The bandwidth is measured by conversion on the transistors at maximum control, with the RF held
at 2.44 GHz and the LO moved, so the input match takes no part (benches/ifbw.sp). Each code runs
at a 50, 100, 200 and 300 MHz IF. Moving the LO changes the LO path's gain too, and that change is
the same at every code, so the fit (virbel.bandwidth.fit_bank) takes each code as a level and one
first-order pole, with one LO-path factor per IF common to all codes and code 00's pole among the
unknowns. The figure is each code's -3 dB bandwidth, code 00's own pole included, which is what
the next stage sees. The first bank's figure divided each code by code 00, which gives the pole
that the bank adds and read 10 to 15 % high. The fit refuses gains that depart from one pole per
code by more than 0.005 dB rms (the transistors leave 0.001 to 0.003 dB), a pole that runs out of
the range the IFs can see, and a pole that a 0.01 dB error in one gain would move by more than
5 %. At tt such an error moves a narrow code by about 0.3 %, under a tenth of its room. An AC run
with the quad balanced would see about 221 Ohm per side instead of the switching quad's 289 Ohm
at tt, and read code 11 about a third too wide.

The bank bench holds the capacitance across the IF at codes 01 and 10 as a share of code 11's,
against the shares that the sizes give at tt (0.420 and 0.697 with the drawn bank), within 3 %.
A decoder that exchanged its OR and AND would keep the capacitance rising at every step, which
bank_order and ifbw_narrowing would pass, and these rows catch it. Code 00's share is only the off
units' wells, whose junction moves by about 20 % with the corner, so it has no such row.

Sign-off configurations
-----------------------

signoff/virbel.toml holds every row of the specification at the four corners (tt, ss_cold,
ss_hot, ff_hot), with the project's own rows for the start-up leg and for mismatch. Its cells are
the drawn core, simulated from its merged capacitance-only extraction, and the seven undrawn cells,
simulated from their schematics with the wire loads above. The mismatch rows run 16 fixed seeds
at tt on the conversion sweep (gain at maximum control, range, monotonic), the CMFB loop at codes
00 and 11 and the start-up, beside the locked 16 seeds on supply rejection and the project's 16 at
code 11. The wake-up and the CMFB loop are also judged at code 11 at every corner. Its model bench adds the locked
model rows (model_agreement and iip3) and the project's row model_gain_max, which asks the
model's own gain at maximum control to meet 8 dB. Four planted circuit faults run on it: the CMFB
amplifier's inputs exchanged, caught by cmfb_stability; the vb_gm replica drawn ten times
wide, which starves M1 and M2 and is caught by model_gain_max; the bank's code pins labelled the
wrong way round, caught by bank_order; and the bank's OR and AND exchanged, caught by
bank_share_01. A circuit as starved as the second leaves the model's
two-tone blocks with products under the simulator's floor, so the model bench then prints its
other figures without the intercept ones, and the iip3 row fails for want of a value.

The transient benches solve with KLU. One conversion point alone runs about a fifth faster with
it, but the whole run, with eight simulations at once, gained nothing (doc/notes/signoff-time.md).
The .noise runs keep the default solver, which KLU would break.

signoff/virbel_core.toml holds the core alone at tt, ss_cold and ff_hot. It runs DRC (the kit's
KLayout deck and Magic's full rules), LVS against the schematic that make builds from the SPICE
level and the three leaf netlists, and the extraction, and it judges one row on the core: the
conversion gain at maximum control from the one-point gain bench, with the undrawn cells as
schematics. Its planted layout fault is a steering row drawn a unit short, which LVS must catch.

crossings/virbel.toml runs the shortest benches (one conversion point, cmfb, startup and pd) at
the crossings of the supply, temperature and process ranges that the locked corners miss, and it
is kept out of signoff/, so CI does not run it. ``make crossings`` writes the record in
doc/crossings.md. Two of those crossings, slow devices with low passives at 1.7 V and -40 C and
fast devices with high passives at 1.9 V and 85 C, lost the common-mode loop before the CMFB trim
was widened. They are kept as rows, the conversion gain and the CMFB phase margin, in
signoff/virbel_passives.toml, which CI runs, and the slow one is also judged over 16 mismatch
seeds, since the keep replica's headroom and the trim's top are least there
(doc/notes/cmfb-keep-replica-headroom.md).
