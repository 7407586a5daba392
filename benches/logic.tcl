source [file join [file dirname [file dirname [file normalize [info script]]]] scripts kit_models.tcl]

namespace eval logic {

    # LOG READING
    proc figure {log name} {
        set lines [regexp -all -inline -line "^$name = (.*)\$" $log]
        if {[llength $lines] != 2} {
            error "[expr {[llength $lines] / 2}] lines of $name, not one"
        }
        set value [string trim [lindex $lines 1]]
        if {![string is integer -strict $value] || $value < 0} {
            error "$name is not a count: '$value'"
        }
        return $value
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

    # A wrong channel or a late close after reset fails the bench row, and an unknown output
    # fails both rows.
    proc figures {bench reset} {
        return [dict create \
            bench_failures [expr {[dict get $bench failures] + [dict get $reset failures]}] \
            reset_unknowns [dict get $reset unknowns]]
    }

    # RUN
    proc simulate {work name sources} {
        set image $work/$name.vvp
        if {[catch {exec iverilog -g2012 {*}[kit_models] -o $image {*}$sources 2>@1} message]} {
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
        foreach line [split "$bench_log\n$reset_log" \n] {
            if {[string match FAIL* $line]} {
                puts stderr $line
            }
        }

        set figures [figures [read_bench_log $bench_log] [read_reset_log $reset_log]]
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
