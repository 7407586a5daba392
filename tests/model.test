package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
source [file join $root model model_fit.tcl]

proc near {a b tolerance} {expr {abs($a - $b) <= $tolerance}}

# CUBIC FIT
test model-fit-1 {cubic fit returns known coefficients in order} -body {
    set xs {}
    set ys {}
    for {set i -10} {$i <= 10} {incr i} {
        set x [expr {0.02 * $i}]
        lappend xs $x
        lappend ys [expr {-0.0015 + 0.998 * $x + 0.02 * $x * $x - 0.3 * $x * $x * $x}]
    }
    lassign [model_fit::cubic_fit $xs $ys] c0 c1 c2 c3
    list [near $c0 -0.0015 1e-9] [near $c1 0.998 1e-9] [near $c2 0.02 1e-7] [near $c3 -0.3 1e-6]
} -result {1 1 1 1}

test model-fit-2 {cubic fit needs four points} -body {
    model_fit::cubic_fit {0 1 2} {0 1 2}
} -returnCodes error -match glob -result {*needs 4 or more points*}

test model-fit-3 {cubic fit refuses repeated inputs} -body {
    model_fit::cubic_fit {1 1 1 1 1} {0 1 2 3 4}
} -returnCodes error -match glob -result {*singular*}

test model-fit-50 {a quadratic fit returns known coefficients in order} -body {
    set xs {-0.2 -0.1 0.0 0.1 0.2}
    set ys [lmap x $xs {expr {12e6 - 2e6 * $x + 5e6 * $x * $x}}]
    lassign [model_fit::polynomial_fit $xs $ys 2] c0 c1 c2
    list [near $c0 12e6 1e-3] [near $c1 -2e6 1e-3] [near $c2 5e6 1e-3]
} -result {1 1 1}

# RAMP TRANSFER
test model-fit-4 {up and down branches average out a lag} -body {
    set vin {}
    set vout {}
    foreach v {0.1 0.2 0.3 0.4 0.5 0.6 0.7} {lappend vin $v; lappend vout [expr {$v - 0.001}]}
    foreach v {0.6 0.5 0.4 0.3 0.2 0.1} {lappend vin $v; lappend vout [expr {$v + 0.001}]}
    set means [model_fit::transfer $vin $vout {0.2 0.4 0.6}]
    lmap m $means v {0.2 0.4 0.6} {near $m $v 1e-12}
} -result {1 1 1}

test model-fit-5 {a sweep that only rises fails} -body {
    model_fit::transfer {0.1 0.2 0.3} {0.1 0.2 0.3} {0.2}
} -returnCodes error -match glob -result {*ramp up and back down*}

# FOLLOWER
test model-fit-6 {follower poles from the -90 degree point} -body {
    # magnitude 0.5 at -90 degrees is zeta 1, so the poles sit a factor of 4 apart
    lassign [model_fit::follower_poles 20e6 0.5] unity pole2
    list [near $unity 10e6 1] [near $pole2 40e6 1]
} -result {1 1}

set follower [dict create slew_rise_vps 10e6 slew_fall_vps 10e6 pole_hz 10e6 pole2_hz 10e9 \
    mirror_hz 1e9 mirror_exponent 1.0 pair_tail_ns 1.0 pair_tail_ratio 1e-9]

# a target list that holds v0 for count0 steps and v1 for count1 steps
proc steps {v0 count0 v1 count1} {
    concat [lrepeat $count0 $v0] [lrepeat $count1 $v1]
}

test model-fit-7 {a small step settles with the unity-gain time constant} -body {
    # 1 mV from 0.4 V: 63 percent after 1/(2 pi 10 MHz) = 15.9 ns, on a 0.1 ns step
    set wave [model_fit::follower_wave $follower [steps 0.4 1 0.401 2000] 1e-10]
    set rise [expr {([lindex $wave 159] - 0.4) / 0.001}]
    list [expr {$rise > 0.60 && $rise < 0.66}] [near [lindex $wave end] 0.401 1e-6]
} -result {1 1}

test model-fit-8 {a large step slews at the rate of its own direction} -body {
    # 1 V steps, read far from the target where the tanh is saturated
    set parameters [dict replace $follower slew_rise_vps 5e6 slew_fall_vps 10e6]
    set wave [model_fit::follower_wave $parameters [concat [steps 0.0 1 1.0 400] [lrepeat 400 0.0]] 1e-9]
    set times {}
    for {set k 1} {$k <= [llength $wave]} {incr k} {lappend times [expr {$k * 1e-9}]}
    set up [expr {0.3 / ([model_fit::crossing $times $wave 0.4 rise 0] - [model_fit::crossing $times $wave 0.1 rise 0])}]
    set down [expr {0.3 / ([model_fit::crossing $times $wave 0.6 fall 400e-9] - [model_fit::crossing $times $wave 0.9 fall 400e-9])}]
    list [near $up 5e6 0.25e6] [near $down 10e6 0.5e6]
} -result {1 1}

test model-fit-30 {a follower at its target stays there} -body {
    set wave [model_fit::follower_wave $follower [lrepeat 200 0.3] 1e-9]
    expr {abs([lindex $wave end] - 0.3) < 1e-12}
} -result 1

test model-fit-31 {a follower parameter that is missing fails} -body {
    model_fit::follower_wave [dict remove $follower mirror_hz] {0.3 0.3 0.3} 1e-9
} -returnCodes error -match glob -result {*has no mirror_hz*}

test model-fit-32 {a follower parameter that is not positive fails} -body {
    model_fit::follower_wave [dict replace $follower pole_hz -1e6] {0.3 0.3 0.3} 1e-9
} -returnCodes error -match glob -result {*pole_hz must be positive*}

test model-fit-33 {the follower fit recovers the speeds of a known follower} -body {
    set known [dict replace $follower slew_rise_vps 8e6 slew_fall_vps 11e6 pole_hz 12e6 pole2_hz 300e6 \
        mirror_hz 25e6 mirror_exponent 0.8 pair_tail_ns 1.0 pair_tail_ratio 0.15]
    set targets [concat [steps 0.25 20 0.55 180] [lrepeat 200 0.25]]
    set outs [model_fit::follower_wave $known $targets 1e-9]
    set start [dict replace $known slew_rise_vps 10e6 slew_fall_vps 9e6 pole_hz 9e6 mirror_hz 20e6]
    lassign [model_fit::fit_follower $targets $outs 1e-9 $start] fitted rms
    list [expr {$rms < 5e-4}] [near [dict get $fitted slew_rise_vps] 8e6 0.4e6] \
        [near [dict get $fitted slew_fall_vps] 11e6 0.55e6] [near [dict get $fitted pole_hz] 12e6 1.2e6]
} -result {1 1 1 1}

test model-fit-34 {the follower fit refuses a garbled transistor waveform} -body {
    set targets [lrepeat 20 0.3]
    set outs [lreplace [lrepeat 20 0.3] 5 5 nan]
    model_fit::fit_follower $targets $outs 1e-9 $follower
} -returnCodes error -match glob -result {*not finite*}

test model-fit-35 {the follower fit refuses lists of unequal length} -body {
    model_fit::fit_follower [lrepeat 20 0.3] [lrepeat 19 0.3] 1e-9 $follower
} -returnCodes error -match glob -result {*as many outputs*}

test model-fit-46 {step slope of a known rising and falling ramp} -body {
    # 0.25 to 0.55 V over 40 ns (7.5 V/us), held, then back down over 30 ns (10 V/us)
    set times {0 10e-9 50e-9 100e-9 130e-9 200e-9}
    set values {0.25 0.25 0.55 0.55 0.25 0.25}
    list [near [model_fit::step_slope $times $values 0 90e-9 rise] 7.5e6 1.0] \
        [near [model_fit::step_slope $times $values 90e-9 200e-9 fall] 10e6 1.0]
} -result {1 1}

test model-fit-47 {a step slope in the wrong direction fails} -body {
    model_fit::step_slope {0 10e-9 50e-9 100e-9} {0.25 0.25 0.55 0.55} 0 90e-9 fall
} -returnCodes error -match glob -result {*does not fall*}

test model-fit-48 {a flat step fails} -body {
    model_fit::step_slope {0 10e-9 50e-9 100e-9} {0.4 0.4 0.4 0.4} 0 90e-9 rise
} -returnCodes error -match glob -result {*does not rise*}

test model-fit-49 {a garbled step fails} -body {
    model_fit::step_slope {0 10e-9 50e-9 100e-9} {0.25 0.25 bad 0.55} 0 90e-9 rise
} -returnCodes error -match glob -result {*non-numeric*}

test model-fit-42 {the slower slew rate, falling slower} -body {
    model_fit::slowest {9e6 7e6}
} -result 7000000.0

test model-fit-43 {the slower slew rate, rising slower} -body {
    model_fit::slowest {7e6 9e6}
} -result 7000000.0

test model-fit-44 {a garbled slew rate fails} -body {
    model_fit::slowest {9e6 fast}
} -returnCodes error -match glob -result {*not a number*}

test model-fit-45 {no slew rate fails} -body {
    model_fit::slowest {}
} -returnCodes error -match glob -result {no slew rate*}

# LOOP GAIN OVER THE SPAN
# unity-gain frequency 12 MHz at 0.4 V, falling 10 percent a volt, curving 50 percent a volt squared
proc unity_lines {} {
    lmap level {0.2 0.3 0.4 0.5 0.6} {
        set x [expr {$level - 0.4}]
        list $level [expr {10e3 / (12e6 * (1.0 - 0.1 * $x + 0.5 * $x * $x))}]
    }
}

test model-fit-51 {slope and curve of the unity-gain frequency over the span} -body {
    lassign [model_fit::unity_over_span [unity_lines] 10e3 0.4] slope curve
    list [near $slope -0.1 1e-9] [near $curve 0.5 1e-9]
} -result {1 1}

test model-fit-52 {the slope keeps its sign with the levels in the other order} -body {
    lassign [model_fit::unity_over_span [lreverse [unity_lines]] 10e3 0.4] slope curve
    list [near $slope -0.1 1e-9] [near $curve 0.5 1e-9]
} -result {1 1}

test model-fit-53 {a loop that leads fails} -body {
    model_fit::unity_over_span {{0.2 8e-4} {0.4 -8e-4} {0.6 8e-4}} 10e3 0.4
} -returnCodes error -match glob -result {*does not lag*}

test model-fit-54 {a garbled loop gain line fails} -body {
    model_fit::unity_over_span {{0.2 8e-4} {0.4} {0.6 8e-4}} 10e3 0.4
} -returnCodes error -match glob -result {*a level and one value*}

test model-fit-55 {two levels are too few} -body {
    model_fit::unity_over_span {{0.2 8e-4} {0.6 8e-4}} 10e3 0.4
} -returnCodes error -match glob -result {*three or more levels*}

test model-fit-56 {the follower's small-signal speed moves with the level} -body {
    # 1 mV steps at 0.2 and 0.6 V with the unity-gain frequency 10 percent lower a volt up:
    # 63 percent after 1/(2 pi 10 MHz (1 -+ 0.02)) = 15.6 and 16.2 ns
    set slower [dict replace $follower unity_slope_per_v -0.1]
    set times {}
    foreach level {0.2 0.6} {
        set wave [model_fit::follower_wave $slower [steps $level 1 [expr {$level + 0.001}] 400] 1e-10]
        lappend times [lsearch -bisect -real [lmap v $wave {expr {$v - $level}}] 0.000632]
    }
    list [expr {abs([lindex $times 0] - 156) <= 1}] [expr {abs([lindex $times 1] - 162) <= 1}]
} -result {1 1}

# RESAMPLING
test model-fit-57 {a ramp resampled at a known rate} -body {
    model_fit::resample {0 1e-6} {0.0 1.0} 0.25e-6 4e6 3
} -result {0.25 0.5 0.75}

test model-fit-58 {resampling past the end of a waveform fails} -body {
    model_fit::resample {0 1e-6} {0.0 1.0} 0.5e-6 1e6 2
} -returnCodes error -match glob -result {*lies outside*}

# NOISE
test model-fit-9 {noise corner of a known 1/f spectrum} -body {
    set frequencies {}
    set densities {}
    for {set i 0} {$i <= 60} {incr i} {
        set f [expr {10.0 ** ($i / 10.0)}]
        lappend frequencies $f
        lappend densities [expr {20e-9 * sqrt(1.0 + 2000.0 / $f)}]
    }
    lassign [model_fit::noise_figures $frequencies $densities] white corner
    list [near $white 20e-9 0.1e-9] [expr {$corner > 1900 && $corner < 2100}]
} -result {1 1}

test model-fit-10 {a flat spectrum has no corner} -body {
    model_fit::noise_figures {1 10 100} {1e-8 1e-8 1e-8}
} -returnCodes error -match glob -result {*never rises*}

# DRIVER RAMP
test model-fit-11 {ramp fit recovers a known ramp} -body {
    set levels {0.1 0.3 0.5 0.7 0.9 0.97 0.99 0.997}
    set times [lmap level $levels {model_fit::ramp_time $level 2.0 25.0 4.0}]
    lassign [model_fit::fit_ramp $levels $times] t0 edge tail
    list [near $t0 2.0 0.05] [near $edge 25.0 0.2] [near $tail 4.0 0.1]
} -result {1 1 1}

test model-fit-36 {ramp level of a known ramp} -body {
    list [model_fit::ramp_level 1.0 2.0 25.0 4.0] [model_fit::ramp_level 14.5 2.0 25.0 4.0] \
        [near [model_fit::ramp_level [model_fit::ramp_time 0.99 2.0 25.0 4.0] 2.0 25.0 4.0] 0.99 1e-12]
} -result {0.0 0.5 1}

# KICK
# out ramps down by 0.3 V over 30 steps, and in8 carries kick' = -kick / 2 ns + ratio out'
proc kick_case {ratio} {
    set out {}
    for {set k 0} {$k < 120} {incr k} {
        lappend out [expr {$k < 10 ? 0.55 : ($k < 40 ? 0.55 - 0.01 * ($k - 10) : 0.25)}]
    }
    set keep [expr {exp(-1.0 / 2.0)}]
    set kick 0.0
    set previous [lindex $out 0]
    set residual {}
    foreach o $out {
        set kick [expr {$kick * $keep + $ratio * ($o - $previous)}]
        set previous $o
        lappend residual $kick
    }
    list $residual $out
}

test model-fit-37 {kick fit recovers a known ratio and time constant} -body {
    lassign [kick_case 0.04] residual out
    lassign [model_fit::fit_kick [list $residual] [list $out] 1.0] ratio tau rms
    list [near $ratio 0.04 1e-9] [near $tau 2.0 1e-9] [expr {$rms < 1e-12}]
} -result {1 1 1}

test model-fit-38 {kick fit keeps the sign of the coupling} -body {
    lassign [kick_case -0.04] residual out
    lassign [model_fit::fit_kick [list $residual] [list $out] 1.0 {20}] ratio tau rms
    list [near $ratio -0.04 1e-9] [near $tau 2.0 1e-9]
} -result {1 1}

test model-fit-39 {kick fit refuses windows of unequal length} -body {
    model_fit::fit_kick {{0 0 0 0}} {{0.3 0.3 0.3}} 1.0
} -returnCodes error -match glob -result {*holds 4 residuals and 3 outputs*}

test model-fit-40 {kick fit refuses a skip past its window} -body {
    lassign [kick_case 0.04] residual out
    model_fit::fit_kick [list $residual] [list $out] 1.0 {119}
} -returnCodes error -match glob -result {*cannot skip*}

test model-fit-41 {kick fit refuses an out that never moves} -body {
    model_fit::fit_kick {{0 0 0 0}} {{0.3 0.3 0.3 0.3}} 1.0
} -returnCodes error -match glob -result {*does not move*}

test model-fit-12 {crossing finds a falling edge, not the rising one} -body {
    set ts {0 1 2 3 4 5 6}
    set ys {0 1 1 1 0.5 0 0}
    list [model_fit::crossing $ts $ys 0.5 rise 0] [model_fit::crossing $ts $ys 0.5 fall 0]
} -result {0.5 4.0}

# COMPARISON
# Half periods of four samples. The transistor settles to 1.0 V in the first half
# and to 0.0 V in the second, and the model differs by known amounts.
set transistor {0.5 0.9995 1.0 1.0 0.5 0.0005 0.0 0.0}

test model-fit-13 {only settled samples count} -body {
    set model {0.9 0.9995 1.0 1.0 0.1 0.0005 0.0 0.0}
    lrange [model_fit::settled_error $transistor $model 1.0 4.0] 0 1
} -result {0.0 6}

test model-fit-14 {worst settled error, larger in the first half period} -body {
    set model {0.5 1.0025 1.0 1.0 0.5 0.0005 0.0 -0.001}
    lassign [model_fit::settled_error $transistor $model 1.0 4.0] error settled worst
    list [near $error 3.0 1e-9] $settled $worst
} -result {1 6 1}

test model-fit-15 {worst settled error, larger in the second half period} -body {
    set model {0.5 1.001 1.0 1.0 0.5 0.0005 0.0 -0.003}
    lassign [model_fit::settled_error $transistor $model 1.0 4.0] error settled worst
    list [near $error 3.0 1e-9] $settled $worst
} -result {1 6 7}

test model-fit-16 {the sign of the error does not matter} -body {
    set above [lindex [model_fit::settled_error $transistor {0.5 1.0 1.0 1.0 0.5 0.0 0.0 0.002} 1.0 4.0] 0]
    set below [lindex [model_fit::settled_error $transistor {0.5 1.0 1.0 1.0 0.5 0.0 0.0 -0.002} 1.0 4.0] 0]
    list [near $above 2.0 1e-9] [near $below 2.0 1e-9]
} -result {1 1}

test model-fit-17 {the held level is the last sample of its own half period} -body {
    # 0.9995 and 1.0 lie within 1 mV of 1.0 but not of 0.998, the held level of this record
    set shifted {0.5 0.9995 1.0 0.998 0.5 0.0005 0.0 0.0}
    set model {0.5 0.9 0.9 0.998 0.5 0.0005 0.0 0.0}
    lrange [model_fit::settled_error $shifted $model 1.0 4.0] 0 1
} -result {0.0 4}

test model-fit-18 {an offset moves the half-period boundaries} -body {
    # with the first sample 3 s after an edge, sample 0 closes the first half period
    set record {1.0 0.5 0.0005 0.0 0.0 0.5 1.0 1.0 1.0}
    list [lindex [model_fit::settled_error $record $record 1.0 4.0 1e-3 3.0] 1] \
        [lindex [model_fit::settled_error $record $record 1.0 4.0] 1]
} -result {7 4}

test model-fit-19 {records of unequal length fail} -body {
    model_fit::settled_error {0 0 0 0} {0 0 0} 1.0 4.0
} -returnCodes error -match glob -result {*hold 4 and 3*}

test model-fit-20 {a garbled model sample fails} -body {
    model_fit::settled_error {0 0 0 0} {0 0 x 0} 1.0 4.0
} -returnCodes error -match glob -result {*not a number*}

test model-fit-21 {a record shorter than a half period fails} -body {
    model_fit::settled_error {0.0 0.1 0.2} {0.0 0.1 0.2} 1.0 4.0
} -returnCodes error -match glob -result {*no settled sample*}

# FILES
test model-fit-27 {simulator columns are read} -body {
    lindex [model_fit::read_columns [file join $cases columns_good.txt] 2] 1
} -result {0.25 0.26 0.27}

test model-fit-28 {a short simulator line fails} -body {
    model_fit::read_columns [file join $cases columns_short_line.txt] 2
} -returnCodes error -match glob -result {*has 1 fields, not 2*}

test model-fit-29 {a nan from the simulator fails} -body {
    model_fit::read_columns [file join $cases columns_nan.txt] 2
} -returnCodes error -match glob -result {*not finite*}

cleanupTests
