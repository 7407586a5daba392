# Writes a gate netlist from Yosys as a SPICE subcircuit of sky130_fd_sc_hd cells.
# usage: tclsh scripts/spice_netlist.tcl NETLIST.v CELLS.spice OUT.spice

lassign $argv verilog_path cells_path out_path

proc net_name {word} {
    set word [string trim $word " \\\n\t"]
    regsub -all {\[(\d+)\]} $word {\1} word
    regsub {^_(\d+)_$} $word {n\1} word
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $word]} {
        error "net name $word can't be written in SPICE"
    }
    return $word
}

# KIT PORT ORDER
set kit_ports [dict create]
set handle [open $cells_path]
while {[gets $handle line] >= 0} {
    if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
        dict set kit_ports $cell [string toupper $ports]
    }
}
close $handle

set supply {VPWR vdd VPB vdd VGND vss VNB vss}

# READ THE GATE NETLIST
set handle [open $verilog_path]
set text [read $handle]
close $handle
regsub -all {/\*.*?\*/} $text {} text

if {![regexp {module\s+(\w+)\s*\(([^;]*)\);} $text -> module port_text]} {
    error "no module header in $verilog_path"
}
set ports {}
foreach word [split $port_text ,] {
    lappend ports [net_name $word]
}
if {![regexp {\mendmodule\M} $text]} {
    error "$verilog_path ends before endmodule"
}
if {[regexp {\massign\M} $text]} {
    error "$verilog_path has assign statements; synthesise without them"
}

# WRITE THE SUBCIRCUIT
set lines [list "* $module: sky130_fd_sc_hd gates, written by scripts/spice_netlist.tcl from $verilog_path" \
               ".subckt $module [join $ports] vdd vss"]
set count 0
foreach {whole cell instance pins} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\)\s*;} $text] {
    if {![dict exists $kit_ports $cell]} {
        error "$cell is not in $cells_path"
    }
    set given [dict create]
    foreach {all pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)]*?)\s*\)} $pins] {
        dict set given [string toupper $pin] [net_name $net]
    }
    set nodes {}
    foreach pin [dict get $kit_ports $cell] {
        if {[dict exists $supply $pin]} {
            lappend nodes [dict get $supply $pin]
        } elseif {[dict exists $given $pin]} {
            lappend nodes [dict get $given $pin]
        } else {
            lappend nodes "nc_[net_name $instance]_[string tolower $pin]"
        }
    }
    lappend lines "x[net_name $instance] [join $nodes] $cell"
    incr count
}
if {$count == 0} {
    error "no sky130_fd_sc_hd cell in $verilog_path"
}
lappend lines ".ends $module"

set handle [open $out_path w]
puts $handle [join $lines \n]
close $handle
