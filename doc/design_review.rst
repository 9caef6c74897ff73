Virbel design review
====================

The plan was reviewed before design work began, by reading the specification, the plan and the
locked limits and working concrete cases through them by hand. A second reading of the plan added
two cases (R1 and R2). Faults found later, while building the first transistor-level circuit, are
listed under B1 to B6. Each row names the test or run that covers it. Runs named here are
``signoff sim`` runs on the schematic with estimated wire loads; the figures of record are those
of the last ``signoff run`` printed by CI.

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
       translator still has a dead zone below about 0.6 V (B3), so the plan's target of a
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
       short of the plan's 3 MHz at the hot corners; wake-up does not depend on it, because the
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
     - The corner crossings found no CMFB crossover at maximum control with ss devices and low
       passives at 1.7 V (common mode 166 mV low, trim at its top) and with ff devices and high
       passives at 1.9 V and 85 C (65 mV high, trim at its floor). The feedforward's error there
       exceeded the trim's range.
     - A smaller keep-alive replica (MRA 1.0 um), RT and RTR of 12.9 kohm and a wider MPT, so
       the trim carries about 13 uA at tt and covers both. Phase margin is now 62 to 65 degrees
       at the four corners, and the B1 figures above predate this change
       (doc/notes/cmfb-trim-range-passives.md).
     - cmfb; ``make crossings`` (doc/crossings.md)
