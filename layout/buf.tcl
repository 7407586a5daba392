# DRAWING HELPERS
# Coordinates are in um. Every contact and via is painted as Magic's contact type,
# which Magic cuts into an array when the GDS is written.

proc buf_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc buf_via {layer x1 y1 x2 y2} {
    set bottom [dict get {via1 m1 via2 m2 via3 m3} $layer]
    set top [dict get {via1 m2 via2 m3 via3 m4} $layer]
    buf_rect $bottom [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    buf_rect $top [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    buf_rect $layer $x1 $y1 $x2 $y2
}

# square via of the given size centred on x y
proc buf_via_at {layer x y {size 0.32}} {
    set h [expr {$size / 2.0}]
    buf_via $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc buf_device {name device params x y} {
    global buf_dev
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$params]
    box values 0 0 0 0
    set inst [getcell $cell child 0 0 parent ${x}um ${y}um]
    select cell $inst
    identify $name
    select clear
    set buf_dev($name) [dict merge $params [dict create x $x y $y cell $cell]]
    if {[dict exists $params nf]} {
        dict set buf_dev($name) pitch [expr {[dict get $params l] + 0.29}]
    }
}

# x of diffusion contact k of a device
proc buf_cx {name k} {
    global buf_dev
    set d $buf_dev($name)
    set nf [dict get $d nf]
    set pitch [dict get $d pitch]
    return [expr {[dict get $d x] - $nf * $pitch / 2.0 + $k * $pitch}]
}

# y range of the gate contacts on side 1 (top) or -1 (bottom)
proc buf_pad_y {name side} {
    global buf_dev
    set d $buf_dev($name)
    set offset [expr {[string match *pfet* [dict get $d cell]] ? 0.32 : 0.275}]
    set centre [expr {[dict get $d y] + $side * ([dict get $d w] / 2.0 + $offset)}]
    return [list [expr {$centre - 0.115}] [expr {$centre + 0.115}]]
}

# metal 1 across the gate contacts of fingers first..last
proc buf_gate_bar {name side first last} {
    lassign [buf_pad_y $name $side] y1 y2
    buf_rect m1 [expr {[buf_cx $name $first] + 0.165}] $y1 [expr {[buf_cx $name [expr {$last + 1}]] - 0.165}] $y2
}

# metal 1 from a diffusion contact to the gate contacts beside it
proc buf_gate_tie {name side k} {
    global buf_dev
    set d $buf_dev($name)
    lassign [buf_pad_y $name $side] y1 y2
    set edge [expr {[dict get $d y] + $side * [dict get $d w] / 2.0}]
    set x [buf_cx $name $k]
    if {$side > 0} {
        buf_rect m1 [expr {$x - 0.5}] [expr {$edge - 0.3}] [expr {$x + 0.5}] $y2
    } else {
        buf_rect m1 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] [expr {$edge + 0.3}]
    }
}

# via 1 from diffusion contacts to a metal 2 strap between y1 and y2
proc buf_strap {name contacts y1 y2 x1 x2} {
    buf_rect m2 $x1 $y1 $x2 $y2
    foreach k $contacts {
        set x [buf_cx $name $k]
        buf_rect m1 [expr {$x - 0.18}] [expr {$y1 + 0.05}] [expr {$x + 0.18}] [expr {$y2 - 0.05}]
        buf_via via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
    }
}

# metal 1 stub from a gate bar to a metal 2 line at y
proc buf_gate_stub {name side x y} {
    lassign [buf_pad_y $name $side] y1 y2
    if {$side > 0} {
        buf_rect m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$y + 0.2}]
    } else {
        buf_rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $y2
    }
    buf_via_at via1 $x $y 0.26
}

proc buf_ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type pwell}
    }
    # vias stop short of the corners, where the side arrays would merge
    set params [dict merge $sky130::ruleset $types \
        {viagb 90 viagt 90 viagl 90 viagr 90 full_metal 1}]
    box values [expr {($x1 + $x2) / 2.0}]um [expr {($y1 + $y2) / 2.0}]um \
        [expr {($x1 + $x2) / 2.0}]um [expr {($y1 + $y2) / 2.0}]um
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
    buf_rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y1 + 0.115}]
    buf_rect m1 [expr {$x1 - 0.115}] [expr {$y2 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    buf_rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y2 + 0.115}]
    buf_rect m1 [expr {$x2 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
}

# n-tap strip across the well at y, joined to the ring sides at x1 and x2
proc buf_tap_strip {x1 x2 y} {
    box values [expr {($x1 + $x2) / 2.0}]um ${y}um [expr {($x1 + $x2) / 2.0}]um ${y}um
    sky130::draw_contact [expr {$x2 - $x1}] 0 0 0.08 0.17 nsd nsc li horz
    buf_rect mcon [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    buf_rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

proc buf_port {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port $name make $index
}

# BUFFER CELL
proc buf_draw {} {
    global buf_dev
    array unset buf_dev

    load buf
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    tech unlock *
    units internal
    snap internal

    # cell size (ring centres)
    set width 88.0
    set height 90.0
    set nring_top 21.5
    set wring_bottom 23.5

    # RINGS
    # The outer ring and the NMOS ring are substrate taps on vss. The n-well ring
    # is drawn last so that its well replaces the marker the substrate rings paint.
    buf_ring p 0 0 $width $height
    buf_ring p 1.5 1.5 [expr {$width - 1.5}] $nring_top
    buf_ring n 1.5 $wring_bottom [expr {$width - 1.5}] [expr {$height - 1.5}]
    # Latch-up needs a well tap within 15 um of every p-diffusion, so two strips
    # cross the well: between the pair rows and below the bias row.
    buf_tap_strip 1.5 [expr {$width - 1.5}] 41.5
    buf_tap_strip 1.5 [expr {$width - 1.5}] 58.9

    # DEVICES
    # bias row: dummy, MPR (2 fingers), MPT (4), MP7 (20), dummy
    buf_device bias pfet_01v8_lvt {w 25 l 2 nf 28 guard 0} 41.0 72.5
    # input pair, ABBA over BAAB, each row with a dummy finger at both ends
    buf_device pair_top pfet_01v8_lvt {w 12.5 l 1.5 nf 10 guard 0} 20.39 49.0
    buf_device pair_bottom pfet_01v8_lvt {w 12.5 l 1.5 nf 10 guard 0} 20.39 34.0
    # mirror, MN3 (A) and MN4 (B) as ABBAABBA with a dummy finger at both ends
    buf_device mirror nfet_01v8_lvt {w 12 l 4 nf 10 guard 0} 25.2 11.0
    buf_device stage2 nfet_01v8_lvt {w 15 l 1 nf 20 guard 0} 65.35 11.0
    buf_device rz res_high_po_1p41 {l 10 guard 0} 49.1 12.8
    # Cc as two MIM capacitors, because the kit draws none wider than 30 um
    buf_device cc1 cap_mim_m3_1 {w 16 l 30} 42.43 40.7
    buf_device cc2 cap_mim_m3_1 {w 16 l 30} 61.43 40.7

    # BIAS ROW
    # contacts: 0 1 vdd, 2 ib, 3 vdd, 4 tail, 5 vdd, 6 tail, 7.. odd vdd, even out, 28 vdd
    # MPR and MPT gates are on ib, MP7 gates on stage2_gate, which the park switch feeds.
    buf_gate_bar bias 1 1 6
    buf_gate_bar bias 1 7 26
    buf_gate_tie bias 1 0
    buf_gate_tie bias 1 28
    # MPR diode: drain contact joined to the gate bar above it
    set x [buf_cx bias 2]
    lassign [buf_pad_y bias 1] y1 y2
    buf_rect m1 [expr {$x - 0.115}] 84.9 [expr {$x + 0.115}] $y2

    set vdd_contacts {0 1 3 5}
    set out_contacts {}
    for {set k 7} {$k <= 27} {incr k 2} {lappend vdd_contacts $k}
    for {set k 8} {$k <= 26} {incr k 2} {lappend out_contacts $k}
    lappend vdd_contacts 28
    buf_strap bias $vdd_contacts 77.0 80.0 1.3 [expr {$width - 1.3}]
    buf_via via1 1.37 77.1 1.63 79.9
    buf_via via1 [expr {$width - 1.63}] 77.1 [expr {$width - 1.37}] 79.9
    buf_strap bias {4 6} 67.0 70.0 [expr {[buf_cx bias 4] - 0.3}] [expr {[buf_cx bias 6] + 0.3}]
    buf_strap bias $out_contacts 67.0 70.0 [expr {[buf_cx bias 8] - 0.3}] 72.36

    # ib to the left edge, and on metal 3 over the row to the park switch
    set x [buf_cx bias 2]
    buf_gate_stub bias 1 [expr {$x + 0.9}] 86.8
    buf_rect m2 0 86.5 [expr {$x + 1.2}] 87.1
    buf_via_at via2 [expr {$x - 0.5}] 86.8 0.28
    buf_rect m3 [expr {$x - 0.8}] 86.5 75.65 87.1
    buf_rect m3 75.35 33.7 75.65 87.1

    # stage2_gate from the end of the MP7 bar, on metal 3 down the right of the row
    set x [expr {([buf_cx bias 26] + [buf_cx bias 27]) / 2.0}]
    buf_gate_stub bias 1 $x 85.75
    buf_via_at via2 $x 85.75 0.28
    buf_rect m3 [expr {$x - 0.225}] 85.45 74.45 86.05
    buf_rect m3 74.15 54.6 74.45 86.05

    # INPUT PAIR
    # top row: 0 1 tail, 2 x, 3 tail, 4 d, 5 tail, 6 d, 7 tail, 8 x, 9 10 tail
    # bottom row: the same with x and d exchanged
    set xl 10.29
    set xr 30.49
    set inp_x 8.79
    set inm_x 31.99
    foreach {row side x_contacts d_contacts a_bars b_bars} {
        pair_top 1 {2 8} {4 6} {{1 2} {7 8}} {{3 6}}
        pair_bottom -1 {4 6} {2 8} {{3 6}} {{1 2} {7 8}}
    } {
        set y [dict get $buf_dev($row) y]
        set left [expr {[buf_cx $row 0] - 0.3}]
        set right [expr {[buf_cx $row 10] + 0.3}]
        buf_strap $row $x_contacts [expr {$y + 2.5}] [expr {$y + 4.5}] [expr {$xl - 0.4}] $right
        buf_strap $row {0 1 3 5 7 9 10} [expr {$y - 1.0}] [expr {$y + 1.0}] $left $right
        buf_strap $row $d_contacts [expr {$y - 4.5}] [expr {$y - 2.5}] $left [expr {$xr + 0.4}]
        buf_via via2 [expr {$xl - 0.14}] [expr {$y + 3.36}] [expr {$xl + 0.14}] [expr {$y + 3.64}]
        buf_via via2 [expr {$xr - 0.14}] [expr {$y - 3.64}] [expr {$xr + 0.14}] [expr {$y - 3.36}]
        buf_via_at via2 20.39 $y 0.28

        # dummy fingers: gate tied to their tail contacts
        buf_gate_tie $row $side 0
        buf_gate_tie $row $side 10

        # gate lines: inp next to the row, inm beyond it
        lassign [buf_pad_y $row $side] p1 p2
        set pad [expr {($p1 + $p2) / 2.0}]
        set near [expr {$pad + $side * 1.0}]
        set far [expr {$pad + $side * 2.0}]
        set a_right 0
        set b_left 1e9
        foreach bar $a_bars {
            lassign $bar first last
            buf_gate_bar $row $side $first $last
            set x [expr {([buf_cx $row $first] + [buf_cx $row [expr {$last + 1}]]) / 2.0}]
            buf_gate_stub $row $side $x $near
            set a_right [expr {max($a_right, $x + 0.2)}]
        }
        foreach bar $b_bars {
            lassign $bar first last
            buf_gate_bar $row $side $first $last
            set x [expr {([buf_cx $row $first] + [buf_cx $row [expr {$last + 1}]]) / 2.0}]
            buf_gate_stub $row $side $x $far
            set b_left [expr {min($b_left, $x - 0.2)}]
        }
        buf_rect m2 [expr {$inp_x - 0.3}] [expr {$near - 0.25}] $a_right [expr {$near + 0.25}]
        buf_rect m2 $b_left [expr {$far - 0.25}] [expr {$inm_x + 0.3}] [expr {$far + 0.25}]
        buf_via_at via2 $inp_x $near 0.28
        buf_via_at via2 $inm_x $far 0.28
    }

    # pair verticals on metal 3
    set top [dict get $buf_dev(pair_top) y]
    set bottom [dict get $buf_dev(pair_bottom) y]
    buf_rect m3 [expr {$inp_x - 0.3}] 19.4 [expr {$inp_x + 0.3}] [expr {$top + 7.87}]
    buf_rect m3 [expr {$inm_x - 0.3}] [expr {$bottom - 8.87}] [expr {$inm_x + 0.3}] [expr {$top + 8.87}]
    buf_rect m3 [expr {$xl - 0.3}] 13.9 [expr {$xl + 0.3}] [expr {$top + 3.8}]
    buf_rect m3 [expr {$xr - 0.3}] 10.6 [expr {$xr + 0.3}] [expr {$top - 3.2}]

    # tail from MPT down to both rows
    buf_rect m3 20.09 $bottom 20.69 68.5
    buf_via via2 20.25 67.2 20.53 69.8

    # inp to the left edge, inm along the bottom of the n-well to the right edge
    buf_rect m3 0 40.2 [expr {$inp_x + 0.3}] 41.2
    set far [expr {$bottom - 8.57}]
    buf_rect m2 [expr {$inm_x - 0.3}] [expr {$far - 0.25}] $width [expr {$far + 0.25}]

    # MIRROR
    # contacts: 0 vss, 1 d, 2 vss, 3 x, 4 vss, 5 d, 6 vss, 7 x, 8 vss, 9 d, 10 vss
    set y [dict get $buf_dev(mirror) y]
    buf_gate_bar mirror 1 1 8
    buf_gate_tie mirror 1 0
    buf_gate_tie mirror 1 10
    # MN3 diode: the middle drain contact joined to the gate bar
    set x [buf_cx mirror 5]
    lassign [buf_pad_y mirror 1] y1 y2
    buf_rect m1 [expr {$x - 0.115}] [expr {$y + 5.9}] [expr {$x + 0.115}] $y2
    buf_strap mirror {3 7} [expr {$y + 2.75}] [expr {$y + 4.25}] [expr {$xl - 0.4}] 49.4
    buf_strap mirror {1 5 9} [expr {$y - 0.75}] [expr {$y + 0.75}] [expr {[buf_cx mirror 1] - 0.3}] [expr {[buf_cx mirror 9] + 0.3}]
    buf_strap mirror {0 2 4 6 8 10} [expr {$y - 4.25}] [expr {$y - 2.75}] 1.3 [expr {[buf_cx mirror 10] + 0.3}]
    buf_via via1 1.37 [expr {$y - 4.15}] 1.63 [expr {$y - 2.85}]
    buf_via via2 [expr {$xl - 0.14}] [expr {$y + 3.36}] [expr {$xl + 0.14}] [expr {$y + 3.64}]
    buf_via via2 [expr {$xr - 0.14}] [expr {$y - 0.14}] [expr {$xr + 0.14}] [expr {$y + 0.14}]

    # SECOND STAGE
    # contacts: even vss, odd out
    set y [dict get $buf_dev(stage2) y]
    buf_gate_bar stage2 1 0 19
    set vss_contacts {}
    set out_contacts {}
    for {set k 0} {$k <= 20} {incr k 2} {lappend vss_contacts $k}
    for {set k 1} {$k <= 19} {incr k 2} {lappend out_contacts $k}
    buf_strap stage2 $out_contacts [expr {$y + 2.0}] [expr {$y + 5.0}] [expr {[buf_cx stage2 1] - 0.3}] [expr {[buf_cx stage2 19] + 0.3}]
    buf_strap stage2 $vss_contacts [expr {$y - 5.0}] [expr {$y - 2.0}] [expr {[buf_cx stage2 0] - 0.3}] [expr {$width - 1.3}]
    buf_via via1 [expr {$width - 1.63}] [expr {$y - 4.9}] [expr {$width - 1.37}] [expr {$y - 2.1}]

    # PARK
    # MN7 holds out, MN8 holds the bus (inp), MP8 and MP9 take MP7's gate from ib to vdd,
    # MP10 and MP11 lift x, and MPI with MNI make park_b. MN8 sits left of the mirror, under the inp riser, to keep
    # the bus short. The other nfets sit right of the second stage, the pfets right of the
    # capacitors, and park and park_b climb between them on metal 4.
    # The generator shifts a device with one gate contact: the channel centre moves away from
    # the contact by 0.155 um (nfet) or 0.18 um (pfet).
    buf_device park nfet_01v8 {w 4 l 0.5 nf 1 guard 0 topc 0 botc 1} 82.0 13.0
    buf_device park_inverter_n nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1} 84.4 13.0
    buf_device bus_shunt nfet_01v8 {w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0} 6.2 19.8
    buf_device stage2_switch pfet_01v8_lvt {w 10 l 0.5 nf 2 guard 0 topc 0 botc 1} 77.0 51.0
    buf_device stage2_off pfet_01v8 {w 1 l 0.5 nf 1 guard 0 topc 0 botc 1} 79.8 54.62
    buf_device park_inverter_p pfet_01v8 {w 0.84 l 0.5 nf 1 guard 0 topc 0 botc 1} 83.0 54.62
    buf_device x_pull pfet_01v8_lvt {w 5 l 2 nf 1 guard 0 topc 0 botc 1} 77.5 37.0
    buf_device x_switch pfet_01v8 {w 1 l 0.5 nf 1 guard 0 topc 0 botc 1} 81.0 39.0

    # park: the port line, a metal 3 riser beside the nfets and a metal 4 riser to the pfets
    buf_rect m1 81.8 9.97 82.2 10.85
    buf_via_at via1 82.0 10.2 0.26
    buf_via_at via2 82.0 10.2 0.28
    buf_rect m3 81.7 9.9 $width 10.5
    buf_rect m3 85.35 9.9 85.65 22.75
    buf_via_at via3 85.5 20.7 0.32
    buf_rect m4 85.35 20.5 85.65 45.6
    # to the inverter nfet
    buf_rect m1 84.255 12.25 85.68 12.55
    buf_rect m1 84.255 12.25 84.545 12.7
    buf_via_at via1 85.5 12.4 0.26
    buf_via_at via2 85.5 12.4 0.28
    # to the bus shunt, left along the gap between the rings
    buf_via_at via2 85.5 22.5 0.28
    buf_rect m2 6.05 22.25 85.68 22.75
    buf_rect m2 6.05 20.42 6.35 22.75
    buf_rect m1 6.04 20.015 6.36 20.78
    buf_via_at via1 6.2 20.6 0.26
    # to the switch and the inverter pfet
    foreach layer {via3 via2 via1} size {0.32 0.28 0.26} {
        buf_via_at $layer 85.5 45.35 $size
    }
    buf_rect m3 85.25 45.1 85.75 45.6
    buf_rect m1 76.375 45.2 85.68 45.5
    buf_rect m1 76.375 45.2 77.625 45.975
    buf_rect m1 82.8 45.2 83.2 54.1

    # MN7: drain to the out strap of the second stage, source over to the vss strap
    buf_rect m2 [buf_cx stage2 19] 13.0 81.9 16.0
    buf_rect m1 81.425 14.32 81.785 14.68
    buf_via_at via1 81.605 14.5 0.26
    buf_rect m1 82.28 14.0 83.36 15.0
    buf_rect m1 83.0 8.2 83.36 15.0
    buf_via_at via1 83.18 8.5 0.26

    # MNI: source to the ring, drain (park_b) up to metal 4
    buf_rect m1 84.505 13.0 [expr {$width - 1.385}] 13.3
    buf_rect m1 84.065 13.3 84.295 14.48
    buf_rect m1 84.0 14.12 84.36 14.48
    foreach layer {via1 via2 via3} size {0.26 0.28 0.32} {
        buf_via_at $layer 84.18 14.3 $size
    }
    buf_rect m3 83.93 14.05 84.43 14.55

    # MN8, left of the mirror under the inp riser: drain to inp, source to the ring
    buf_rect m1 6.415 19.485 6.775 19.805
    buf_via_at via1 6.595 19.645 0.26
    buf_rect m2 6.415 19.465 [expr {$inp_x + 0.225}] 19.825
    buf_via_at via2 $inp_x 19.645 0.28
    buf_rect m1 1.5 19.435 5.92 19.855

    # park_b: metal 4 down to metal 2, across to the MP9 gate and the MPI drain
    buf_via_at via3 84.18 53.98 0.32
    buf_via_at via2 84.18 53.98 0.28
    buf_rect m3 83.93 53.73 84.43 54.23
    buf_rect m4 84.03 14.1 84.33 54.23
    buf_rect m2 79.6 53.78 84.4 54.18
    buf_rect m1 79.64 53.82 79.96 54.14
    buf_via_at via1 79.8 53.98 0.26
    buf_rect m1 82.44 54.72 82.76 55.08
    buf_via_at via1 82.6 54.9 0.26
    buf_rect m2 82.45 53.78 82.75 55.08

    # ib to the MP8 sources (outer contacts)
    buf_via_at via2 75.5 55.8 0.28
    buf_rect m2 75.275 55.6 78.0 56.0
    foreach k {0 2} {
        set x [buf_cx stage2_switch $k]
        buf_rect m1 [expr {$x - 0.18}] 55.62 [expr {$x + 0.18}] 55.98
        buf_via_at via1 $x 55.8 0.26
    }

    # stage2_gate to the MP8 drain (middle contact) and the MP9 drain
    buf_via_at via2 74.3 54.8 0.28
    buf_rect m2 74.075 54.6 79.585 55.0
    foreach x [list [buf_cx stage2_switch 1] 79.405] {
        buf_rect m1 [expr {$x - 0.18}] 54.62 [expr {$x + 0.18}] 54.98
        buf_via_at via1 $x 54.8 0.26
    }

    # MP10: gate on ib, source up to the lower tap strip, drain across to MP11
    foreach layer {via2 via1} size {0.28 0.26} {
        buf_via_at $layer 75.5 33.95 $size
    }
    buf_rect m1 75.32 33.8 77.4 34.1
    buf_rect m1 77.0 33.8 77.4 34.475
    buf_rect m1 76.24 39.6 76.47 41.5
    buf_rect m1 78.53 39.3 80.72 39.6

    # MP11: gate on park_b, drain to x, which drops on metal 4 to the end of the MN6 gate bar
    foreach layer {via3 via2} size {0.32 0.28} {
        buf_via_at $layer 84.18 38.05 $size
    }
    buf_rect m3 83.93 37.8 84.43 38.3
    buf_via_at via1 84.18 38.05 0.26
    buf_rect m1 80.8 37.9 84.36 38.2
    buf_rect m1 80.77 37.9 81.23 38.475
    buf_rect m1 81.28 39.2 82.78 39.6
    foreach layer {via1 via2 via3} size {0.26 0.28 0.32} {
        buf_via_at $layer 82.6 39.4 $size
    }
    buf_rect m3 82.35 39.15 82.85 39.65
    buf_rect m4 82.45 19.2 82.75 39.65
    foreach layer {via3 via2 via1} size {0.32 0.28 0.26} {
        buf_via_at $layer 82.6 19.4 $size
    }
    buf_rect m3 82.35 19.15 82.85 19.65
    buf_rect m1 77.4 19.25 82.78 19.55
    buf_rect m1 77.4 18.66 77.7 19.55

    # MP9 and MPI sources up to the tap strip
    foreach x {80.195 83.395} {
        buf_rect m1 [expr {$x - 0.115}] 55.2 [expr {$x + 0.115}] 58.9
    }

    # x from the mirror to Rz and the second-stage gate
    lassign [buf_pad_y stage2 1] y1 y2
    buf_rect m1 48.8 $y1 [expr {[buf_cx stage2 0] + 0.3}] $y2
    buf_rect m2 48.8 14.0 49.4 19.1
    buf_via_at via1 49.1 18.8 0.26

    # out on metal 3: bias row, capacitors, second stage and the right edge
    buf_rect m3 70.2 13.0 72.36 70.0
    buf_via via2 71.0 67.2 71.7 69.8
    buf_via via2 71.0 13.2 71.7 15.8
    buf_rect m3 51.3 25.5 52.6 55.9
    buf_rect m3 72.36 29.5 $width 30.5

    # nc: capacitor top plates joined below them and taken down to Rz
    buf_rect m4 40.43 24.0 44.43 26.5
    buf_rect m4 59.43 24.0 63.43 26.5
    buf_rect m4 40.43 24.0 63.43 25.0
    buf_rect m4 48.5 6.3 49.5 25.0
    foreach layer {via1 via2 via3} {
        buf_via_at $layer 49.1 6.8 0.32
    }
    buf_rect m3 48.8 6.5 49.4 7.1

    # SUPPLY RAILS
    buf_rect m2 0 [expr {$height - 2.0}] $width [expr {$height - 1.0}]
    buf_via via1 1.37 [expr {$height - 1.63}] [expr {$width - 1.37}] [expr {$height - 1.37}]
    buf_rect m2 0 -0.5 $width 2.0
    buf_via via1 1.0 -0.13 [expr {$width - 1.0}] 0.13
    buf_via via1 2.0 1.37 [expr {$width - 2.0}] 1.63

    # PORTS
    buf_port inp 1 metal3 0 40.2 0.6 41.2
    buf_port inm 2 metal2 [expr {$width - 0.6}] [expr {$far - 0.25}] $width [expr {$far + 0.25}]
    buf_port out 3 metal3 [expr {$width - 0.6}] 29.5 $width 30.5
    buf_port ib 4 metal2 0 86.5 0.6 87.1
    buf_port park 5 metal3 [expr {$width - 0.6}] 9.9 $width 10.5
    buf_port vdd 6 metal2 0 [expr {$height - 2.0}] $width [expr {$height - 1.0}]
    buf_port vss 7 metal2 0 -0.5 $width 2.0

    # The kit's ring procedure leaves its own box as the cell's fixed box.
    property FIXED_BBOX {}

    select clear
    snap lambda
    units lambda
    save buf
    foreach child [cellname list children buf] {
        writeall force $child
    }
}

# STANDALONE RUN
if {[lsearch -glob $argv *buf.tcl] >= 0} {
    buf_draw
    gds write buf.gds
    quit -noprompt
}
