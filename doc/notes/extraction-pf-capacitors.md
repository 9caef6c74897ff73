# Extraction refused capacitances in pF

`make pex` stopped on the bias cell with "cannot read capacitance '0.14011p'". Magic writes a
capacitance of 0.1 pF or more in pF, and CCM's bottom plate puts 140 fF between vdd and the
substrate. virbel.extraction only read values in fF.

Fix: virbel.extraction reads the f and p suffixes, and a test reads Magic's pF form.
