package require tcltest 2.5
namespace import ::tcltest::*

set logic_root [file dirname [file dirname [file normalize [info script]]]]
set logic_cases $logic_root/tests/cases/logic
source $logic_root/benches/logic.tcl

proc logic_case {name} {
    set handle [open $::logic_cases/$name]
    set text [read $handle]
    close $handle
    return $text
}

# BENCH LOG
test logic-1.1 {a clean log gives its checks and failures} -body {
    logic::read_bench_log [logic_case bench_pass.txt]
} -result {checks 9913 failures 0}

test logic-1.2 {failed checks are counted} -body {
    dict get [logic::read_bench_log [logic_case bench_fails.txt]] failures
} -result 3

test logic-1.3 {a time-out fails} -body {
    logic::read_bench_log [logic_case bench_timeout.txt]
} -returnCodes error -match glob -result {*timed out*}

test logic-1.4 {a log cut before its result fails} -body {
    logic::read_bench_log [logic_case bench_truncated.txt]
} -returnCodes error -match glob -result {0 lines of bench_failures*}

test logic-1.5 {a garbled count fails} -body {
    logic::read_bench_log [logic_case bench_garbled.txt]
} -returnCodes error -match glob -result {*not a count*}

test logic-1.6 {two result lines fail} -body {
    logic::read_bench_log [logic_case bench_twice.txt]
} -returnCodes error -match glob -result {2 lines of checks*}

test logic-1.7 {a bench that checked nothing fails} -body {
    logic::read_bench_log [logic_case bench_no_checks.txt]
} -returnCodes error -match glob -result {*no checks*}

# RESET LOG
test logic-2.1 {a clean reset log} -body {
    logic::read_reset_log [logic_case reset_pass.txt]
} -result {failures 0 unknowns 0}

test logic-2.2 {unknowns go to the reset row, every reset failure to the bench row} -body {
    logic::figures [logic::read_bench_log [logic_case bench_fails.txt]] \
        [logic::read_reset_log [logic_case reset_unknowns.txt]] [logic::read_gates_log [logic_case gates_pass.txt]]
} -result {bench_failures 8 reset_unknowns 2 gate_mismatches 0}

test logic-2.3 {a reset test that ran short fails} -body {
    logic::read_reset_log [logic_case reset_short.txt]
} -returnCodes error -match glob -result {*39 cases*}

test logic-2.4 {a reset log without its unknown count fails} -body {
    logic::read_reset_log [logic_case reset_old_format.txt]
} -returnCodes error -match glob -result {0 lines of unknowns*}

# GATE LOG
test logic-4.1 {a clean gate log gives no mismatches} -body {
    logic::read_gates_log [logic_case gates_pass.txt]
} -result {checks 15654 failures 0 mismatches 0}

test logic-4.2 {mismatches go to the gate row, the gate run's own failures to the bench row} -body {
    logic::figures [logic::read_bench_log [logic_case bench_pass.txt]] \
        [logic::read_reset_log [logic_case reset_pass.txt]] [logic::read_gates_log [logic_case gates_mismatches.txt]]
} -result {bench_failures 2 reset_unknowns 0 gate_mismatches 3}

test logic-4.3 {a gate log cut before its count fails} -body {
    logic::read_gates_log [logic_case gates_cut.txt]
} -returnCodes error -match glob -result {0 lines of gate_mismatches*}

test logic-4.4 {a garbled mismatch count fails} -body {
    logic::read_gates_log [logic_case gates_garbled.txt]
} -returnCodes error -match glob -result {gate_mismatches is not a count*}

test logic-4.5 {a run that compared nothing fails} -body {
    logic::read_gates_log [logic_case gates_not_compared.txt]
} -returnCodes error -match glob -result {*never compared*}

test logic-4.6 {a pin moved next to a clock edge fails} -body {
    logic::read_gates_log [logic_case gates_races.txt]
} -returnCodes error -match glob -result {2 pin moves*}

test logic-4.7 {a bench log without the gate lines fails} -body {
    logic::read_gates_log [logic_case bench_pass.txt]
} -returnCodes error -match glob -result {0 lines of gate_comparisons*}

# GATE NETLIST
test logic-5.1 {the netlist's module is renamed in a copy} -setup {
    set work [makeDirectory logic_rename]
    set netlist [makeFile "module ctrl(clk, pd);\n  input clk;\n  output pd;\nendmodule\n" ctrl.v]
} -body {
    set handle [open [logic::gate_netlist $work $netlist]]
    set text [read $handle]
    close $handle
    regexp -inline -line {^module .*$} $text
} -cleanup {
    removeFile ctrl.v
    removeDirectory logic_rename
} -result {{module ctrl_gates(clk, pd);}}

test logic-5.2 {a missing netlist fails} -setup {
    set work [makeDirectory logic_missing]
} -body {
    logic::gate_netlist $work $work/ctrl.v
} -cleanup {
    removeDirectory logic_missing
} -returnCodes error -match glob -result {no gate netlist*}

test logic-5.3 {a netlist without module ctrl fails} -setup {
    set work [makeDirectory logic_other]
} -body {
    logic::gate_netlist $work $logic_cases/gates_other_module.v
} -cleanup {
    removeDirectory logic_other
} -returnCodes error -match glob -result {*no single module ctrl}

# SIMULATION
test logic-3.1 {a testbench that does not compile fails} -setup {
    set work [makeDirectory logic_broken]
} -body {
    logic::simulate $work broken [list $logic_cases/broken_tb.sv]
} -cleanup {
    removeDirectory logic_broken
} -returnCodes error -match glob -result {iverilog broken:*}

test logic-3.2 {a run that stops with a fatal error fails} -setup {
    set work [makeDirectory logic_fatal]
} -body {
    logic::simulate $work fatal [list $logic_cases/fatal_tb.sv]
} -cleanup {
    removeDirectory logic_fatal
} -returnCodes error -match glob -result {vvp fatal:*refused*}

cleanupTests
