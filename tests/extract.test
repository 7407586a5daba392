package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases extract]
source [file join $root scripts merge_fingers.tcl]

proc merged {{case flat} {junction_ohm 0}} {
    set output [file join [temporaryDirectory] merged.spice]
    merge_fingers::merge [file join $::cases $case.spice] $output $junction_ohm
    set handle [open $output]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    file delete $output
    return $lines
}

# FINGER GROUPS
test extract-1 {parallel fingers of one size, one of them mirrored, become one instance} -body {
    lsearch -inline -all [merged] {* a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 *}
} -result {{XM0 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=725.145 pd=4.58 ps=1.145 m=2 mult=2}}

test extract-2 {a finger of another width keeps its own instance} -body {
    llength [lsearch -all [merged] {* sky130_fd_pr__pfet_01v8_lvt *}]
} -result 2

test extract-3 {lines other than transistors pass unchanged, and the devices end the subcircuit} -body {
    set lines [merged]
    list [lsearch -exact $lines {X4 a vss vss sky130_fd_pr__res_high_po_1p41 l=5.83}] \
        [lsearch -exact $lines {C0 a vss 1.5f}] [lindex $lines end] [string match XM* [lindex $lines end-1]]
} -result {3 4 .ends 1}

test extract-4 {an unreadable value stops the merge} -body {
    merge_fingers::value 1.5x
} -returnCodes error -result {unreadable value 1.5x}

# JUNCTIONS
test extract-5 {parallel diode stripes become one diode in um2 and um, with the series resistance} -body {
    lsearch -inline -all [merged pad 1.11] {* pad vdd *}
} -result {{XD0 pad vdd sky130_fd_pr__diode_pd2nw_05v5 perim=58 area=50 rs_int=55.5}}

test extract-6 {without a series resistance a diode gets no rs_int} -body {
    lsearch -inline -all [merged pad] {X* in vdd *}
} -result {{XD1 in vdd sky130_fd_pr__diode_pd2nw_05v5 perim=24 area=20}}

test extract-7 {the substrate, named after a subcell, becomes vss} -body {
    list [lsearch -inline -all [merged pad] {X0 *}] [lsearch -inline -all [merged pad] {C0 *}] \
        [lsearch -inline -all [merged pad] {X* vss in *}]
} -result {{{X0 in pad vss sky130_fd_pr__res_high_po_5p73 l=51.6}} {{C0 pad vss 92.1f}} {{XD2 vss in sky130_fd_pr__diode_pw2nd_05v5 perim=24 area=20}}}

cleanupTests
