Virbel design
=============

Virbel is a double-balanced active down-conversion mixer for the 2.4 GHz ISM band. A
pseudo-differential common-source transconductor with inductive source degeneration turns the RF
voltage into current. At each transconductor drain (X) a steering pair splits that current
between the LO quad and the supply. The control translator moves the keep and bleed gates in
opposite directions, so the kept share, and with it the conversion gain, follows vctrl while the
supply current stays the same. The quad commutates the kept current into a resistive IF load with
PMOS sources in parallel. The PMOS gates come from a master diode fed by replicas of the kept and
keep-alive currents, and an integrating CMFB trim adds the rest. A constant-gm bias feeds every
block and is switched off by pd.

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
     - no
   * - virbel_cmfb
     - master PMOS diode (a load side / 20) fed by replicas of the kept and keep-alive currents,
       integrating trim with its amplifier against vb_cm
     - no
   * - virbel_bias
     - constant-gm core with res_high_po, start-up, replicas for vb_gm, vb_lo, the translator
       reference and the sinks, a switched divider for vb_cm, pd buffer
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
     - about 1.0 V common, up to 0.25 V apart
     - at maximum control the bleed pair takes at most 2 % of the current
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
     - at least 40 dB, the floor set by RF leaking past the off keep device
     - 30 dB and monotonic
   * - IIP3
     - about -10 dBm, set by 0.15 V of swing per side at 1.7 V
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
     - crossover at least 3 MHz, 60 degrees of phase margin at both ends of the control range
     - 45 degrees
   * - sign-off time
     - each conv point under 15 s on the schematic, the whole run within 20 minutes on 8 cores
     - CI aims at 30 minutes

Macro floorplan and wire loads
------------------------------

The core sits in the middle of the macro. The input network and the inductors are placed below
it, on the RF side, and the load and CMFB above it, on the IF side. The LO network is split
between the left and right edges, next to the quad band. The bias and the translator sit at the
left edge. The nets between these blocks are not drawn yet, so each carries an estimated ground
capacitance at the top level (spice/wire_loads.spice), taken as about 0.1 fF per um of metal 2 or
3 over substrate:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Nets
     - Length
     - Load
   * - gp, gn (input network to core)
     - 100 um
     - 10 fF
   * - sp, sn (core to Ls)
     - 50 um
     - 5 fF
   * - qgp, qgn (LO network to core)
     - 100 um
     - 10 fF
   * - ifp, ifn (core to load and pins)
     - 150 um
     - 15 fF
   * - ct, vcmfb (load to CMFB)
     - 100 um
     - 10 fF
   * - vk, vb (translator to core)
     - 150 um
     - 15 fF
   * - vb_gm, vb_lo, vr, vbn, vbp, vb_cm (bias lines)
     - 200 um
     - 20 fF

The nets inside the core (X, Y and the core's share of the others) come from its extraction.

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
