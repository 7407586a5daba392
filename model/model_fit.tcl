# Fits and comparisons of the model bench: every proc raises an error on input it cannot use.

package require math::optimize
package require math::linearalgebra

namespace eval model_fit {}

# NUMBERS
proc model_fit::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: '$value'"
    }
    if {[string match -nocase *n* $value] || [string match -nocase *i* $value]} {
        error "$what is not finite: '$value'"
    }
    return [expr {double($value)}]
}

# Columns of an ngspice wrdata file, every line with the same count of numbers.
proc model_fit::read_columns {path count} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set columns [lrepeat $count {}]
    set lines 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path line [expr {$lines + 1}] has [llength $fields] fields, not $count"
        }
        for {set i 0} {$i < $count} {incr i} {
            lset columns $i end+1 [number [lindex $fields $i] "$path field [expr {$i + 1}]"]
        }
        incr lines
    }
    if {$lines < 2} {
        error "$path holds $lines lines of data"
    }
    return $columns
}

# Linear interpolation of y(x) at x0, x rising.
proc model_fit::interpolate {xs ys x0} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "interpolation needs two or more points in equal lists"
    }
    if {$x0 < [lindex $xs 0] || $x0 > [lindex $xs end]} {
        error "$x0 lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x0} {set low $middle} else {set high $middle}
    }
    set xa [lindex $xs $low]
    set xb [lindex $xs $high]
    set ya [lindex $ys $low]
    set yb [lindex $ys $high]
    if {$xb == $xa} {return $ya}
    return [expr {$ya + ($yb - $ya) * ($x0 - $xa) / ($xb - $xa)}]
}

# First time after t_from at which y crosses level in the given direction (rise or fall).
proc model_fit::crossing {ts ys level direction t_from} {
    set previous_t ""
    foreach t $ts y $ys {
        if {$t < $t_from} continue
        if {$previous_t ne ""} {
            set up [expr {$previous_y < $level && $y >= $level}]
            set down [expr {$previous_y > $level && $y <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                return [expr {$previous_t + ($t - $previous_t) * ($level - $previous_y) / ($y - $previous_y)}]
            }
        }
        set previous_t $t
        set previous_y $y
    }
    error "no $direction crossing of $level after $t_from"
}

# POLYNOMIAL FITS
# Least squares of y = c0 + c1 x + ... + cN x^N, coefficients from c0 up. leastSquaresSVD
# drops a null direction without a word, so too few distinct inputs are refused first.
proc model_fit::polynomial_fit {xs ys order} {
    set n [llength $xs]
    set terms [expr {$order + 1}]
    if {$n < $terms || $n != [llength $ys]} {
        error "a fit of order $order needs $terms or more points in equal lists"
    }
    if {[llength [lsort -real -unique $xs]] < $terms} {
        error "the fit of order $order is singular: the points do not span $terms distinct values"
    }
    set rows {}
    foreach x $xs {
        set row {}
        set power 1.0
        for {set i 0} {$i < $terms} {incr i} {
            lappend row $power
            set power [expr {$power * $x}]
        }
        lappend rows $row
    }
    return [::math::linearalgebra::leastSquaresSVD $rows $ys]
}

proc model_fit::cubic_fit {xs ys} {
    return [polynomial_fit $xs $ys 3]
}

proc model_fit::cubic_residual {xs ys coefficients} {
    lassign $coefficients c0 c1 c2 c3
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - ($c0 + $x * ($c1 + $x * ($c2 + $x * $c3)))))}]
    }
    return $worst
}

# Static transfer from a ramp up and back down: both branches are read on one grid of
# inputs and averaged, so that the follower's lag on the ramp cancels.
proc model_fit::transfer {vin vout grid} {
    set n [llength $vin]
    set turn 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $vin $i] > [lindex $vin $turn]} {set turn $i}
    }
    if {$turn == 0 || $turn == $n - 1} {
        error "the sweep has no ramp up and back down"
    }
    set up_x [lrange $vin 0 $turn]
    set up_y [lrange $vout 0 $turn]
    set down_x [lreverse [lrange $vin $turn end]]
    set down_y [lreverse [lrange $vout $turn end]]
    set means {}
    foreach x $grid {
        set up [interpolate [monotonic $up_x] $up_y $x]
        set down [interpolate [monotonic $down_x] $down_y $x]
        lappend means [expr {($up + $down) / 2.0}]
    }
    return $means
}

# A ramp branch from a simulator may hold a value for a step or two; it must never go back.
proc model_fit::monotonic {xs} {
    set previous -1e300
    foreach x $xs {
        if {$x < $previous} {
            error "the ramp branch is not monotonic at $x"
        }
        set previous $x
    }
    return $xs
}

# FOLLOWER
# The closed loop is w_u w_2 / (s^2 + w_2 s + w_u w_2): its phase is -90 degrees at
# w_n = sqrt(w_u w_2), where its magnitude is 1/(2 zeta) with w_2 = 2 zeta w_n.
proc model_fit::follower_poles {f90_hz magnitude90} {
    if {$f90_hz <= 0 || $magnitude90 <= 0} {
        error "the follower response needs a positive frequency and magnitude at -90 degrees"
    }
    set zeta [expr {0.5 / $magnitude90}]
    set pole2 [expr {2.0 * $zeta * $f90_hz}]
    set unity [expr {$f90_hz * $f90_hz / $pole2}]
    return [list $unity $pole2]
}

# LOOP GAIN OVER THE SPAN
# The input pair's gm moves with the input level, and with it the loop's unity-gain frequency
# and the follower's error on a sine. lines hold a level and the imaginary part of bus over out
# at frequency_hz, which is frequency_hz over the unity-gain frequency. The unity-gain frequency
# is fitted as f0 (1 + slope x + curve x^2) with x the level less vcm. Returns slope and curve.
proc model_fit::unity_over_span {lines frequency_hz vcm} {
    if {[llength $lines] < 3} {
        error "the loop gain needs three or more levels, not [llength $lines]"
    }
    set xs {}
    set unities {}
    foreach line $lines {
        if {[llength $line] != 2} {
            error "a loop gain line holds a level and one value, not '$line'"
        }
        lassign $line level inverse
        set level [number $level "loop gain level"]
        set inverse [number $inverse "loop gain at $level V"]
        if {$inverse <= 0} {
            error "the loop at $level V does not lag ($inverse)"
        }
        lappend xs [expr {$level - $vcm}]
        lappend unities [expr {$frequency_hz / $inverse}]
    }
    lassign [polynomial_fit $xs $unities 2] f0 f1 f2
    if {$f0 <= 0} {
        error "the loop's unity-gain frequency at vcm is not positive"
    }
    return [list [expr {$f1 / $f0}] [expr {$f2 / $f0}]]
}

# Follower names fitted on the step waveforms, every one positive.
set model_fit::follower_names {slew_rise_vps slew_fall_vps pole_hz pole2_hz mirror_hz mirror_exponent
    pair_tail_ns pair_tail_ratio}

# The model's follower, stepped exactly as model/mazret_model.sv steps it. targets are the
# static outputs for the bus, one a step, and the result is out at the end of each step.
# vcm_v, unity_slope_per_v and unity_curve_per_v2 may be given besides the fitted names.
# The pair current is split by a tanh of the error. The side on the bus drives the Miller
# integrator at once, the mirror side only through the mirror's own pole, which slows as its
# current falls. The pair current moves from its falling to its rising figure as the pair is
# steered, never in a jump. The tail node follows the soft minimum of the two gates, whose slope against
# the error is half the split, and its charge adds to the pair current.
proc model_fit::follower_wave {parameters targets step_s} {
    variable follower_names
    foreach name $follower_names {
        if {![dict exists $parameters $name]} {
            error "the follower has no $name"
        }
        set value [number [dict get $parameters $name] $name]
        if {$value <= 0} {
            error "the follower's $name must be positive, not $value"
        }
        set $name $value
    }
    if {[llength $targets] < 2 || $step_s <= 0} {
        error "the follower needs two or more targets and a positive step"
    }
    set vcm 0.4
    set unity_slope 0.0
    set unity_curve 0.0
    foreach {name variable} {vcm_v vcm unity_slope_per_v unity_slope unity_curve_per_v2 unity_curve} {
        if {[dict exists $parameters $name]} {
            set $variable [number [dict get $parameters $name] $name]
        }
    }
    set pi 3.141592653589793
    set unity_w [expr {2.0 * $pi * $pole_hz}]
    set half_slew [expr {0.25 * ($slew_rise_vps + $slew_fall_vps)}]
    set slew_step [expr {0.5 * ($slew_rise_vps - $slew_fall_vps)}]
    set floor [expr {1e-6 * $half_slew}]
    set tail_keep [expr {exp(-$step_s / ($pair_tail_ns * 1e-9))}]
    set tail_gain [expr {$pair_tail_ratio / $step_s}]
    set mirror_step [expr {2.0 * $pi * $mirror_hz * $step_s}]
    set output_step [expr {2.0 * $pi * $pole2_hz * $step_s}]
    set output_keep [expr {exp(-$output_step)}]
    set output_lag [expr {1.0 - (1.0 - $output_keep) / $output_step}]

    set out [number [lindex $targets 0] "target 0"]
    set integrator $out
    set tail $out
    set mirror $half_slew
    set result {}
    foreach target $targets {
        set error [expr {$target - $out}]
        set level [expr {$target - $vcm}]
        set loop_w [expr {$unity_w * (1.0 + $unity_slope * $level + $unity_curve * $level * $level)}]
        set slew [expr {2.0 * $half_slew + $slew_step * tanh($error * $loop_w / (2.0 * $half_slew))}]
        set linear [expr {$slew / $loop_w}]
        set reference [expr {0.5 * ($target + $out) - 0.5 * $linear * [log_cosh [expr {$error / $linear}]]}]
        set tail_next [expr {$reference + ($tail - $reference) * $tail_keep}]
        set pair [expr {$slew - $tail_gain * ($tail_next - $tail)}]
        set tail $tail_next
        set split [expr {tanh($error * $loop_w / $slew)}]
        set direct [expr {0.5 * $pair * (1.0 - $split)}]
        set mirror_in [expr {0.5 * $pair * (1.0 + $split)}]
        set drive [expr {$mirror - $direct}]
        set rate [expr {$mirror_step * (max($mirror, $floor) / $half_slew) ** $mirror_exponent}]
        set mirror [expr {$mirror_in + ($mirror - $mirror_in) * exp(-$rate)}]
        set next [expr {$integrator + $drive * $step_s}]
        set out [expr {$next + ($out - $integrator) * $output_keep - ($next - $integrator) * $output_lag}]
        set integrator $next
        lappend result $out
    }
    return $result
}

# ln(cosh(y)) without overflow for large y.
proc model_fit::log_cosh {y} {
    set y [expr {abs($y)}]
    return [expr {$y + log(1.0 + exp(-2.0 * $y)) - log(2.0)}]
}

# count samples of a waveform at rate_hz from start_s, by linear interpolation.
proc model_fit::resample {times values start_s rate_hz count} {
    if {$rate_hz <= 0 || $count < 1} {
        error "resampling needs a positive rate and count"
    }
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        lappend samples [interpolate $times $values [expr {$start_s + $k / double($rate_hz)}]]
    }
    return $samples
}

# Mean slope (V/s) of a step from 25 to 75 percent of its swing, the swing taken from the
# values at t_from and t_to. direction is rise or fall.
proc model_fit::step_slope {times values t_from t_to direction} {
    set first [interpolate $times $values $t_from]
    set last [interpolate $times $values $t_to]
    set swing [expr {$last - $first}]
    if {($direction eq "rise" && $swing <= 0) || ($direction eq "fall" && $swing >= 0)} {
        error "the step from $t_from to $t_to does not $direction"
    }
    set t25 [crossing $times $values [expr {$first + 0.25 * $swing}] $direction $t_from]
    set t75 [crossing $times $values [expr {$first + 0.75 * $swing}] $direction $t_from]
    return [expr {0.5 * abs($swing) / ($t75 - $t25)}]
}

# The slowest of a list of slew rates.
proc model_fit::slowest {rates} {
    if {[llength $rates] == 0} {
        error "no slew rate to compare"
    }
    set slowest ""
    foreach rate $rates {
        set rate [number $rate "slew rate"]
        if {$slowest eq "" || $rate < $slowest} {set slowest $rate}
    }
    return $slowest
}

proc model_fit::rms_difference {model measured} {
    set sum 0.0
    foreach a $model b $measured {
        set sum [expr {$sum + ($a - $b) ** 2}]
    }
    return [expr {sqrt($sum / [llength $measured])}]
}

# Cost of a point of the follower fit, in logarithms of the parameters. A point at which the
# loop runs away costs more than any other.
proc model_fit::follower_cost {targets outs step_s fixed args} {
    set point $args
    variable follower_names
    set parameters $fixed
    foreach name $follower_names value $point {
        dict set parameters $name [expr {exp($value)}]
    }
    if {[catch {rms_difference [follower_wave $parameters $targets $step_s] $outs} rms]} {
        return 1e30
    }
    if {![string is double -strict $rms] || $rms != $rms} {return 1e30}
    return $rms
}

# Fit every follower parameter to a transistor out waveform on the model's step, from a
# start dict, by simplex restarts of shrinking size. Names of the start dict that are not
# fitted are held as given. Returns the parameters and the rms error (V).
proc model_fit::fit_follower {targets outs step_s start {rounds {0.5 0.25 0.12}} {iterations 150}} {
    variable follower_names
    if {[llength $targets] < 10 || [llength $targets] != [llength $outs]} {
        error "the follower fit needs ten or more targets and as many outputs"
    }
    foreach value $outs {number $value "transistor out"}
    set point {}
    foreach name $follower_names {
        if {![dict exists $start $name] || [dict get $start $name] <= 0} {
            error "the follower fit needs a positive start for $name"
        }
        lappend point [expr {log([dict get $start $name])}]
    }
    set cost [list model_fit::follower_cost $targets $outs $step_s [dict remove $start {*}$follower_names]]
    foreach size $rounds {
        set point [minimum $cost $point $size $iterations]
    }
    set rms [{*}$cost {*}$point]
    if {$rms >= 1e30} {
        error "the follower fit found no stable point"
    }
    set result [dict create]
    foreach name $follower_names value $point {
        dict set result $name [expr {exp($value)}]
    }
    return [list $result $rms]
}

# NOISE
# White density from the top of the spectrum, and the corner at which the density
# squared is twice the white figure (log interpolation between points).
proc model_fit::noise_figures {frequencies densities} {
    if {[llength $frequencies] < 3 || [llength $frequencies] != [llength $densities]} {
        error "the noise spectrum needs three or more points"
    }
    set white [lindex $densities end]
    if {$white <= 0} {
        error "the white noise density is not positive"
    }
    set target [expr {2.0 * $white * $white}]
    for {set i [expr {[llength $frequencies] - 1}]} {$i > 0} {incr i -1} {
        set fa [lindex $frequencies [expr {$i - 1}]]
        set fb [lindex $frequencies $i]
        set sa [expr {[lindex $densities [expr {$i - 1}]] ** 2}]
        set sb [expr {[lindex $densities $i] ** 2}]
        if {$sa >= $target && $sb < $target} {
            set fraction [expr {log($target / $sa) / log($sb / $sa)}]
            return [list $white [expr {$fa * ($fb / $fa) ** $fraction}]]
        }
    }
    error "the noise spectrum never rises to twice the white density"
}

# DRIVER RAMP
# The model's ramp, 0 to 1, from t0: linear at rate 1/edge until 1 - r = tail/edge,
# then an exponential approach with time constant tail.
proc model_fit::ramp_time {level t0 edge tail} {
    set knee [expr {1.0 - $tail / $edge}]
    if {$level <= $knee} {
        return [expr {$t0 + $level * $edge}]
    }
    return [expr {$t0 + $knee * $edge + $tail * log(($tail / $edge) / (1.0 - $level))}]
}

# Fit t0, edge and tail to the crossing times of one edge by a Nelder-Mead search.
# levels and times are lists of normalised levels and their crossing times (ns).
proc model_fit::fit_ramp {levels times} {
    if {[llength $levels] < 3 || [llength $levels] != [llength $times]} {
        error "a ramp fit needs three or more crossings"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set span [expr {$last - $first}]
    if {$span <= 0} {
        error "the crossing times do not rise"
    }
    set start [list [expr {$first - 0.1 * $span}] $span [expr {0.1 * $span}]]
    set best [minimum [list model_fit::ramp_cost $levels $times] $start [expr {0.05 * $span}] 600]
    lassign $best t0 edge tail
    if {$edge <= 0 || $tail <= 0 || $tail >= $edge} {
        error "the ramp fit left its range: t0 $t0 edge $edge tail $tail"
    }
    return $best
}

proc model_fit::ramp_cost {levels times t0 edge tail} {
    if {$edge <= 0 || $tail <= 0 || $tail >= $edge} {return 1e30}
    set sum 0.0
    foreach level $levels t $times {
        set sum [expr {$sum + ([ramp_time $level $t0 $edge $tail] - $t) ** 2}]
    }
    return $sum
}

# The ramp level, 0 to 1, at time t of the ramp of model_fit::ramp_time.
proc model_fit::ramp_level {t t0 edge tail} {
    set knee [expr {1.0 - $tail / $edge}]
    set linear [expr {($t - $t0) / $edge}]
    if {$linear <= 0} {return 0.0}
    if {$linear <= $knee} {return $linear}
    return [expr {1.0 - ($tail / $edge) * exp(-($t - $t0 - $knee * $edge) / $tail)}]
}

# KICK
# The buffer's input pair couples out back into in8 through the driver's own resistance:
# kick' = -kick / tau + ratio * out'. residuals (in8 less its ramp) and outs are lists of
# windows on one step, each starting settled. The first skips(i) samples of window i only
# run the kick (the ramp itself is not known well enough there). tau is searched on a log
# grid, the ratio is the least-squares one. Returns ratio, tau in ns and the rms of what is left (V).
proc model_fit::fit_kick {residuals outs step_ns {skips {}}} {
    if {[llength $residuals] == 0 || [llength $residuals] != [llength $outs]} {
        error "the kick fit needs as many residual windows as out windows"
    }
    if {$skips eq ""} {
        set skips [lrepeat [llength $residuals] 0]
    }
    if {[llength $skips] != [llength $residuals]} {
        error "the kick fit needs one skip a window"
    }
    foreach residual $residuals out $outs skip $skips {
        if {[llength $residual] < 3 || [llength $residual] != [llength $out]} {
            error "a kick window holds [llength $residual] residuals and [llength $out] outputs"
        }
        if {![string is integer -strict $skip] || $skip < 0 || $skip > [llength $residual] - 3} {
            error "a kick window cannot skip '$skip' of [llength $residual] samples"
        }
    }
    set best ""
    for {set i 0} {$i <= 40} {incr i} {
        set tau [expr {0.2 * 10.0 ** ($i / 16.0)}]
        set keep [expr {exp(-$step_ns / $tau)}]
        set shapes {}
        set cross 0.0
        set square 0.0
        foreach residual $residuals out $outs skip $skips {
            set shape 0.0
            set previous [lindex $out 0]
            set wave {}
            set index 0
            foreach r $residual o $out {
                set shape [expr {$shape * $keep + ($o - $previous)}]
                set previous $o
                lappend wave $shape
                if {$index >= $skip} {
                    set cross [expr {$cross + $r * $shape}]
                    set square [expr {$square + $shape * $shape}]
                }
                incr index
            }
            lappend shapes $wave
        }
        if {$square <= 0} {
            error "out does not move in the kick windows"
        }
        set ratio [expr {$cross / $square}]
        set sum 0.0
        set count 0
        foreach residual $residuals wave $shapes skip $skips {
            foreach r [lrange $residual $skip end] y [lrange $wave $skip end] {
                set sum [expr {$sum + ($r - $ratio * $y) ** 2}]
                incr count
            }
        }
        set rms [expr {sqrt($sum / $count)}]
        if {$best eq "" || $rms < [lindex $best 2]} {
            set best [list $ratio $tau $rms]
        }
    }
    return $best
}

# MINIMUM SEARCH
# tcllib's Nelder-Mead hands the point to the cost as separate arguments, and counts two
# iterations for each step of the simplex, so a count of steps is asked for twice over.
proc model_fit::minimum {cost start size steps} {
    set result [::math::optimize::nelderMead $cost $start \
        -scale [lrepeat [llength $start] $size] -maxiter [expr {2 * $steps}]]
    return [dict get $result x]
}

# COMPARISON
# Samples of the transistor and model records on one grid, the first sample offset_s after
# an edge of tp. A sample is settled when the transistor lies within 1 mV of the held level of
# its half period, the transistor's last sample before the next edge. Returns the largest
# |model - transistor| over settled samples in mV, their count and the worst index.
proc model_fit::settled_error {transistor model step_s half_s {window_v 1e-3} {offset_s 0.0}} {
    set n [llength $transistor]
    if {$n == 0 || $n != [llength $model]} {
        error "the records hold $n and [llength $model] samples"
    }
    if {$step_s <= 0 || $half_s < $step_s || $offset_s < 0 || $offset_s >= $half_s} {
        error "the half period must hold one or more samples, and the offset must lie inside it"
    }
    set worst 0.0
    set worst_index -1
    set settled 0
    set index 0
    while {$index < $n} {
        # samples of this half period
        set half [expr {int(($offset_s + $index * $step_s) / $half_s + 1e-9)}]
        set last $index
        while {$last + 1 < $n && int(($offset_s + ($last + 1) * $step_s) / $half_s + 1e-9) == $half} {incr last}
        if {$last + 1 >= $n && $offset_s + ($last + 1) * $step_s < ($half + 1) * $half_s - 1e-9} {
            break  ;# the record ends inside this half period, so it has no held level
        }
        set held [number [lindex $transistor $last] "transistor sample $last"]
        for {set i $index} {$i <= $last} {incr i} {
            set tr [number [lindex $transistor $i] "transistor sample $i"]
            set mo [number [lindex $model $i] "model sample $i"]
            if {abs($tr - $held) <= $window_v} {
                incr settled
                if {abs($mo - $tr) > $worst} {
                    set worst [expr {abs($mo - $tr)}]
                    set worst_index $i
                }
            }
        }
        set index [expr {$last + 1}]
    }
    if {$settled == 0} {
        error "no settled sample in the record"
    }
    return [list [expr {1000.0 * $worst}] $settled $worst_index]
}
