# Everything lives in namespace mux, so the buffer's script can use the same helper names.
namespace eval mux {

# DRAWING HELPERS
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Via1 on a vertical (v) or horizontal (h) metal1 run. The pad is 0.06 um longer along the run
# than across it, for the 0.085 um end enclosure of both metals.
proc via1 {x y dir} {
    if {$dir eq "v"} {
        set dx 0.13
        set dy 0.16
    } else {
        set dx 0.16
        set dy 0.13
    }
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
    rect metal3 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# The generator shifts a device with one gate contact off its origin, so a device is placed by
# the lower end of its channel.
proc device {parent name type width x bottom args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 w $width l 0.15 nf 1 \
        guard 1 {*}$args]
    if {$type eq "nfet"} {
        set y [expr {$bottom + $width / 2.0 - 0.155}]
    } else {
        set y [expr {$bottom + $width / 2.0 + 0.18}]
    }
    load $parent
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# TSWITCH
# The nfets have their gate contact below the channel and the pfets above, so every source
# and drain strip runs straight up or down to its partner in metal1. Strips sit 0.22 um either
# side of a device's centre. The input enters from below and the output leaves upwards, so the
# input comes no nearer the bus than the pfet row, with the vdd rail between them.
proc tswitch_draw {} {
    cellname create tswitch
    set nfet_args {topc 0 botc 1 viagb 100}
    set pfet_args {topc 1 botc 0 viagt 100}

    # devices
    device tswitch mn4 nfet 0.42 1.7 -3 {*}$nfet_args    ;# en_b inverter, minimum
    device tswitch mn1 nfet 6 3.9 -3 {*}$nfet_args       ;# input gate, W/L 40 for Ron at slow
    device tswitch mn2 nfet 6 6.1 -3 {*}$nfet_args       ;# output gate, as mn1
    device tswitch mn3 nfet 1 8.3 -3 {*}$nfet_args       ;# grounds mid when off
    device tswitch mp4 pfet 1 1.7 5.5 {*}$pfet_args      ;# en_b inverter
    device tswitch mp1 pfet 1 3.9 5.5 {*}$pfet_args      ;# small, balances charge
    device tswitch mp2 pfet 1 6.1 5.5 {*}$pfet_args      ;# small, balances charge

    # wells and rails
    rect nwell 0 4.405 10 7.6
    rect metal1 0 -4.2 10 -3.67                  ;# vss, over the nfet guard bars
    rect metal1 0 7.215 10 7.75                  ;# vdd, over the pfet guard bars
    rect metal2 0 8.0 10 8.4                     ;# bus

    # strips from nfet to pfet
    foreach x {3.565 4.005 5.765 6.205} {
        rect metal1 $x 3.0 [expr {$x + 0.23}] 5.5
    }
    rect metal1 1.365 -2.58 1.595 5.5

    # input
    via1 3.68 -2.5 v
    rect metal2 3.55 -4.6 3.81 -2.34

    # mid
    foreach x {4.12 5.88 8.08} {
        via1 $x -2.5 v
    }
    rect metal2 3.99 -2.63 8.21 -2.37

    # output
    via1 6.32 6.0 v
    rect metal2 6.19 5.84 6.45 8.0

    # sources to the rails
    via1 8.52 -2.5 v
    via1 8.52 -3.935 v
    rect metal2 8.39 -4.095 8.65 -2.34
    via1 1.92 -2.79 v
    via1 1.92 -3.935 v
    rect metal2 1.79 -4.095 2.05 -2.63
    rect metal1 1.805 5.84 2.42 6.16
    rect metal1 2.19 5.84 2.42 7.3

    # enable
    rect metal1 0.34 -3.39 6.245 -3.16
    rect metal1 0.34 6.705 1.845 6.935
    via1 0.5 -3.275 h
    via1 0.5 6.82 h
    rect metal2 0.37 -4.6 0.63 6.98

    # inverted enable
    via1 1.48 4.4 v
    rect metal2 1.35 4.27 9.63 4.53
    rect metal1 8.155 -3.39 9.66 -3.16
    via1 9.5 -3.275 h
    rect metal2 9.37 -3.405 9.63 4.53
    rect metal1 2.64 6.705 6.245 6.935
    via1 2.8 6.82 h
    rect metal2 2.67 4.27 2.93 6.98

    # ports
    pin in metal2 1 3.55 -4.6 3.81 -4.34
    pin out metal2 2 0 8.0 0.4 8.4
    pin en metal2 3 0.37 -4.6 0.63 -4.34
    pin vdd metal1 4 0 7.215 0.4 7.75
    pin vss metal1 5 0 -4.2 0.4 -3.67
    save tswitch
}

# MUX9
# Switches abut at a 10 um pitch, so rails, bus and n-well run on unbroken.
variable pitch 10.0

proc mux9_draw {} {
    variable pitch
    tswitch_draw
    cellname create mux9
    load mux9
    for {set k 0} {$k < 9} {incr k} {
        box values 0 0 0 0
        getcell tswitch child 0 0 parent [um [expr {$k * $pitch}]] 0
        identify xs$k
    }
    for {set k 0} {$k < 9} {incr k} {
        set x [expr {$k * $pitch}]
        pin in$k metal2 [expr {$k + 1}] [expr {$x + 3.55}] -4.6 [expr {$x + 3.81}] -4.34
        pin en$k metal2 [expr {$k + 10}] [expr {$x + 0.37}] -4.6 [expr {$x + 0.63}] -4.34
    }
    set end [expr {9 * $pitch}]
    pin bus metal2 19 [expr {$end - 0.4}] 8.0 $end 8.4
    pin vdd metal1 20 [expr {$end - 0.4}] 7.215 $end 7.75
    pin vss metal1 21 [expr {$end - 0.4}] -4.2 $end -3.67
    save mux9
}

}
