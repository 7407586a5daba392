package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts spectrum.tcl]

# 0.2 V at bin 10 and 2 mV at bin 20 with a phase, on 0.4 V, 1000 samples
proc record {{first 0.2} {second 0.002}} {
    set samples {}
    for {set n 0} {$n < 1000} {incr n} {
        set angle [expr {2*acos(-1)*$n/1000.0}]
        lappend samples [expr {0.4 + $first*sin(10*$angle) + $second*cos(20*$angle + 0.7)}]
    }
    return $samples
}

test spectrum-1.1 {fundamental amplitude} {
    format %.6f [spectrum::amplitude [record] 10]
} 0.200000

test spectrum-1.2 {second harmonic amplitude, not doubled or halved} {
    format %.6f [spectrum::amplitude [record] 20]
} 0.002000

test spectrum-1.3 {an empty bin reads zero} {
    expr {[spectrum::amplitude [record] 30] < 1e-12}
} 1

test spectrum-1.4 {the larger component is found whichever bin holds it} {
    list [expr {[spectrum::amplitude [record 0.2 0.002] 10] > [spectrum::amplitude [record 0.2 0.002] 20]}] \
         [expr {[spectrum::amplitude [record 0.002 0.2] 10] < [spectrum::amplitude [record 0.002 0.2] 20]}]
} {1 1}

test spectrum-2.1 {an empty record fails} {
    list [catch {spectrum::amplitude {} 1} message] $message
} {1 {record of 0 samples}}

test spectrum-2.2 {a garbled sample fails} -body {
    spectrum::amplitude [lreplace [record] 5 5 0.4x] 10
} -returnCodes error -match glob -result {sample 5 is not a number*}

test spectrum-2.3 {a bin beyond half the record fails} -body {
    spectrum::amplitude [record] 500
} -returnCodes error -match glob -result {bin 500 outside*}

cleanupTests
