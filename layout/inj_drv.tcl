source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval drv {

variable dev

# DEVICE GEOMETRY
# Every MOS here has gate contacts on one side only, and its channel sits off the cell's
# origin by half the contact row, towards the other side. Short multi-finger devices are
# avoided, because the kit staggers their gate contacts over both sides.
proc mos {name device params x y} {
    variable dev
    draw::device $name $device $params $x $y
    set type [string index $device 0]
    set w [dict get $params w]
    set l [dict get $params l]
    set side [expr {[dict get $params topc] ? 1 : -1}]
    set offset [expr {$type eq "p" ? 0.18 : 0.155}]
    set dev($name) [dict create x $x w $w l $l nf [dict get $params nf] type $type side $side \
        pitch [expr {$l + 0.29}] yc [expr {$y - $side * $offset}]]
}

proc get {name key} {
    variable dev
    return [dict get $dev($name) $key]
}

# x of diffusion contact k
proc cx {name k} {
    return [expr {[get $name x] + ($k - [get $name nf] / 2.0) * [get $name pitch]}]
}

proc bottom {name} {
    return [expr {[get $name yc] - [get $name w] / 2.0}]
}

proc top {name} {
    return [expr {[get $name yc] + [get $name w] / 2.0}]
}

# gate contact pad of finger j on metal 1: x1 y1 x2 y2
proc pad {name j} {
    set half [expr {max(0.145, [get $name l] / 2.0 - 0.02)}]
    set centre [expr {([cx $name $j] + [cx $name [expr {$j + 1}]]) / 2.0}]
    set near [expr {[get $name type] eq "p" ? 0.205 : 0.16}]
    if {[get $name side] > 0} {
        set y1 [expr {[top $name] + $near}]
    } else {
        set y1 [expr {[bottom $name] - $near - 0.23}]
    }
    return [list [expr {$centre - $half}] $y1 [expr {$centre + $half}] [expr {$y1 + 0.23}]]
}

# VIAS AND WIRES
proc via1 {x y} {
    draw::via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    draw::via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    draw::via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# horizontal and vertical wires of a given width, centred on a line
proc hwire {layer x1 x2 y {width 0.4}} {
    set h [expr {$width / 2.0}]
    draw::rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    draw::rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# metal 1 from diffusion contact k to a via 1 at y
proc stub {name k y} {
    set x [cx $name $k]
    set edge [expr {$y > [get $name yc] ? [top $name] - 0.2 : [bottom $name] + 0.2}]
    draw::rect m1 [expr {$x - 0.115}] [expr {min($edge, $y)}] [expr {$x + 0.115}] [expr {max($edge, $y)}]
    via1 $x $y
}

# metal 1 bar over the gate pads of fingers first..last, 0.36 tall, grown away from the channel
proc bar {name first last} {
    lassign [pad $name $first] x1 y1
    lassign [pad $name $last] - - x2 y2
    if {[get $name side] > 0} {
        set y2 [expr {$y1 + 0.36}]
    } else {
        set y1 [expr {$y2 - 0.36}]
    }
    draw::rect m1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# gates of fingers first..last tied to diffusion contact k beside them
proc tie {name first last k} {
    lassign [pad $name $first] x1 y1
    lassign [pad $name $last] - - x2 y2
    set x [cx $name $k]
    draw::rect m1 [expr {min($x1, $x - 0.115)}] $y1 [expr {max($x2, $x + 0.115)}] $y2
    if {[get $name side] > 0} {
        draw::rect m1 [expr {$x - 0.115}] [expr {[top $name] - 0.2}] [expr {$x + 0.115}] $y2
    } else {
        draw::rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] [expr {[bottom $name] + 0.2}]
    }
}

# gate of finger j to a via 1 at y beyond its pad
proc gate {name j y} {
    lassign [pad $name $j] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    draw::rect m1 [expr {$x - 0.115}] [expr {min($y1, $y)}] [expr {$x + 0.115}] [expr {max($y2, $y)}]
    via1 $x $y
}

# gate of finger j along its pad row to x, then to a via 1 at y
proc jog {name j x y} {
    lassign [pad $name $j] x1 y1 x2 y2
    draw::rect m1 [expr {min($x1, $x - 0.115)}] $y1 [expr {max($x2, $x + 0.115)}] $y2
    draw::rect m1 [expr {$x - 0.115}] [expr {min($y1, $y)}] [expr {$x + 0.115}] [expr {max($y2, $y)}]
    via1 $x $y
}

# RINGS AND TAPS
proc ring {kind x1 y1 x2 y2} {
    draw::ring $kind $x1 $y1 $x2 $y2
    if {$kind eq "n"} {
        draw::rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
}

# n-tap strip on local interconnect from x1 to x2
proc tap_strip {x1 x2 y} {
    box values [draw::um [expr {($x1 + $x2) / 2.0}]] [draw::um $y] [draw::um [expr {($x1 + $x2) / 2.0}]] [draw::um $y]
    sky130::draw_contact [expr {$x2 - $x1}] 0 0 0.08 0.17 nsd nsc li horz
    draw::rect nsd [expr {$x1 - 0.2}] [expr {$y - 0.145}] [expr {$x2 + 0.2}] [expr {$y + 0.145}]
}

# MATCHED ARRAYS
# Units (two fingers about one drain contact) are dealt to the devices in pairs of places
# mirrored through the array's centre, so every device's centroid is the array's. A device
# with an odd count takes the centre place. The pairs go in row order, each to the device
# furthest behind its share, which spreads every device along the rows.
proc deal {rows columns counts} {
    set places [expr {$rows * $columns}]
    set pairs [expr {$places / 2}]
    set total 0
    foreach {label count} $counts {
        incr total $count
    }
    if {$total != $places} {
        error "$total units for $places places"
    }
    set grid [lrepeat $places {}]
    set centre {}
    foreach {label count} $counts {
        dict set given $label 0
        if {$count % 2} {
            if {$centre ne ""} {
                error "two devices with an odd count"
            }
            set centre $label
        }
    }
    if {$centre ne ""} {
        lset grid $pairs $centre
    }
    for {set k 0} {$k < $pairs} {incr k} {
        set best ""
        set most -1e9
        foreach {label count} $counts {
            set behind [expr {($k + 0.5) * ($count / 2) / double($pairs) - [dict get $given $label]}]
            if {$behind > $most} {
                set most $behind
                set best $label
            }
        }
        dict incr given $best
        lset grid $k $best
        lset grid [expr {$places - 1 - $k}] $best
    }
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend result [lrange $grid [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
    }
    return $result
}

# One row of an array: a dummy finger at each end, then units of two fingers about their
# drain contact. A half unit, if given, takes the row's last finger in place of the dummy.
# tracks maps a net to the y of its metal 2 track above the row, gate_y is the gate line below.
proc array_row {name device w l x0 y units source half tracks gate_y} {
    set nf [expr {2 * [llength $units] + 2}]
    set pitch [expr {$l + 0.29}]
    mos $name $device [dict create w $w l $l nf $nf guard 0 topc 0 botc 1] \
        [expr {$x0 + $nf * $pitch / 2.0}] $y

    # drains and sources
    stub $name 0 [dict get $tracks $source]
    stub $name 1 [dict get $tracks $source]
    set k 2
    foreach unit $units {
        set net [expr {$unit eq "dummy" ? $source : $unit}]
        stub $name $k [dict get $tracks $net]
        stub $name [expr {$k + 1}] [dict get $tracks $source]
        incr k 2
    }
    if {$half eq ""} {
        stub $name $nf [dict get $tracks $source]
    } else {
        stub $name $nf [dict get $tracks $half]
    }

    # gates: bars over runs of active fingers, dummies tied to the source
    tie $name 0 0 0
    if {$half eq ""} {
        tie $name [expr {$nf - 1}] [expr {$nf - 1}] $nf
    }
    set fingers {}
    foreach unit $units {
        lappend fingers $unit $unit
    }
    lappend fingers [expr {$half eq "" ? "dummy" : $half}]
    set start -1
    for {set j 1} {$j <= [llength $fingers]} {incr j} {
        set unit [lindex $fingers [expr {$j - 1}]]
        set active [expr {$unit ne "dummy"}]
        if {$active && $start < 0} {
            set start $j
        }
        if {(!$active || $j == [llength $fingers]) && $start >= 0} {
            set last [expr {$active ? $j : $j - 1}]
            lassign [bar $name $start $last] x1 y1 x2 y2
            via1 [expr {($x1 + $x2) / 2.0}] $gate_y
            set start -1
        }
    }
    for {set j 1} {$j < $nf - 1} {incr j 2} {
        if {[lindex $fingers [expr {$j - 1}]] eq "dummy"} {
            tie $name $j [expr {$j + 1}] [expr {$j + 1}]
        }
    }
    return [cx $name $nf]
}

}

draw::start inj_drv

# PMOS ARRAY
# MPD, MPR and the three PMOS legs as units of two 2/1 fingers, 5 rows of 47 units. The
# eight dummy units fill the rows to an odd count, and MPS1's odd finger ends the middle row.
# Rows 3 and 4 sit 1.2 um higher to leave room for a well tap strip.
set p_x0 6.0
set p_y0 46.0
set p_pitch 7.2
set p_rows [drv::deal 5 47 {MPD 2 MPR 2 MPS0 56 MPS1 52 MPS2 115 dummy 8}]
set p_nets {MPD ib MPR nbias MPS0 ps0 MPS1 ps1 MPS2 ps2 dummy dummy}
set p_order {vdd ps2 ps0 ps1 ib nbias}
set p_right {ps2 1.2 ps0 2.0 ps1 2.8}
set p_tracks {}
for {set r 0} {$r < 5} {incr r} {
    set yb [expr {$p_y0 + $r * $p_pitch + ($r >= 3 ? 1.2 : 0)}]
    set tracks {}
    foreach net $p_order {
        dict set tracks $net [expr {$yb + 2.55 + [lsearch $p_order $net] * 0.7}]
    }
    set units {}
    foreach label [lindex $p_rows $r] {
        lappend units [dict get $p_nets $label]
    }
    set gate_y [expr {$yb - 0.385}]
    set p_xe [drv::array_row prow$r pfet_01v8_lvt 2 1 $p_x0 [expr {$yb + 0.82}] $units vdd \
        [expr {$r == 2 ? "ps1" : ""}] $tracks $gate_y]
    dict for {net y} $tracks {
        drv::hwire m2 3.05 [expr {$p_xe + 2.8}] $y
    }
    drv::hwire m2 [expr {$p_x0 - 1.2}] $p_xe $gate_y
    drv::via1 [expr {$p_x0 - 1.2}] $gate_y
    drv::via1 3.05 [dict get $tracks vdd]
    drv::via1 [expr {$p_x0 - 1.2}] [dict get $tracks ib]
    drv::via1 [expr {$p_x0 - 2.0}] [dict get $tracks nbias]
    foreach {net dx} $p_right {
        drv::via1 [expr {$p_xe + $dx}] [dict get $tracks $net]
    }
    lappend p_tracks $tracks
}
set p_top [expr {[dict get [lindex $p_tracks end] nbias] + 0.2}]
set p_bottom [expr {$p_y0 - 0.585}]

# NMOS ARRAY
# MND and the three NMOS legs as units of two 2/0.5 fingers, 3 rows of 57 units, with two
# dummy units. MNS2's odd finger ends the middle row.
set n_x0 6.0
set n_y0 18.0
set n_pitch 6.4
set n_rows [drv::deal 3 57 {MND 2 MNS0 42 MNS1 44 MNS2 81 dummy 2}]
set n_nets {MND nbias MNS0 ns0 MNS1 ns1 MNS2 ns2 dummy dummy}
set n_order {vss ns2 ns0 ns1 nbias}
set n_right {ns2 1.2 ns0 2.0 ns1 2.8}
set n_tracks {}
for {set r 0} {$r < 3} {incr r} {
    set yb [expr {$n_y0 + $r * $n_pitch}]
    set tracks {}
    foreach net $n_order {
        dict set tracks $net [expr {$yb + 2.55 + [lsearch $n_order $net] * 0.7}]
    }
    set units {}
    foreach label [lindex $n_rows $r] {
        lappend units [dict get $n_nets $label]
    }
    set gate_y [expr {$yb - 0.34}]
    set n_xe [drv::array_row nrow$r nfet_01v8 2 0.5 $n_x0 [expr {$yb + 0.845}] $units vss \
        [expr {$r == 1 ? "ns2" : ""}] $tracks $gate_y]
    dict for {net y} $tracks {
        drv::hwire m2 3.05 [expr {$n_xe + 2.8}] $y
    }
    drv::hwire m2 [expr {$n_x0 - 1.2}] $n_xe $gate_y
    drv::via1 [expr {$n_x0 - 1.2}] $gate_y
    drv::via1 3.05 [dict get $tracks vss]
    drv::via1 [expr {$n_x0 - 1.2}] [dict get $tracks nbias]
    foreach {net dx} $n_right {
        drv::via1 [expr {$n_xe + $dx}] [dict get $tracks $net]
    }
    lappend n_tracks $tracks
}
set n_top [expr {[dict get [lindex $n_tracks end] nbias] + 0.2}]
set n_bottom [expr {$n_y0 - 0.54}]

# TRUNKS
# vdd and vss run beside the arrays on metal 1 and join their rings at both ends.
set p_ring {-8.0 43.9 170.0 83.45}
set n_ring {-4.0 6.7 170.0 37.55}
set r_ring {4.0 -11.2 163.0 5.6}
draw::rect m1 2.8 [lindex $p_ring 1] 3.3 [lindex $p_ring 3]
draw::rect m1 2.8 [lindex $n_ring 1] 3.3 [lindex $n_ring 3]
# ib's trunk runs on past the top row, so that CPB's via lands clear of row 4's nbias track.
drv::vwire m1 [expr {$p_x0 - 1.2}] $p_bottom [expr {$p_top + 0.5}]
drv::vwire m1 [expr {$p_x0 - 2.0}] $p_bottom $p_top
foreach {net dx} $p_right {
    drv::vwire m1 [expr {$p_xe + $dx}] $p_bottom $p_top
}
drv::vwire m1 [expr {$n_x0 - 1.2}] $n_bottom 37.0
foreach {net dx} $n_right {
    drv::vwire m1 [expr {$n_xe + $dx}] $n_bottom $n_top
}

# nbias from the PMOS array down to the NMOS array, and on to MNN
drv::via1 4.0 $p_bottom
drv::vwire m2 4.0 $p_bottom 37.0
drv::via1 4.0 37.0
drv::hwire m1 4.0 4.8 37.0
drv::hwire m2 -1.22 4.0 37.0

# RINGS
# well tap strip between PMOS rows 2 and 3, contacted to the vdd trunk
drv::tap_strip 2.8 [expr {$p_xe + 3.5}] [expr {$p_y0 + 3 * $p_pitch}]
draw::rect mcon 2.965 [expr {$p_y0 + 3 * $p_pitch - 0.085}] 3.135 [expr {$p_y0 + 3 * $p_pitch + 0.085}]
drv::ring p {*}$n_ring
drv::ring p {*}$r_ring
drv::ring n {*}$p_ring

# BRANCH SWITCHES
# One finger per device, since the kit staggers the gate contacts of short multi-finger
# devices. Each side is a row of eight: branch 0 and 1 as enable and switch about their
# ramp contacts, then branch 2's two pairs. The node between enable and switch is a metal 1
# bridge under the channel (PMOS) or over it (NMOS).
set switch_row {
    E0 ps0 pe0 drive_b0 ns0 ne0 drive0
    W0 pe0 ramp tp_b ne0 ramp tp_b
    W1 ramp pe1 tp_b ramp ne1 tp_b
    E1 pe1 ps1 drive_b1 ne1 ns1 drive1
    E2a ps2 pe2 drive_b2 ns2 ne2 drive2
    W2a pe2 ramp tp_b ne2 ramp tp_b
    W2b ramp pe2 tp_b ramp ne2 tp_b
    E2b pe2 ps2 drive_b2 ne2 ns2 drive2
}
set p_gates {tp_b 68.8 drive_b0 69.5 drive_b1 70.2 drive_b2 70.9}
set n_gates {tp_b 27.0 drive0 26.3 drive1 25.6 drive2 24.9}
set row0 [lindex $p_tracks 0]
set row2 [lindex $n_tracks 2]
set p_lines [dict create ps0 [dict get $row0 ps0] ps1 [dict get $row0 ps1] ps2 [dict get $row0 ps2] ramp 47.85]
set n_lines [dict create ns0 [dict get $row2 ns0] ns1 [dict get $row2 ns1] ns2 [dict get $row2 ns2] ramp 36.85]
set x 136.5
set p_ends {}
set n_ends {}
foreach {name p0 p1 pg n0 n1 ng} $switch_row {
    drv::mos P$name pfet_01v8 {w 16 l 0.15 nf 1 guard 0 topc 1 botc 0} $x [expr {59.6 + 0.18}]
    drv::mos N$name nfet_01v8 {w 5 l 0.15 nf 1 guard 0 topc 0 botc 1} $x [expr {30.7 - 0.155}]
    foreach k {0 1} net [list $p0 $p1] {
        if {[dict exists $p_lines $net]} {
            drv::stub P$name $k [dict get $p_lines $net]
            dict lappend p_ends $net [drv::cx P$name $k]
        }
    }
    foreach k {0 1} net [list $n0 $n1] {
        if {[dict exists $n_lines $net]} {
            drv::stub N$name $k [dict get $n_lines $net]
            dict lappend n_ends $net [drv::cx N$name $k]
        }
    }
    drv::gate P$name 0 [dict get $p_gates $pg]
    drv::gate N$name 0 [dict get $n_gates $ng]
    set x [expr {$x + 1.3}]
}
foreach {left right} {E0 W0 W1 E1 E2a W2a W2b E2b} {
    set x1 [expr {[drv::cx P$left 1] - 0.115}]
    set x2 [expr {[drv::cx P$right 0] + 0.115}]
    draw::rect m1 $x1 [expr {[drv::bottom P$left] - 0.48}] $x2 [expr {[drv::bottom P$left] + 0.2}]
    draw::rect m1 $x1 [expr {[drv::top N$left] - 0.2}] $x2 [expr {[drv::top N$left] + 0.48}]
}
foreach pair {{E2a W2a} {W2b E2b}} {
    lassign $pair left right
    set x [expr {([drv::cx P$left 1] + [drv::cx P$right 0]) / 2.0}]
    drv::via1 $x [expr {[drv::bottom P$left] - 0.3}]
    drv::via1 $x [expr {[drv::top N$left] + 0.3}]
}
drv::hwire m2 [expr {([drv::cx PE2a 1] + [drv::cx PW2a 0]) / 2.0}] [expr {([drv::cx PW2b 1] + [drv::cx PE2b 0]) / 2.0}] [expr {[drv::bottom PE2a] - 0.3}]
drv::hwire m2 [expr {([drv::cx NE2a 1] + [drv::cx NW2a 0]) / 2.0}] [expr {([drv::cx NW2b 1] + [drv::cx NE2b 0]) / 2.0}] [expr {[drv::top NE2a] + 0.3}]

# branch lines: row tracks run on to the switches, ramp runs right to the ramp riser
foreach net {ps0 ps1 ps2} {
    drv::hwire m2 [expr {$p_xe + 2.8}] [tcl::mathfunc::max {*}[dict get $p_ends $net]] [dict get $p_lines $net]
}
foreach net {ns0 ns1 ns2} {
    drv::hwire m2 [expr {$n_xe + 2.8}] [tcl::mathfunc::max {*}[dict get $n_ends $net]] [dict get $n_lines $net]
}
set riser 146.6
drv::hwire m2 [tcl::mathfunc::min {*}[dict get $p_ends ramp]] $riser 47.85
drv::hwire m2 102.0 $riser 36.85
drv::vwire m2 $riser 36.85 49.3

# ramp down the NMOS array's right side on metal 1, to MC
drv::via1 102.0 36.85
drv::vwire m1 102.0 16.62 36.85
drv::via1 102.0 16.62

# INVERTERS
# tp and the three drive bits, each a PMOS above the gap and an NMOS below it. Gates join on
# metal 2 just left of the devices, drains on metal 2 above the NMOS drain contact.
set inverters {
    tp     MPI  {w 4 l 0.15}  MNI  {w 2 l 0.15}    tp_b
    drive0 MPB0 {w 1 l 0.5}   MNB0 {w 0.42 l 0.15} drive_b0
    drive1 MPB1 {w 1 l 0.5}   MNB1 {w 0.42 l 0.15} drive_b1
    drive2 MPB2 {w 1 l 0.5}   MNB2 {w 0.42 l 0.15} drive_b2
}
set ports_y {tp 40.7 drive0 40.0 drive1 39.3 drive2 38.6}
set i 0
foreach {input pname psize nname nsize output} $inverters {
    set x [expr {151.0 + 5.0 * $i}]
    set xg [expr {$x - 0.9}]
    set xd [expr {$x + 0.22}]
    set pw [dict get $psize w]
    set pl [dict get $psize l]
    set nw [dict get $nsize w]
    set px [expr {$xd - ($pl + 0.29) / 2.0}]
    drv::mos $pname pfet_01v8 [dict merge $psize {nf 1 guard 0 topc 0 botc 1}] $px [expr {47.0 + $pw / 2.0 - 0.18}]
    drv::mos $nname nfet_01v8 [dict merge $nsize {nf 1 guard 0 topc 1 botc 0}] $x [expr {34.5 - $nw / 2.0 + 0.155}]

    # gate
    drv::jog $pname 0 $xg 45.8
    drv::jog $nname 0 $xg 35.5
    set low [expr {[dict exists $n_gates $input] ? [dict get $n_gates $input] : 35.5}]
    drv::vwire m2 $xg $low 45.8
    if {$low < 35.5} {
        drv::via1 $xg $low
        drv::hwire m2 136.0 $xg $low
    }
    set y [dict get $ports_y $input]
    drv::via1 $xg $y
    drv::hwire m1 $xg 171.0 $y

    # drain
    drv::via1 $xd [expr {34.5 - 0.3}]
    drv::via1 $xd 47.3
    set low [expr {[dict exists $n_gates $output] ? [dict get $n_gates $output] : 34.2}]
    drv::vwire m2 $xd $low 47.3
    if {$low < 34.2} {
        drv::via1 $xd $low
        drv::hwire m2 136.0 $xd $low
    }
    drv::stub $pname 1 [dict get $p_gates $output]
    drv::hwire m2 136.0 $xd [dict get $p_gates $output]

    # supplies: vdd on metal 2 at y 57.7, vss on metal 1 at y 29.5
    drv::stub $pname 0 57.7
    set xs [drv::cx $nname 0]
    draw::rect m1 [expr {$xs - 0.115}] 29.4 [expr {$xs + 0.115}] [expr {[drv::bottom $nname] + 0.2}]
    incr i
}
drv::hwire m2 [drv::cx MPI 0] 170.0 57.7
draw::rect m1 169.7 57.5 170.115 57.9
drv::via1 169.9 57.7
drv::hwire m1 [drv::cx MNI 0] 170.0 29.5 0.3

# MOS PART OF THE RAMP CAPACITOR
# MC under the NMOS array, 20 fingers of 8.6/4, gates on ramp, channel ends on vss.
drv::mos MC nfet_01v8 {w 8.6 l 4 nf 20 guard 0 topc 1 botc 0} [expr {6.0 + 10 * 4.29}] [expr {16.28 - 4.3 + 0.155}]
lassign [drv::bar MC 0 19] x1 y1 x2 y2
draw::rect m2 [expr {$x2 - 1.0}] 16.42 102.2 16.82
drv::via1 [expr {$x2 - 0.5}] 16.62
for {set k 0} {$k <= 20} {incr k} {
    set x [drv::cx MC $k]
    draw::rect m1 [expr {$x - 0.115}] [lindex $n_ring 1] [expr {$x + 0.115}] [expr {[drv::bottom MC] + 0.2}]
}

# SLEEP DEVICES
# MPA sits left of the PMOS array, MNN left of the NMOS array, with pd on metal 2 between them.
drv::mos MPA pfet_01v8 {w 10 l 0.5 nf 6 guard 0 topc 0 botc 1} -2.5 [expr {75.0 - 0.18}]
drv::bar MPA 0 5
drv::via1 -3.0 69.615
foreach k {0 2 4 6} {
    drv::stub MPA $k 78.0
}
foreach k {1 3 5} {
    drv::stub MPA $k 72.0
}
drv::hwire m2 [drv::cx MPA 0] 3.05 78.0
drv::via1 3.05 78.0
drv::hwire m2 -7.0 [drv::cx MPA 5] 72.0

drv::mos MNN nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1} -1.0 [expr {30.5 - 0.155}]
drv::stub MNN 0 37.0
set x [drv::cx MNN 1]
draw::rect m1 [expr {$x - 0.115}] [expr {[drv::top MNN] - 0.2}] [expr {$x + 0.115}] 32.2
draw::rect m1 [expr {$x - 0.115}] 31.8 3.3 32.2
drv::jog MNN 0 -3.0 29.0
drv::vwire m2 -3.0 29.0 69.615

# top from MPA down the left edge to the divider
drv::vwire m2 -7.0 -8.2 72.0

# DIVIDER
# 83 segments of 1.41/5.83 side by side: a dummy, RC (33), RA (20), RB (8), RA (20) and a
# dummy, so RA and RB share a centre. Each group is a snake of segments joined alternately
# at top and bottom. out, ra_mid and top run below the array, ramp enters from MC above it.
set r_x 83.49
set r_y -1.0
set r_pitch 1.89
draw::device divider res_high_po_1p41 {w 1.41 l 5.83 nx 83 guard 0} $r_x $r_y
proc seg_x {i} {
    return [expr {$::r_x + ($i - 41) * $::r_pitch}]
}
foreach {first last start} {1 33 bottom 34 53 top 54 61 top 62 81 top} {
    for {set i $first} {$i < $last} {incr i} {
        set side [expr {($i - $first) % 2 ? ($start eq "top" ? "bottom" : "top") : $start}]
        set y [expr {$side eq "top" ? $r_y + 3.9 : $r_y - 3.9}]
        draw::rect m1 [seg_x $i] [expr {$y - 0.6}] [seg_x [expr {$i + 1}]] [expr {$y + 0.6}]
    }
}
set lines [dict create out [expr {$r_y - 5.8}] ra_mid [expr {$r_y - 6.5}] top [expr {$r_y - 7.2}] \
    ramp [expr {$r_y + 5.8}]]
proc seg_stub {i net} {
    set x [seg_x $i]
    set y [dict get $::lines $net]
    set edge [expr {$y > $::r_y ? $::r_y + 3.2 : $::r_y - 3.2}]
    draw::rect m1 [expr {$x - 0.115}] [expr {min($y, $edge)}] [expr {$x + 0.115}] [expr {max($y, $edge)}]
    drv::via1 $x $y
}
foreach {i net} {1 ramp 33 out 34 out 53 ra_mid 54 out 62 ra_mid 81 top} {
    seg_stub $i $net
}
set cf_x 131.73
set cf_tab 131.0
drv::hwire m2 [seg_x 33] $cf_tab [dict get $lines out]
drv::hwire m2 [seg_x 53] [seg_x 62] [dict get $lines ra_mid]
drv::hwire m2 -7.0 [seg_x 81] [dict get $lines top]

# ramp from MC's gate bar down to the first RC segment
drv::via1 [seg_x 1] 16.62
drv::vwire m2 [seg_x 1] [dict get $lines ramp] 16.62

# RB's far end and the dummies on the ring
set x [seg_x 61]
draw::rect m1 [expr {$x - 0.115}] [lindex $r_ring 1] [expr {$x + 0.115}] [expr {$r_y - 3.2}]
foreach {i edge} [list 0 [lindex $r_ring 0] 82 [lindex $r_ring 2]] {
    set x [seg_x $i]
    draw::rect m1 [expr {$x - 0.5}] [expr {$r_y - 4.8}] [expr {$x + 0.5}] [expr {$r_y + 4.8}]
    draw::rect m1 [expr {min($x, $edge)}] [expr {$r_y - 0.3}] [expr {max($x, $edge)}] [expr {$r_y + 0.3}]
}

# MIM CAPACITORS
# The kit draws no MIM side above 30 um, so CPB, CNB and CR are arrays of units. The
# generator joins the units of a column only, so the top plates are joined by a metal 4 line
# above each array and the bottom plates by one below it. The arrays lie over the devices,
# which use metal 1 and 2 only, and reach them by via stacks at their edges.
proc mim {name w l nx ny xc yc} {
    draw::device $name cap_mim_m3_1 [dict create w $w l $l nx $nx ny $ny] $xc $yc
    set xhalf [expr {($nx * ($w + 3.06) - 1.2) / 2.0}]
    set yhalf [expr {($ny * ($l + 1.6) - 1.2) / 2.0}]
    set tabs {}
    set strips {}
    for {set i 0} {$i < $nx} {incr i} {
        set left [expr {$xc - $xhalf + 0.2 + $i * ($w + 3.06)}]
        lappend tabs [expr {$left + $w / 2.0}]
        lappend strips [expr {$left + $w + 1.4}]
    }
    set top [expr {$yc + $yhalf + 1.5}]
    set bottom [expr {$yc - $yhalf - 1.5}]
    foreach x $tabs {
        draw::rect m4 [expr {$x - 0.26}] [expr {$yc + $yhalf - 1.0}] [expr {$x + 0.26}] $top
    }
    foreach x $strips {
        draw::rect m4 [expr {$x - 0.24}] $bottom [expr {$x + 0.24}] [expr {$yc - $yhalf + 0.3}]
    }
    return [list $tabs $top $strips $bottom]
}

proc drop {x y} {
    drv::via3 $x $y
    drv::via2 $x $y
    draw::rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# CNB (nbias over vss), 8 units under CPB; nbias drops left of the PMOS array
lassign [mim CNB 28.28 28.29 4 2 65.08 18.5] tabs top strips bottom
drv::hwire m4 1.0 [lindex $tabs end] $top 0.5
drv::hwire m4 [lindex $strips 0] [lindex $strips end] $bottom 0.5
drop 1.0 $top
drv::vwire m2 1.0 47.3 $top
drv::hwire m2 1.0 4.0 47.3
drv::via1 4.0 47.3
drop 60.0 $bottom
drv::vwire m1 60.0 $bottom [lindex $r_ring 1]
drv::via1 60.0 $bottom

# CPB (ib over vdd), 4 units over the PMOS array; ib drops on its trunk, vdd on row 0's track
lassign [mim CPB 30 30 4 1 68.52 67.0] tabs top strips bottom
drv::hwire m4 [expr {$p_x0 - 1.2}] [lindex $tabs end] $top 0.5
drv::hwire m4 2.2 [lindex $strips end] $bottom 0.5
drop [expr {$p_x0 - 1.2}] $top
drv::vwire m2 [expr {$p_x0 - 1.2}] [expr {$p_top + 0.5}] $top
drv::via1 [expr {$p_x0 - 1.2}] [expr {$p_top + 0.5}]
drop 2.2 $bottom
drv::vwire m2 2.2 [dict get [lindex $p_tracks 0] vdd] $bottom
drv::hwire m2 2.2 3.05 [dict get [lindex $p_tracks 0] vdd]

# CR (ramp over vss), 2 units right of CNB; ramp drops beside the PMOS switches
lassign [mim CR 30 19 1 2 152.43 27.79] tabs top strips bottom
drv::hwire m4 147.3 [lindex $tabs 0] $top 0.5
drv::hwire m4 [lindex $strips 0] 169.5 $bottom 0.5
drop 147.3 $top
drv::hwire m2 $riser 147.3 $top
drop 169.5 $bottom
drv::via1 169.5 $bottom
drv::vwire m1 169.5 $bottom [lindex $n_ring 1]

# CF (out over ramp) between CNB and CR, its bottom plate on CR's top plate. out drops
# below CF, clear of its plate.
lassign [mim CF 5 5 1 1 $cf_x -3.0] tabs top strips bottom
set x [lindex $tabs 0]
draw::rect m4 [expr {$x - 0.26}] -7.9 [expr {$x + 0.26}] -3.0
drop $x -7.6
drv::vwire m2 $x -7.6 [dict get $lines out]
draw::rect m3 [expr {$x - 0.3}] -13.2 [expr {$x + 0.3}] -7.6
set x [lindex $strips 0]
draw::rect m4 [expr {$x - 0.24}] -3.0 [expr {$x + 0.24}] 8.9
draw::rect m4 [expr {$x - 0.24}] 8.3 137.3 8.9

# PORTS
draw::pin tp m1 1 170.6 40.5 171.0 40.9
draw::pin drive0 m1 2 170.6 39.8 171.0 40.2
draw::pin drive1 m1 3 170.6 39.1 171.0 39.5
draw::pin drive2 m1 4 170.6 38.4 171.0 38.8
draw::pin ib m2 5 [expr {$p_x0 - 1.4}] 83.0 [expr {$p_x0 - 1.0}] 83.4
draw::pin pd m2 6 -3.2 40.0 -2.8 40.4
draw::pin out m3 7 [expr {$cf_tab - 0.3}] -13.2 [expr {$cf_tab + 0.3}] -12.8
draw::pin vdd m1 8 169.8 80.0 170.2 80.4
draw::pin vss m1 9 169.8 10.0 170.2 10.4

draw::finish inj_drv
quit -noprompt
