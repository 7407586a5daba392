#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model_fit.tcl]
source [file join $root sig signature.tcl]
source [file join $root scripts kit_models.tcl]

set period_ns [expr {1e9 / 1.8e6}]
set frame_ns 4.0  ;# the model's out changes every 4 ns, so both records are read on that grid
set step_ns 1.0  ;# the model's own step, on which the follower is fitted

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
cd $dir
set vdd [model_fit::number $::env(SIGNOFF_VDD) SIGNOFF_VDD]
set params_only [expr {[lindex $argv 0] eq "params"}]
if {[llength $argv] > 1 || ([llength $argv] == 1 && !$params_only)} {
    fail "usage: model_bench.tcl ?params?"
}

# DECKS
# The runnable deck is the bench's title line, the corner and the cells, then the bench.
proc run_deck {name} {
    global root dir
    set handle [open [file join $root benches $name.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".include $::env(SIGNOFF_HEADER)"
    puts $handle ".include $::env(SIGNOFF_NETLIST)"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle
    set log [file join $dir $name.log]
    foreach output [glob -nocomplain -directory $dir $name*.txt] {file delete $output}
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        fail "ngspice $name failed: $message (see $log)"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^\s*Error|rror:|failed|Timestep too small|singular matrix} $line]} {
            fail "$name: $line"
        }
    }
    return $text
}

# The words after a key at the start of a line of the log, each a number.
proc echoed {text key count} {
    set found {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $key} {
            set values [lrange $line 1 end]
            if {[llength $values] != $count} {
                fail "'$line' does not hold $count values"
            }
            lappend found [lmap value $values {model_fit::number $value "$key value"}]
        }
    }
    if {$found eq ""} {
        fail "no '$key' line in the log"
    }
    return $found
}

set handle [open [file join $dir .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $handle

if {[catch {

# TRANSFER AND RESISTANCE
set log [run_deck model_dc]
set ron_lines [echoed $log ron 3]
if {[llength $ron_lines] != 8} {
    error "[llength $ron_lines] resistance lines, not 8"
}
set ron8 {}
foreach line $ron_lines {
    lassign $line channel pad_side switch8
    set parameter(ron_ohm.[expr {int($channel)}]) $pad_side
    lappend ron8 $switch8
}
set parameter(ron_ohm.8) [expr {([tcl::mathop::+ {*}$ron8]) / [llength $ron8]}]

# The cubic is fitted over the input span and the pulse's high level at 1.98 V. At fast the
# transfer bends below 0.2 V, and a grid from 0.17 V spread that bend over the span as
# third-order distortion 10 dB above the transistors'.
set grid {}
for {set i 0} {$i <= 41} {incr i} {lappend grid [expr {0.20 + 0.01 * $i}]}
set xs [lmap v $grid {expr {$v - 0.4}}]
set worst_residual 0.0
for {set channel 0} {$channel < 9} {incr channel} {
    lassign [model_fit::read_columns [file join $dir model_dc_$channel.txt] 4] time vin - vout
    # The pad lags the sweep source through 1 kOhm, so the up branch starts at its lowest point.
    set start [lsearch -bisect -real $time 1e-6]
    set last [lsearch -bisect -real $time 3e-6]
    for {set i $start} {$i <= $last} {incr i} {
        if {[lindex $vin $i] < [lindex $vin $start]} {set start $i}
    }
    set out [model_fit::transfer [lrange $vin $start end] [lrange $vout $start end] $grid]
    set ys [lmap v $out {expr {$v - 0.4}}]
    set fit [model_fit::cubic_fit $xs $ys]
    lassign $fit parameter(offset_v.$channel) parameter(a1.$channel) parameter(a2.$channel) parameter(a3.$channel)
    set worst_residual [expr {max($worst_residual, [model_fit::cubic_residual $xs $ys $fit])}]
}

# FOLLOWER AND NOISE
# The follower is fitted on the model's own step to out on the six pulse-sized steps, with
# the static transfer of channel 8 as its target. The small-signal response gives the start.
set log [run_deck model_follower]
lassign [lindex [echoed $log follower 4] 0] bus_phase f90 magnitude90 magnitude_low
set tau [expr {tan(-$bus_phase) / (2.0 * 3.141592653589793 * 1e8)}]
if {$tau <= 0} {
    error "the bus lags in8 by no time ($bus_phase rad at 100 MHz)"
}
set parameter(bus_cap_f) [expr {$tau / $parameter(ron_ohm.8)}]
set unity_lines [echoed $log unity 2]
if {[llength $unity_lines] != 5} {
    error "[llength $unity_lines] loop gain lines, not 5"
}
lassign [model_fit::unity_over_span $unity_lines 10e3 0.4] parameter(unity_slope_per_v) parameter(unity_curve_per_v2)
lassign [model_fit::follower_poles $f90 $magnitude90] unity pole2
lassign [model_fit::read_columns [file join $dir model_follower.txt] 4] time bus - out
set targets {}
set outs {}
for {set t 150e-9} {$t < 1745e-9} {set t [expr {$t + $step_ns * 1e-9}]} {
    set x [expr {[model_fit::interpolate $time $bus $t] - 0.4}]
    lappend targets [expr {0.4 + $parameter(offset_v.8) + $x * ($parameter(a1.8) + $x * ($parameter(a2.8) + $x * $parameter(a3.8)))}]
    lappend outs [model_fit::interpolate $time $out $t]
}
set start [dict create slew_rise_vps 9e6 slew_fall_vps 9e6 pole_hz $unity pole2_hz [expr {max($pole2, 4.0 * $unity)}] \
    mirror_hz [expr {2.0 * $unity}] mirror_exponent 1.0 pair_tail_ns 1.0 pair_tail_ratio 0.15 \
    vcm_v 0.4 unity_slope_per_v $parameter(unity_slope_per_v) unity_curve_per_v2 $parameter(unity_curve_per_v2)]
lassign [model_fit::fit_follower $targets $outs [expr {$step_ns * 1e-9}] $start] fitted follower_rms
set step_rise [model_fit::step_slope $time $out 200e-9 449e-9 rise]
set step_fall [model_fit::step_slope $time $out 450e-9 699e-9 fall]
dict for {name value} $fitted {set parameter($name) $value}
lassign [model_fit::read_columns [file join $dir model_noise.txt] 2] frequencies densities
lassign [model_fit::noise_figures $frequencies $densities] parameter(noise_white_vrthz) parameter(noise_corner_hz)

# DRIVER
# Code c runs four periods from 0.3 + 5c us, then tp is held high for 1.2 us and low.
# Each edge of the fourth period is fitted against the code's own held levels. out kicks in8
# through the input pair, so the kick is fitted on what the ramps leave, and the ramps are
# fitted again on in8 less the kick.
set log [run_deck model_driver]
lassign [model_fit::read_columns [file join $dir model_driver.txt] 4] time in8 - out
set time_ns [lmap t $time {expr {$t * 1e9}}]
set levels {0.1 0.3 0.5 0.7 0.9 0.97 0.99 0.997}
set kick_ratio 0.0
set kick_ns 1.0
foreach pass {first second} {
    set residuals {}
    set out_windows {}
    set skips {}
    foreach code {0 1 2} {
        set start [expr {300.0 + 5000.0 * $code}]
        set high [model_fit::interpolate $time_ns $in8 [expr {$start + 4 * $period_ns + 1195.0}]]
        set low [model_fit::interpolate $time_ns $in8 [expr {$code < 2 ? $start + 4790.0 : 14990.0}]]
        if {$high - $low < 0.1} {
            error "code $code swings [format %.4f [expr {$high - $low}]] V"
        }
        set parameter(level_lo_v.$code) $low
        set parameter(level_hi_v.$code) $high
        foreach direction {rise fall} edge_start [list [expr {$start + 3 * $period_ns}] [expr {$start + 3.5 * $period_ns}]] {
            # in8 and out on the model's step through the edge, in8 less the kick of the last pass
            set clean {}
            set window_out {}
            set window_ns {}
            set kick 0.0
            set previous [model_fit::interpolate $time_ns $out $edge_start]
            set keep [expr {exp(-$step_ns / $kick_ns)}]
            for {set k 0} {$k < 250} {incr k} {
                set t [expr {$edge_start + $k * $step_ns}]
                set o [model_fit::interpolate $time_ns $out $t]
                set kick [expr {$kick * $keep + $kick_ratio * ($o - $previous)}]
                set previous $o
                lappend window_ns $t
                lappend window_out $o
                lappend clean [expr {[model_fit::interpolate $time_ns $in8 $t] - $kick}]
            }
            set times {}
            foreach level $levels {
                set value [expr {$direction eq "rise" ? $low + $level * ($high - $low) : $high - $level * ($high - $low)}]
                lappend times [expr {[model_fit::crossing $window_ns $clean $value $direction $edge_start] - $edge_start}]
            }
            lassign [model_fit::fit_ramp $levels $times] t0 edge tail
            set suffix [expr {$direction eq "rise" ? "" : "_fall"}]
            # A ramp that starts softly fits to a start before tp moves. The model cannot
            # start it early, so it starts at tp with that lead.
            set parameter(drive${suffix}_delay_ns.$code) [expr {max(0.0, $t0)}]
            set parameter(drive${suffix}_lead_ns.$code) [expr {max(0.0, -$t0)}]
            set parameter(edge${suffix}_ns.$code) $edge
            set parameter(tail${suffix}_ns.$code) $tail
            set figure(edge_${direction}_ns_$code) [expr {([lindex $times 4] - [lindex $times 0]) / 0.8}]
            set residual {}
            foreach t $window_ns {
                set level [model_fit::ramp_level [expr {$t - $edge_start}] $t0 $edge $tail]
                if {$direction eq "fall"} {set level [expr {1.0 - $level}]}
                lappend residual [expr {[model_fit::interpolate $time_ns $in8 $t] - ($low + $level * ($high - $low))}]
            }
            lappend residuals $residual
            lappend out_windows $window_out
            lappend skips [expr {min(240, int(ceil(($t0 + $edge) / $step_ns)))}]
        }
    }
    lassign [model_fit::fit_kick $residuals $out_windows $step_ns $skips] kick_ratio kick_ns kick_rms
}
set parameter(kick_ratio) $kick_ratio
set parameter(kick_ns) $kick_ns
set parameter(drive_delay_ns) $parameter(drive_delay_ns.2)
set parameter(level_lo_v) $parameter(level_lo_v.2)
set parameter(level_hi_v) $parameter(level_hi_v.2)

# PARK
# out parks from channel 7 when park rises, stays parked through the wake count, and follows
# channel 3 once it closes. park_ns is the 1/e time of out from the channel's level.
set log [run_deck model_park]
set park_lines [echoed $log parking 6]
if {[llength $park_lines] != 1} {
    error "[llength $park_lines] park lines, not 1"
}
lassign [lindex $park_lines 0] parameter(park_ns) park_entry_ns park_out_mv park_release_mv park_wake_ns \
    park_level_mv
if {$parameter(park_ns) <= 0} {
    error "out parks in no time ($parameter(park_ns) ns)"
}

# PARAMETER FILE
set parameter(vdd) $vdd
set parameter(vcm_v) 0.4
set params_path [file join $dir model.params]
set handle [open $params_path w]
puts $handle "# corner $::env(SIGNOFF_CORNER), from the model block benches"
foreach name [lsort -dictionary [array names parameter]] {
    puts $handle [format "%-18s %.9g" $name $parameter($name)]
}
close $handle

} message]} {
    fail $message
}
if {$params_only} {
    exit 0
}

if {[catch {

# TRANSISTOR RECORD
# Code 2, 1 and 0 each run five periods from 0.4, 3.4 and 6.4 us. The last three are compared,
# read on the model's 4 ns grid from the first frame after the third rising edge of tp.
run_deck model_record
lassign [model_fit::read_columns [file join $dir model_record.txt] 2] time out
set time_ns [lmap t $time {expr {$t * 1e9}}]
set model_edge_ns [expr {1000.0 + 2 * $period_ns}]
set model_start_ns [expr {$frame_ns * ceil($model_edge_ns / $frame_ns)}]
set offset_ns [expr {$model_start_ns - $model_edge_ns}]
set samples [expr {int((3 * $period_ns - $offset_ns) / $frame_ns)}]

set image [file join $dir record_tb.vvp]
if {[catch {exec iverilog -g2012 {*}[kit_models] -o $image [file join $root model record_tb.sv] \
        [file join $root model mazret_model.sv] [file join $root rtl ctrl.sv] 2>@1} message]} {
    error "iverilog: $message"
}

foreach code {2 1 0} segment {0 1 2} suffix {"" _50 _100} {
    set edge_ns [expr {400.0 + 3000.0 * $segment + 2 * $period_ns}]
    set transistor {}
    for {set j 0} {$j < $samples} {incr j} {
        lappend transistor [model_fit::interpolate $time_ns $out [expr {$edge_ns + $offset_ns + $j * $frame_ns}]]
    }
    set record [file join $dir model_code$code.txt]
    if {[catch {exec vvp -n $image +params=$params_path +out=$record +stimulus=pulse +code=$code \
            +vdd=$vdd +samples=$samples +rate_hz=[expr {1e9 / $frame_ns}] \
            +start_s=[expr {$model_start_ns * 1e-9}] 2>@1} message]} {
        error "vvp at code $code: $message"
    }
    if {[regexp -nocase {fatal|error} $message]} {
        error "vvp at code $code: $message"
    }
    set read [::sig::read_record $record -samples $samples -stimulus pulse]
    set model [lmap value [dict get $read values] {expr {$value * [dict get $read vdd]}}]
    lassign [model_fit::settled_error $transistor $model [expr {$frame_ns * 1e-9}] \
        [expr {0.5 * $period_ns * 1e-9}] 1e-3 [expr {$offset_ns * 1e-9}]] error_mv settled worst
    set figure(max_error_mv$suffix) $error_mv
    set figure(settled_samples$suffix) $settled
    set figure(worst_ns$suffix) [expr {$offset_ns + $worst * $frame_ns}]
}

# SINE RECORD
# One period of 0.4 Vpp at 10 kHz every 40 ns, a whole number of the model's 4 ns frames.
# The transistors start from an operating point on the sine and are read from 5 us. The model
# is read from 10 us, once its controller has closed channel 0 after reset and the wake count.
set sine_rate_hz 25e6
set sine_samples 2500
run_deck model_sine
lassign [model_fit::read_columns [file join $dir model_sine.txt] 2] time out
set transistor [model_fit::resample $time $out 5e-6 $sine_rate_hz $sine_samples]
set record [file join $dir model_sine_record.txt]
if {[catch {exec vvp -n $image +params=$params_path +out=$record +stimulus=sine +vdd=$vdd \
        +samples=$sine_samples +rate_hz=$sine_rate_hz +start_s=10e-6 2>@1} message]} {
    error "vvp on the sine: $message"
}
if {[regexp -nocase {fatal|error} $message]} {
    error "vvp on the sine: $message"
}
set read [::sig::read_record $record -samples $sine_samples -stimulus sine]
set figure(thd_transistor_dbc) [::sig::thd $transistor $sine_rate_hz 10e3]
set figure(thd_model_dbc) [::sig::thd [dict get $read values] $sine_rate_hz 10e3]
set figure(thd_difference_db) [expr {abs($figure(thd_model_dbc) - $figure(thd_transistor_dbc))}]

} message]} {
    fail $message
}

# FIGURES
set figure(ron_ohm_0) $parameter(ron_ohm.0)
set figure(ron_ohm_8) $parameter(ron_ohm.8)
set figure(offset_mv_0) [expr {1000.0 * $parameter(offset_v.0)}]
set figure(offset_mv_8) [expr {1000.0 * $parameter(offset_v.8)}]
set figure(gain_0) $parameter(a1.0)
set figure(gain_8) $parameter(a1.8)
set figure(fit_residual_uv) [expr {1e6 * $worst_residual}]
set figure(bus_cap_ff) [expr {1e15 * $parameter(bus_cap_f)}]
set figure(pole_mhz) [expr {1e-6 * $parameter(pole_hz)}]
set figure(pole2_mhz) [expr {1e-6 * $parameter(pole2_hz)}]
set figure(unity_slope_per_v) $parameter(unity_slope_per_v)
set figure(unity_curve_per_v2) $parameter(unity_curve_per_v2)
set figure(mirror_mhz) [expr {1e-6 * $parameter(mirror_hz)}]
set figure(mirror_exponent) $parameter(mirror_exponent)
set figure(pair_tail_ns) $parameter(pair_tail_ns)
set figure(pair_tail_ratio) $parameter(pair_tail_ratio)
set figure(slew_rise_vpus) [expr {1e-6 * $parameter(slew_rise_vps)}]
set figure(slew_fall_vpus) [expr {1e-6 * $parameter(slew_fall_vps)}]
set figure(step_slew_rise_vpus) [expr {1e-6 * $step_rise}]
set figure(step_slew_fall_vpus) [expr {1e-6 * $step_fall}]
set figure(step_slew_vpus) [expr {1e-6 * [model_fit::slowest [list $step_rise $step_fall]]}]
set figure(follower_fit_mv) [expr {1e3 * $follower_rms}]
set figure(kick_ratio) $parameter(kick_ratio)
set figure(kick_ns) $parameter(kick_ns)
set figure(kick_fit_mv) [expr {1e3 * $kick_rms}]
set figure(noise_white_nvrthz) [expr {1e9 * $parameter(noise_white_vrthz)}]
set figure(noise_corner_hz) $parameter(noise_corner_hz)
set figure(park_ns) $parameter(park_ns)
set figure(park_entry_ns) $park_entry_ns
set figure(park_out_mv) $park_out_mv
set figure(park_release_mv) $park_release_mv
set figure(park_wake_ns) $park_wake_ns
set figure(park_level_mv) $park_level_mv
foreach code {0 1 2} {
    set figure(level_lo_v_$code) $parameter(level_lo_v.$code)
    set figure(level_hi_v_$code) $parameter(level_hi_v.$code)
    set figure(tail_ns_$code) $parameter(tail_ns.$code)
    set figure(drive_delay_ns_$code) $parameter(drive_delay_ns.$code)
    set figure(drive_fall_delay_ns_$code) $parameter(drive_fall_delay_ns.$code)
    set figure(drive_lead_ns_$code) $parameter(drive_lead_ns.$code)
    set figure(drive_fall_lead_ns_$code) $parameter(drive_fall_lead_ns.$code)
}
foreach name [lsort -dictionary [array names figure]] {
    puts [format "%s = %.6g" $name $figure($name)]
}
