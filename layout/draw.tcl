# Drawing procedures shared by the leaf scripts. Coordinates are in um.
namespace eval draw {

proc um {value} {
    return [format %.3fum $value]
}

# Magic starts in the project's root, and every cell is saved in build/layout.
proc start {cell} {
    file mkdir build/layout
    cd build/layout
    cellname create $cell
    load $cell
    tech unlock *
    units internal
    snap internal
}

proc finish {cell} {
    load $cell
    select top cell
    save $cell
    gds write $cell.gds
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A via is painted as Magic's contact type over x1 y1 x2 y2, which Magic cuts into an array
# when the GDS is written. Both metals reach 0.05 um past it.
proc via {layer x1 y1 x2 y2} {
    set bottom [dict get {viali locali via1 metal1 via2 metal2 via3 metal3 via4 metal4} $layer]
    set top [dict get {viali metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5} $layer]
    foreach metal [list $bottom $top] {
        if {$metal ne "locali"} {
            rect $metal [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
        }
    }
    rect $layer $x1 $y1 $x2 $y2
}

# A kit device from its Magic generator, placed with its centre at x y. Returns the cell name.
proc device {name device params x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$params]
    set parent [cellname list self]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
    return $cell
}

# A port labelled on metal, made a port with the given index
proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Guard ring from the kit's procedure, centred on the box x1 y1 x2 y2, with metal 1 all round.
# kind n is an n-tap ring in n-well, kind p a substrate ring.
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type pwell}
    }
    # vias stop short of the corners, where the side arrays would merge
    set params [dict merge $sky130::ruleset $types {viagb 90 viagt 90 viagl 90 viagr 90 full_metal 1}]
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    box values [um $xc] [um $yc] [um $xc] [um $yc]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
    rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y1 + 0.115}]
    rect metal1 [expr {$x1 - 0.115}] [expr {$y2 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y2 + 0.115}]
    rect metal1 [expr {$x2 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
}

# Tap strip of the given kind centred on y, with metal 1 over it
proc tap {kind x1 x2 y} {
    lassign [expr {$kind eq "n" ? {nsd nsc} : {psd psc}}] diffusion contact
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Finger pitch of the kit's MOS generator: l + 0.29 um, but at least 0.48 um with two or more fingers
proc pitch {l nf} {
    if {$nf == 1} {
        return [expr {$l + 0.29}]
    }
    return [expr {max($l + 0.29, 0.48)}]
}

# A MOS device whose contact 0 sits at x, with its diffusion from y to y + w.
# Returns the x of every contact. With one gate contact the generator moves the
# channel 0.155 um away from it, which the placement takes back.
proc mos {name model w l nf x y {options {}}} {
    set pitch [pitch $l $nf]
    set centre [expr {$x + $nf * $pitch / 2.0}]
    set params [dict merge [list w $w l $l nf $nf guard 0 viagate 0] $options]
    set shift 0.0
    if {[dict exists $options botc] && ![dict get $options botc]} {
        set shift 0.155
    } elseif {[dict exists $options topc] && ![dict get $options topc]} {
        set shift -0.155
    }
    device $name $model $params $centre [expr {$y + $w / 2.0 + $shift}]
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$x + $k * $pitch}]
    }
    return $contacts
}

# li bars over the gate pads on both sides, joined left of contact 0
proc gate_bars {type contacts y w} {
    set offset [expr {$type eq "p" ? 0.235 : 0.19}]
    set left [expr {[lindex $contacts 0] - 0.6}]
    set right [expr {[lindex $contacts end] - 0.08}]
    set low [expr {$y - $offset - 0.17}]
    set high [expr {$y + $w + $offset + 0.17}]
    rect locali $left $low $right [expr {$y - $offset}]
    rect locali $left [expr {$y + $w + $offset}] $right $high
    rect locali $left $low [expr {$left + 0.3}] $high
}

}
