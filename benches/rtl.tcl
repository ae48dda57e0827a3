#!/usr/bin/env tclsh
# Logic bench of papyx_ctrl
set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $::env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build rtl]
}
file mkdir $dir
set rtl [file join $root rtl]
set modules {sync2 clock_gate divider multiplier regs fll trim lockdet seq track mash2 papyx_ctrl}
set sources {}
foreach module $modules { lappend sources [file join $rtl $module.sv] }

proc fail {message} {
    puts stderr "rtl: $message"
    exit 1
}

# Run a command into a log and echo each line as it comes
proc run_logged {log args} {
    set out [open $log w]
    set pipe [open |[concat $args 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $out $line
        puts $line
        flush stdout
    }
    close $out
    if {[catch {close $pipe} why]} { fail "[lindex $args 0] failed: $why (see $log)" }
}

proc read_file {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Build the Verilator bench with line coverage
puts "rtl: building the Verilator bench in $dir/bench_obj"
flush stdout
if {[catch {exec verilator --cc --exe --build -j 2 --top-module papyx_ctrl -Wno-fatal --coverage-line --public-flat-rw \
        -CFLAGS -O1 --Mdir [file join $dir bench_obj] -o bench {*}$sources \
        [file join $rtl tb bench.cpp] > [file join $dir bench_build.log] 2>@1} why]} {
    fail "Verilator build failed: $why (see $dir/bench_build.log)"
}

# Run the cases
puts "rtl: running the bench"
flush stdout
set coverage [file join $dir coverage.dat]
file delete -force $coverage
run_logged [file join $dir bench.log] [file join $dir bench_obj bench] [file join $root tests cases] $coverage
set lines [split [string trim [read_file [file join $dir bench.log]]] \n]
if {![regexp {^(\d+) passed, (\d+) failed$} [lindex $lines end] -> passed failures]} {
    fail "the bench log does not end with its summary line"
}

# Read the line coverage over papyx_ctrl's modules
if {![file exists $coverage]} { fail "the bench wrote no coverage" }
if {[catch {exec verilator_coverage --annotate [file join $dir coverage_annotated] --annotate-min 1 \
        $coverage 2>@1} report]} {
    fail "verilator_coverage failed: $report"
}
if {![regexp {Total coverage \((\d+)/(\d+)\)} $report -> hit total] || $total == 0} {
    fail "no total in verilator_coverage's report: $report"
}
set coverage_pct [format %.1f [expr {100.0 * $hit / $total}]]

# Run the reset test in Icarus from an unknown initial state
puts "rtl: reset test in Icarus"
flush stdout
set image [file join $dir papyx_ctrl_reset_tb.vvp]
if {[catch {exec iverilog -g2012 -o $image -s papyx_ctrl_reset_tb \
        [file join $rtl papyx_ctrl_reset_tb.sv] {*}$sources > [file join $dir reset_build.log] 2>@1} why]} {
    fail "Icarus build failed: $why (see $dir/reset_build.log)"
}
run_logged [file join $dir reset.log] vvp -n $image
if {![regexp -line {^unknown outputs after reset: (\d+)$} [read_file [file join $dir reset.log]] -> unknown]} {
    fail "the reset test printed no count"
}

puts "failures = $failures"
puts "line_coverage_pct = $coverage_pct"
puts "reset_unknown_outputs = $unknown"
