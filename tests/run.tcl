# Project tests: the gate netlist writer.
set root [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases/netlist
set kit_cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] mazret_tests_[pid]]
file mkdir $scratch

set passed 0
set failed 0
proc result {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

proc write_netlist {name} {
    global root cases kit_cells scratch
    set out $scratch/$name.spice
    set status [catch {exec tclsh $root/scripts/spice_netlist.tcl $cases/$name.v $kit_cells $out} message]
    return [list $status $out $message]
}

proc body {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {$line ne "" && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

# KNOWN NETLIST
lassign [write_netlist and_flop] status out message
result "known netlist is written" [expr {$status == 0}] $message
if {$status == 0} {
    set got [body $out]
    set want [body $cases/and_flop.spice]
    result "pins in the kit's order, supplies joined" [expr {$got eq $want}] "got [join $got { | }]"
}

# BAD INPUTS MUST FAIL
foreach {name says} {unknown_cell "is not in" truncated "ends before endmodule" with_assign "assign"} {
    lassign [write_netlist $name] status out message
    result "$name fails" [expr {$status != 0 && [string match "*$says*" $message]}] "status $status: $message"
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
