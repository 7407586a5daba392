namespace eval flow {

    # REPORT READING
    proc read_text {path} {
        set handle [open $path]
        set text [read $handle]
        close $handle
        return $text
    }

    # Each corner's section holds report_checks -format end: one table a path group, its
    # heading naming min_delay or max_delay. Every table must end in a slack row.
    proc corner_slacks {text} {
        set slacks [dict create]
        set corner ""
        set kind ""
        set rows 0
        foreach line [split $text \n] {
            if {[regexp {^Corner: (\S+)$} $line -> name]} {
                set corner $name
                dict set slacks $corner {}
                continue
            }
            if {[regexp {^(min|max)_delay/\S+ group \S+} $line -> kind]} {
                if {$corner eq ""} {
                    error "a path group before any corner"
                }
                incr rows
                continue
            }
            if {[regexp {(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$} $line -> slack]} {
                if {$kind eq ""} {
                    error "a slack row outside a path group: $line"
                }
                dict lappend slacks $corner [list $kind $slack]
                set kind ""
                incr rows -1
            }
        }
        if {$rows != 0} {
            error "a path group without its slack row"
        }
        return $slacks
    }

    # The worst of setup and hold at one corner. Both must have been timed.
    proc worst_slack {slacks corner} {
        if {![dict exists $slacks $corner]} {
            error "no timing of corner $corner"
        }
        set worst {}
        foreach kind {max min} {
            set found 0
            foreach entry [dict get $slacks $corner] {
                lassign $entry path_kind slack
                if {$path_kind ne $kind} continue
                set found 1
                if {$worst eq "" || $slack < $worst} {
                    set worst $slack
                }
            }
            if {!$found} {
                error "corner $corner has no [expr {$kind eq "max" ? "setup" : "hold"}] path"
            }
        }
        return $worst
    }

    # The router's own count after its last iteration, held against the markers it wrote.
    proc route_violations {route_log drc_report} {
        set counts [regexp -all -inline -line {Number of violations = (\d+)\.} $route_log]
        if {$counts eq ""} {
            error "the routing log has no violation count"
        }
        set count [lindex $counts end]
        set markers [regexp -all -line {^\s*violation type:} $drc_report]
        if {$markers != $count} {
            error "the routing log counts $count violations, its report holds $markers"
        }
        return $count
    }

    proc check_derate {sdc} {
        foreach {side factor} {early 0.95 late 1.05} {
            if {![regexp "set_timing_derate -$side (\[0-9.\]+)" $sdc -> value] || $value != $factor} {
                error "the routed design's SDC lacks the $side derate of $factor"
            }
        }
    }

    # RUN
    proc main {} {
        if {[catch {exec tclsh flow/flow.tcl 2>@1} message]} {
            error "flow: $message"
        }
        set base build/flow/%s/sky130hd/ctrl/base
        set reports [format $base reports]
        set logs [format $base logs]
        set results [format $base results]

        check_derate [read_text $results/6_1_fill.sdc]
        set slacks [corner_slacks [read_text $reports/6_corner_slack.rpt]]
        puts "drc_violations = [route_violations [read_text $logs/5_2_route.log] [read_text $reports/5_route_drc.rpt]]"
        puts "slack_slow_ns = [worst_slack $slacks slow]"
        puts "slack_fast_ns = [worst_slack $slacks fast]"
    }

}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow bench: $message"
        exit 1
    }
}
