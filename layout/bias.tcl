source [file join [file dirname [info script]] draw.tcl]

namespace eval bias {

# DRAWING HELPERS
# Coordinates are in um.

# metal 1 on a contact from the diffusion edge to y
proc extend {x edge y} {
    draw::rect metal1 [expr {$x - 0.115}] [expr {min($edge, $y)}] [expr {$x + 0.115}] [expr {max($edge, $y)}]
}

proc via1 {x y} {
    draw::via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    draw::via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# li gate line up to a metal 2 bus at y
proc drop {x y} {
    draw::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

# BIAS CELL
proc draw_cell {} {
    draw::start bias

    set width 44.0

    # MIRROR ARRAY
    # Units of W 8 and L 4 in one row, common centroid about MN3:
    # dummy, MN2A, MN1A, MN3, MN1B, MN2B, dummy. Every source is on the left.
    # Drains run down to ibuf and idrv, gates up to mirror_gate and ibias.
    set y_row 15.0
    set units {
        dummy1 8 dummy
        MN2A 8 ibuf
        MN1A 8 diode
        MN3 8 idrv
        MN1B 8 diode
        MN2B 8 ibuf
        dummy2 8 dummy
    }
    set x 5.0
    foreach {name w role} $units {
        set contacts [draw::mos $name nfet_01v8 $w 4 1 [expr {$x - 2.145}] $y_row {topc 1 botc 0 viagate 100}]
        lassign $contacts source drain
        set top [expr {$y_row + $w}]
        set pad [expr {$top + 0.16}]
        extend $source $y_row 12.4
        switch $role {
            dummy {
                extend $drain $y_row 12.4
                draw::rect metal1 [expr {$source - 0.115}] [expr {$top - 0.2}] [expr {$x - 1.8}] [expr {$pad + 0.23}]
            }
            diode {
                draw::rect metal1 [expr {$x + 1.8}] [expr {$top - 0.2}] [expr {$drain + 0.115}] [expr {$pad + 0.23}]
                draw::rect metal1 [expr {$x - 0.18}] $pad [expr {$x + 0.18}] 25.4
                via1 $x 25.2
            }
            ibuf {
                extend $drain $y_row 14.0
                via1 $drain 14.2
                draw::rect metal1 [expr {$x - 0.18}] $pad [expr {$x + 0.18}] 24.6
                via1 $x 24.4
            }
            idrv {
                extend $drain $y_row 13.2
                via1 $drain 13.4
                draw::rect metal1 [expr {$x - 0.18}] $pad [expr {$x + 0.18}] 24.6
                via1 $x 24.4
            }
        }
        set x [expr {$x + 5.5}]
    }

    # MN4, long for 1.3 uA, centred under the row with its gate contact below
    set contacts [draw::mos MN4 nfet_01v8 8 18 1 12.355 3.5 {topc 0 botc 1 viagate 100}]
    lassign $contacts source drain
    extend $source 11.5 12.8
    via1 $drain 7.5
    draw::rect metal2 [expr {$drain - 0.2}] 7.3 $width 7.7
    draw::rect metal1 21.32 2.0 21.68 3.34
    via1 21.5 2.2

    # mirror lines
    draw::rect metal1 1.0 12.4 42.0 12.8
    draw::rect metal2 23.5 13.2 $width 13.6
    draw::rect metal2 12.4 14.0 $width 14.4
    draw::rect metal2 2.75 24.2 32.8 24.6
    draw::rect metal2 15.8 25.0 $width 25.4
    draw::rect metal2 2.75 1.9 21.7 2.5

    # mirror_gate on metal 3 up the left side, from MN4 to the row and on to MNG
    draw::rect metal3 2.75 1.9 3.25 30.8
    via2 3.0 2.2
    via2 3.0 24.4
    via2 3.0 30.5

    draw::ring p 1.0 1.0 42.0 26.5

    # SWITCHES AND START PULSE
    # nmos on y 30, pmos hanging from y 40.8, gates on li. Buses on metal 2 between the rows:
    # pd at 36.6, awake at 37.4, timer at 38.2.
    set yn 30.0
    set yp 40.8
    set y_pd 36.6
    set y_awake 37.4
    set y_timer 38.2

    # MPI and MNI: pd to awake
    set n [draw::mos MNI nfet_01v8 0.42 0.15 1 2.5 $yn]
    set p [draw::mos MPI pfet_01v8 1 0.5 1 2.5 [expr {$yp - 1.0}]]
    draw::gate_bars n $n $yn 0.42
    draw::gate_bars p $p [expr {$yp - 1.0}] 1
    draw::rect locali 1.9 [expr {$yn - 0.36}] 2.2 [expr {$yp + 0.405}]
    drop 2.05 $y_pd
    extend [lindex $n 0] $yn 28.8
    extend [lindex $n 1] [expr {$yn + 0.42}] 31.22
    extend [lindex $p 0] $yp 42.0
    extend [lindex $p 1] [expr {$yp - 1.0}] 39.0
    draw::rect metal1 [expr {[lindex $n 1] - 0.115}] 30.92 3.99 31.22
    draw::rect metal1 [expr {[lindex $p 1] - 0.115}] 39.0 3.99 39.3
    draw::rect metal1 3.69 30.92 3.99 39.3
    via1 3.84 $y_awake

    # MNG: mirror_gate to vss while pd is high
    set n [draw::mos MNG nfet_01v8 1 0.15 1 5.5 $yn]
    draw::gate_bars n $n $yn 1
    draw::rect locali 4.9 [expr {$yn - 0.36}] 5.2 [expr {$y_pd + 0.2}]
    drop 5.05 $y_pd
    extend [lindex $n 0] $yn 28.8
    via1 [lindex $n 1] 30.5
    draw::rect metal2 2.75 30.3 [expr {[lindex $n 1] + 0.18}] 30.7

    # MPT and MNT: awake to timer
    set n [draw::mos MNT nfet_01v8 0.42 4 1 8.5 $yn]
    set p [draw::mos MPT pfet_01v8 1 0.5 1 8.5 [expr {$yp - 1.0}]]
    draw::gate_bars n $n $yn 0.42
    draw::gate_bars p $p [expr {$yp - 1.0}] 1
    draw::rect locali 7.9 [expr {$yn - 0.36}] 8.2 [expr {$yp + 0.405}]
    drop 8.05 $y_awake
    extend [lindex $n 0] $yn 28.8
    extend [lindex $n 1] [expr {$yn + 0.42}] 31.22
    extend [lindex $p 0] $yp 42.0
    extend [lindex $p 1] [expr {$yp - 1.0}] 39.0
    draw::rect metal1 [expr {[lindex $n 1] - 0.115}] 30.92 13.49 31.22
    draw::rect metal1 [expr {[lindex $p 1] - 0.115}] 39.0 13.49 39.3
    draw::rect metal1 13.19 30.92 13.49 39.3
    via1 13.34 $y_timer

    # MPV and MNA: idrv to vdd asleep, pull_mid to vss awake
    set n [draw::mos MNA nfet_01v8 5 0.15 2 15.5 $yn]
    set p [draw::mos MPV pfet_01v8 1 0.5 1 15.5 [expr {$yp - 1.0}]]
    draw::gate_bars n $n $yn 5
    draw::gate_bars p $p [expr {$yp - 1.0}] 1
    draw::rect locali 14.9 [expr {$yn - 0.36}] 15.2 [expr {$yp + 0.405}]
    drop 15.05 $y_awake
    extend [lindex $n 0] $yn 28.8
    extend [lindex $n 2] $yn 28.8
    extend [lindex $n 1] 35.0 35.8
    extend [lindex $p 0] $yp 42.0
    via1 [lindex $p 1] 40.3
    draw::rect metal2 [expr {[lindex $p 1] - 0.18}] 40.1 24.2 40.5

    # MPB and MNP: ibuf to vdd asleep, ibias passed to mirror_gate awake
    set n [draw::mos MNP nfet_01v8_lvt 4 0.15 1 19.0 $yn]
    set p [draw::mos MPB pfet_01v8 1 0.5 1 19.0 [expr {$yp - 1.0}]]
    draw::gate_bars n $n $yn 4
    draw::gate_bars p $p [expr {$yp - 1.0}] 1
    draw::rect locali 18.4 [expr {$yn - 0.36}] 18.7 [expr {$yp + 0.405}]
    drop 18.55 $y_awake
    via1 [lindex $n 0] 31.0
    draw::rect metal2 18.75 25.0 19.25 31.2
    via1 [lindex $n 1] 33.0
    draw::rect metal2 [expr {[lindex $n 1] - 0.18}] 32.8 20.1 33.2
    via2 19.9 33.0
    draw::rect metal3 19.75 24.2 20.05 33.2
    via2 19.9 24.4
    extend [lindex $p 0] $yp 42.0
    extend [lindex $p 1] [expr {$yp - 1.0}] 39.0
    draw::rect metal1 [expr {[lindex $p 1] - 0.115}] 39.0 21.2 39.3
    via1 20.6 39.15
    draw::rect metal2 20.4 38.95 21.2 39.35
    via2 21.0 39.15
    draw::rect metal3 20.85 14.0 21.15 39.35
    via2 21.0 14.2

    # MNK: pulls idrv to pull_mid while the timer is high
    set n [draw::mos MNK nfet_01v8 5 0.15 2 22.5 $yn]
    draw::gate_bars n $n $yn 5
    draw::rect locali 21.9 [expr {$yn - 0.36}] 22.2 [expr {$y_timer + 0.2}]
    drop 22.05 $y_timer
    extend [lindex $n 0] 35.0 35.8
    extend [lindex $n 2] 35.0 35.8
    via1 [lindex $n 1] 32.5
    draw::rect metal2 [expr {[lindex $n 1] - 0.18}] 32.3 24.2 32.7

    # pull_mid from MNA to MNK
    draw::rect metal1 15.865 35.5 23.575 35.8

    # idrv on metal 3 from MPV and MNK down to the mirror line
    via2 24.0 40.3
    via2 24.0 32.5
    draw::rect metal3 23.85 13.2 24.15 40.5
    via2 24.0 13.4

    # buses
    draw::rect metal2 0 [expr {$y_pd - 0.2}] 5.25 [expr {$y_pd + 0.2}]
    draw::rect metal2 3.6 [expr {$y_awake - 0.2}] 18.75 [expr {$y_awake + 0.2}]
    draw::rect metal2 13.1 [expr {$y_timer - 0.2}] 24.95 [expr {$y_timer + 0.2}]

    # rails, taps and the n-well of the pmos row
    draw::tap p 1.0 25.2 28.8
    draw::rect metal1 0.885 26.5 1.115 29.0
    draw::rect nwell 1.6 38.9 21.0 42.9
    draw::tap n 1.8 20.8 42.0
    draw::rect metal1 0 41.8 1.8 42.2

    # TIMER CAPACITOR
    # Top plate to the timer bus through a tab on the left, bottom plate down to the ring.
    # The via island keeps 1.2 um from the bottom plate.
    draw::device CT cap_mim_m3_1 {w 15 l 15} 35.4 36.0
    draw::rect metal3 24.45 37.9 25.7 38.5
    via2 24.75 38.2
    draw::via via3 25.24 38.04 25.56 38.36
    draw::rect metal4 25.19 37.9 28.4 38.5
    draw::rect metal3 39.5 26.2 41.5 28.4
    via2 40.0 26.7
    draw::rect metal2 39.7 26.3 41.2 27.0
    via1 40.9 26.5

    # PORTS
    draw::pin ibias metal2 1 [expr {$width - 0.6}] 25.0 $width 25.4
    draw::pin ibuf metal2 2 [expr {$width - 0.6}] 14.0 $width 14.4
    draw::pin idrv metal2 3 [expr {$width - 0.6}] 13.2 $width 13.6
    draw::pin ilo metal2 4 [expr {$width - 0.6}] 7.3 $width 7.7
    draw::pin pd metal2 5 0 [expr {$y_pd - 0.2}] 0.6 [expr {$y_pd + 0.2}]
    draw::pin vdd metal1 6 0 41.8 0.6 42.2
    draw::pin vss metal1 7 0 10.0 1.115 10.6

    # The kit's ring procedure leaves its own box as the cell's fixed box.
    property FIXED_BBOX {}
    draw::finish bias
}

}

# STANDALONE RUN
bias::draw_cell
quit -noprompt
