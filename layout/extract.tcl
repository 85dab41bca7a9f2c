# merged extraction of ldd_core, run by `make layout` in Magic batch mode from build/layout/extract

crashbackups stop
drc off
gds read ../ldd_core.gds

# flatten first: in the hierarchy each unit keeps its own junction areas, which merging then multiplies
cellname rename ldd_core ldd_core_drawn
load ldd_core_drawn
select top cell
flatten ldd_core
load ldd_core
select top cell

extract do local
extract no resistance
extract do aliases
extract all

# fingers of equal size in parallel become one device with M
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o ldd_core_merged.spice

# ext2spice writes the merged count as M alone, so all copies share the mismatch draw of one
# finger. Each merged device also gets the kit's mult, which scales that draw to its whole area.
# The netlist is written only after this step, so a Tcl error leaves none behind.
set merged [open ldd_core_merged.spice]
set text [read $merged]
close $merged
regsub -all {( M=(\S+))} $text {\1 mult=\2} text
set netlist [open ../ldd_core.spice w]
puts -nonewline $netlist $text
close $netlist
quit -noprompt
