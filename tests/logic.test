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
    logic::figures [logic::read_bench_log [logic_case bench_fails.txt]] [logic::read_reset_log [logic_case reset_unknowns.txt]]
} -result {bench_failures 8 reset_unknowns 2}

test logic-2.3 {a reset test that ran short fails} -body {
    logic::read_reset_log [logic_case reset_short.txt]
} -returnCodes error -match glob -result {*39 cases*}

test logic-2.4 {a reset log without its unknown count fails} -body {
    logic::read_reset_log [logic_case reset_old_format.txt]
} -returnCodes error -match glob -result {0 lines of unknowns*}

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
