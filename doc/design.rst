Virbel design
=============

Core floorplan
--------------

The core, virbel_core, holds the transconductor (M1, M2), the steering pairs (MK1, MB1, MK2,
MB2) and the quad (MQ1 to MQ4), placed and routed as one layout. The inductors, the input and LO
networks, the load, the CMFB, the translator and the bias stay outside it. The core is drawn by
one Magic script from the kit's nfet_01v8 generator, with the straps between the devices drawn
explicitly.

Placement
~~~~~~~~~

The core is stacked in three bands, from the RF side at the bottom to the IF side at the top:

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Band
     - Devices and units
     - Arrangement
   * - gm
     - M1 and M2, each as four units of six 5 um fingers (W = 30 um per unit), with dummies
     - Two rows, A B B A over B A A B (A is M1, B is M2), a dummy at each row end
   * - steering
     - MK1, MB1, MK2, MB2, each as six units of two 5 um fingers (W = 10 um per unit)
     - Side + on the left and side - on the right. In each side's row the keep and bleed units
       alternate (K B K B ...) on one diffusion whose sources are all X of that side
   * - quad
     - MQ1 to MQ4, each as two units of four 5 um fingers (W = 20 um per unit)
     - Two rows, Q1 Q2 Q3 Q4 over Q4 Q3 Q2 Q1

Every band is point-symmetric about the core's centre, so side - is side + turned by 180
degrees. A ptap guard ring on vss surrounds the core, and it is the only substrate tie.

Matching
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Devices
     - Arrangement
     - Why
   * - M1, M2
     - two-dimensional common centroid, dummies at the row ends
     - input offset, even-order products, gain balance
   * - MK1, MB1 and MK2, MB2
     - each side's keep and bleed units interleaved on a shared X diffusion, the two sides
       point-symmetric
     - the kept share must track between the sides over the whole control range
   * - MQ1 to MQ4
     - two-dimensional common centroid
     - LO feedthrough and IF offset

Routes
~~~~~~

The RF gates gp and gn enter at the bottom edge, and the gm sources sp and sn leave there too,
towards Ls. X+ and X- run up from the gm drains to their own side's steering row in short straps.
Y+ and Y- run up from the keep drains to the quad sources. Where the nets of a pair must cross,
each crosses the other once, so the two sides see the same coupling. The bleed drains join a vdd
strap that runs across the steering band. The steering gates vk and vb run across the band as two
straps, and they enter at the left edge. The LO gates qgp and qgn enter at the left and right
edges of the quad band and cross no X or Y strap. The IF outputs ifp and ifn leave at the top
edge, away from the RF inputs. Every port is labelled on metal at the edge.

Gates of M1, M2 and the quad are contacted at both ends of each finger, since a
capacitance-only extraction shows no gate resistance. The poly of a 5 um by 0.15 um finger is
about 33 squares, about 1.6 kOhm at 48 Ohm per square. Contacted at both ends it adds R/12, about
134 Ohm a finger, so each side of the gm pair (24 fingers in parallel) has about 5.6 Ohm of gate
resistance against 22 Ohm with one end contacted. Each quad device (8 fingers) has about 17 Ohm.

The coupling from X to Y of each side is budgeted at 5 fF. At maximum control it only adds to the
kept current. At minimum control it sets the floor of the gain range with the off keep device's
own overlap capacitance, but the quad then carries almost no current, so Y is a high impedance
and passes little of the coupled current.
