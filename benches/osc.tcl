#!/usr/bin/env tclsh
# Oscillator bench

# Measure the tuning table
set root [file dirname [file dirname [file normalize [info script]]]]
set options [lrange $argv 0 end-1]
set out [lindex $argv end]
if {$out eq "" || [string match -* $out]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "usage: tclsh benches/osc.tcl \[--corner NAME \[--temp C\]\] OUTDIR (or run it through signoff)"
        exit 2
    }
    set options $argv
    set out $::env(SIGNOFF_DIR)
}
if {[catch {exec tclsh [file join $root scripts tuning.tcl] {*}$options $out >@stdout 2>@stderr}]} {
    puts stderr "osc.tcl: the tuning measurement failed"
    exit 1
}

# Read it back
set fh [open [file join $out tuning.txt]]
set lines [split [read $fh] \n]
close $fh
foreach line $lines {
    if {[string match #* $line] || [string trim $line] eq ""} continue
    if {![regexp {^(\d+) (\S+) (\S+)$} $line -> band level f]} {
        puts stderr "osc.tcl: unreadable line in tuning.txt: $line"
        exit 1
    }
    set freq($band,[format %.2f $level]) $f
}
for {set band 0} {$band < 32} {incr band} {
    foreach level {0.20 0.35 0.50} {
        if {![info exists freq($band,$level)]} {
            puts stderr "osc.tcl: tuning.txt lacks band $band at $level V"
            exit 1
        }
    }
}

# Find the range and the least overlap
# Only vctl inside the loop's window (0.2 to 0.5 V) counts. f_min_ghz is band 0 at 0.2 V and
# f_max_ghz band 31 at 0.5 V. The overlap of bands k and k+1, in bands, is
# (f_k(0.5 V) - f_k+1(0.2 V)) / (f_k+1(0.35 V) - f_k(0.35 V)), and -99 where that step does not rise.
set overlap 1e9
set worst -1
for {set band 0} {$band < 31} {incr band} {
    set next [expr {$band + 1}]
    set step [expr {$freq($next,0.35) - $freq($band,0.35)}]
    set value -99
    if {$step > 0} { set value [expr {($freq($band,0.50) - $freq($next,0.20)) / $step}] }
    if {$value < $overlap} {
        set overlap $value
        set worst $band
    }
}
puts "osc: least overlap between bands $worst and [expr {$worst + 1}]"
puts "f_min_ghz = $freq(0,0.20)"
puts "f_max_ghz = $freq(31,0.50)"
puts "overlap_min = [format %.4f $overlap]"
