package require math::statistics

namespace eval ::sig {
    namespace export read_record parse_record read_params envelope check_envelope deviation \
        signature worst correlation thd
}

# RECORD FILES
proc ::sig::read_record {path args} {
    if {![file isfile $path]} {
        error "record $path: no such file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [parse_record $text $path {*}$args]
}

# Options: -samples N refuses a record of any other length, -stimulus pulse|sine
# refuses the other stimulus. The values come back divided by the record's own vdd.
proc ::sig::parse_record {text name args} {
    set want_samples ""
    set want_stimulus ""
    foreach {option value} $args {
        switch -- $option {
            -samples  {set want_samples $value}
            -stimulus {set want_stimulus $value}
            default   {error "record $name: unknown option $option"}
        }
    }

    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    # HEADER
    set header [dict create]
    set values {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#"} {
            if {[llength $values] > 0} {
                error "record $name: line $number: header line after the values"
            }
            if {![regexp {^#\s*([a-z_]+)\s+(\S+)\s*$} $line -> key value]} {
                error "record $name: line $number: unparsed header line '$line'"
            }
            dict set header $key $value
            continue
        }
        set value [string trim $line]
        if {![string is double -strict $value] || ![finite $value]} {
            error "record $name: line $number: unparsed value '$line'"
        }
        lappend values $value
    }

    foreach key {vdd rate_hz stimulus samples} {
        if {![dict exists $header $key]} {
            error "record $name: no '# $key' line"
        }
    }
    set vdd [dict get $header vdd]
    if {![string is double -strict $vdd] || ![finite $vdd] || $vdd <= 0} {
        error "record $name: vdd '$vdd' is not a positive number"
    }
    set rate [dict get $header rate_hz]
    if {![string is double -strict $rate] || ![finite $rate] || $rate <= 0} {
        error "record $name: rate_hz '$rate' is not a positive number"
    }
    set samples [dict get $header samples]
    if {![string is digit -strict $samples] || $samples == 0} {
        error "record $name: samples '$samples' is not a positive count"
    }
    set stimulus [dict get $header stimulus]
    if {$stimulus ni {pulse sine}} {
        error "record $name: unknown stimulus '$stimulus'"
    }
    set code ""
    if {$stimulus eq "pulse"} {
        if {![dict exists $header edge_code]} {
            error "record $name: pulse record without '# edge_code'"
        }
        set code [dict get $header edge_code]
        if {$code ni {0 1 2 3}} {
            error "record $name: edge_code '$code' is not 0 to 3"
        }
    }

    # LENGTH
    set count [llength $values]
    if {$count < $samples} {
        error "record $name: truncated, $count of $samples samples"
    }
    if {$count > $samples} {
        error "record $name: $count values where the header says $samples"
    }
    if {$want_samples ne "" && $samples != $want_samples} {
        error "record $name: $samples samples where $want_samples are required"
    }
    if {$want_stimulus ne "" && $stimulus ne $want_stimulus} {
        error "record $name: stimulus $stimulus where $want_stimulus is required"
    }

    # SCALE BY OWN SUPPLY
    set scaled {}
    foreach value $values {
        lappend scaled [expr {double($value) / $vdd}]
    }
    return [dict create name $name vdd [expr {double($vdd)}] rate_hz [expr {double($rate)}] \
        stimulus $stimulus edge_code $code samples $samples values $scaled]
}

proc ::sig::finite {value} {
    return [expr {$value == $value && abs($value) < 1e300}]
}

# MODEL PARAMETER FILES
# Lines are 'name value' and # starts a comment. A later line overrides an earlier one.
proc ::sig::read_params {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "parameter file $path is missing or empty"
    }
    set handle [open $path]
    set values [dict create]
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        regsub {#.*} $line {} line
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
            close $handle
            error "parameter file $path line $number is not 'name value'"
        }
        dict set values {*}$words
    }
    close $handle
    if {[dict size $values] == 0} {
        error "parameter file $path holds no parameter"
    }
    return $values
}

# ENVELOPE
proc ::sig::envelope {records} {
    if {[llength $records] < 2} {
        error "envelope: [llength $records] fault-free record(s), at least 2 are needed"
    }
    set first [lindex $records 0]
    foreach record $records {
        foreach key {stimulus edge_code samples rate_hz} {
            if {[dict get $record $key] != [dict get $first $key]} {
                error "envelope: [dict get $record name] has $key [dict get $record $key],\
                    [dict get $first name] has [dict get $first $key]"
            }
        }
    }

    set low [dict get $first values]
    set high $low
    foreach record [lrange $records 1 end] {
        set next_low {}
        set next_high {}
        foreach value [dict get $record values] min $low max $high {
            lappend next_low [expr {min($min, $value)}]
            lappend next_high [expr {max($max, $value)}]
        }
        set low $next_low
        set high $next_high
    }
    return [dict create edge_code [dict get $first edge_code] samples [dict get $first samples] \
        rate_hz [dict get $first rate_hz] count [llength $records] min $low max $high]
}

proc ::sig::check_envelope {envelope} {
    set low [dict get $envelope min]
    set high [dict get $envelope max]
    if {[llength $low] != [dict get $envelope samples] || [llength $high] != [llength $low]} {
        error "envelope: [llength $low] minima and [llength $high] maxima for\
            [dict get $envelope samples] samples"
    }
    set index 0
    foreach min $low max $high {
        if {$min > $max} {
            error "envelope: min $min exceeds max $max at sample $index"
        }
        incr index
    }
}

# DEVIATION OUTSIDE THE ENVELOPE
# The signature follows the out-of-range deviation of Section II.A of "Measurements of
# a digital adaptive pulse wave as an ADC test stimulus", whose formula is lost in our
# copy. We define it as the mean over the N samples of the distance outside
# [min, max], in percent of vdd: signature = 100/N * sum(max(0, a(i) - max(i), min(i) - a(i)))
# with a = out/vdd.
proc ::sig::deviation {record envelope} {
    check_envelope $envelope
    foreach key {edge_code samples rate_hz} {
        if {[dict get $record $key] != [dict get $envelope $key]} {
            error "signature: [dict get $record name] has $key [dict get $record $key],\
                the envelope has [dict get $envelope $key]"
        }
    }
    set total 0.0
    set outside 0
    foreach value [dict get $record values] min [dict get $envelope min] max [dict get $envelope max] {
        if {$value > $max} {
            set total [expr {$total + $value - $max}]
            incr outside
        } elseif {$value < $min} {
            set total [expr {$total + $min - $value}]
            incr outside
        }
    }
    return [list [expr {100.0 * $total / [dict get $envelope samples]}] $outside]
}

proc ::sig::signature {record envelope} {
    return [lindex [deviation $record $envelope] 0]
}

# WORST PICKING
# Takes name value pairs and returns the name of the largest value, the first on a tie.
proc ::sig::worst {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "worst: expected name value pairs, got '$pairs'"
    }
    set best_name ""
    foreach {name value} $pairs {
        if {![string is double -strict $value] || ![finite $value]} {
            error "worst: $name has no number ('$value')"
        }
        if {$best_name eq "" || $value > $best_value} {
            set best_name $name
            set best_value $value
        }
    }
    return $best_name
}

# CORRELATION
proc ::sig::correlation {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "correlation: $count x values and [llength $ys] y values"
    }
    if {$count < 3} {
        error "correlation: $count points, at least 3 are needed"
    }
    if {[::math::statistics::var $xs] == 0 || [::math::statistics::var $ys] == 0} {
        error "correlation: no spread in x or y"
    }
    return [::math::statistics::corr $xs $ys]
}

# HARMONIC DISTORTION
# Coherent sampling only: the record must hold a whole number of periods, so every
# harmonic falls on one DFT bin and no window is needed.
proc ::sig::thd {values rate_hz freq_hz {harmonics 5}} {
    set count [llength $values]
    set cycles [expr {$freq_hz * $count / double($rate_hz)}]
    set whole [expr {round($cycles)}]
    if {$whole < 1 || abs($cycles - $whole) > 1e-6} {
        error "thd: $cycles periods in the record, the sampling must be coherent"
    }

    set fundamental [bin_power $values $whole]
    if {$fundamental <= 0} {
        error "thd: no fundamental"
    }
    set distortion 0.0
    for {set order 2} {$order <= $harmonics} {incr order} {
        set bin [expr {($order * $whole) % $count}]
        if {$bin > $count / 2} {
            set bin [expr {$count - $bin}]
        }
        if {$bin == 0 || $bin == $whole} {
            error "thd: harmonic $order folds onto DC or the fundamental"
        }
        set distortion [expr {$distortion + [bin_power $values $bin]}]
    }
    if {$distortion <= 0} {
        error "thd: no harmonic power at all"
    }
    return [expr {10.0 * log10($distortion / $fundamental)}]
}

# tcllib's math::fourier::dft returns every bin, and takes O(N^2) where the length is not a
# power of two (the datasheet's 10000-sample spectrum). A THD needs a handful of bins, so each
# is summed on its own.
proc ::sig::bin_power {values bin} {
    set count [llength $values]
    set step [expr {2.0 * acos(-1) / $count}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $values {
        set angle [expr {$step * (($bin * $index) % $count)}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr index
    }
    return [expr {$real * $real + $imaginary * $imaginary}]
}

package provide sig 1.0
