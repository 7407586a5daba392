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

}
