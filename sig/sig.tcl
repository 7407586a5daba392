#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] signature.tcl]

proc usage {} {
    puts stderr "usage: sig.tcl judge ?-samples N? GOLDEN GOLDEN... -- RECORD...
       sig.tcl thd ?-freq_hz F? RECORD..."
    exit 2
}

# JUDGE
# Prints one line a record: its name, signature (percent of vdd) and samples outside.
proc judge {arguments} {
    set options {}
    if {[lindex $arguments 0] eq "-samples"} {
        set options [list -samples [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    set split [lsearch -exact $arguments --]
    if {$split < 0} usage
    set golden {}
    foreach path [lrange $arguments 0 $split-1] {
        lappend golden [::sig::read_record $path {*}$options -stimulus pulse]
    }
    set envelope [::sig::envelope $golden]
    set devices [lrange $arguments $split+1 end]
    if {[llength $devices] == 0} usage

    set signatures {}
    foreach path $devices {
        lassign [::sig::deviation [::sig::read_record $path {*}$options -stimulus pulse] $envelope] signature outside
        puts [format "%s %.6g %d" $path $signature $outside]
        lappend signatures $path $signature
    }
    puts "worst [::sig::worst $signatures]"
}

# THD
proc thd {arguments} {
    set freq 1e4
    if {[lindex $arguments 0] eq "-freq_hz"} {
        set freq [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] == 0} usage
    foreach path $arguments {
        set record [::sig::read_record $path -stimulus sine]
        puts [format "%s %.2f" $path [::sig::thd [dict get $record values] [dict get $record rate_hz] $freq]]
    }
}

set command [lindex $argv 0]
if {$command ni {judge thd}} usage
if {[catch {$command [lrange $argv 1 end]} message]} {
    puts stderr "sig: $message"
    exit 1
}
