# Well junction stops the operating point

With the kit's p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) on each
inner node of the bandwidth bank, the operating point put the inner nodes near 0.55 V at every
corner, with 4 to 5 uA flowing out through the holds and no current flowing in. Kirchhoff's law
did not hold at the node, and ngspice gave no warning. The same diode alone, reverse-biased from
vdd with 1 MOhm to ground, ran through gmin and source stepping and gave up with a singular
matrix at the well node.

Cause: the subcircuit in the kit's combined library gives the diode a series resistance of
0.9 nOhm (rs = 900e-12, divided by the area). That puts a conductance of about 1e11 S beside the
inner node, whose other paths are the hold's gigaohms, and the matrix loses its precision. The
kit's MOS junctions are inside BSIM4 and have no such node. The kit's pw2dn_defet variant, which
sets a minimum resistance, failed the same way.

Fix: the wire file carries the junction as a diode model of its own, virbel_well_junction, with
the kit's capacitance, current and temperature parameters and their corner parameters
(sw_pw_dnw_cj) but no series resistance. The operating point then holds the inner nodes at 74 mV
at tt, 0.20 V at ss_cold and 27 mV at ff_hot, where the hold's subthreshold current meets the
junction's leakage and ngspice's gmin, and every run converges.
