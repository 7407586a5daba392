source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval esd {

# Primary diodes are eight stripes of W 2 and L 12.5 each. The kit draws every stripe with its
# own cathode ring of minimum tap, which it joins on local interconnect only. The strike can't
# pass through local interconnect, so every ring side gets its own contacts and metal 1 here.
variable stripes 8
variable stripe_w 2.0
variable stripe_l 12.5
variable pitch 3.66
variable ring_offset 1.425

proc stripe_x {k} {
    variable stripes
    variable pitch
    return [expr {($k - ($stripes - 1) / 2.0) * $pitch}]
}

# contacts on one ring side
proc ring_contacts {x y1 y2} {
    draw::rect viali [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
}

# ring sides between two stripes, or one at an end, up to the rail plate
proc ring_finger {x1 x2 y1 y2} {
    draw::rect metal1 [expr {$x1 - 0.115}] $y1 [expr {$x2 + 0.115}] $y2
    ring_contacts $x1 $y1 $y2
    if {$x2 > $x1} {
        ring_contacts $x2 $y1 $y2
    }
    set centre [expr {($x1 + $x2) / 2.0}]
    draw::via via1 [expr {$centre - 0.2}] [expr {$y1 + 0.2}] [expr {$centre + 0.2}] [expr {$y2 - 0.2}]
    draw::via via2 [expr {$centre - 0.2}] [expr {$y1 + 0.2}] [expr {$centre + 0.2}] [expr {$y2 - 0.2}]
}

# primary diode with its pad fingers running to y_pad
proc primary {name device y y_pad} {
    variable stripes
    variable stripe_w
    variable stripe_l
    variable ring_offset
    draw::device $name $device [list w $stripe_w l $stripe_l nx $stripes ny 1 doverlap 0 guard 0] 0 $y

    set y1 [expr {$y - $stripe_l / 2.0}]
    set y2 [expr {$y + $stripe_l / 2.0}]

    # pad fingers
    for {set k 0} {$k < $stripes} {incr k} {
        set x [stripe_x $k]
        draw::via via1 [expr {$x - 0.75}] [expr {$y1 + 0.3}] [expr {$x + 0.75}] [expr {$y2 - 0.3}]
        draw::rect metal2 [expr {$x - 0.8}] [expr {min($y1, $y_pad) + 0.25}] [expr {$x + 0.8}] [expr {max($y2, $y_pad) - 0.25}]
    }

    # ring fingers
    set first [expr {[stripe_x 0] - $ring_offset}]
    set last [expr {[stripe_x [expr {$stripes - 1}]] + $ring_offset}]
    ring_finger $first $first $y1 $y2
    for {set k 0} {$k < $stripes - 1} {incr k} {
        ring_finger [expr {[stripe_x $k] + $ring_offset}] [expr {[stripe_x [expr {$k + 1}]] - $ring_offset}] $y1 $y2
    }
    ring_finger $last $last $y1 $y2
}

# The kit's procedure wells the whole inside of an n ring, so only a band of well is kept.
proc ring {kind x1 y1 x2 y2} {
    draw::ring $kind $x1 $y1 $x2 $y2
    if {$kind eq "n"} {
        box values [draw::um [expr {$x1 + 0.58}]] [draw::um [expr {$y1 + 0.58}]] \
            [draw::um [expr {$x2 - 0.58}]] [draw::um [expr {$y2 - 0.58}]]
        erase nwell
    }
}

proc draw_cell {} {
    variable stripe_l
    variable ring_offset
    draw::start esd_in

    # cell outline and bands (um)
    set left -17.5
    set right 42.0
    set bottom -10.5
    set top 50.0
    set ring_x 15.6
    set plate_x 16.2
    set d2_y 0.0
    set d1_y 24.0
    set pad_y1 9.3
    set pad_y2 14.7

    # PRIMARY DIODES
    # D2 (pad to vss) below, D1 (pad to vdd) above, the pad band between them.
    primary D2 diode_pw2nd_05v5 $d2_y $pad_y2
    primary D1 diode_pd2nw_05v5 $d1_y $pad_y1

    # GUARD RINGS
    # The pad diodes inject carriers when they conduct: a substrate ring on vss round D1
    # collects the holes from its well, and a well ring on vdd round D2 the electrons.
    set half [expr {$stripe_l / 2.0 + 1.7}]
    set d1_ring_top [expr {$d1_y + $half}]
    ring p [expr {-$ring_x}] [expr {$d1_y - $half}] $ring_x $d1_ring_top
    ring n [expr {-$ring_x}] [expr {$d2_y - $half}] $ring_x [expr {$d2_y + $half}]

    # PAD BAND
    draw::rect metal2 -14.0 $pad_y1 14.0 $pad_y2
    draw::via via2 -13.8 [expr {$pad_y1 + 0.2}] 13.8 [expr {$pad_y2 - 0.2}]
    draw::rect metal3 $left $pad_y1 36.6 $pad_y2
    # metal 4 doubles the pad band, which carries the whole strike
    draw::rect metal4 $left $pad_y1 36.6 $pad_y2
    draw::via via3 [expr {$left + 0.3}] [expr {$pad_y1 + 0.3}] 36.3 [expr {$pad_y2 - 0.3}]

    # RAIL PLATES
    # vss on metal 3 over D2 and along the bottom edge, vdd over D1, the secondary diodes and the top edge
    draw::rect metal3 $left $bottom $plate_x [expr {$pad_y1 - 0.6}]
    draw::rect metal3 $left $bottom $right [expr {$bottom + 2.0}]
    draw::rect metal3 $left [expr {$pad_y2 + 0.6}] $plate_x $top
    draw::rect metal3 $left [expr {$top - 2.0}] $right $top

    # ring straps: the D1 substrate ring down the left side to vss, the D2 well ring up the right to vdd
    set x [expr {-$ring_x}]
    draw::via via1 [expr {$x - 0.13}] [expr {$d1_y - 5.0}] [expr {$x + 0.13}] [expr {$d1_y + 5.0}]
    draw::rect metal2 [expr {$x - 0.4}] [expr {$bottom + 0.5}] [expr {$x + 0.4}] [expr {$d1_y + 5.0}]
    draw::via via2 [expr {$x - 0.2}] [expr {$bottom + 0.7}] [expr {$x + 0.2}] [expr {$d2_y + 5.0}]
    set x $ring_x
    draw::via via1 [expr {$x - 0.13}] [expr {$d2_y - 5.0}] [expr {$x + 0.13}] [expr {$d2_y + 5.0}]
    draw::rect metal2 [expr {$x - 0.4}] [expr {$d2_y - 5.0}] [expr {$x + 0.4}] [expr {$d1_y + 9.0}]
    draw::via via2 [expr {$x - 0.2}] [expr {$d1_y - 5.0}] [expr {$x + 0.2}] [expr {$d1_y + 8.8}]

    # SERIES RESISTOR
    # Three W 5.73 segments in parallel, pad end at the bottom, in end at the top
    set r_x 27.0
    set r_y 19.5
    set r_pitch 6.21
    draw::device R1 res_high_po_5p73 {l 51.6 nx 3 guard 0} $r_x $r_y
    set r_end [expr {51.6 / 2.0}]
    draw::rect metal3 [expr {$plate_x + 0.8}] [expr {$r_y - $r_end - 1.7}] 36.6 $pad_y2
    foreach k {-1 0 1} {
        set x [expr {$r_x + $k * $r_pitch}]
        set y1 [expr {$r_y - $r_end - 1.6}]
        set y2 [expr {$r_y - $r_end - 0.3}]
        draw::via via1 [expr {$x - 2.5}] $y1 [expr {$x + 2.5}] $y2
        draw::via via2 [expr {$x - 2.5}] $y1 [expr {$x + 2.5}] $y2
    }
    set in_y1 [expr {$r_y + $r_end + 0.3}]
    set in_y2 [expr {$r_y + $r_end + 1.8}]
    draw::rect metal1 [expr {$r_x - $r_pitch - 2.8}] $in_y1 [expr {$r_x + $r_pitch + 2.8}] $in_y2
    foreach k {-1 0 1} {
        set x [expr {$r_x + $k * $r_pitch}]
        draw::via via1 [expr {$x - 2.5}] [expr {$in_y1 + 0.1}] [expr {$x + 2.5}] [expr {$in_y2 - 0.1}]
    }

    # SECONDARY DIODES
    # D3 (in to vdd) and D4 (vss to in) above D1, on the in line
    set d3_x 8.0
    set d4_x 2.0
    set s_y 41.0
    draw::device D3 diode_pd2nw_05v5 {w 2 l 10} $d3_x $s_y
    draw::device D4 diode_pw2nd_05v5 {w 2 l 10} $d4_x $s_y
    foreach x [list $d3_x $d4_x] {
        draw::via via1 [expr {$x - 0.75}] [expr {$s_y - 4.5}] [expr {$x + 0.75}] [expr {$s_y + 4.5}]
        draw::rect metal2 [expr {$x - 0.8}] [expr {$s_y - 4.55}] [expr {$x + 0.8}] $in_y2
    }
    draw::rect metal2 [expr {$d4_x - 0.8}] $in_y1 $right $in_y2

    # D3 ring to the vdd plate
    foreach side {-1 1} {
        set x [expr {$d3_x + $side * $ring_offset}]
        draw::rect metal1 [expr {$x - 0.2}] [expr {$s_y - 4.5}] [expr {$x + 0.2}] [expr {$s_y + 4.5}]
        ring_contacts $x [expr {$s_y - 4.5}] [expr {$s_y + 4.5}]
        draw::via via1 [expr {$x - 0.13}] [expr {$s_y - 4.0}] [expr {$x + 0.13}] [expr {$s_y + 4.0}]
        draw::via via2 [expr {$x - 0.16}] [expr {$s_y - 4.0}] [expr {$x + 0.16}] [expr {$s_y + 4.0}]
    }

    # D4 ring down to the D1 substrate ring
    foreach side {-1 1} {
        set x [expr {$d4_x + $side * $ring_offset}]
        draw::rect metal1 [expr {$x - 0.2}] [expr {$d1_ring_top - 0.1}] [expr {$x + 0.2}] [expr {$s_y + 4.5}]
        ring_contacts $x [expr {$s_y - 4.5}] [expr {$s_y + 4.5}]
    }

    # PORTS
    draw::pin pad metal3 1 $left $pad_y1 [expr {$left + 0.6}] $pad_y2
    draw::pin in metal2 2 [expr {$right - 0.6}] $in_y1 $right $in_y2
    draw::pin vdd metal3 3 $left [expr {$top - 2.0}] $right $top
    draw::pin vss metal3 4 $left $bottom $right [expr {$bottom + 2.0}]

    draw::finish esd_in
}

}

esd::draw_cell
quit -noprompt
