#!/usr/bin/env tclsh
# Ratio hand-off, one run
#   tclsh benches/handoff/run.tcl CORNER RUNDIR CYCLES START DELAYS
# START is the number of MASH clocks whose accumulators are preset at reset (0 runs from reset).
# DELAYS lists the added ratio-path delays in input periods, one probe divider each ("-" for none).
# Figures are printed as "name = value".
proc fail {message} { puts stderr "handoff: $message"; exit 1 }
if {[llength $argv] != 5} { puts stderr "usage: run.tcl CORNER RUNDIR CYCLES START DELAYS"; exit 2 }
lassign $argv corner dir cycles start delays
if {![string is integer -strict $cycles] || $cycles < 2} { fail "cycles must be an integer of 2 or more" }
if {![string is integer -strict $start] || $start < 0} { fail "start must be 0 or a positive integer" }
set delays [expr {$delays eq "-" ? {} : [split $delays ,]}]
foreach delay $delays {
    if {![string is double -strict $delay] || $delay <= 0} { fail "delay $delay is not a positive number of periods" }
}
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set dir [file normalize $dir]
file mkdir $dir

proc read_text {name} {
    if {![file exists $name]} { fail "no file $name" }
    set fh [open $name]; set text [read $fh]; close $fh
    return $text
}

# Read the project's frac word and clk_div load where they are stated
if {![regexp -line {^set frac (\d+)} [read_text [file join $root benches loop.tcl]] -> frac]} {
    fail "no `set frac` in benches/loop.tcl"
}
set clock_lines [regexp -all -line -inline {^Cclk\s+\S+\s+\S+\s+(.*)$} [read_text [file join $root spice papyx_core.sp]]]
if {[llength $clock_lines] != 2} { fail "spice/papyx_core.sp has no single Cclk line" }
set clock_load [string trim [lindex $clock_lines 1] " \{\}"]
set netdir [file join $root build handoff netlist]
set mash_text [read_text [file join $netdir mash2.sp]]

# Preset the accumulators as rtl/mash2.sv would have them after START clocks from reset
set acc1 0
set acc2 0
for {set clock 0} {$clock < $start} {incr clock} {
    set acc2 [expr {($acc2 + $acc1) & 0xffff}]
    set acc1 [expr {($acc1 + $frac) & 0xffff}]
}

# Get the MASH's codes from rtl/mash2.sv, loaded with the same accumulators
set vvp [file join $dir mash2_seq.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root model mash2_seq.sv] [file join $root rtl mash2.sv] 2>@1} why]} {
    fail "iverilog: $why"
}
if {[catch {exec vvp -n $vvp +frac=$frac +count=$cycles +acc1=$acc1 +acc2=$acc2} digits]} { fail "vvp mash2_seq: $digits" }
set digits [join [split $digits] ""]
if {![regexp {^[0-3]+$} $digits] || [string length $digits] != $cycles} {
    fail "mash2_seq gave [string length $digits] codes, not $cycles"
}

# Expect the reset code (1) in the first division, then each code one division after the clock
# that made it
set expected [list 1]
foreach code [split [string range $digits 0 end-1] ""] { lappend expected $code }
set span 24
foreach code $expected { incr span [expr {15 + $code}] }

# Force each preset accumulator bit the other way at reset by swapping its flop's reset and set
set forced 0
foreach line [split [read_text [file join $netdir flops.txt]] \n] {
    if {$line eq ""} continue
    lassign $line instance register value
    if {![regexp {^acc([12])\[(\d+)\]$} $register -> stage bit]} continue
    if {((([set acc$stage]) >> $bit) & 1) == $value} continue
    if {![regexp -line "^$instance (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (vdd vss dffasrhqnx1_asap7_75t_r)$" $mash_text \
            whole clock data q resetn setn tail]} {
        fail "flop $instance is not a dffasrhqnx1 in mash2.sp"
    }
    set mash_text [string map [list $whole "$instance $clock $data $q $setn $resetn $tail"] $mash_text]
    incr forced
}
set fh [open [file join $dir mash2.sp] w]
puts -nonewline $fh $mash_text
close $fh

# Connect the MASH by its port names, frac tied to F and en high
if {![regexp -line {^\.subckt mash2 (.*)$} $mash_text -> ports]} { fail "no subckt mash2 in mash2.sp" }
set nets {}
foreach port $ports {
    if {[regexp {^frac_(\d+)$} $port -> bit]} {
        lappend nets [expr {($frac >> $bit) & 1 ? "vdd" : "vss"}]
    } elseif {[regexp {^m_(\d)$} $port -> bit]} {
        lappend nets m$bit
    } elseif {[regexp {^offset_\d$} $port]} {
        lappend nets $port
    } elseif {[dict exists {clk clk_div rst_n rst_n en vdd vdd vdd vss vss} $port]} {
        lappend nets [dict get {clk clk_div rst_n rst_n en vdd vdd vdd vss vss} $port]
    } else {
        fail "mash2 has an unknown port $port"
    }
}

# Write the run's part of the deck
set lines [list "* written by benches/handoff/run.tcl: $corner, $cycles divisions from MASH clock $start (acc1 $acc1, acc2 $acc2)"]
lappend lines ".include [file join $dir mash2.sp]"
lappend lines ".param span_periods=$span"
lappend lines "* the logic's clock tree, from spice/papyx_core.sp" ".param clock_load={$clock_load}"
lappend lines "* frac tied to F = $frac, en high" "Xmash [join $nets] mash2"
lappend lines ".save v(xmain.p2) v(rst_n) v(out) v(m0) v(m1)"

# Add a probe divider for each added delay
if {[llength $delays] > 0} {
    lappend lines "* Probe dividers: each gets the MASH's bits through an added delay. A probe stays in step" \
        "* with the main divider until its first wrong ratio, which is all that is measured." \
        "* The delay is event-driven, because 20 lossless lines (T) made the run seven times slower." \
        "* The bridges' 1 ns default delays are replaced: 1 ps in, and a 20 ps ramp out whose middle" \
        "* comes 10 ps after the buffer, so the pin crosses half the supply one added delay after m0." \
        ".model bit_in adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay=1p fall_delay=1p)" \
        ".model bit_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)"
}
set index 0
foreach delay $delays {
    set name d[incr index]
    lappend lines ".model ${name}_delay d_buffer(rise_delay={$delay/fin-11p} fall_delay={$delay/fin-11p})"
    foreach bit {0 1} {
        lappend lines "A${name}_in$bit \[m$bit\] \[${name}_e$bit\] bit_in" \
            "A${name}_delay$bit ${name}_e$bit ${name}_f$bit ${name}_delay" \
            "A${name}_out$bit \[${name}_f$bit\] \[${name}_m$bit\] bit_out"
    }
    lappend lines "X$name gen rst pen ${name}_m0 ${name}_m1 ${name}_out ${name}_clk vdd vss channel"
    lappend lines ".save v(${name}_out) v(${name}_m0) v(${name}_m1)"
}
set fh [open [file join $dir handoff.inc] w]
puts $fh [join $lines \n]
close $fh
set fh [open [file join $dir settings.txt] w]
puts $fh [list corner $corner cycles $cycles start $start delays $delays expected $expected]
close $fh

# Run the deck
puts "handoff: $corner, $cycles divisions from MASH clock $start, added delays [expr {[llength $delays] ? [join $delays] : "none"}] (periods): ngspice started in $dir"
puts "handoff: the MASH's reset forces $forced accumulator bits to 1"
flush stdout
set started [clock milliseconds]
set crashed [catch {exec tclsh [file join $root scripts spice.tcl] $corner [file join $root benches handoff handoff_tb.sp] $dir > [file join $dir spice.out] 2>@1} why]
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
set log [read_text [file join $dir run.log]]
if {$crashed} { fail "ngspice failed ($why), see [file join $dir run.log]" }
if {![regexp -line {^RESULT vdd (\S+)} $log]} { fail "the run ended early, see [file join $dir run.log]" }
puts "handoff: ngspice ended after [format %.0f $wall] s"

# Check the run
set fh [open [file join $dir settings.txt] a]
puts $fh [list wall $wall]
close $fh
if {[catch {exec tclsh [file join $root benches handoff check.tcl] $dir 2>@1} report]} { puts $report; fail "check.tcl failed" }
puts $report

