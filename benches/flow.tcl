#!/usr/bin/env tclsh
# OpenROAD flow of papyx_ctrl
set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $::env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build flow]
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Start from an empty work folder, because the flow's make reuses what it finds there
if {![info exists ::env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }
set work [file join $dir orfs]
file delete -force $work
file mkdir $work
set config [file join $root flow config.mk]
set cores [expr {[info exists ::env(FLOW_CORES)] ? $::env(FLOW_CORES) : 4}]
set ::env(PAPYX_ROOT) $root
set ::env(TMPDIR) /tmp

# Run one stage of the stock flow into its own log
proc stage {name} {
    global work config cores dir
    set log [file join $dir flow_$name.log]
    puts "flow: stage $name started"
    flush stdout
    set start [clock seconds]
    if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work \
            FLOW_VARIANT=base NUM_CORES=$cores $name > $log 2>@1} why]} {
        fail "stage $name failed (see $log)"
    }
    puts "flow: stage $name done in [expr {[clock seconds] - $start}] s"
    flush stdout
}

# Read one figure of a stage's metrics
proc metric {stage key} {
    global work
    set path [file join $work logs asap7 papyx_ctrl base $stage.json]
    if {![file exists $path]} { fail "no metrics file $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {![regexp "\"[string map {: \\:} $key]\": (\[-0-9.eE+\]+)" $text -> value]} {
        fail "no $key in $path"
    }
    return $value
}

# Synthesise and floorplan. The floorplan's netlist has had its first timing repair (sizing and
# unbuffering) and no wire yet. Its setup slack is checked against the row's own limit, and a
# miss stops the flow there rather than spend the rest of it: a design that later repair would
# have closed is then stopped too, which shows as a failed row, never as a pass. Hold and DRC are
# not measured after such a stop, so their rows have no figure.
stage synth
stage floorplan
set floorplan_setup [expr {[metric 2_1_floorplan floorplan__timing__setup__ws] / 1000.0}]
puts "floorplan_setup_slack_ns = [format %.4f $floorplan_setup]"
if {$floorplan_setup < 0} {
    puts "flow: stopped after the floorplan, whose setup slack misses; hold and DRC not measured"
    puts "setup_slack_ns = [format %.4f $floorplan_setup]"
    exit 0
}

# Place, build the clock tree and route
stage finish

# Report the routed design, ps to ns
set setup [expr {[metric 6_report finish__timing__setup__ws] / 1000.0}]
set hold  [expr {[metric 6_report finish__timing__hold__ws] / 1000.0}]
set drc   [metric 5_2_route detailedroute__route__drc_errors]
puts "cells = [metric 6_report finish__design__instance__count__stdcell]"
puts "area_um2 = [metric 6_report finish__design__instance__area__stdcell]"
puts "clock_skew_ps = [metric 6_report finish__clock__skew__setup]"

# Read the clock tree's load on clk_div from the routed parasitics, at the slow Liberty
set results [file join $work results asap7 papyx_ctrl base]
set script [file join $dir clk_div_load.tcl]
set fh [open $script w]
puts $fh "read_db [file join $results 6_final.odb]"
foreach lib [lsort [glob [file join $::env(FLOW_HOME) platforms asap7 lib NLDM *_RVT_SS_*]]] {
    puts $fh "read_liberty $lib"
}
puts $fh "read_spef [file join $results 6_final.spef]"
puts $fh "report_net -digits 4 clk_div"
close $fh
if {[catch {exec openroad -exit -no_init $script 2>@1} report]} { fail "the clk_div load report failed: $report" }
if {![regexp {Total capacitance: [0-9.]+-([0-9.]+)} $report -> clk_load]} {
    fail "no total capacitance of clk_div in the routed design"
}
puts "clk_div_load_ff = $clk_load"
puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
puts "drc_violations = $drc"
