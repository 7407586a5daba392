# Magic in batch from the project's root: magic -dnull -noconsole -rcfile RC scripts/esd_extract.tcl
# The kit's Magic extracts the pad junctions as plain diodes, whose model has a series
# resistance near 1e-11 Ohm. Every plain diode here gets the kit's ESD series resistance
# (1.11 Ohm for each schematic diode, shared by its parallel stripes) through the model's
# own rs_int, so that the strike sees the junction as the kit's ESD model describes it.
set cell esd_in
set gds [file normalize build/layout/$cell.gds]
set schematic [file normalize build/cells/$cell.spice]
set out [file normalize build/$cell/$cell.spice]
set series_ohm 1.11

# EXTRACTION
set work [file join [file dirname $out] extract]
file mkdir $work
cd $work
gds read $gds
load $cell
select top cell
extract no all
extract do capacitance
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice format ngspice
ext2spice scale off
ext2spice -o $cell.raw.spice

# PORTS AND SUBSTRATE
# Ports in the schematic's order. Magic names the substrate after a cell that touches it,
# and here it is vss.
set file [open $schematic]
regexp -line "^\\*\\*\\.subckt $cell (.*)\$" [read $file] -> ports
close $file

set file [open $cell.raw.spice]
set lines [split [read $file] \n]
close $file

# JUNCTIONS
# area and perim come in pm^2 and pm; the models take um^2 and um
set devices {}
set capacitors {}
foreach line $lines {
    regsub -all {\S+/VSUBS} $line vss line
    if {[regexp {^X\S+ (\S+) (\S+) (sky130_fd_pr__diode_\S+) perim=(\S+) area=(\S+)} $line -> anode cathode model perim area]} {
        lappend devices [list $anode $cathode $model [expr {$perim / 1e6}] [expr {$area / 1e12}]]
    } elseif {[regexp {^X\S+ (.*)$} $line -> rest]} {
        lappend devices [list $rest]
    } elseif {[regexp {^C\S+ (\S+) (\S+) (\S+)$} $line -> a b value]} {
        lappend capacitors [list $a $b $value]
    }
}

# JUNCTIONS MERGED
# The stripes of one junction (same model and nodes) become one diode of their summed area and
# perimeter, which the diode model scales by. rs_int over that area gives 1.11 Ohm.
set junctions [dict create]
set others {}
foreach device $devices {
    if {[llength $device] == 5} {
        lassign $device anode cathode model perim area
        set key [list $anode $cathode $model]
        if {![dict exists $junctions $key]} {
            dict set junctions $key {0.0 0.0}
        }
        lassign [dict get $junctions $key] total_perim total_area
        dict set junctions $key [list [expr {$total_perim + $perim}] [expr {$total_area + $area}]]
    } else {
        lappend others [lindex $device 0]
    }
}

set file [open $out w]
puts $file "* $cell, extracted by Magic, with the kit's ESD series resistance on every junction"
puts $file ".subckt $cell [join $ports]"
set count 0
foreach device $others {
    puts $file "X$count $device"
    incr count
}
dict for {key size} $junctions {
    lassign $key anode cathode model
    lassign $size perim area
    set rs_int [expr {$series_ohm * $area}]
    puts $file [format "X%d %s %s %s perim=%g area=%g rs_int=%g" $count $anode $cathode $model $perim $area $rs_int]
    incr count
}
set count 0
foreach capacitor $capacitors {
    puts $file "C$count [join $capacitor]"
    incr count
}
puts $file ".ends $cell"
close $file
quit -noprompt
