source [file join [file dirname [info script]] draw.tcl]

namespace eval clamp {

# DRAWING HELPERS
# Coordinates are in um.

# metal 1 from every other contact to a bar at y1..y2
proc extend {contacts parity edge y1 y2} {
    set k 0
    foreach x $contacts {
        if {$k % 2 == $parity} {
            draw::rect metal1 [expr {$x - 0.115}] [expr {min($edge, $y1)}] [expr {$x + 0.115}] [expr {max($edge, $y2)}]
        }
        incr k
    }
}

# via 1 from every other contact to a metal 2 strap at y1..y2
proc strap {contacts parity y1 y2} {
    set k 0
    foreach x $contacts {
        if {$k % 2 == $parity} {
            draw::rect metal1 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
            draw::via via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
        }
        incr k
    }
}

# A MIM capacitor centred on x y. The top plate reaches a metal 4 bar at y_bar through a tab.
proc mim {name w x y y_bar} {
    draw::device $name cap_mim_m3_1 [list w $w l $w] $x $y
    set plate [expr {$w / 2.0 - 0.195}]
    set tab_x [expr {$x - $w / 4.0}]
    if {$y_bar > $y} {
        draw::rect metal4 [expr {$tab_x - 2.0}] [expr {$y + $plate - 1.0}] [expr {$tab_x + 2.0}] $y_bar
    } else {
        draw::rect metal4 [expr {$tab_x - 2.0}] $y_bar [expr {$tab_x + 2.0}] [expr {$y - $plate + 1.0}]
    }
}

# CLAMP CELL
proc draw_cell {} {
    draw::start rail_clamp

    set width 110.0

    # CLAMP ROW
    # Four 500 um devices of 20 fingers of 25 um, drains on a vdd strap, sources on a vss strap.
    # Fingers of 25 um keep the extracted clamp at 80 transistors, which every whole-circuit
    # testbench simulates.
    set yc 16.5
    foreach name {MC1 MC2 MC3 MC4} x {4.0 15.6 27.2 38.8} {
        set contacts [draw::mos $name nfet_01v8 25 0.15 20 $x [expr {$yc - 12.5}] {viagate 100}]
        strap $contacts 1 17.5 28.6
        strap $contacts 0 4.4 15.5
    }
    draw::rect metal2 0 17.5 52.0 28.6
    draw::rect metal2 0 4.4 $width 15.5

    # gate pads joined above and below the row, and across the gaps between devices
    draw::rect metal1 3.9 29.16 48.5 29.39
    draw::rect metal1 3.9 3.61 48.5 3.84
    foreach x {14.6 26.2 37.8} {
        draw::rect metal1 [expr {$x - 0.3}] 3.61 [expr {$x + 0.3}] 30.0
    }

    # guard rings: substrate ring on vss inside an n-well ring on vdd
    # The kit paints the n-well ring as a filled box, so its inside is cleared before the
    # substrate ring is drawn.
    draw::ring n 0.5 0.5 51.9 32.5
    box values [draw::um 1.1] [draw::um 1.1] [draw::um 51.3] [draw::um 31.9]
    erase nwell
    draw::ring p 2.5 2.5 49.9 30.5
    foreach x {2.5 49.9} {
        draw::via via1 [expr {$x - 0.13}] 4.5 [expr {$x + 0.13}] 15.4
    }
    foreach x {0.5 51.9} {
        draw::via via1 [expr {$x - 0.13}] 17.6 [expr {$x + 0.13}] 28.5
    }

    # SPINES
    # vdd on metal 3 up the left edge, vss up the right edge
    draw::rect metal3 0 17.5 1.5 122.3
    draw::via via2 0.8 17.7 1.3 28.4
    draw::rect metal3 108.5 4.4 $width 121.0
    draw::via via2 108.8 4.6 109.8 15.3

    # INVERTERS
    # Each nmos sits on y 37 and each pmos hangs from y 55. Sources run to the rails,
    # drains to output bars between the rows, and the gate is li from bar to bar.
    set yn 37.0
    set yp 55.0
    set outputs {}
    foreach column {1 2 3} x {5.0 9.0 14.0} nw {2 5 5} nnf {1 2 4} pw {1 2 10} pnf {1 1 10} {
        set n [draw::mos MN$column nfet_01v8 $nw 0.15 $nnf $x $yn]
        set p [draw::mos MP$column pfet_01v8 $pw 0.2 $pnf $x [expr {$yp - $pw}]]
        draw::gate_bars n $n $yn $nw
        draw::gate_bars p $p [expr {$yp - $pw}] $pw
        draw::rect locali [expr {$x - 0.6}] [expr {$yn - 0.36}] [expr {$x - 0.3}] [expr {$yp + 0.405}]

        set right [expr {max([lindex $n end], [lindex $p end]) + 0.4}]
        set n_bar [expr {$yn + $nw + 0.5}]
        set p_bar [expr {$yp - $pw - 0.8}]
        extend $n 0 $yn [expr {$yn - 1.2}] [expr {$yn - 1.0}]
        extend $n 1 [expr {$yn + $nw}] $n_bar [expr {$n_bar + 0.3}]
        extend $p 0 $yp [expr {$yp + 1.0}] [expr {$yp + 1.2}]
        extend $p 1 [expr {$yp - $pw}] $p_bar [expr {$p_bar + 0.3}]
        draw::rect metal1 [expr {[lindex $n 1] - 0.115}] $n_bar [expr {$right + 0.3}] [expr {$n_bar + 0.3}]
        draw::rect metal1 [expr {[lindex $p 1] - 0.115}] $p_bar [expr {$right + 0.3}] [expr {$p_bar + 0.3}]
        draw::rect metal1 $right $n_bar [expr {$right + 0.3}] [expr {$p_bar + 0.3}]
        lappend outputs [list $x $right]
    }

    # inverter inputs: li to metal 1 left of each column, fed by the previous output
    set y_in 43.35
    foreach column {1 2 3} {
        lassign [lindex $outputs [expr {$column - 1}]] x
        set x_li [expr {$x - 0.45}]
        draw::rect mcon [expr {$x_li - 0.085}] [expr {$y_in - 0.085}] [expr {$x_li + 0.085}] [expr {$y_in + 0.085}]
        draw::rect metal1 [expr {$x_li - 0.15}] [expr {$y_in - 0.15}] [expr {$x_li + 0.15}] [expr {$y_in + 0.15}]
        if {$column > 1} {
            lassign [lindex $outputs [expr {$column - 2}]] previous right
            draw::rect metal1 $right [expr {$y_in - 0.15}] $x_li [expr {$y_in + 0.15}]
        }
    }

    # rails, taps and the n-well of the pmos row
    draw::rect nwell 3.0 44.4 21.5 57.1
    draw::tap p 3.0 21.5 35.8
    draw::tap n 3.4 21.1 56.2
    draw::rect metal1 3.0 [expr {$yn - 1.2}] 21.5 [expr {$yn - 1.0}]
    draw::rect metal1 0.2 56.0 21.1 56.4
    draw::via via1 1.87 56.07 2.13 56.33
    draw::rect metal2 0.4 55.95 2.2 56.45
    draw::via via2 0.6 56.06 0.88 56.34

    # vss rail down to the substrate ring on metal 2
    draw::rect metal2 3.2 30.3 3.8 36.0
    draw::via via1 3.37 30.37 3.63 30.63
    draw::via via1 3.37 35.67 3.63 35.93

    # RC TIMER RESISTOR
    # 430 um of 0.35 um poly as a snake of 20 legs, both ends at the bottom
    draw::device R1 res_high_po_0p35 {l 21.56 nx 20 snake 1 guard 0} 32.5 46.5
    foreach x {24.615 40.385} {
        draw::rect mcon [expr {$x - 0.085}] 35.9 [expr {$x + 0.085}] 37.7
        draw::rect metal1 [expr {$x - 0.2}] 35.8 [expr {$x + 0.2}] 37.86
    }
    # vdd end down to the clamp's vdd strap
    draw::via via1 40.255 36.17 40.515 36.43
    draw::rect metal2 40.135 28.6 40.635 36.55
    # rc end on metal 3 to the first inverter and to the C1 bar
    draw::via via1 24.485 36.17 24.745 36.43
    draw::rect metal2 24.4 36.05 25.6 37.5
    draw::via via2 25.16 37.06 25.44 37.34
    draw::rect metal3 4.3 36.9 43.3 37.5
    draw::via via2 4.41 37.06 4.69 37.34
    draw::rect metal2 4.3 36.95 4.8 [expr {$y_in + 0.25}]
    draw::via via1 4.42 [expr {$y_in - 0.13}] 4.68 [expr {$y_in + 0.13}]
    draw::rect metal4 42.7 0.1 43.3 37.5
    draw::via via3 42.84 37.04 43.16 37.36

    # GATE
    # From the last output down to the clamp pads, and on metal 3 across to C2
    lassign [lindex $outputs 2] x right
    set x_gate [expr {$right + 0.15}]
    draw::via via1 [expr {$x_gate - 0.13}] [expr {$y_in - 0.13}] [expr {$x_gate + 0.13}] [expr {$y_in + 0.13}]
    draw::rect metal2 [expr {$x_gate - 0.25}] 29.5 [expr {$x_gate + 0.25}] [expr {$y_in + 0.2}]
    draw::rect metal2 14.35 29.5 [expr {$x_gate + 0.25}] 30.0
    draw::via via1 14.47 29.62 14.73 29.88
    draw::via via2 [expr {$x_gate - 0.14}] 31.16 [expr {$x_gate + 0.14}] 31.44
    draw::rect metal3 [expr {$x_gate - 0.25}] 31.0 45.3 31.6
    draw::rect metal3 44.7 26.4 45.3 31.6
    draw::via via3 44.84 26.54 45.16 26.86

    # CAPACITORS
    # Every MIM is split to keep its sides within the kit's 30 um.
    # C1, rc to vss: top plates to a bar below the row, bottom plates to the vss spine
    foreach name {C1A C1B} x {65.9 93.66} {
        mim $name 24.7 $x 13.55 0.1
    }
    draw::rect metal4 42.7 0.1 100.0 0.7
    draw::rect metal3 52.62 1.0 $width 26.1

    # C2, gate to vdd: top plates to a bar between the rows, bottom plates to the vdd spine
    foreach name {C2A C2B} x {65.9 93.66} {
        mim $name 24.7 $x 39.85 26.4
    }
    draw::rect metal4 44.6 26.4 100.0 27.0
    draw::rect metal3 52.62 27.3 106.94 52.4
    draw::rect metal3 1.5 50.4 52.62 52.4

    # C3, vdd to vss: six plates on one bottom plate, top plates up to a bar on the vdd spine
    foreach row {0 1} {
        foreach column {0 1 2} {
            set x [expr {19.43 + 33.06 * $column}]
            set y [expr {74.2 + 31.6 * $row}]
            mim C3_[expr {$row * 3 + $column + 1}] 30 $x $y 122.3
        }
    }
    draw::rect metal3 3.5 59.0 $width 121.0
    draw::rect metal4 0 121.5 101.5 122.3
    draw::via via3 0.59 121.74 0.91 122.06

    # PORTS
    draw::pin vdd metal2 1 0 17.5 0.6 28.6
    draw::pin vss metal2 2 0 4.4 0.6 15.5
    box values [draw::um [expr {$x_gate - 0.25}]] [draw::um 33.0] [draw::um [expr {$x_gate + 0.25}]] [draw::um 33.5]
    label gate c metal2

    # The kit's ring procedure leaves its own box as the cell's fixed box.
    property FIXED_BBOX {}
    draw::finish rail_clamp
}

}

# STANDALONE RUN
clamp::draw_cell
quit -noprompt
