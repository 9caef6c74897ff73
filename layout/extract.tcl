# Flat extraction of one drawn cell for virbel.extraction, every finger its own device.
# Run in the output folder with CELL and GDS set; writes CELL.raw.spice there.

set cell $::env(CELL)
gds read $::env(GDS)
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat

extract style ngspice()
extract do local
extract all

# ngspice() writes plain um; merging is left to virbel.extraction, which keeps the area
ext2spice lvs
ext2spice cthresh 0
ext2spice merge none
ext2spice -o $cell.raw.spice
quit -noprompt
