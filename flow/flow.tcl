set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/flow
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# FRESH WORK FOLDER
# Reports of an earlier run must never be read as this run's, so the folder starts empty.
file delete -force $work
file mkdir $work

# PER-CORNER SLACK
# The stock reports give the worst over both corners, so the last step adds each corner's own.
set handle [open $work/corner_slack.tcl w]
puts $handle {set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  set file [open $report a]
  puts $file "Corner: $corner"
  close $file
  report_checks -path_delay min_max -scenes $corner -format end -digits 4 >> $report
}}
close $handle

# DESIGN CONFIGURATION
# The kit's Liberty nearest the slow and fast corners is ss at 1.60 V and -40 C, and ff at
# 1.95 V and 100 C. That ff view is 30 mV under the fast corner's 1.98 V, so hold is repaired to 0.2 ns.
set handle [open $work/config.mk w]
puts $handle "export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $root/rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $root/flow/ctrl.sdc
export CORE_UTILIZATION = 40
export CORNERS = slow fast
export SLOW_LIB_FILES = $libs/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $libs/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export POST_FINAL_REPORT_TCL = $work/corner_slack.tcl
export NUM_CORES = 2"
close $handle

# RUN
set status [catch {
    exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$work/config.mk WORK_HOME=$work finish \
        >& $work/flow.log
} message]
if {$status} {
    puts stderr "flow failed, see build/flow/flow.log"
    exit 1
}
