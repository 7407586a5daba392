# Project tests: the gate netlist writer.
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/scripts/kit_models.tcl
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

# KNOWN NETLISTS
proc known_netlist {name written matched} {
    global cases
    lassign [write_netlist $name] status out message
    result $written [expr {$status == 0}] $message
    if {$status == 0} {
        set got [body $out]
        set want [body $cases/$name.spice]
        result $matched [expr {$got eq $want}] "got [join $got { | }]"
    }
}

known_netlist and_flop "known netlist is written" "pins in the kit's order, supplies joined"
known_netlist gated_flop "netlist with the clock gate is written" "clock gate pins in the kit's order"

# BAD INPUTS MUST FAIL
foreach {name says} {unknown_cell "is not in" truncated "ends before endmodule" with_assign "assign"} {
    lassign [write_netlist $name] status out message
    result "$name fails" [expr {$status != 0 && [string match "*$says*" $message]}] "status $status: $message"
}

# CONTROLLER RESET
# The testbench prints "failures = N" last. A missing line, a build error or a
# time-out counts as a failure of the run, never as a pass.
proc reset_test {rtl} {
    global root scratch
    set image $scratch/ctrl_reset_[file rootname [file tail $rtl]]
    if {[catch {exec iverilog -g2012 {*}[kit_models] -o $image $root/benches/ctrl_reset_tb.sv $rtl 2>@1} message]} {
        return [list -1 "iverilog: $message"]
    }
    if {[catch {exec vvp -n $image} log]} {
        return [list -1 "vvp: $log"]
    }
    if {![regexp {(?:^|\n)cases = (\d+)\nfailures = (\d+)\n} $log -> cases count] || $cases != 40} {
        return [list -1 "no result in [string range $log end-300 end]"]
    }
    return [list $count [lindex [split $log \n] 0]]
}

lassign [reset_test $root/rtl/ctrl.sv] count detail
result "controller reset test" [expr {$count == 0}] "$count failures, first: $detail"

# The old fault, patched into a copy of the controller, must be caught.
set copy $scratch/planted
file mkdir $copy/rtl
file copy $root/rtl/ctrl.sv $copy/rtl/ctrl.sv
if {[catch {exec patch -d $copy -p1 -i $root/tests/faults/reset_value_agrees.patch} message]} {
    result "reset test catches a reset value taken as agreed" 0 "patch: $message"
} else {
    lassign [reset_test $copy/rtl/ctrl.sv] count detail
    result "reset test catches a reset value taken as agreed" [expr {$count > 0}] "$count failures: $detail"
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
