source [file join [file dirname [file dirname [file normalize [info script]]]] scripts kit_models.tcl]

namespace eval logic {

    # LOG READING
    proc figure {log name} {
        set lines [regexp -all -inline -line "^$name = (.*)\$" $log]
        if {[llength $lines] != 2} {
            error "[expr {[llength $lines] / 2}] lines of $name, not one"
        }
        set value [string trim [lindex $lines 1]]
        if {![regexp {^[0-9]+$} $value]} {
            error "$name is not a count: '$value'"
        }
        return [scan $value %d]
    }

    proc read_bench_log {log} {
        if {[string match "*FAIL time-out*" $log]} {
            error "the testbench timed out"
        }
        set checks [figure $log checks]
        if {$checks == 0} {
            error "the testbench made no checks"
        }
        return [dict create checks $checks failures [figure $log bench_failures]]
    }

    # The reset testbench walks 40 cases. Its failures include its unknowns.
    proc read_reset_log {log} {
        set cases [figure $log cases]
        if {$cases != 40} {
            error "the reset test ran $cases cases, not 40"
        }
        return [dict create failures [figure $log failures] unknowns [figure $log unknowns]]
    }

    # The gate run is the logic testbench again, with its pins moved off the clock edges and
    # the gate netlist beside the RTL. Its own checks count in the bench row.
    proc read_gates_log {log} {
        set bench [read_bench_log $log]
        set comparisons [figure $log gate_comparisons]
        if {$comparisons == 0} {
            error "the gate netlist was never compared"
        }
        set races [figure $log gate_races]
        if {$races > 0} {
            error "$races pin moves next to a clock edge void the comparison"
        }
        return [dict merge $bench [dict create mismatches [figure $log gate_mismatches]]]
    }

    # A wrong channel or a late close after reset fails the bench row, and an unknown output
    # fails both rows.
    proc figures {bench reset gates} {
        return [dict create \
            bench_failures [expr {[dict get $bench failures] + [dict get $reset failures] \
                                      + [dict get $gates failures]}] \
            reset_unknowns [dict get $reset unknowns] \
            gate_mismatches [dict get $gates mismatches]]
    }

    # GATE NETLIST
    # Its module is named ctrl, like the RTL, so a renamed copy is simulated.
    proc gate_netlist {work netlist} {
        if {![file readable $netlist]} {
            error "no gate netlist $netlist"
        }
        set handle [open $netlist]
        set text [read $handle]
        close $handle
        if {[regsub -all -line {^module ctrl\(} $text {module ctrl_gates(} text] != 1} {
            error "$netlist has no single module ctrl"
        }
        set copy $work/ctrl_gates.v
        set handle [open $copy w]
        puts -nonewline $handle $text
        close $handle
        return $copy
    }

    # RUN
    proc simulate {work name sources {options {}}} {
        set image $work/$name.vvp
        if {[catch {exec iverilog -g2012 {*}[kit_models] {*}$options -o $image {*}$sources 2>@1} message]} {
            error "iverilog $name: $message"
        }
        if {[catch {exec vvp -n $image 2>@1} log]} {
            error "vvp $name: [string range $log end-2000 end]"
        }
        set handle [open $work/$name.log w]
        puts -nonewline $handle $log
        close $handle
        return $log
    }

    proc main {} {
        if {[info exists ::env(SIGNOFF_DIR)]} {
            set work $::env(SIGNOFF_DIR)
        } else {
            set work build/logic
        }
        file mkdir $work

        set bench_log [simulate $work logic_tb {benches/logic_tb.sv model/mazret_model.sv rtl/ctrl.sv}]
        set reset_log [simulate $work ctrl_reset_tb {benches/ctrl_reset_tb.sv rtl/ctrl.sv}]
        set gates [gate_netlist $work build/ctrl/ctrl.v]
        set gates_log [simulate $work logic_gates \
            [list benches/logic_tb.sv model/mazret_model.sv rtl/ctrl.sv $gates] -DGATES]
        foreach line [split "$bench_log\n$reset_log\n$gates_log" \n] {
            if {[string match FAIL* $line]} {
                puts stderr $line
            }
        }

        set figures [figures [read_bench_log $bench_log] [read_reset_log $reset_log] \
                         [read_gates_log $gates_log]]
        dict for {name value} $figures {
            puts "$name = $value"
        }
    }

}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr "logic bench: $message"
        exit 1
    }
}
