set layout_dir [file dirname [file normalize [info script]]]

# Magic starts in the project root, and every cell is saved in build/layout.
file mkdir build/layout
cd build/layout

source $layout_dir/mux9.tcl
source $layout_dir/buf.tcl

# PORT RECTANGLES
# Ports of a saved cell, in um: name -> {layer x1 y1 x2 y2}
proc cell_ports {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    regexp {magscale (\d+) (\d+)} $text -> numerator denominator
    set scale [expr {100.0 * $denominator / $numerator}]
    set ports [dict create]
    foreach line [split $text \n] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict set ports $name [list $layer [expr {$x1 / $scale}] [expr {$y1 / $scale}] \
                [expr {$x2 / $scale}] [expr {$y2 / $scale}]]
        }
    }
    return $ports
}

# Rectangle of a buf port in core coordinates
proc buf_port_rect {name} {
    global buf_ports buf_x buf_y
    lassign [dict get $buf_ports $name] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $buf_x}] [expr {$y1 + $buf_y}] \
        [expr {$x2 + $buf_x}] [expr {$y2 + $buf_y}]]
}

proc centre {low high} {
    return [expr {($low + $high) / 2.0}]
}

# CELLS
mux::mux9_draw
buf_draw
set buf_ports [cell_ports buf]
foreach name {inp inm out ib park vdd vss} {
    if {![dict exists $buf_ports $name]} {
        error "buf has no port $name"
    }
}

# PLACEMENT
# The buffer sits 6 um right of the mux, its inp level with the bus (y 8.2).
cellname create core
load core
box values 0 0 0 0
getcell mux9 child 0 0 parent 0 0
identify xmux

set mux_end [expr {9 * $mux::pitch}]
set buf_x [expr {$mux_end + 6.0}]
lassign [dict get $buf_ports inp] layer x1 y1 x2 y2
set buf_y [expr {8.2 - [centre $y1 $y2]}]
box values 0 0 0 0
getcell buf child 0 0 parent [mux::um $buf_x] [mux::um $buf_y]
identify xbuf

# BUS TO INP
# The bus climbs to metal3 before the vdd trunk, which it crosses.
if {$layer ne "metal3"} {
    error "the bus route expects inp on metal3"
}
mux::rect metal2 [expr {$mux_end - 0.4}] 8.0 [expr {$mux_end + 0.6}] 8.4
mux::rect metal3 $mux_end 7.9 [expr {$buf_x + 0.6}] 8.5

# The bus is labelled in the top cell too, so that every extraction names it as the schematic
# does (testbenches probe it).
box values [mux::um [expr {$mux_end + 1.5}]] [mux::um 7.9] [mux::um [expr {$mux_end + 2.5}]] [mux::um 8.5]
label bus c metal3
mux::via2 [expr {$mux_end + 0.3}] 8.2

# SUPPLIES
# vdd rises on metal2 just right of the mux, vss falls further right, so they never cross.
lassign [buf_port_rect vdd] layer x1 y1 x2 y2
set trunk [expr {$mux_end + 1.0}]
mux::rect metal1 [expr {$mux_end - 0.4}] 7.215 [expr {$trunk + 1.0}] 7.75
mux::rect via1 [expr {$trunk + 0.2}] 7.35 [expr {$trunk + 0.8}] 7.61
mux::rect metal2 $trunk 7.25 [expr {$trunk + 1.0}] $y2
mux::rect metal2 $trunk $y1 [expr {$x1 + 0.6}] $y2

lassign [buf_port_rect vss] layer x1 y1 x2 y2
set trunk [expr {$mux_end + 3.0}]
mux::rect metal1 [expr {$mux_end - 0.4}] -4.2 [expr {$trunk + 1.0}] -3.67
mux::rect via1 [expr {$trunk + 0.2}] -4.065 [expr {$trunk + 0.8}] -3.805
mux::rect metal2 $trunk $y1 [expr {$trunk + 1.0}] -3.67
mux::rect metal2 $trunk $y1 [expr {$x1 + 0.6}] $y2

# OUT TO INM
# Both leave the buffer's right edge. out (metal3) drops outside the cell to inm's height.
lassign [buf_port_rect out] out_layer ox1 oy1 ox2 oy2
lassign [buf_port_rect inm] inm_layer ix1 iy1 ix2 iy2
if {$out_layer ne "metal3" || $inm_layer ne "metal2"} {
    error "the feedback route expects out on metal3 and inm on metal2"
}
set drop [expr {$ox2 + 1.0}]
mux::rect metal3 [expr {$ox2 - 0.6}] $oy1 [expr {$drop + 0.6}] $oy2
mux::rect metal3 $drop [expr {min($oy1, $iy1)}] [expr {$drop + 0.6}] [expr {max($oy2, $iy2)}]
mux::rect metal2 [expr {$ix2 - 0.6}] $iy1 [expr {$drop + 0.6}] $iy2
mux::via2 [expr {$drop + 0.3}] [centre $iy1 $iy2]

# PORTS
for {set k 0} {$k < 9} {incr k} {
    set x [expr {$k * $mux::pitch}]
    mux::pin in$k metal2 [expr {$k + 1}] [expr {$x + 3.55}] -4.6 [expr {$x + 3.81}] -4.34
    mux::pin en$k metal2 [expr {$k + 10}] [expr {$x + 0.37}] -4.6 [expr {$x + 0.63}] -4.34
}
set index 19
foreach name {ib park out vdd vss} {
    lassign [buf_port_rect $name] layer x1 y1 x2 y2
    if {$name in {vdd vss}} {
        set x2 [expr {$x1 + 0.6}]
    }
    mux::pin $name $layer $index $x1 $y1 $x2 $y2
    incr index
}

save core
gds write core.gds
quit -noprompt
