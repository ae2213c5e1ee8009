# Magic exits 0 after a script error, so the body runs again under catch and an error exits 1.
if {![info exists body_running]} {
    set body_running 1
    if {[catch {source [info script]} message]} {
        puts stderr "[info script]: $message"
        exit 1
    }
}

# CAPACITANCE-ONLY EXTRACTION OF A DRAWN BLOCK
# cell name from the environment, GDS and netlist under build/layout
set cell $env(CELL)
set out_dir [file normalize build/layout]
crashbackups stop
drc off
cd $out_dir
gds read $cell.gds
load $cell
# flattened, so that every net keeps the name of its label
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ${cell}_extracted.spice
file delete {*}[glob -nocomplain *.ext]
quit -noprompt
