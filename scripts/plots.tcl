# Datasheet curves from the typical-corner runs of signoff/mazret.toml.
# usage: tclsh scripts/plots.tcl [--no-sim] [CURVE...]   (--no-sim reuses the last runs' data files)
# CURVE is thd, settle, loop, noise, offset, wake, leadoff or layout; every curve by default.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model_fit.tcl]
source [file join $root sig signature.tcl]
cd $root

set config signoff/mazret.toml
set work build/plots
set out doc/plots
file mkdir $work $out
set simulate [expr {"--no-sim" ni $argv}]

proc run_dir {bench corner} {
    return build/signoff/mazret.sim.$bench/spec/$bench/$corner
}

proc simulate {bench args} {
    global config
    puts "signoff sim $config $bench --corner tt $args"
    exec signoff sim $config $bench --corner tt {*}$args >@ stdout 2>@ stderr
}

proc write_data {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

proc gnuplot {script} {
    set handle [open "|gnuplot 2>@1" w]
    puts $handle "set terminal pngcairo size 720,420 font 'Sans,10'"
    puts $handle $script
    close $handle
}

set benches {thd thd settle settle loop pm noise noise offset offset wake wake leadoff leadoff}
set curves [lsearch -all -inline -not -exact $argv --no-sim]
foreach curve $curves {
    if {![dict exists $benches $curve] && $curve ne "layout"} {
        error "unknown curve $curve"
    }
}
if {$curves eq ""} {
    set curves [concat [dict keys $benches] layout]
}

proc drawn {curve} {
    return [expr {$curve in $::curves}]
}

if {$simulate} {
    dict for {curve bench} $benches {
        if {![drawn $curve]} {
            continue
        }
        if {$bench eq "offset"} {
            simulate offset --samples 30
        } else {
            simulate $bench
        }
    }
}

# LAYOUT
if {[drawn layout]} {
    foreach script [glob layout/*.tcl] {
        set cell [file rootname [file tail $script]]
        if {$cell ni {mux9 buf draw}} {
            exec $::env(PYTHON_EXE) scripts/layout_png.py build/layout/$cell.gds $out/${cell}_layout.png \
                >@ stdout 2>@ stderr
        }
    }
}

# THD SPECTRUM
# The thd deck linearises out on a 10 ns grid, and 20 to 120 us is one whole period of 10 kHz.
if {[drawn thd]} {
    set wave {}
    lassign [model_fit::read_columns [run_dir thd tt]/thd_out.txt 2] times values
    foreach time $times value $values {
        if {$time >= 20e-6 - 1e-12 && $time < 120e-6 - 1e-12} {
            lappend wave $value
        }
    }
    if {[llength $wave] != 10000} {
        error "thd record holds [llength $wave] samples from 20 to 120 us, not 10000"
    }
    set bins {}
    set fundamental [sig::bin_power $wave 1]
    for {set harmonic 1} {$harmonic <= 20} {incr harmonic} {
        set power [sig::bin_power $wave $harmonic]
        lappend bins [list [expr {10.0*$harmonic}] [expr {10*log10(max($power/$fundamental, 1e-24))}]]
    }
    write_data $work/thd_spectrum.dat $bins
    gnuplot "set output '$out/thd_spectrum.png'
    set title 'Output spectrum, 0.4 Vpp at 10 kHz, pad 0 to out, tt'
    set xlabel 'frequency (kHz)'
    set ylabel 'level (dBc)'
    set yrange \[-160:10\]
    set grid
    plot '$work/thd_spectrum.dat' using 1:(-160):(0):(\$2 + 160) with vectors nohead linewidth 6 notitle"
}

# SETTLING AT EACH EDGE CODE
# The settle deck runs each code for a few periods of 555.56 ns from 600 ns. One whole
# period is taken once each code has been applied for at least one whole period.
if {[drawn settle]} {
    lassign [model_fit::read_columns [run_dir settle tt]/settle_wave.txt 4] times outs - in8s
    set period 555.56e-9
    set codes {0 "100 ns" 1711.1e-9 1 "50 ns" 3933.3e-9 2 "25 ns" 5600.0e-9}
    foreach {code label start} $codes {
        set rows {}
        foreach time $times out_v $outs in8_v $in8s {
            if {$time >= $start - 20e-9 && $time <= $start + $period} {
                lappend rows [list [expr {($time - $start)*1e9}] $out_v $in8_v]
            }
        }
        if {[llength $rows] < 100} {
            error "settle record holds too few points for code $code"
        }
        write_data $work/settle_code$code.dat $rows
    }
    gnuplot "set output '$out/settle_codes.png'
    set title 'out at each edge code, 1.8 MHz test pulse through channel 8, tt'
    set xlabel 'time from the rising edge (ns)'
    set ylabel 'out (V)'
    set grid
    set key bottom center
    plot '$work/settle_code0.dat' using 1:2 with lines title 'code 0, 100 ns', \\
         '$work/settle_code1.dat' using 1:2 with lines title 'code 1, 50 ns', \\
         '$work/settle_code2.dat' using 1:2 with lines title 'code 2, 25 ns'"
}

# LOOP GAIN AND PHASE
if {[drawn loop]} {
    set rows {}
    lassign [model_fit::read_columns [run_dir pm tt]/pm_loop.txt 4] frequencies gains - phases
    foreach frequency $frequencies gain_db $gains phase_deg $phases {
        lappend rows [list $frequency $gain_db $phase_deg]
    }
    write_data $work/loop.dat $rows
    gnuplot "set output '$out/loop_gain.png'
    set title 'Buffer loop gain as a follower into 2 pF, tt'
    set logscale x
    set format x '10^{%T}'
    set xlabel 'frequency (Hz)'
    set ylabel 'gain (dB)'
    set y2label 'phase (deg)'
    set ytics nomirror
    set y2tics
    set grid
    plot '$work/loop.dat' using 1:2 with lines title 'gain', \\
         '$work/loop.dat' using 1:3 axes x1y2 with lines title 'phase'"
}

# INPUT NOISE DENSITY
if {[drawn noise]} {
    set plot_lines {}
    foreach vcm {0.2 0.4 0.6} {
        set rows {}
        lassign [model_fit::read_columns [run_dir noise tt_vcm_$vcm]/noise_density.txt 2] frequencies densities
        foreach frequency $frequencies density $densities {
            lappend rows [list $frequency [expr {$density*1e9}]]
        }
        write_data $work/noise_$vcm.dat $rows
        lappend plot_lines "'$work/noise_$vcm.dat' using 1:2 with lines title 'vcm $vcm V'"
    }
    gnuplot "set output '$out/noise_density.png'
    set title 'Input-referred noise density, pad 0 to out, tt (.noise, core extracted)'
    set logscale xy
    set format x '10^{%T}'
    set xlabel 'frequency (Hz)'
    set ylabel 'density (nV/sqrt(Hz))'
    set xrange \[0.5:1e4\]
    set grid
    plot [join $plot_lines {, }]"
}

# OFFSET HISTOGRAM
if {[drawn offset]} {
    set offsets {}
    foreach folder [glob -directory [file dirname [run_dir offset tt]] tt_sample_*] {
        set handle [open $folder/run.log]
        set log [read $handle]
        close $handle
        if {![regexp -line {^offset_mv = (\S+)$} $log -> value] || ![string is double -strict $value]} {
            error "no offset in $folder/run.log"
        }
        lappend offsets $value
    }
    if {[llength $offsets] != 30} {
        error "[llength $offsets] offset samples, not 30"
    }
    write_data $work/offset.dat [lmap value $offsets {list $value}]
    gnuplot "set output '$out/offset_histogram.png'
    set title 'Buffer offset, 30 fixed-seed mismatch samples, tt'
    set xlabel 'offset (mV)'
    set ylabel 'samples'
    set grid
    set style fill solid 0.6
    bin(x) = 0.5*floor(x/0.5) + 0.25
    set boxwidth 0.45
    plot '$work/offset.dat' using (bin(\$1)):(1.0) smooth frequency with boxes notitle"
}

# SLEEP AND WAKE-UP
# The wake deck starts asleep, releases sleep at 2 us, sleeps again from pad 3 at 6 us and
# releases it at 8 us, with the clock stopped while asleep.
if {[drawn wake]} {
    set rows {}
    lassign [model_fit::read_columns [run_dir wake tt]/wake_out.txt 4] times values
    foreach time $times value $values {
        lappend rows [list [expr {$time*1e6}] $value]
    }
    write_data $work/wake.dat $rows
    gnuplot "set output '$out/wake.png'
    set title 'Sleep and wake-up with pad 3 selected, tt (core extracted)'
    set xlabel 'time (us)'
    set ylabel 'out (V)'
    set arrow from 2, graph 0 to 2, graph 1 nohead dashtype 2
    set arrow from 6, graph 0 to 6, graph 1 nohead dashtype 3
    set arrow from 8, graph 0 to 8, graph 1 nohead dashtype 2
    set grid
    plot '$work/wake.dat' using 1:2 with lines title 'out'"
}

# LEAD-OFF DETECTION
# The lead-off deck enables the sources at 20 us on an open pad 0 with 10 pF, with the source cut
# to the 7 nA floor, and switches to pad 1 behind 10 kOhm at 3 ms.
if {[drawn leadoff]} {
    set rows {}
    lassign [model_fit::read_columns [run_dir leadoff tt]/leadoff_out.txt 2] times values
    foreach time $times value $values {
        lappend rows [list [expr {$time*1e3}] $value]
    }
    write_data $work/leadoff.dat $rows
    gnuplot "set output '$out/leadoff_detect.png'
    set title 'Lead-off detection on an open pad with 10 pF, 7 nA, tt (core extracted)'
    set xlabel 'time (ms)'
    set ylabel 'out (V)'
    set arrow from graph 0, first 0.65 to graph 1, first 0.65 nohead dashtype 2
    set grid
    plot '$work/leadoff.dat' using 1:2 with lines title 'out'"
}

puts "plots written to $out"
