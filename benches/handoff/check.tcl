#!/usr/bin/env tclsh
# Ratio hand-off, the check of one run
#   tclsh benches/handoff/check.tcl RUNDIR
# Reads the run's settings.txt, run.log and handoff.txt, written by benches/handoff/run.tcl.
proc fail {message} { puts stderr "handoff: $message"; exit 1 }
if {[llength $argv] != 1} { puts stderr "usage: check.tcl RUNDIR"; exit 2 }
set dir [lindex $argv 0]
proc read_text {name} {
    if {![file exists $name]} { fail "no file $name" }
    set fh [open $name]; set text [read $fh]; close $fh
    return $text
}
set settings [concat {*}[split [read_text [file join $dir settings.txt]] \n]]
foreach key {corner cycles start delays expected wall} { set $key [dict get $settings $key] }
set log [read_text [file join $dir run.log]]
if {![regexp -line {^RESULT vdd (\S+)} $log -> vdd]} { fail "the run ended early, see [file join $dir run.log]" }

# Read the waveforms
set fh [open [file join $dir handoff.txt]]
set names [regexp -all -inline {\S+} [gets $fh]]
set columns {}
foreach name [lsort -unique $names] { dict set columns $name [lsearch -exact $names $name] }
foreach name [dict keys $columns] { set wave($name) {} }
while {[gets $fh line] >= 0} {
    set values [regexp -all -inline {\S+} $line]
    dict for {name column} $columns { lappend wave($name) [lindex $values $column] }
}
close $fh
set half [expr {$vdd / 2.0}]

# List the times a node crosses half the supply (rise, fall or any)
proc crossings {name direction} {
    global wave half
    if {![info exists wave($name)]} { fail "node $name was not saved" }
    set times {}
    set t0 [lindex $wave(time) 0]
    set v0 [lindex $wave($name) 0]
    foreach t [lrange $wave(time) 1 end] v [lrange $wave($name) 1 end] {
        set up [expr {$v0 < $half && $v >= $half}]
        set down [expr {$v0 >= $half && $v < $half}]
        if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
            lappend times [expr {$t0 + ($half - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $times
}
proc value_at {name time} {
    global wave
    set index [lsearch -sorted -real -bisect $wave(time) $time]
    return [lindex $wave($name) [expr {max($index, 0)}]]
}

# Time the input and the MASH's release
set rises [crossings xmain.p2 rise]
if {[llength $rises] < 121} { fail "only [llength $rises] input periods" }
set tper [expr {([lindex $rises 120] - [lindex $rises 20]) / 100.0}]
set releases [crossings rst_n rise]
if {[llength $releases] == 0} { fail "the MASH's reset was never released" }
set release [lindex $releases end]

# Check one divider's executed ratios against the MASH's codes
proc check {prefix} {
    global cycles expected tper release half
    set edges {}
    foreach edge [crossings ${prefix}out rise] { if {$edge > $release} { lappend edges $edge } }
    if {[llength $edges] < $cycles + 1} { fail "${prefix}out: [llength $edges] edges after the release, [expr {$cycles + 1}] needed" }
    set bit_edges [lsort -real [concat [crossings ${prefix}m0 any] [crossings ${prefix}m1 any]]]
    set wrong 0
    set mash_wrong 0
    set first_wrong -1
    set settle 0.0
    array set counts {15 0 16 0 17 0 18 0}
    for {set j 0} {$j < $cycles} {incr j} {
        set time [lindex $edges $j]
        set next [lindex $edges [expr {$j + 1}]]
        set ratio [expr {round(($next - $time) / $tper)}]
        set want [expr {15 + [lindex $expected $j]}]
        set bits [expr {15 + ([value_at ${prefix}m0 [expr {$time - 50e-12}]] > $half) + 2 * ([value_at ${prefix}m1 [expr {$time - 50e-12}]] > $half)}]
        if {[info exists counts($ratio)]} { incr counts($ratio) } else { set counts($ratio) 1 }
        if {$ratio != $want} {
            incr wrong
            if {$first_wrong < 0} { set first_wrong $j }
            puts "${prefix}out: division $j executed $ratio, MASH sequence $want, bits at its start $bits"
        }
        if {$bits != $want} { incr mash_wrong }
        foreach crossing $bit_edges {
            if {$crossing > $time && $crossing < $next} { set settle [expr {max($settle, $crossing - $time)}] }
        }
    }
    return [list $wrong $mash_wrong $first_wrong $settle [lsort -stride 2 -integer [array get counts]] [lindex $edges 0]]
}

# Report the main divider
lassign [check ""] wrong mash_wrong first_wrong settle counts first_edge
puts "corner = $corner"
puts "mash_start_clock = $start"
puts "cycles_checked = $cycles"
puts "wrong_ratios = $wrong"
puts "mash_bits_wrong = $mash_wrong"
puts "ratio_counts = [join [lmap {ratio count} $counts {string cat $ratio : $count}]]"
puts "fin_ghz = [format %.4f [expr {1e-9 / $tper}]]"
puts "ratio_settled_ps = [format %.1f [expr {$settle * 1e12}]]"
puts "ratio_settled_periods = [format %.3f [expr {$settle / $tper}]]"

# Report each probe and the margin: the largest delay below the first probe that fails.
# A probe fails on a wrong ratio, or when its first edge after the release is not the main
# divider's, because the MASH's bits before its reset reach each probe at a different time and
# can leave it whole periods out of step.
set margin ""
set index 0
foreach delay $delays {
    lassign [check d[incr index]_] probe_wrong - probe_first probe_settle - probe_edge
    set offset [expr {$probe_edge - $first_edge}]
    set shown [format %+.1f [expr {$offset * 1e12}]]
    if {abs($offset) > $tper / 4} {
        set failed 1
        puts "probe_delay_$delay = out of step at the release, first edge $shown ps from the main divider's"
    } elseif {$probe_wrong == 0} {
        set failed 0
        puts "probe_delay_$delay = wrong 0 of $cycles, bits settled [format %.3f [expr {$probe_settle / $tper}]] periods after its edge, first edge $shown ps from the main divider's"
    } else {
        set failed 1
        puts "probe_delay_$delay = wrong $probe_wrong of $cycles, the first in division $probe_first, first edge $shown ps from the main divider's"
    }
    if {$margin eq "" && $failed} { set margin [expr {$index > 1 ? [lindex $delays $index-2] : 0}] }
}
if {[llength $delays] > 0} {
    if {$margin eq ""} {
        puts "margin_periods = >=[lindex $delays end]"
    } else {
        puts "margin_periods = $margin"
    }
}
puts "wall_seconds = [format %.0f $wall]"
if {[regexp -line {Total analysis time[^=]*=\s*([0-9.]+)} $log -> cpu]} { puts "ngspice_cpu_seconds = $cpu" }
