#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] signature.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts kit_models.tcl]
cd $root

# SETTINGS
set work build/sig
set config sig/sig.toml
set mismatch_samples 4
set low_supplies {1.55 1.5 1.45}
set codes {0 1 2}
set edge_names {0 "100 ns" 1 "50 ns" 2 "25 ns"}
set pulse_samples 16384
set pulse_rate 25e6
set sine_freq 1e4
set sine_amplitude 0.2
set sine_samples 4096
set sine_cycles 2
set sine_rate [expr {$sine_samples * $sine_freq / $sine_cycles}]
set job_limit 2

# With -defaults the sets come from the model's built-in typical figures, the corners
# emulated by the supply alone. The figures that the path faults change are written into
# the tt file (typical values), so that each fault is taken from a figure that was simulated.
set typical_figures {vdd 1.8 a1.8 0.9995 offset_v.8 0.5e-3 pole_hz 11.5e6}

set source params
set default_mismatch $mismatch_samples
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        -defaults {set source defaults}
        -mismatch {
            set arguments [lassign $arguments mismatch_samples]
            if {![string is digit -strict $mismatch_samples]} {
                puts stderr "run.tcl: -mismatch needs a count"
                exit 2
            }
        }
        default {
            puts stderr "usage: run.tcl ?-defaults? ?-mismatch N?"
            exit 2
        }
    }
}
set command_line [string trim "tclsh sig/run.tcl $argv"]

set started [clock seconds]
file mkdir $work
set log_handle [open $work/run.log w]

proc log {text} {
    puts $text
    puts $::log_handle $text
    flush $::log_handle
}

proc fail {text} {
    log "signature: $text"
    exit 1
}

# PARAMETER FILES
proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc copy_params {from to} {
    ::sig::read_params $from
    file copy -force $from $to
}

# Runs the params step through signoff into its own folder and returns the run folders.
proc signoff_params {group args} {
    set out $::work/signoff/$group
    set log $::work/signoff_$group.log
    log "params: signoff sim $::config params $args"
    set status [catch {exec signoff sim $::config params -j 2 --out $out {*}$args >& $log}]
    set handle [open $log]
    set text [read $handle]
    close $handle

    # signoff sim exits 0 after a failed run and says so in its output.
    if {$status || [regexp {runs? failed|exited with|never read|Traceback|ERROR} $text]} {
        fail "signoff sim for $group failed, see $log"
    }
    return $out/spec/params
}

# SETS
# Each set: name, kind (golden or faulty), parameter file, record supply ("" for the
# file's own) and the words for the table.
set sets {}
proc add_set {name kind params vdd about} {
    lappend ::sets [dict create name $name kind $kind params $params vdd $vdd about $about]
}

set params_dir $work/params
file delete -force $params_dir
file mkdir $params_dir

if {$source eq "params"} {
    # --samples N runs the mismatch samples alone, so the corners are a run of their own.
    set runs [signoff_params corners --corner tt,slow,fast --samples 0]
    copy_params $runs/tt/model.params $params_dir/tt.params
    add_set tt golden $params_dir/tt.params "" "tt corner, 1.8 V, 27 C"
    copy_params $runs/slow/model.params $params_dir/slow.params
    add_set slow golden $params_dir/slow.params "" "slow corner, ss at 1.62 V and -20 C"
    copy_params $runs/fast/model.params $params_dir/fast.params
    add_set fast golden $params_dir/fast.params "" "fast corner, ff at 1.98 V and 85 C"

    if {$mismatch_samples > 0} {
        set runs [signoff_params mismatch --corner tt --samples $mismatch_samples]
    }
    for {set sample 1} {$sample <= $mismatch_samples} {incr sample} {
        copy_params $runs/tt_sample_$sample/model.params $params_dir/tt_mc$sample.params
        add_set tt_mc$sample golden $params_dir/tt_mc$sample.params "" "tt, fixed-seed mismatch sample $sample"
    }

    set runs [signoff_params low --corner tt --samples 0 --at vdd=[join $low_supplies ,]]
    foreach vdd $low_supplies {
        set name low_[string map {. v} [format %.2f $vdd]]
        copy_params $runs/tt_vdd_$vdd/model.params $params_dir/$name.params
        add_set $name faulty $params_dir/$name.params "" "low supply: tt blocks simulated at $vdd V"
    }
    set base [::sig::read_params $params_dir/tt.params]
} else {
    set text ""
    foreach {name value} $typical_figures {
        append text "$name $value\n"
    }
    write_file $params_dir/tt.params $text
    add_set tt golden $params_dir/tt.params "" "model defaults at 1.8 V"
    add_set slow golden $params_dir/tt.params 1.62 "model defaults at 1.62 V"
    add_set fast golden $params_dir/tt.params 1.98 "model defaults at 1.98 V"
    foreach vdd $low_supplies {
        set name low_[string map {. v} [format %.2f $vdd]]
        add_set $name faulty $params_dir/tt.params $vdd "low supply: model defaults at $vdd V"
    }
    set base [::sig::read_params $params_dir/tt.params]
}

# PATH FAULTS ON CHANNEL 8
# A later line of a parameter file overrides an earlier one, so each fault is the tt
# file with one line added.
foreach name {a1.8 offset_v.8 pole_hz} {
    if {![dict exists $base $name]} {
        fail "the tt parameter file has no $name"
    }
}
set handle [open $params_dir/tt.params]
set tt_text [read $handle]
close $handle
foreach {name line about} [list \
    gain_0p92 "a1.8 [format %.9g [expr {0.92 * [dict get $base a1.8]}]]" "channel 8 gain a1 times 0.92" \
    offset_20mv "offset_v.8 [format %.9g [expr {[dict get $base offset_v.8] + 0.02}]]" "channel 8 offset 20 mV higher" \
    pole_slow "pole_hz [format %.9g [expr {[dict get $base pole_hz] / 4.0}]]" "follower pole four times slower"] {
    write_file $params_dir/$name.params "$tt_text\n# FAULT\n$line\n"
    add_set $name faulty $params_dir/$name.params "" $about
}

# RECORDS
set record_dir $work/records
file delete -force $record_dir
file mkdir $record_dir
set image $work/record.vvp
if {[catch {exec iverilog -g2012 {*}[kit_models] -o $image model/record_tb.sv model/mazret_model.sv rtl/ctrl.sv 2>@1} message]} {
    fail "iverilog: $message"
}

set running 0
set job_done 0
set job_failures {}

proc start_job {name command} {
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    set ::job_text($name) ""
    fileevent $channel readable [list job_output $channel $name]
    incr ::running
}

proc job_output {channel name} {
    append ::job_text($name) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    write_file $::record_dir/$name.log $::job_text($name)

    # vvp can exit 0 after a run-time error, so its output is read as well.
    if {$status || [regexp -nocase {fatal|error} $::job_text($name)]} {
        lappend ::job_failures "$name: [string trim "$message $::job_text($name)"]"
    }
    incr ::running -1
    incr ::job_done
}

# At most job_limit simulations at once.
proc run_jobs {jobs} {
    foreach {name command} $jobs {
        while {$::running >= $::job_limit} {
            vwait ::job_done
        }
        log "record: $name"
        start_job $name $command
    }
    while {$::running > 0} {
        vwait ::job_done
    }
}

set jobs {}
foreach set $sets {
    set name [dict get $set name]
    set command [list vvp -n $image +params=[dict get $set params]]
    if {[dict get $set vdd] ne ""} {
        lappend command +vdd=[dict get $set vdd]
    }
    foreach code $codes {
        lappend jobs ${name}_code$code [concat $command [list +out=$record_dir/${name}_code$code.rec \
            +stimulus=pulse +code=$code +samples=$pulse_samples +rate_hz=$pulse_rate]]
    }
    lappend jobs ${name}_sine [concat $command [list +out=$record_dir/${name}_sine.rec \
        +stimulus=sine +freq_hz=$sine_freq +amplitude_v=$sine_amplitude \
        +samples=$sine_samples +rate_hz=$sine_rate]]
}
run_jobs $jobs
if {[llength $job_failures]} {
    fail "records failed:\n[join $job_failures \n]"
}

# SIGNATURES
proc pulse_record {name code} {
    global record_cache
    if {![info exists record_cache($name,$code)]} {
        set record_cache($name,$code) [::sig::read_record $::record_dir/${name}_code$code.rec \
            -samples $::pulse_samples -stimulus pulse]
    }
    return $record_cache($name,$code)
}

set golden_names {}
foreach set $sets {
    if {[dict get $set kind] eq "golden"} {
        lappend golden_names [dict get $set name]
    }
}

# The wrong edge code is the tt record of the next code judged against this code's envelope.
set table_names {}
foreach set $sets {
    lappend table_names [dict get $set name]
}
lappend table_names wrong_code

foreach code $codes {
    set golden {}
    foreach name $golden_names {
        lappend golden [pulse_record $name $code]
    }
    set envelope [::sig::envelope $golden]
    ::sig::check_envelope $envelope
    foreach name $table_names {
        if {$name eq "wrong_code"} {
            set record [pulse_record tt [expr {($code + 1) % 3}]]
            dict set record edge_code $code
        } else {
            set record [pulse_record $name $code]
        }
        lassign [::sig::deviation $record $envelope] signature($name,$code) outside($name,$code)
    }
}

# FAULT-FREE SPREAD
# Each fault-free set against the envelope of the other fault-free sets, which shows
# how far a good device can fall outside an envelope that it did not help to build.
foreach code $codes {
    foreach name $golden_names {
        set others {}
        foreach other $golden_names {
            if {$other ne $name} {
                lappend others [pulse_record $other $code]
            }
        }
        set spread($name,$code) [::sig::signature [pulse_record $name $code] [::sig::envelope $others]]
    }
}

# THD ON CHANNEL 0
foreach set $sets {
    set name [dict get $set name]
    set record [::sig::read_record $record_dir/${name}_sine.rec -samples $sine_samples -stimulus sine]
    set thd($name) [::sig::thd [dict get $record values] [dict get $record rate_hz] $sine_freq]
}

# WORST AND CORRELATION
foreach name $table_names {
    set pairs {}
    foreach code $codes {
        lappend pairs $code $signature($name,$code)
    }
    set worst_code($name) [::sig::worst $pairs]
    set largest($name) $signature($name,$worst_code($name))
}
foreach code $codes {
    set pairs {}
    foreach name $table_names {
        lappend pairs $name $signature($name,$code)
    }
    set worst_set($code) [::sig::worst $pairs]
}

proc correlate {xs ys} {
    if {[catch {::sig::correlation $xs $ys} value]} {
        return "undefined ($value)"
    }
    return [format %.3f $value]
}

# Over every set, and over the fault-free and low-supply sets alone, whose faults reach
# channel 0 as the supply faults of the paper reach its ADC.
set correlated(all) {}
set correlated(supply) {}
foreach set $sets {
    set name [dict get $set name]
    lappend correlated(all) $name
    if {[dict get $set kind] eq "golden" || [string match low_* $name]} {
        lappend correlated(supply) $name
    }
}
foreach group {all supply} {
    set thds {}
    foreach name $correlated($group) {
        lappend thds $thd($name)
    }
    foreach code [concat $codes largest] {
        set xs {}
        foreach name $correlated($group) {
            lappend xs [expr {$code eq "largest" ? $largest($name) : $signature($name,$code)}]
        }
        set correlation($group,$code) [correlate $xs $thds]
        log "correlation of signature ($code) and THD over $group sets: $correlation($group,$code)"
    }
}

# REPORT
set finished [clock seconds]
set minutes [expr {($finished - $started) / 60.0}]

proc number {value} {
    return [format %.4g $value]
}

set text "# Pulse-wave signature\n\n"
append text "This file is written by `make signature` (sig/run.tcl), so edits by hand are lost on the next run.\n\n"
append text "The signature test runs on the model. Each parameter set is recorded with model/record_tb.sv\
    as $pulse_samples samples at [format %g [expr {$pulse_rate / 1e6}]] MHz of the 1.8 MHz, 50% duty test pulse on channel 8, once for each edge code.\
    Every record is divided by its own vdd. The fault-free sets give the min and max of each sample, one\
    envelope for each edge code, and the signature of a record is the mean distance of its samples outside\
    that envelope in percent of vdd. This follows the out-of-range deviation of Section II.A of \"Measurements\
    of a digital adaptive pulse wave as an ADC test stimulus\", whose formula is not in our copy of the paper.\n\n"
append text "THD is taken on the same model with a 0.4 Vpp, 10 kHz sine on pad 0 ($sine_samples samples over\
    exactly $sine_cycles periods, harmonics 2 to 5).\n\n"

append text "## Parameter sets\n\n"
if {$source eq "params"} {
    append text "The sets come from `tclsh model/model_bench.tcl params` run by `signoff sim` on sig/sig.toml.\
        The low-supply sets are the tt corner simulated at supplies below 1.62 V (`--at vdd=...`).\n\n"
} else {
    append text "The params step was not used. Every set is the model's built-in typical figures (with vdd,\
        a1.8, offset_v.8 and pole_hz written into the tt file), and the\
        corners and low-supply faults are emulated by the record's supply alone (`+vdd=`), which scales only\
        the driver's levels. These results do not show the circuit's behaviour at a corner.\n\n"
}
append text "| set | kind | made as |\n|---|---|---|\n"
foreach set $sets {
    append text "| [dict get $set name] | [expr {[dict get $set kind] eq "golden" ? "fault-free" : "faulty"}] | [dict get $set about] |\n"
}
append text "| wrong_code | faulty | the tt record of the next edge code (0 from 1, 1 from 2, 2 from 0) |\n\n"

append text "## Results\n\n"
append text "Signatures are in percent of vdd. The fault-free sets form the envelope, so they read zero.\n\n"
append text "| set | kind | code 0 (100 ns) | code 1 (50 ns) | code 2 (25 ns) | worst code | THD (dBc) |\n"
append text "|---|---|---|---|---|---|---|\n"
foreach name $table_names {
    if {$name eq "wrong_code"} {
        set kind faulty
        set thd_text "see tt"
    } else {
        set kind [expr {$name in $golden_names ? "fault-free" : "faulty"}]
        set thd_text [format %.1f $thd($name)]
    }
    set row "| $name | $kind |"
    foreach code $codes {
        append row " [number $signature($name,$code)] |"
    }
    set worst_text [expr {$largest($name) > 0 ? $worst_code($name) : "none"}]
    append text "$row $worst_text | $thd_text |\n"
}
append text "\n"
foreach code $codes {
    append text "The largest signature at code $code ([dict get $edge_names $code] edges) is that of $worst_set($code).\n"
}
append text "\nA fault-free set judged against the envelope of the other fault-free sets reads as follows. A\
    fault must stand clear of these figures to be told from a good device outside the sets.\n\n"
append text "| fault-free set | code 0 | code 1 | code 2 |\n|---|---|---|---|\n"
foreach name $golden_names {
    set row "| $name |"
    foreach code $codes {
        append row " [number $spread($name,$code)] |"
    }
    append text "$row\n"
}
append text "\n## Correlation\n\n"
append text "The correlation of signature and THD (Pearson) is printed and gates nothing. It is taken over\
    the [llength $correlated(all)] sets that have a THD of their own (wrong_code is left out), and again over\
    the [llength $correlated(supply)] fault-free and low-supply sets. The path faults act on channel 8 alone,\
    while THD is taken on channel 0, so only the pole and the supply reach both. THD is in dBc, so a positive correlation means\
    that a larger signature goes with a worse THD.\n\n"
append text "| signature | every set | fault-free and low supply |\n|---|---|---|\n"
foreach code [concat $codes largest] {
    set label [expr {$code eq "largest" ? "largest of the three" : "code $code"}]
    append text "| $label | $correlation(all,$code) | $correlation(supply,$code) |\n"
}
append text "\n"

append text "## Run\n\n"
if {$source eq "params" && $mismatch_samples != $default_mismatch} {
    append text "This run used $mismatch_samples fixed-seed mismatch samples in place of the\
        target's $default_mismatch.\n\n"
}
append text "`make signature[expr {$argv eq "" ? "" : " SIGNATURE_OPTIONS='$argv'"}]`\
    (`$command_line`), started\
    [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC and finished after [format %.1f $minutes]\
    minutes, two simulations at a time. The records and logs are in $work/.\n"

write_file doc/signature.md $text
log "wrote doc/signature.md after [format %.1f $minutes] minutes"
