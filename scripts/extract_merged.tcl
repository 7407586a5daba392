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

# FINGER GROUPS
merge_fingers::merge flat.spice ../${cell}_sim.spice
quit -noprompt
