# The project's own extraction of a drawn leaf, for the whole-filter benches:
# Magic's, as signoff runs it (the cell flattened, ext2spice in LVS form,
# capacitance only, every coupling kept: cthresh 0), with one setting more:
# `ext2spice merge conservative`, which writes the parallel fingers of a
# device (same nets, same W and L) as one device with M = the finger count.
# Why: the op-amp is drawn in fingers (265 transistors against the
# schematic's 38 with nf), and ngspice evaluates each finger's model on every
# step: a 30-cycle whole-filter run at ff_hot, 1 MHz took 21.3 CPU-s with
# signoff's netlist and 7.7 CPU-s with the fingers merged, bp within 0.1 uV
# (docs/failures.md, "CPU cost of the extracted op-amp"). signoff/volbiq.toml
# names this netlist as the cell's `extracted`, and signoff checks it against
# the schematic and against its own extraction's capacitance.
# Run by `make layout` for the cells of EXTRACT_CELLS:
#   CELL=opamp magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/extract.tcl
# reads build/layout/CELL.gds, writes build/layout/CELL.merged.spice (never committed).
set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists env(CELL)] || $env(CELL) eq ""} { puts "extract: say CELL=name"; quit -noprompt }
set cell $env(CELL)
set dir [file join $root build layout extract_$cell]
file delete -force $dir
file mkdir $dir
cd $dir
set out [file join $root build layout $cell.merged.spice]
file delete $out
crashbackups stop
drc off
gds read [file join $root build layout $cell.gds]
load $cell
# Flattened first, as signoff extracts: Magic's hierarchical extraction
# corrects each merge of subcell nets by subtracting what it counted twice,
# and on the macro it took away parent wiring that lies over no subcell (the
# lp track in the channel: 19.3 fF against its 20.2 fF to substrate); flat,
# the macro holds 4.5 % more capacitance, the op-amp 5.8 % and sccore 3.0 %
# (docs/failures.md, "Hierarchical extraction of the macro").
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o $out
# the flattened cell's netlist under the cell's own name
set fh [open $out]; set text [read $fh]; close $fh
if {![regsub -line "^\\.subckt ${cell}_flat " $text ".subckt $cell " text]} { puts "extract: no .subckt ${cell}_flat in the netlist"; file delete $out; quit -noprompt }
set fh [open $out w]; puts -nonewline $fh $text; close $fh
puts "extract: wrote build/layout/$cell.merged.spice"
quit -noprompt
