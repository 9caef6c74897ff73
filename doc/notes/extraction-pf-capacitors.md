# Extraction refused capacitances in pF

`make pex` stopped on the bias cell with "cannot read capacitance '0.14011p'", and on the CMFB
(0.1404p across CI's plates), the bank (0.44548p, its deep n-well to the substrate) and the
input network (0.17415p across the coupling plates) alike. Magic writes a capacitance of 0.1 pF
or more in pF. virbel.extraction only read values in fF.

Fix: virbel.extraction reads the f and p suffixes, and a test reads Magic's pF form. It still
refuses any other suffix, so a shorted layout that makes Magic write a k-suffixed device
parameter (ps=1.39944k, seen once on the CMFB) stops the build rather than passing unread.
