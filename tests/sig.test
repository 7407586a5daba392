package require tcltest 2.5
namespace import -force ::tcltest::*

set sig_root [file dirname [file dirname [file normalize [info script]]]]
source $sig_root/sig/signature.tcl
set sig_cases $sig_root/tests/cases/sig
set sig_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] mazret_sig_[pid]]
file mkdir $sig_scratch

# HELPERS
proc sig_case {name args} {
    return [::sig::read_record $::sig_cases/$name.rec {*}$args]
}

proc sig_near {got want {tolerance 1e-9}} {
    return [expr {abs($got - $want) <= $tolerance * max(1.0, abs($want))}]
}

# Trapezoid pulse of the test channel (1.8 MHz, 50% duty, 0.25 to 0.55 V at 1.8 V),
# scaled with vdd and shifted by an offset, sampled at 25 MHz.
proc sig_pulse {vdd offset_v edge_ns {samples 16384}} {
    set period [expr {1.0 / 1.8e6}]
    set edge [expr {$edge_ns * 1e-9}]
    set low [expr {0.25 / 1.8 * $vdd}]
    set high [expr {0.55 / 1.8 * $vdd}]
    set values {}
    for {set index 0} {$index < $samples} {incr index} {
        set phase [expr {fmod($index / 25e6, $period)}]
        if {$phase < $edge} {
            set level [expr {$low + ($high - $low) * $phase / $edge}]
        } elseif {$phase < $period / 2} {
            set level $high
        } elseif {$phase < $period / 2 + $edge} {
            set level [expr {$high - ($high - $low) * ($phase - $period / 2) / $edge}]
        } else {
            set level $low
        }
        lappend values [format %.9g [expr {$level + $offset_v}]]
    }
    return $values
}

proc sig_write {name vdd values args} {
    set header [dict merge [dict create samples [llength $values] edge_code 0] $args]
    set path $::sig_scratch/$name.rec
    set handle [open $path w]
    puts $handle "# vdd $vdd"
    puts $handle "# rate_hz 25e6"
    puts $handle "# edge_code [dict get $header edge_code]"
    puts $handle "# stimulus pulse"
    puts $handle "# samples [dict get $header samples]"
    puts $handle [join $values \n]
    close $handle
    return $path
}

# KNOWN DEVIATION
# Hand-worked case: the envelope spans 0.25..0.26 and 0.55..0.56 of vdd, the device
# sits 0.10 below at an edge, 0.02 above at the top and 0.03 below at the base.
test sig-known-1 {hand-worked record gives its known signature} -body {
    set envelope [::sig::envelope [list [sig_case golden_low] [sig_case golden_high]]]
    lassign [::sig::deviation [sig_case device] $envelope] signature outside
    list [sig_near $signature 1.875] $outside
} -result {1 3}

test sig-known-2 {golden records lie inside their own envelope} -body {
    set envelope [::sig::envelope [list [sig_case golden_low] [sig_case golden_high]]]
    list [::sig::signature [sig_case golden_low] $envelope] [::sig::signature [sig_case golden_high] $envelope]
} -result {0.0 0.0}

test sig-known-3 {each record is divided by its own vdd} -body {
    set record [sig_case golden_high]
    list [dict get $record vdd] [sig_near [lindex [dict get $record values] 3] 0.56]
} -result {2.0 1}

# A +20 mV and a -20 mV offset lie different distances outside an envelope that is
# 2 mV wider upwards at 1.62 V than downwards at 1.98 V, so a swapped sign or a swapped
# envelope edge reads the other value.
test sig-known-4 {positive and negative offsets give their own known deviations} -body {
    set golden {}
    foreach {vdd offset} {1.62 0.002 1.8 0.0 1.98 -0.002} {
        lappend golden [::sig::read_record [sig_write golden_$vdd $vdd [sig_pulse $vdd $offset 100]]]
    }
    set envelope [::sig::envelope $golden]
    set up [::sig::signature [::sig::read_record [sig_write up 1.8 [sig_pulse 1.8 0.02 100]]] $envelope]
    set down [::sig::signature [::sig::read_record [sig_write down 1.8 [sig_pulse 1.8 -0.02 100]]] $envelope]
    list [sig_near $up [expr {100 * (0.02 / 1.8 - 0.002 / 1.62)}] 1e-6] \
        [sig_near $down [expr {100 * (0.02 / 1.8 - 0.002 / 1.98)}] 1e-6]
} -result {1 1}

# DR-10 CASE
test sig-supply-1 {20 mV offset at 1.8 V against fault-free sets from 1.62 to 1.98 V} -body {
    set golden {}
    foreach vdd {1.62 1.71 1.8 1.89 1.98} {
        lappend golden [::sig::read_record [sig_write golden_$vdd $vdd [sig_pulse $vdd 0.0 100]] -samples 16384]
    }
    set envelope [::sig::envelope $golden]
    set device [::sig::read_record [sig_write offset 1.8 [sig_pulse 1.8 0.02 100]] -samples 16384]
    lassign [::sig::deviation $device $envelope] signature outside
    list [sig_near $signature [expr {100 * 0.02 / 1.8}] 1e-6] $outside
} -result {1 16384}

test sig-supply-2 {a sharper edge outside the 100 ns envelope gives a nonzero signature} -body {
    set golden {}
    foreach vdd {1.62 1.98} {
        lappend golden [::sig::read_record [sig_write golden_$vdd $vdd [sig_pulse $vdd 0.0 100]]]
    }
    set envelope [::sig::envelope $golden]
    set sharp [::sig::read_record [sig_write sharp 1.8 [sig_pulse 1.8 0.0 25]]]
    expr {[::sig::signature $sharp $envelope] > 0.1}
} -result 1

# SWAPPED MIN AND MAX
test sig-swap-1 {an envelope with min and max swapped is refused} -body {
    set envelope [::sig::envelope [list [sig_case golden_low] [sig_case golden_high]]]
    set swapped [dict replace $envelope min [dict get $envelope max] max [dict get $envelope min]]
    ::sig::signature [sig_case device] $swapped
} -returnCodes error -match glob -result {envelope: min * exceeds max * at sample 0}

test sig-swap-2 {one swapped sample is enough to refuse the envelope} -body {
    set envelope [::sig::envelope [list [sig_case golden_low] [sig_case golden_high]]]
    set low [dict get $envelope min]
    set high [dict get $envelope max]
    set swapped [dict replace $envelope min [lreplace $low 5 5 [lindex $high 5]] \
        max [lreplace $high 5 5 [lindex $low 5]]]
    ::sig::check_envelope $swapped
} -returnCodes error -match glob -result {* at sample 5}

# REFUSED RECORDS
test sig-refuse-1 {truncated record fails} -body {
    sig_case truncated
} -returnCodes error -match glob -result {*truncated, 7 of 8 samples}

test sig-refuse-2 {record one sample short of 16384 fails} -body {
    set values [sig_pulse 1.8 0.0 100 16383]
    ::sig::read_record [sig_write short 1.8 $values samples 16384] -samples 16384
} -returnCodes error -match glob -result {*truncated, 16383 of 16384 samples}

test sig-refuse-3 {complete record of the wrong length fails where 16384 are required} -body {
    ::sig::read_record [sig_write short 1.8 [sig_pulse 1.8 0.0 100 4096]] -samples 16384
} -returnCodes error -match glob -result {*4096 samples where 16384 are required}

test sig-refuse-4 {missing record fails} -body {
    ::sig::read_record $::sig_cases/absent.rec
} -returnCodes error -match glob -result {*no such file}

test sig-refuse-5 {value with a unit suffix fails} -body {
    sig_case unit_suffix
} -returnCodes error -match glob -result {*line 10: unparsed value '1.044V'}

test sig-refuse-6 {record without vdd fails} -body {
    sig_case no_vdd
} -returnCodes error -match glob -result {*no '# vdd' line}

test sig-refuse-7 {vdd line without a value fails} -body {
    sig_case empty_vdd
} -returnCodes error -match glob -result {*unparsed header line '# vdd'}

test sig-refuse-8 {more values than the header says fails} -body {
    sig_case extra_value
} -returnCodes error -match glob -result {*9 values where the header says 8}

test sig-refuse-9 {a nan value fails} -body {
    ::sig::parse_record "# vdd 1.8\n# rate_hz 25e6\n# edge_code 0\n# stimulus pulse\n# samples 2\n0.4\nnan\n" inline
} -returnCodes error -match glob -result {*line 7: unparsed value 'nan'}

test sig-refuse-10 {empty file fails} -body {
    ::sig::parse_record "" empty
} -returnCodes error -match glob -result {*no '# vdd' line}

test sig-refuse-11 {envelope of records of different edge codes fails} -body {
    ::sig::envelope [list [sig_case golden_low] [sig_case other_code]]
} -returnCodes error -match glob -result {*edge_code*}

test sig-refuse-12 {record judged against another code's envelope fails} -body {
    set envelope [::sig::envelope [list [sig_case golden_low] [sig_case golden_high]]]
    ::sig::signature [sig_case other_code] $envelope
} -returnCodes error -match glob -result {*edge_code 0, the envelope has 2}

test sig-refuse-13 {an envelope of one record fails} -body {
    ::sig::envelope [list [sig_case golden_low]]
} -returnCodes error -match glob -result {*at least 2 are needed}

# WORST PICKING
test sig-worst-1 {largest signature wins in either order} -body {
    list [::sig::worst {tt 0.0 low_1v45 2.5 gain 0.7}] [::sig::worst {gain 0.7 low_1v45 2.5 tt 0.0}]
} -result {low_1v45 low_1v45}

test sig-worst-2 {negative values: the larger wins in either order} -body {
    list [::sig::worst {thd_a -80 thd_b -70}] [::sig::worst {thd_b -70 thd_a -80}]
} -result {thd_b thd_b}

test sig-worst-3 {worst code of a set in either order} -body {
    list [::sig::worst {0 0.12 1 0.31 2 0.05}] [::sig::worst {2 0.05 1 0.31 0 0.12}]
} -result {1 1}

test sig-worst-4 {a garbled value fails} -body {
    ::sig::worst {tt 0.1 slow x}
} -returnCodes error -match glob -result {*slow has no number*}

# CORRELATION
test sig-correlation-1 {known correlations} -body {
    list [sig_near [::sig::correlation {1 2 3 4} {2 4 6 8}] 1.0] \
        [sig_near [::sig::correlation {1 2 3 4} {8 6 4 2}] -1.0] \
        [sig_near [::sig::correlation {1 2 3} {1 3 2}] 0.5]
} -result {1 1 1}

test sig-correlation-2 {no spread fails} -body {
    ::sig::correlation {1 1 1} {1 2 3}
} -returnCodes error -match glob -result {*no spread*}

# THD
# 4096 samples at 8.192 MHz hold exactly five periods of 10 kHz.
proc sig_sine {second third {cycles 5} {count 4096}} {
    set values {}
    set pi [expr {acos(-1)}]
    for {set index 0} {$index < $count} {incr index} {
        set angle [expr {2 * $pi * $cycles * $index / $count}]
        lappend values [expr {0.4 + 0.2 * sin($angle) + $second * sin(2 * $angle + 0.3) + $third * cos(3 * $angle)}]
    }
    return $values
}

test sig-thd-1 {known 2nd and 3rd harmonic} -body {
    set thd [::sig::thd [sig_sine 2e-4 1e-4] 8.192e6 1e4]
    sig_near $thd [expr {10 * log10((2e-4 ** 2 + 1e-4 ** 2) / 0.2 ** 2)}] 1e-6
} -result 1

test sig-thd-2 {3rd harmonic alone reads -66.02 dBc} -body {
    format %.2f [::sig::thd [sig_sine 0.0 1e-4] 8.192e6 1e4]
} -result -66.02

test sig-thd-3 {2nd harmonic alone reads -60.00 dBc} -body {
    format %.2f [::sig::thd [sig_sine 2e-4 0.0] 8.192e6 1e4]
} -result -60.00

test sig-thd-4 {non-coherent sampling fails} -body {
    ::sig::thd [sig_sine 2e-4 1e-4] 25e6 1e4
} -returnCodes error -match glob -result {*coherent*}

test sig-thd-5 {sine record read from a file} -body {
    set path $::sig_scratch/sine.rec
    set handle [open $path w]
    puts $handle "# vdd 1.8\n# rate_hz 8.192e6\n# stimulus sine\n# samples 4096"
    puts $handle [join [sig_sine 2e-4 1e-4] \n]
    close $handle
    set record [::sig::read_record $path -stimulus sine]
    sig_near [::sig::thd [dict get $record values] [dict get $record rate_hz] 1e4] -59.0309 1e-5
} -result 1

# PARAMETER FILES
test sig-params-1 {a later line overrides an earlier one, comments dropped} -body {
    set values [::sig::read_params $::sig_cases/override.params]
    list [dict get $values a1.8] [dict get $values pole_hz] [dict size $values]
} -result {0.9192 12e6 3}

test sig-params-2 {a value with a unit fails} -body {
    ::sig::read_params $::sig_cases/unit.params
} -returnCodes error -match glob -result {*line 2 is not 'name value'}

test sig-params-3 {a file of comments alone fails} -body {
    ::sig::read_params $::sig_cases/comments_only.params
} -returnCodes error -match glob -result {*holds no parameter}

test sig-params-4 {a missing file fails} -body {
    ::sig::read_params $::sig_cases/absent.params
} -returnCodes error -match glob -result {*missing or empty}

# COMMAND LINE
test sig-command-1 {judge prints the known signature} -body {
    exec tclsh $::sig_root/sig/sig.tcl judge -samples 8 \
        $::sig_cases/golden_low.rec $::sig_cases/golden_high.rec -- $::sig_cases/device.rec
} -match glob -result {*device.rec 1.875 3*}

test sig-command-2 {judge exits non-zero on a missing record} -body {
    exec tclsh $::sig_root/sig/sig.tcl judge \
        $::sig_cases/golden_low.rec $::sig_cases/golden_high.rec -- $::sig_cases/absent.rec
} -returnCodes error -match glob -result {*no such file*}

test sig-command-3 {judge exits non-zero on a truncated golden record} -body {
    exec tclsh $::sig_root/sig/sig.tcl judge \
        $::sig_cases/golden_low.rec $::sig_cases/truncated.rec -- $::sig_cases/device.rec
} -returnCodes error -match glob -result {*truncated*}

file delete -force $sig_scratch
cleanupTests
