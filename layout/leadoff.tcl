source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval leadoff {

# Unit devices stacked in one column, W 1 along y and L 8 along x. The generator puts the
# channel 0.18 um below the origin when only the top gate contact is drawn.
variable pitch 2.2
variable contact_x 4.145

proc unit_y {row} {
    variable pitch
    return [expr {$row * $pitch}]
}

# metal 1 from a source or drain contact to a via 1 on a metal 2 track at x
proc stub {row side x} {
    variable contact_x
    set y [unit_y $row]
    set edge [expr {$side * ($contact_x - 0.115)}]
    draw::rect metal1 [expr {min($edge, $x)}] [expr {$y - 0.39}] [expr {max($edge, $x)}] [expr {$y - 0.03}]
    draw::via via1 [expr {$x - 0.13}] [expr {$y - 0.34}] [expr {$x + 0.13}] [expr {$y - 0.08}]
}

# via 1 (and via 2) on the gate bar at x
proc gate_via {row x {up 0}} {
    set y [expr {[unit_y $row] + 0.64}]
    draw::via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$up} {
        draw::via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# Small switch: metal 1 out of both contacts and above the gate, each to a via 1. Returns
# the via centres {left right gate}.
proc small {name device x y} {
    draw::device $name $device {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0} $x $y
    set pads {}
    foreach side {-1 1} {
        set inner [expr {$x + $side * 0.105}]
        set outer [expr {$x + $side * 0.93}]
        draw::rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.39}] [expr {max($inner, $outer)}] [expr {$y + 0.03}]
        set px [expr {$x + $side * 0.75}]
        set py [expr {$y - 0.18}]
        draw::via via1 [expr {$px - 0.13}] [expr {$py - 0.13}] [expr {$px + 0.13}] [expr {$py + 0.13}]
        lappend pads [list $px $py]
    }
    draw::rect metal1 [expr {$x - 0.18}] [expr {$y + 0.24}] [expr {$x + 0.18}] [expr {$y + 0.98}]
    set gy [expr {$y + 0.74}]
    draw::via via1 [expr {$x - 0.13}] [expr {$gy - 0.13}] [expr {$x + 0.13}] [expr {$gy + 0.13}]
    lappend pads [list $x $gy]
    return $pads
}

# metal 2 from a switch pad to a metal 3 lane at y, with via 2 there
proc to_lane {pad y} {
    lassign $pad x py
    draw::rect metal2 [expr {$x - 0.15}] [expr {min($py, $y) - 0.18}] [expr {$x + 0.15}] [expr {max($py, $y) + 0.18}]
    draw::via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc draw_cell {} {
    draw::start leadoff

    # tracks and lanes (um)
    set vdd_x -5.4
    set n2_x -6.4
    set in_x -7.4
    set ilo_x 5.4
    set jog_x 6.4
    set edge 9.4
    set pfet_y 22.6
    set nfet_y 31.5
    set lane(g) 25.0
    set lane(ilo) 25.8
    set lane(vdd) 26.6
    set lane(lo_b) 27.4
    set lane(lo_en) 28.2
    set lane(vss) 29.0

    # UNIT COLUMN
    # Diode units (D) and series units (S) as D S S D D S S D, so both halves share one
    # centroid, with a dummy unit at each end.
    set order {dummy D S1 S2 D D S3 S4 D dummy}
    set row 0
    foreach unit $order {
        draw::device U$row pfet_01v8 {w 1 l 8 nf 1 guard 0 topc 1 botc 0} 0 [unit_y $row]
        incr row
    }

    set row 0
    foreach unit $order {
        set y [unit_y $row]
        switch $unit {
            dummy {
                # drain, gate and source all on vdd
                stub $row -1 $vdd_x
                draw::rect metal1 3.9 [expr {$y + 0.2}] 4.26 [expr {$y + 0.755}]
                gate_via $row -2.8
                draw::rect metal2 [expr {$vdd_x - 0.2}] [expr {$y + 0.46}] -2.62 [expr {$y + 0.82}]
            }
            D {
                stub $row -1 $vdd_x
                stub $row 1 $ilo_x
                gate_via $row 2.8
                draw::rect metal2 2.62 [expr {$y + 0.46}] [expr {$ilo_x + 0.2}] [expr {$y + 0.82}]
            }
            S1 {
                stub $row -1 $vdd_x
                stub $row 1 $jog_x
                gate_via $row 0 1
            }
            S2 {
                stub $row -1 $n2_x
                stub $row 1 $jog_x
                gate_via $row 0 1
            }
            S3 {
                stub $row -1 $n2_x
                stub $row 1 $jog_x
                gate_via $row 0 1
            }
            S4 {
                stub $row -1 $in_x
                stub $row 1 $jog_x
                gate_via $row 0 1
                set in_y $y
            }
        }
        incr row
    }

    # column tracks on metal 2, the series gate on metal 3 up the middle
    draw::rect metal2 [expr {$vdd_x - 0.2}] -1.9 [expr {$vdd_x + 0.2}] [expr {$lane(vdd) + 0.2}]
    draw::rect metal2 [expr {$ilo_x - 0.2}] [expr {[unit_y 1] - 0.45}] [expr {$ilo_x + 0.2}] [expr {$lane(ilo) + 0.2}]
    draw::rect metal2 [expr {$n2_x - 0.2}] [expr {[unit_y 3] - 0.39}] [expr {$n2_x + 0.2}] [expr {[unit_y 6] - 0.03}]
    draw::rect metal2 [expr {$jog_x - 0.2}] [expr {[unit_y 2] - 0.39}] [expr {$jog_x + 0.2}] [expr {[unit_y 3] - 0.03}]
    draw::rect metal2 [expr {$jog_x - 0.2}] [expr {[unit_y 6] - 0.39}] [expr {$jog_x + 0.2}] [expr {[unit_y 7] - 0.03}]
    draw::rect metal3 -0.2 [expr {[unit_y 2] + 0.44}] 0.2 [expr {$lane(g) + 0.2}]

    # SWITCHES
    # MPU and MPG feed the series gate from vdd or ilo, MNG closes the transmission gate with
    # MPG, and MPI with MNI make lo_b.
    lassign [small MPU pfet_01v8 -3.0 $pfet_y] left right gate
    to_lane $left $lane(vdd)
    to_lane $right $lane(g)
    to_lane $gate $lane(lo_en)
    lassign [small MPG pfet_01v8 0.0 $pfet_y] left right gate
    to_lane $left $lane(g)
    to_lane $right $lane(ilo)
    to_lane $gate $lane(lo_b)
    lassign [small MPI pfet_01v8 3.0 $pfet_y] left right gate
    to_lane $left $lane(lo_b)
    to_lane $right $lane(vdd)
    to_lane $gate $lane(lo_en)
    lassign [small MNG nfet_01v8 -1.5 $nfet_y] left right gate
    to_lane $left $lane(g)
    to_lane $right $lane(ilo)
    to_lane $gate $lane(lo_en)
    lassign [small MNI nfet_01v8 1.5 $nfet_y] left right gate
    to_lane $left $lane(lo_b)
    to_lane $right $lane(vss)
    to_lane $gate $lane(lo_en)
    set vss_x [lindex $right 0]

    # lanes on metal 3
    draw::rect metal3 -2.45 [expr {$lane(g) - 0.2}] 0.2 [expr {$lane(g) + 0.2}]
    draw::rect metal3 -0.95 [expr {$lane(ilo) - 0.2}] $edge [expr {$lane(ilo) + 0.2}]
    draw::via via2 [expr {$ilo_x - 0.14}] [expr {$lane(ilo) - 0.14}] [expr {$ilo_x + 0.14}] [expr {$lane(ilo) + 0.14}]
    draw::rect metal3 [expr {-$edge}] [expr {$lane(vdd) - 0.2}] 3.95 [expr {$lane(vdd) + 0.2}]
    draw::via via2 [expr {$vdd_x - 0.14}] [expr {$lane(vdd) - 0.14}] [expr {$vdd_x + 0.14}] [expr {$lane(vdd) + 0.14}]
    draw::rect metal3 -0.2 [expr {$lane(lo_b) - 0.2}] 2.45 [expr {$lane(lo_b) + 0.2}]
    draw::rect metal3 [expr {-$edge}] [expr {$lane(lo_en) - 0.2}] 3.2 [expr {$lane(lo_en) + 0.2}]
    draw::rect metal3 2.05 [expr {$lane(vss) - 0.2}] $edge [expr {$lane(vss) + 0.2}]

    # GUARD RINGS
    # The well ring holds the column and the pfet switches, the substrate ring the nfets.
    draw::ring n -8.6 -1.9 8.6 [expr {$pfet_y + 1.5}]
    draw::via via1 [expr {$vdd_x - 0.13}] -2.03 [expr {$vdd_x + 0.13}] -1.77
    draw::ring p -3.4 [expr {$nfet_y - 1.4}] 3.4 [expr {$nfet_y + 1.5}]
    draw::via via1 [expr {$vss_x - 0.13}] [expr {$nfet_y - 1.53}] [expr {$vss_x + 0.13}] [expr {$nfet_y - 1.27}]

    # PORTS
    draw::rect metal2 [expr {-$edge}] [expr {$in_y - 0.39}] [expr {$in_x + 0.2}] [expr {$in_y - 0.03}]
    draw::pin in metal2 1 [expr {-$edge}] [expr {$in_y - 0.39}] [expr {-$edge + 0.6}] [expr {$in_y - 0.03}]
    draw::pin lo_en metal3 2 [expr {-$edge}] [expr {$lane(lo_en) - 0.2}] [expr {-$edge + 0.6}] [expr {$lane(lo_en) + 0.2}]
    draw::pin ilo metal3 3 [expr {$edge - 0.6}] [expr {$lane(ilo) - 0.2}] $edge [expr {$lane(ilo) + 0.2}]
    draw::pin vdd metal3 4 [expr {-$edge}] [expr {$lane(vdd) - 0.2}] [expr {-$edge + 0.6}] [expr {$lane(vdd) + 0.2}]
    draw::pin vss metal3 5 [expr {$edge - 0.6}] [expr {$lane(vss) - 0.2}] $edge [expr {$lane(vss) + 0.2}]

    draw::finish leadoff
}

}

leadoff::draw_cell
quit -noprompt
