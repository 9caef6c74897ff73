Virbel design review
====================

The architecture, which the design document now carries, was reviewed before design work began
by reading the specification, the architecture and the locked limits and working concrete cases
through them by hand. A second reading added two cases (R1 and R2). Faults found while building
the first transistor-level circuit are listed under B1 to B6, the review of that circuit under FC1
to FC5, the review of the plan for the drawn core under DC1 to DC5, the review of the core
floorplan under F1 to F11, and what was found while drawing and closing the corners from B7 on.
Each row names the test or run that covers it. Runs named here are ``signoff sim`` runs; the
figures of record are those of the last ``signoff run`` printed by CI.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - Driving the keep gates straight from vctrl against a fixed bleed gate moves the gain only
       between about 0.6 and 1.3 V. About half of the 0.1 V steps then differ by less than the
       simulator's error, so a strict "every step rises" check passes or fails on noise.
     - The translator in virbel_ctrl moves the keep and bleed gates in opposite directions. A
       step counts as a fall only beyond 0.05 dB, and the bench prints the largest fall. The
       translator still has a dead zone below about 0.6 V (B3), so the design target of a
       0.05 dB rise on every step is not met there; the locked row only forbids falls.
     - conv at every corner (row gain_monotonic); tests/test_sweep.py (unequal values in both
       orders, flat sweep, dips 0.049 and 0.051 dB)
   * - DR2
     - serious
     - With 50 uA keep-alive sinks the PMOS current changes thirty times over the control range,
       and the common-mode pole with it, so no fixed CMFB compensation suits both ends.
     - Keep-alive sinks of 0.34 mA per side, and the PMOS current set by a replica of the kept
       and keep-alive currents (B1). The CMFB only trims the remainder.
     - cmfb at vctrl 0 and vdd, every corner (row cmfb_stability); wake (row wakeup)
   * - DR3
     - serious
     - Adding time constants for the wake-up budget gave 450 to 850 ns at ss_cold.
     - Settling is budgeted into the 1 dB band. The wake bench takes its final amplitude from a
       steady run in the same deck and times the last entry into the band.
     - wake at every corner (rows wakeup and function_corners); tests/test_envelope.py
   * - DR4
     - serious
     - A 100 us ramp under a 10 ps step, and 20 serial conv transients, would not fit the CI
       time.
     - The 10 ps step is used only where RF or LO run. The startup bench runs RF and LO idle
       with steps of 2 ns and 50 ns. Faults are aimed at short benches.
     - ``make signoff`` prints the wall time of each run
   * - DR5
     - moderate
     - An output common mode of 1.25 V at 1.7 V leaves the PMOS sources 0.15 V at the peak of
       the swing, and at ss_cold the PMOS gate must reach about 0.4 V.
     - The CMFB drives the PMOS gates from a diode-connected master, which goes as low as the
       current needs (0.40 V at ss_cold, maximum control). vb_cm is 0.69 vdd from a resistor
       divider rather than a PMOS replica, because an IR drop from the constant-gm current
       varied from 0.41 to 0.74 V over the corners (B5).
     - conv at ss_cold (row gain_max)
   * - DR6
     - moderate
     - A 0 dBm LO lifts the quad sources by 0.4 V at its peaks and eats the stack at 1.7 V.
     - The LO is -6 dBm per side, and vb_lo comes from a quad replica at the quad's current
       density at maximum control.
     - conv at ss_cold (row gain_max)
   * - DR7
     - moderate
     - A start-up leg that never lets go still gives a ratio of 1.00 against an operating point
       of the same circuit.
     - The reference operating point is found with .nodeset at the intended state, and the bench
       prints the start-up leg's current, from the voltage across its sense resistor, as a share
       of the core current. A project goal holds it under 1 %. A project row also holds the
       highest case, since the locked row judges the lowest.
     - startup at every corner (rows bias_startup and bias_startup_high, goal release_pct)
   * - DR8
     - moderate
     - With the quad balanced, the RF-stage noise is common mode at the IF output, so dividing
       the IF noise by the conversion gain drops the largest contributors.
     - The estimate adds the RF-stage noise at the quad sources, at both sidebands, carried to
       the IF by the conversion gain from the quad sources measured with the LO running, and
       takes the source noise through the same path.
     - noise (stretch row nf_dsb); tests/test_noise.py

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Only the three core cells are drawn, each extracted alone. The X and Y wires between
       them, and the LO and IF wires that cross them, exist in no layout, yet 20 fF from X to Y
       passes about -36 dB of the RF current around the off keep device.
     - Not built yet. The core must be drawn as one layout with the three cells placed and
       routed, checked by DRC and LVS, and its whole extracted netlist used in the rows that
       name the extracted core. The rule stands in signoff/pending under ``layout``.
     - signoff/pending
   * - R2
     - moderate
     - Wake-up was timed at maximum control only, where the kept share is saturated and an
       unsettled bias hardly shows in the gain.
     - The wake bench also runs at vctrl 1.0 V (about 30 dB below maximum gain at tt) and 1.2 V,
       each against its own steady amplitude, and reports the longest time. gain_db stays at
       vctrl = vdd.
     - wake at every corner (row wakeup)

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - serious
     - A CMFB amplifier that integrates on the PMOS gate node (3.5 pF) needs about 1 uS of
       transconductance for 60 degrees and then slews that node by 1.1 V at wake-up in
       microseconds. A proportional master diode instead needs about 30 mS of loop
       transconductance for a 50 mV error over the control range, and is unstable.
     - A diode-connected master sets the PMOS gates from replicas of the kept and keep-alive
       currents (ratio 24). An integrating trim adds up to about 25 % more; its capacitor is
       referred to the trim's own replica, so the trim wakes at its nominal value. Phase margin
       65 to 67 degrees at the four corners. The crossover at maximum control is 2.0 to 3.2 MHz,
       short of the design document's 3 MHz at the hot corners; wake-up does not depend on it, because the
       feedforward sets the PMOS current.
     - cmfb, wake
   * - B2
     - serious
     - The feedforward left the trim 0.26 V from its wake-up value at tt and out of range at
       ss_cold, where the common mode fell to 0.5 V at maximum control.
     - Replicas rescaled to one finger of the core devices, and the trim widened.
     - cmfb and conv at ss_cold
   * - B3
     - moderate
     - The translator is flat below vctrl of about 0.6 V, so the gain does not move there.
     - None yet; the range and monotonic rows are met. The law is a candidate for the planned
       linear-in-dB mode.
     - conv
   * - B4
     - serious
     - vb_gm and vb_lo charged the input coupling capacitors (4 pF each, through 2 kohm) from
       30 uA replicas, about 270 ns of wake-up.
     - The replica legs carry 90 and 60 uA and most of the decoupling went.
     - wake
   * - B5
     - moderate
     - vb_cm as vdd minus a constant-gm current through a resistor moved from 0.41 V below vdd
       at ss_cold to 0.74 V at ff_hot, starving the PMOS sources at ss_cold.
     - A switched resistor divider at 0.69 vdd.
     - conv at ss_cold and ss_hot
   * - B6
     - moderate
     - A 20 um-long start-up pull-up and an over-strong injector dipped vbp to 0.5 V; the
       constant-gm loop then recovered with a time constant of about 150 ns.
     - Shorter pull-up, a stronger release device, no decoupling on vbn and vbp. The core is up
       50 ns after release at tt.
     - startup, wake
   * - B7
     - serious
     - Over 16 seeds at tt the CMFB trim sat at zero current in 2 seeds at maximum control, the
       common mode rose by 38 and 240 mV, and the loop had no crossover. The one-finger replica
       of M1 that sets most of the master current spreads by about 8 % against the core, and the
       trim had room for about 1.5 sigma below nominal. The passives crossings (ss with low res and
       cap, ff with high) lost the loop the same way.
     - The master PMOS is a load side / 20, the trim device is twice as wide with 10 kOhm of
       degeneration, and the trim sits at about 28 uA with room to about 70 uA. Over the 16 seeds
       on the extracted core the phase margin is 53 to 60 degrees and the crossover 2.9 to
       4.4 MHz, below the design document's 60 degree target and above the specification's 45.
     - cmfb with 16 seeds at tt (row cmfb_stability_mismatch); cmfb at the passives crossings
       (rows of signoff/virbel_passives.toml) and at every crossing (doc/crossings.md)

   * - B8
     - serious
     - On the extracted core the gain fell by 0.19 dB between vctrl = 0.5 and 0.7 V at tt and by
       up to 4.1 dB in 7 of 16 seeds (gain_monotonic missed). The translator turned the keep
       devices fully off, so the floor (-93 dB) was leakage, and the rising kept current
       cancelled it on its way up.
     - Translator loads of 9.4 kOhm in place of 12.5 kOhm, a drive of about 0.75 V in place of
       1 V. The floor is now -32 to -57 dB, set by the law, and the range 48 to 72 dB. The gain
       at maximum control is 0.2 to 0.6 dB lower.
     - conv at every corner and over 16 seeds (rows gain_monotonic and gain_monotonic_mismatch)

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - FC1
     - serious
     - Every leaf schematic was a grid of devices joined only by net labels, placed by a script
       the project did not hold.
     - The nine leaf cells are drawn as schematics, with wires between pins, signal flow from
       left to right, supplies at the top and bottom and the halves of each differential circuit
       mirrored. Their netlists are byte-identical to the old ones, and netgen matches each cell
       uniquely against its old netlist.
     - the redrawn files; the comparison named in the message of commit 126324c
   * - FC2
     - moderate
     - Only the core's nets carried wire loads, inside the cell that was to be drawn.
     - The nets between the undrawn cells carry estimated loads at the top level, with series
       resistance on the RF wires (design document, Macro floorplan and wire loads). The core's
       come from its extraction.
     - conv, psrr and cmfb at every corner
   * - FC3
     - moderate
     - Gain at maximum control, range and monotonic were judged on one seed, while the gain at
       vctrl = 1.1 V moves by several dB across seeds.
     - Project rows on the conversion sweep, the CMFB loop and the start-up with 16 seeds at tt.
       conv also prints the IF offset and the gain at vctrl = 1.1 V, so their spread is on record.
       The first 16-seed CMFB run found B7.
     - rows gain_max_mismatch, gain_range_mismatch, gain_monotonic_mismatch,
       cmfb_stability_mismatch and bias_startup_mismatch
   * - FC4
     - moderate
     - The notes and this table cited a plan that is not in the project.
     - The design document carries the operating point, the budgets, the floorplan and the
       layout's matching, and the notes cite it.
     - reading the clone alone
   * - FC5
     - minor
     - The range quoted from the schematic was set by a floor that no layout keeps.
     - The range rows are judged on the extracted core, and the README quotes the extracted range.
     - conv on the extracted core

Review of the drawn-core plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DC1
     - major
     - The extracted core is flat and holds no virbel_gm, virbel_bleed or virbel_quad, so the
       model can no longer simulate the transconductor, the steering pair and the quad as cells.
     - The model bench takes those figures from the extracted core itself with its other inputs
       held at their operating point: AC from the RF pins to the current in sources that hold the
       IF pins at their DC level, at each vctrl with the LO static at its peak, a DC sweep of the
       differential RF gate voltage for the polynomial fit, and a DC sweep of the differential LO
       voltage for the commutation gain. The load, bias and CMFB stay schematics with their wire
       loads.
     - the model bench at every corner (rows model_agreement, iip3, model_gain_max)
   * - DC2
     - moderate
     - An ABBA row is its own mirror image, so the two sides of the gm pair and the quad cannot
       be mirrored, and a one-sided crossing of X+ and X- leaves a few fF of imbalance.
     - The gm band is turned by 180 degrees about its own centre, which maps M1 onto M2. The
       steering band, the quad and the runs between the bands are mirrored about the vertical
       centre line, because X enters both steering rows from below and Y leaves upwards. X+ and
       X- never cross. Y+ and Y- cross once, at the centre.
     - the extracted pair capacitances in the design document (Core floorplan, Extracted figures)
   * - DC3
     - moderate
     - A capacitance-only extraction shows no gate resistance, and one-end contacts would put
       about 22 Ohm in series with each input.
     - Every gm and quad finger is fed from both ends (poly bars join the finger ends), about
       5.6 Ohm per gm side and 17 Ohm per quad device. The wire file carries that estimate in
       series with each gate (8.5 Ohm per LO side), so every bench sees it. With it and the
       bandwidth bank added (commit 0c7a1ee), the input match at tt went from -31.6 to -30.6 dB
       and the gain at maximum control from 14.97 to 14.86 dB.
     - every bench; the model bench's s11_db and the noise bench at every corner
   * - DC4
     - minor
     - The conversion sweep on the extraction is slower than on the schematic.
     - The extracted sweep at tt took 6 min 21 s against about 2 min on the schematic, because
       the extraction holds 132 one-finger devices where the schematic has ten. The whole run
       time is given by ``make signoff`` in CI.
     - the wall time of each signoff run printed by CI
   * - DC5
     - serious, shown
     - At the floor of the range the IF tone is under 1 uV. The first extracted run fell by
       0.19 dB at tt and by up to 4.1 dB in 7 of 16 seeds, not from numerical error but because
       the kept current cancelled the leakage past the off keep devices (B8).
     - The translator's swing is reduced so that the control law, not the leakage, sets the
       floor (B8).
     - gain_monotonic and gain_monotonic_mismatch on the extracted core

Review of the core floorplan
----------------------------

One reviewer read the specification and the floorplan for about ten minutes, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - Side - cannot be side + turned by 180 degrees about the core's centre: the turn maps the
       quad rows onto themselves and reverses the signal flow.
     - As drawn: the gm band is turned about its own centre and the other bands are mirrored
       about the vertical centre line. The quad's terminals are listed in the design document.
     - extracted pair capacitances (X to Y 4.52 fF on each side)
   * - F2
     - moderate
     - Both-end gate contacts put LO straps along each quad row, so Y must cross LO.
     - The lower quad row's gate rings are open towards the Y feed, and no LO strap overlaps a Y
       strap. What still couples, 1.5 to 1.8 fF from each Y to each LO net, is listed and agrees
       between the sides within 0.03 fF.
     - the design document's extracted figures
   * - F3
     - moderate
     - The guard ring was the only substrate tie, so substrate resistance under the steering
       rows couples X to Y unseen by a capacitance-only extraction.
     - Two ptap rows between the bands and a column between the steering rows, so every point of
       the steering diffusion is within 4.3 um of a tie. The substrate path itself is not
       simulated.
     - the layout (DRC and LVS in signoff/virbel_core.toml)
   * - F4
     - moderate
     - The wire loads had no series resistance, and 50 um to Ls at 1 um of metal 2 would add more
       than Ls's own loss.
     - Layers and widths for the RF wires, series resistance on gp, gn, sp and sn. Gate
       resistance and the coupling between the two wires of a pair are not simulated.
     - conv and gain at every corner
   * - F5
     - moderate
     - Schematic runs would see X and Y without any load.
     - Every bench of the sign-off runs on the extracted core. Only ``--schematic`` runs see the
       bare core.
     - the configurations
   * - F6
     - moderate
     - A split LO network has no route from the LO pins, and a route under the core would pass
       the RF inputs.
     - The LO pins are on the IF side and each phase runs down its own edge. The feed carries
       20 fF per phase. Its coupling to the IF is not estimated.
     - conv at every corner
   * - F7
     - moderate
     - Lg, Ls and the gate capacitance alone do not resonate at 2.44 GHz.
     - None needed: virbel_rf_in holds a 0.45 pF MIM from each gate to its source. The design
       document now says so.
     - conv at every corner (gain at maximum control)
   * - F8
     - minor
     - The quad and steering rows had no dummies.
     - A one-finger dummy at each end of each quad and steering row.
     - the layout
   * - F9
     - minor
     - K B K B puts the keep and bleed centroids one unit apart.
     - K B B K K B B K K B B K, both centroids at the row's centre.
     - the layout
   * - F10
     - minor
     - The X straps span the gm band, longer than the floorplan's short straps.
     - None. Their capacitance is in the extraction (46 fF per X net).
     - conv on the extracted core
   * - F11
     - minor
     - Short wire lengths assumed compact spirals.
     - The RF wires are taken at 150 um.
     - conv at every corner

Review of the IF bandwidth plan
-------------------------------

The plan for the bandwidth bank and the model's repairs was read by one reviewer, with no
simulation, against the design document and the CI record of the drawn core. MB3 and MB6 belong
to the drawn macro and are not built yet. BW1 was found while sizing the bank, and M1 and M2 while
comparing the model with the transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - MB1
     - serious
     - Switches at the IF common mode do not turn on at ss_cold: the common mode is about 1.17 V,
       a pfet_01v8 with its gate at 0 V has about 1.28 V of threshold with its body effect, and
       an nfet_01v8 with its gate at vdd has 0.53 V of drive. Every code would read code 00.
     - Each unit is capacitor, NMOS switch, capacitor, with the inner nodes held near vss, so
       the switch gets the whole supply as gate drive. The first bank used MIMs and 100 kOhm
       holds, the present one MOS capacitors and diode holds (MC1, MC2).
     - bank bench (rows bank_balance, bank_zero) and ifbw at every corner (row ifbw_narrowing)
   * - MB2
     - serious
     - An AC bench with the quad held balanced sees about 221 Ohm per side instead of the
       271 Ohm of the switching quad and reads code 11 about a third wide.
     - The bandwidth comes from transient conversion on the transistors, now at 50, 100, 200
       and 300 MHz and fitted jointly (BR1).
     - ifbw at every corner; tests/test_bandwidth.py
   * - MB4
     - minor
     - A rule of 1 fF between the two outputs' capacitances is far tighter than the supply
       rejection needs (35 dB allows some 300 fF).
     - The rule is 20 fF. The present bank splits each switch into two halves, one in each
       side's well, and reads under 1 fF at every corner.
     - bank bench (row bank_balance); psrr over 16 seeds at code 11 (row supply_rejection_code11)
   * - MB5
     - minor
     - Moving the RF to 2.54 GHz for the 150 MHz point would mix the input match's roll-off into
       the IF pole and read 9 to 16 % low.
     - The RF stays at 2.44 GHz and the LO moves, down to 2.14 GHz for the 300 MHz point.
     - benches/ifbw.sp
   * - BW1
     - serious
     - Over the four corners each code's bandwidth moves by a factor of about 1.65 (IF
       resistance 223 to 329 Ohm, MIM plus 12.5 and minus 11.8 %), where plus and minus 25 %
       allows 1.67. With two units, no sizing meets the rows of codes 01, 10 and 11 together.
     - Three sizings of the MIM bank missed at one corner for each code. With the figure read
       as the -3 dB bandwidth (BR1) and the MIMs replaced by MOS capacitors (BR3), each code
       spreads by 1.44 to 1.47 and is centred in its window, with 5.9 to 7.6 % of room at
       each edge.
     - ifbw at every corner; doc/notes/ifbw-corner-spread.md
   * - M1
     - moderate
     - The model's IIP3 came from DC sweeps and was 4.7 dB above the two-tone transient at tt
       and up to about 7 dB above it at two other corners, so the locked iip3 row was judged on
       an optimistic figure.
     - The two-tone record runs at all four corners, each point settled for 330 ns (the IF
       common mode moved under the tones and the 30 ns record was up to 0.6 dB optimistic). The
       model's third-order terms come from two-tone block runs: the conversion with the LO
       running and the IF common mode on the load, then the load alone. It agrees within 0.3 dB
       at tt, ss_cold and ss_hot and is 2.3 dB optimistic at ff_hot after three attempts, where
       the IF swing acts on the quad while both devices of a pair conduct.
     - model bench at every corner (row iip3); make two-tone (doc/two_tone.md);
       doc/notes/model-iip3-if-interaction.md
   * - M2
     - moderate
     - The model's noise figure was 3.4 to 3.8 dB below the noise bench's estimate at every
       corner.
     - The model now averages the quad's own noise over LO phases held in .noise and takes the
       load's noise into the switched IF impedance. It reads lower still, about 6 dB below the
       bench, whose estimate divides the IF noise by a source path taken with the quad balanced
       (2.3 times too small in power) and counts the quad twice.
     - model bench at every corner (model_nf_dsb_db); doc/notes/model-noise-against-bench.md

Review of the bandwidth and extraction plan
-------------------------------------------

The bank's first sizing and the sign-off time were read by one reviewer, with no simulation,
against the design document and the project's records. The merged extraction (BR5) was built
first, then the bandwidth figure and the thermometer bank of MOS capacitors (BR1 to BR4). The
bank's place in the macro (BR6) belongs to the drawn macro and is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - BR1
     - serious
     - The rows ifbw_code01, 10 and 11 judged the pole of each code's gain divided by code 00's,
       which is the pole that the bank adds and not the -3 dB bandwidth. That division also
       takes out code 00's own pole, so every figure read high: 173, 129 and 86 MHz at tt where
       the curves are 3 dB down near 151, 116 and 78 MHz.
     - The figure is the -3 dB bandwidth of the conversion at each code, fitted at 50, 100, 200
       and 300 MHz with one LO-path factor per IF common to every code and each code a
       first-order pole, code 00's among the unknowns (virbel.bandwidth.fit_bank).
     - ifbw at every corner (rows ifbw_code00 to ifbw_code11); tests/test_bandwidth.py (known
       poles with an LO path, a pair of poles where the added pole alone must be refused,
       exchanged frequencies and codes, garbled and missing records)
   * - BR2
     - serious
     - A centred bank keeps only a few percent of room, and a 0.01 dB error in one gain moved
       code 10's two-frequency figure by about 0.3 %, so the rows could pass or fail on solver
       error.
     - Each code is centred on its window's geometric mean over the four corners and its room
       is printed. The fit refuses a pole that a 0.01 dB error in one gain moves by more than
       5 %. With four IFs such an error moves a narrow code by about 0.3 % at tt, under a
       tenth of the room. Re-centring on the drawn bank belongs to the drawn macro.
     - ifbw at every corner; tests/test_bandwidth.py (a 0.5 % move of one pole is read as
       0.5 % within 0.05 %, and 0.005 dB on any gain moves no narrow code by more than 0.5 %)
   * - BR3
     - serious
     - The IF resistance alone moves by about 1.48 over the corners, the quad's share of it
       cannot be taken off within the constant-gm bias, and the MIM added its own 1.28.
     - The bank's capacitors are nfet_01v8 devices in strong inversion, whose gate capacitance
       moves by under 1 % over the corners, in isolated p-wells. Each code now spreads by 1.44
       to 1.47 over the corners against the window's 1.67. No structural change was made to
       the quad.
     - ifbw at every corner; the design document's table of overlap, IF resistance,
       capacitance and bandwidth; make two-tone at code 11
   * - BR4
     - serious
     - With the NOR and the NAND of the thermometer decoder exchanged, codes 01 and 10 lose
       capacitance but still rise at every step, so bank_order, ifbw_narrowing and code 11 do
       not see it.
     - Rows hold the bank's capacitance at codes 01 and 10 as a share of code 11's within 3 %
       of the design shares (0.417 and 0.700 at tt). Code 00's share is only the off units'
       well junctions, which move by about 20 % with the corner, so it has no such row.
     - bank bench at every corner (rows bank_share_01, bank_share_10); planted faults
       tests/faults/bank_decoder_exchanged.patch (caught by bank_share_01) and
       tests/faults/bank_bits_swapped.patch (caught by bank_order)
   * - BR5
     - moderate
     - Magic's own merge writes a merged device as one finger's w with M=N. The kit draws
       mismatch from 1/sqrt(l w mult), so every finger would share one draw of a single finger's
       size (the quad's threshold sigma 2.8 times too large, M1's 4.9 times), and an m on a kit
       subcircuit may be dropped. LVS and the capacitance check pass it, and 16 seeds resolve a
       ratio of sigmas only above about 1.5.
     - virbel.extraction merges Magic's unmerged fingers itself and writes each device as the
       schematic does: w summed with nf = N, ad, as, pd and ps summed (crosswise for a finger
       drawn the other way round), no m and no mult. A line it cannot read fails the build.
     - tests/test_extraction.py (an eight-finger case whose merged l times w is the sum over
       its fingers, unlike parallel devices left apart in both orders, unreadable lines);
       signoff's match of build/pex/virbel_core.spice in every configuration
   * - BR6
     - moderate
     - A bank drawn over the load would couple its plates to the load's metal 2 on nets that
       carry vdd, the PMOS gates and pd, some 25 fF per side that no row would see.
     - The bank sits in its own area beside the load, with nothing of it over another cell. Not
       built yet, since the bank is not drawn.
     - the drawn macro's extraction

Review of the MOS-capacitor bank
--------------------------------

The MOS capacitors that replaced the MIMs (BR3) were read by one more reviewer, with the
device-level figures, the first bank's records and the kit's model cards, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - MC1
     - serious
     - On the substrate, a MOS capacitor's channel depletion and junctions hang about 0.43 of its
       capacitance from the inner node to vss, so an off unit still loads each output by about
       0.3 of its size. For the whole bank that would pull code 00 under its 200 MHz row at the
       slow corners.
     - Each inner node is an isolated p-well in a deep n-well at vdd, tied to the capacitor's
       source and drain, so only the well's junction to the deep n-well stays. A trial cell run
       through ``signoff extract`` showed the well as the device's body and the junction as a
       plain capacitor of 0.12 fF/um2, so the kit's junction goes into the wire file as an
       estimate. The units are sized with the off units counted. Code 00 reads 276 MHz at its
       lowest (ss_hot).
     - ifbw at every corner (row ifbw_code00); bank bench (the off units' share, share_00)
   * - MC2
     - moderate
     - With 100 kOhm holds, each inner node's pole and zero sat on the CMFB loop's crossover,
       below which the common mode sees the whole bank as if grounded.
     - Each hold is a diode-connected nfet_01v8 in the well, off at the operating point, where
       its gigaohms put the pole and zero far below the crossover. The common mode sees about
       0.33 pF per side from the bank at 50 MHz.
     - cmfb at every corner at code 11 and over 16 seeds at codes 00 and 11 (rows
       cmfb_stability_code11, cmfb_stability_code11_mismatch); psrr over 16 seeds and wake at
       code 11 (rows supply_rejection_code11, wakeup_code11)
   * - MC3
     - moderate
     - Entering power-down, the clamps pull the IF to vss far faster than the inner nodes can
       follow, so each inner node is driven below vss, and on the substrate that forward-biases
       junctions into the substrate shared with the baseband processor.
     - In the isolated well the inner node's junctions are to the deep n-well at vdd, which a
       fall below vss biases further off. The first run of the pd-entry bench showed the wells
       staying near -1.2 V through power-down, which would put about 3.1 V on an on switch's
       gate oxide at ff_hot, so a pd-gated clamp in each well now holds the inner node at vss
       in power-down. The bench at ff_hot prints the bank's peak and total junction current
       into the substrate and into the deep n-well.
     - benches/pd_entry.sp at ff_hot (make records)
   * - MC4
     - minor
     - The bank bench measured the zero at codes 01 and 10 only, which with thermometer decoding
       never isolates u3, and the kit's model has no channel or gate resistance.
     - Each unit's zero is read from the admittance it adds at its own code, and the channel's
       own zero is worked by hand in the design document.
     - bank bench at every corner (row bank_zero, figures zero_u1_ghz to zero_u3_ghz)

Review of the drawn macro
-------------------------

The plan for drawing every leaf and assembling the macro was read by one reviewer, with no
simulation (MB3, MB6, and the drawn bank's part of BR2 and BR6). The DM cases came up while the
cells were drawn, each with its note under doc/notes.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - MB3
     - serious
     - The plan's CPU budget said 20 minutes for the whole run, but the drawn core's CI already
       took 21.6 minutes, and extracting every leaf, more configurations and the bandwidth points
       would leave no margin.
     - Every leaf is simulated from the project's merged extraction, not Magic's finger by
       finger netlist. One conversion sweep at tt with every leaf extracted took 280 s on a
       loaded machine, against 6 min 21 s for the first extracted core. Each new configuration
       is timed when it lands, and the signoff runs stay within 28 minutes.
     - the wall time that make signoff prints for each configuration in CI
   * - MB6
     - minor
     - The plan said the macro places seven drawn cells, but the core, six other leaves and the
       bank are eight.
     - Eight cells, joined as spice/virbel_macro.spice says.
     - LVS of virbel_macro (signoff/virbel_macro.toml), and its planted strap fault
   * - BR2
     - moderate
     - The bank was centred on its schematic with estimated wells, so the drawing's straps and
       wells, and the other leaves' extractions on the IF node, move every code.
     - The units are re-centred with every cell extracted, at 39, 35 and 38 fingers, so each
       code's extremes over the four corners sit at equal ratios inside its window (6.0 to
       8.1 % of room). The share rows hold in the bank's own configuration as well.
     - ifbw at every corner (rows ifbw_code00 to ifbw_code11); bank rows in signoff/virbel.toml
       and signoff/virbel_ifbw.toml
   * - BR6
     - moderate
     - A bank drawn over other cells would couple to nets that no row sees.
     - The bank is centred on the macro's axis at the top, beside nothing and under nothing, on
       the device layers and metal 1 to 3 in its own footprint. Its IF straps are mirror images.
     - the macro's layout (checked in KLayout for overlap) and its extraction
   * - DM1
     - serious
     - Magic's full DRC leaves its own output style behind, and a GDS written after it has no
       RPM layer, so every high-resistance poly resistor reads back as generic poly.
     - Each leaf's script writes its GDS before the DRC run.
     - LVS of every leaf configuration
   * - DM2
     - serious
     - The bank's wells have their junction to the deep n-well extracted as a plain capacitor of
       0.136 fF/um2, 2.4 times under the kit's junction at 1.7 V, without leakage. Counting both
       failed bank_share_01, and taking the extraction's alone put code 01 about 2 % above
       what the kit's junction gives.
     - make leaves the six well capacitors out of the bank's extraction (it fails if one is
       missing) and the wire file carries the kit's junction with each drawn well's area and
       edge. The units were re-centred on that.
     - tests/test_extraction.py; bank and ifbw rows at every corner
   * - DM3
     - moderate
     - A planted fault that patches only a schematic no longer changes what is simulated once
       its cell runs from its extraction, so the fault would pass.
     - Each of the four faults of the main configuration makes the same slip in the schematic
       and the layout script and rebuilds layout and extraction, so LVS still matches and only
       the row can catch it.
     - the faults check of signoff/virbel.toml
   * - DM4
     - moderate
     - The drawn cells simulate the kit's width-specific res_high_po models, with a contact
       resistance for every series segment, where the schematics use the generic model. In the
       bias cell alone vb_lo rises by 50 mV at tt and the translator's drive by 4 to 6 %.
     - Every row of the main configuration is judged on the extractions, so they carry the real
       resistors. The schematics keep the generic model, which LVS matches by width.
     - every row of signoff/virbel.toml
   * - DM5
     - moderate
     - With the load and the CMFB drawn, the CMFB loop's phase margin fell from 61 to 56.5
       degrees at tt, and with every cell drawn the trim ran into its top at ss_res_low, where
       the passives row found no crossover at all. Neither the input pair's finger split nor the
       140 fF across CI's plates explains the lower margin.
     - The trim's range was widened (doc/notes/cmfb-trim-top-drawn.md, and DM7 since). The margin
       at tt is about 54 degrees, above the 45 degree row and still under the 60 degree budget.
       The budget stays open.
     - cmfb at every corner and over 16 seeds (rows cmfb_stability, cmfb_stability_code11 and
       their mismatch rows); passives_cmfb_stability at ss_res_low and ff_res_high
   * - DM6
     - minor
     - The kit's MIM stops at 30 um, so the input network's 44 um coupling plate cannot be drawn.
     - Four 22 um plates in a column, MF=4 in the schematic.
     - LVS and the coupling row of signoff/virbel_rf_in.toml
   * - DM7
     - major
     - ss_res_low, 16 seeds: gain down to 2.9 dB on 3. The keep replica, drained on the 0.34 V
       gate line, sat in triode.
     - Replica folded through two mirrors, RT halved, MRA removed.
     - passives rows over 16 seeds
