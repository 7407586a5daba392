set cell $::env(CELL)
source [file join [file dirname [file normalize [info script]]] merge_fingers.tcl]
set folder build/layout/extract_$cell
file mkdir $folder
cd $folder

# EXTRACTION
crashbackups stop
drc off
gds read ../$cell.gds
load $cell
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o flat.spice

# FINGER GROUPS AND JUNCTIONS
# JUNCTION_OHM gives the pad diodes the series resistance of the kit's ESD models.
set junction_ohm [expr {[info exists ::env(JUNCTION_OHM)] ? $::env(JUNCTION_OHM) : 0}]
merge_fingers::merge flat.spice ../${cell}_sim.spice $junction_ohm
quit -noprompt
