# Parallel fingers of one size become one instance with m and the kit's own multiplier mult,
# so each keeps its own width (the kit's narrow-width terms depend on it) and the group's
# mismatch spread shrinks by the square root of its count. Magic puts a net's whole junction
# area on one of its devices, so the group's areas and perimeters are summed and shared out.
# Parallel diode stripes become one diode of their summed area and perimeter, which the model
# scales by.
namespace eval merge_fingers {

proc value {text} {
    set scale {T 1e12 G 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp {^([-+0-9.eE]+)(T|G|meg|k|m|u|n|p|f)?$} $text -> number suffix]} {
        return [expr {$number * ($suffix eq "" ? 1 : [dict get $scale $suffix])}]
    }
    error "unreadable value $text"
}

# junction_ohm, when not 0, puts that series resistance on every diode through the model's own
# rs_int, which the model divides by the area.
proc merge {input_path output_path {junction_ohm 0}} {
    set input [open $input_path]
    set groups [dict create]
    set junctions [dict create]
    set others {}
    while {[gets $input line] >= 0} {
        # Magic names the substrate after a subcell that touches it. The IP's substrate is vss.
        regsub -all {\S+/VSUBS\M} $line vss line

        # Magic writes a diode's area and perimeter in pm2 and pm, and the model takes um2 and um.
        if {[regexp {^X\S+ (\S+) (\S+) (sky130_fd_pr__diode_\S+) (.*)$} $line -> anode cathode model rest]} {
            set params [dict create]
            foreach word $rest {
                lassign [split $word =] key text
                dict set params $key [value $text]
            }
            set key [list $anode $cathode $model]
            if {![dict exists $junctions $key]} {
                dict set junctions $key {perim 0 area 0}
            }
            dict with junctions $key {
                set perim [expr {$perim + [dict get $params perim] * 1e-6}]
                set area [expr {$area + [dict get $params area] * 1e-12}]
            }
            continue
        }
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_\S+) (.*)$} $line -> d g s b model rest]} {
            lappend others $line
            continue
        }
        set params [dict create ad 0 as 0 pd 0 ps 0]
        foreach word $rest {
            lassign [split $word =] key text
            dict set params $key [value $text]
        }

        # drain and source in a fixed order, so a mirrored finger joins its group
        if {[string compare $d $s] > 0} {
            lassign [list $s $d] d s
            set swapped $params
            foreach {one other} {ad as pd ps} {
                dict set swapped $one [dict get $params $other]
                dict set swapped $other [dict get $params $one]
            }
            set params $swapped
        }

        set key [list $d $g $s $b $model [dict get $params w] [dict get $params l]]
        if {![dict exists $groups $key]} {
            dict set groups $key {count 0 ad 0 as 0 pd 0 ps 0}
        }
        dict with groups $key {
            incr count
            foreach name {ad as pd ps} {
                set $name [expr {[set $name] + [dict get $params $name]}]
            }
        }
    }
    close $input

    set output [open $output_path w]
    set index 0
    foreach line $others {
        if {[string match .ends* $line]} {
            dict for {key group} $groups {
                lassign $key d g s b model w l
                set count [dict get $group count]
                set text "XM$index $d $g $s $b $model w=$w l=$l"
                foreach name {ad as pd ps} {
                    append text " $name=[format %.6g [expr {[dict get $group $name] / $count}]]"
                }
                puts $output "$text m=$count mult=$count"
                incr index
            }
            dict for {key junction} $junctions {
                lassign $key anode cathode model
                dict with junction {
                    set text [format "XD%d %s %s %s perim=%.6g area=%.6g" $index $anode $cathode $model $perim $area]
                    if {$junction_ohm != 0} {
                        append text [format " rs_int=%.6g" [expr {$junction_ohm * $area}]]
                    }
                }
                puts $output $text
                incr index
            }
        }
        puts $output $line
    }
    close $output
}

}
