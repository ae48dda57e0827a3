#!/usr/bin/env tclsh
# Bench model: the blocks at the corner, the trim, the noise budget and the behavioural loop

foreach var {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_FLO_GHZ} {
    if {![info exists ::env($var)]} { puts stderr "model.tcl: $var is not set (run it through signoff)"; exit 2 }
}
set root [pwd]
set dir [file normalize $::env(SIGNOFF_DIR)]
set blocks [file join $dir blocks.json]
set python python3
set started [clock milliseconds]

# Print the name = value lines of a tool's output, renamed where asked
proc relay {text {rename {}}} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> name value]} {
            if {[dict exists $rename $name]} { set name [dict get $rename $name] }
            puts "$name = $value"
            dict set found $name $value
        }
    }
    return $found
}

source [file join $root scripts cputime.tcl]

proc run {args} {
    set t0 [clock milliseconds]
    set cpu0 [children_cpu]
    if {[catch {exec {*}$args 2>@stderr} text]} {
        puts stderr "model.tcl: [lindex $args 1] failed: $text"
        exit 1
    }
    set name [file tail [lindex $args 1]]
    if {$name ne "-c"} {
        puts "model: $name [lrange $args 3 end] ended after [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s ([format %.1f [expr {[children_cpu] - $cpu0}]] s of CPU)"
    }
    return $text
}

# Measure every block
puts "model: measuring the blocks at $::env(SIGNOFF_CORNER), f_LO $::env(SIGNOFF_FLO_GHZ) GHz"
if {[catch {exec tclsh [file join $root scripts measure.tcl] $dir >@stdout 2>@stderr} why]} {
    puts stderr "model.tcl: block measurements failed: $why"
    exit 1
}

# List every scalar figure of blocks.json
set text [run $python -c {
import json, sys
blocks = json.load(open(sys.argv[1]))
def show(prefix, value):
    if isinstance(value, dict):
        for key, item in value.items():
            show(f"{prefix}{key}_", item)
    elif isinstance(value, (int, float, str)):
        print(f"{prefix.rstrip('_')} = {value}")
for key in ("band", "icp_code", "preset_word"):
    print(f"trim_{key} = {blocks[key]}")
for key, value in blocks.items():
    if key not in ("tuning", "noise", "products", "cp_mismatch_by_vctl"):
        show(f"block_{key}_", value)
for product in blocks["products"]:
    print(f"block_product_{product['name']}_dbc = {product['level_dbc']:.2f}")
} $blocks]
relay $text

# Loop gain, margins and the noise budget
set table [file join $dir phase_noise.txt]
relay [run $python [file join $root model budget.py] $blocks --table $table]
# A missing plot is reported but fails no row, because the figures above are already printed
if {[catch {exec $python [file join $root model plot_noise.py] $table [file join $dir phase_noise.png] \
        --title "papyx phase noise by source, $::env(SIGNOFF_CORNER), f_LO $::env(SIGNOFF_FLO_GHZ) GHz (model, estimate)" 2>@1} why]} {
    puts stderr "model.tcl: no phase noise plot: $why"
}

# Relock from the behavioural loop beside the spurs and injection, which run in turn: two threads,
# so that the relock run, the longest, keeps a core on a loaded machine
proc launch {args} {
    return [list [open |[concat $args [list 2>@stderr]] r] [clock milliseconds] [lrange $args 1 end]]
}
# Wait for one run; a failure stops the others too
proc collect {run others} {
    lassign $run chan t0 what
    set text [read $chan]
    if {[catch {close $chan} why]} {
        puts stderr "model.tcl: [lindex $what 0] failed: $why"
        foreach other $others { catch {exec kill {*}[pid [lindex $other 0]]} }
        exit 1
    }
    puts "model: [file tail [lindex $what 0]] [lrange $what 2 end] had ended by [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s (two runs at a time)"
    return $text
}
set relock_run [launch $python [file join $root model relock.py] $blocks --seed 1]
set low [collect [launch $python [file join $root model spur.py] $blocks --words low] [list $relock_run]]
set high [collect [launch $python [file join $root model spur.py] $blocks --words high] [list $relock_run]]
set injection [collect [launch $python [file join $root model injection.py] $blocks] [list $relock_run]]
set relock [collect $relock_run {}]
relay $low
relay $high {spur_dbc spur_high_dbc}
relay $relock
relay $injection

puts "model: done after [format %.1f [expr {([clock milliseconds] - $started) / 60000.0}]] min ([format %.1f [expr {[children_cpu] / 60.0}]] min of CPU)"
