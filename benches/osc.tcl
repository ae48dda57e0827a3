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

# Pick the bands that the loop can lock in
# The band search leaves the lock within half a band of 0.35 V in a band whose frequency there
# lies within half a band of the output range, 5.6 to 6.8 GHz.
set used {}
for {set band 0} {$band < 32} {incr band} {
    set below [expr {$band > 0 ? $freq($band,0.35) - $freq([expr {$band - 1}],0.35) : $freq(1,0.35) - $freq(0,0.35)}]
    set above [expr {$band < 31 ? $freq([expr {$band + 1}],0.35) - $freq($band,0.35) : $below}]
    set half($band) [expr {($below + $above) / 4}]
    if {$freq($band,0.35) >= 5.6 - $half($band) && $freq($band,0.35) <= 6.8 + $half($band)} { lappend used $band }
}
if {$used eq ""} {
    puts stderr "osc.tcl: no band lies within 5.6 to 6.8 GHz at 0.35 V"
    exit 1
}

# Keep the two ends and the middle, since the gain moves smoothly from band to band
set used [lsort -integer -unique [list [lindex $used 0] [lindex $used [expr {[llength $used] / 2}]] [lindex $used end]]]

# Tune those bands at two more levels
puts "osc: gain of bands $used, started"
set more [file join $out gain]
if {[catch {exec tclsh [file join $root scripts tuning.tcl] {*}$options --bands $used --vctl {0.28 0.42} $more >@stdout 2>@stderr}]} {
    puts stderr "osc.tcl: the gain measurement failed"
    exit 1
}
set fh [open [file join $more tuning.txt]]
foreach line [split [read $fh] \n] {
    if {[regexp {^(\d+) (\S+) (\S+)$} $line -> band level f]} { set freq($band,[format %.2f $level]) $f }
}
close $fh

# Slope of the quartic through five points at x
proc slope5 {xs ys x} {
    set total 0.0
    foreach i {0 1 2 3 4} {
        set xi [lindex $xs $i]
        set sum 0.0
        foreach j {0 1 2 3 4} {
            if {$j == $i} continue
            set term [expr {1.0 / ($xi - [lindex $xs $j])}]
            foreach k {0 1 2 3 4} {
                if {$k == $i || $k == $j} continue
                set xk [lindex $xs $k]
                set term [expr {$term * ($x - $xk) / ($xi - $xk)}]
            }
            set sum [expr {$sum + $term}]
        }
        set total [expr {$total + [lindex $ys $i] * $sum}]
    }
    return $total
}

# Compare the gain over half a band either side of 0.35 V with the gain at 0.35 V
# The tracking holds vctl at the window's middle, where the trim sets the pump.
set levels {0.20 0.28 0.35 0.42 0.50}
set variation 0
set kmin 1e9
set kmax 0
foreach band $used {
    set ys {}
    foreach level $levels {
        if {![info exists freq($band,$level)]} {
            puts stderr "osc.tcl: band $band lacks a point at $level V"
            exit 1
        }
        lappend ys $freq($band,$level)
    }
    set hold [slope5 $levels $ys 0.35]
    if {$hold <= 0} {
        puts stderr "osc.tcl: band $band does not rise at 0.35 V"
        exit 1
    }
    set span [expr {$half($band) / $hold}]
    set low 0
    set high 0
    for {set i 0} {$i <= 20} {incr i} {
        set v [expr {0.35 - $span + $i * $span / 10.0}]
        set change [expr {[slope5 $levels $ys $v] / $hold - 1}]
        set low [expr {min($low, $change)}]
        set high [expr {max($high, $change)}]
    }
    set variation [expr {max($variation, -$low, $high)}]
    set kmin [expr {min($kmin, $hold)}]
    set kmax [expr {max($kmax, $hold)}]
    puts [format "osc: band %d, K_vco %.3f GHz/V at 0.35 V, over %.3f to %.3f V from %+.1f to %+.1f %%" \
        $band $hold [expr {0.35 - $span}] [expr {0.35 + $span}] [expr {100 * $low}] [expr {100 * $high}]]
}

# Calibrate for both ends of the output range
# papyx_ctrl's own band search and trim, on this point's tuning table and the DAC's ends measured
# here: 6.800 GHz (f_LO 1.60 GHz, F = 0xFFFF) and 5.610 GHz (f_LO 1.32 GHz, F = 0xFFFF). The trim
# refuses a preset word outside 0.2-0.5 V.
set calibrate [file join $root build rtl calibrate]
if {![file executable $calibrate]} {
    puts stderr "osc.tcl: no $calibrate (make -C rtl calibrate builds it)"
    exit 1
}
set dir [file join $out dac]
file mkdir $dir
set deck [file join $dir deck.sp]
set corner ""
set temp ""
foreach {key value} $options {
    switch -- $key {
        --corner { set corner $value }
        --temp { set temp $value }
    }
}
set fh [open $deck w]
puts $fh "DAC ends for the calibration (written by benches/osc.tcl)"
if {$corner eq ""} { puts $fh ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)" }
puts $fh ".param code=0\nVdd vdd 0 {vdd}\nVcode bit 0 {code*vdd}"
puts $fh "Xdac vdd bit bit bit bit bit bit bit bit dacout vdd 0 dac"
puts $fh "Xcmp 0 vctl dacout q vdd 0 cmp\nXlf vctl 0 dacout vdd 0 lf\nRdc vctl vfix 1g\nVfix vfix 0 0.35"
puts $fh ".options rshunt=1e12\n.control\nop\nlet v0 = v(dacout)\necho \"FIG dac_code0_v = \$&v0\""
puts $fh "alterparam code=1\nreset\nop\nlet v1 = v(dacout)\necho \"FIG dac_code255_v = \$&v1\"\n.endc\n.end"
close $fh
if {$corner eq ""} {
    set failed [catch {exec ngspice -b $deck > [file join $dir run.log] 2>@1}]
} else {
    set command [list tclsh [file join $root scripts spice.tcl] $corner $deck $dir]
    if {$temp ne ""} { lappend command temp=$temp }
    set failed [catch {exec {*}$command > /dev/null 2>@stderr}]
}
set fh [open [file join $dir run.log]]; set text [read $fh]; close $fh
if {$failed || ![regexp -line {^FIG dac_code0_v = (\S+)$} $text -> zero] || ![regexp -line {^FIG dac_code255_v = (\S+)$} $text -> full]
    || ![string is double -strict $zero] || ![string is double -strict $full] || $full <= $zero} {
    puts stderr "osc.tcl: the DAC's ends were not measured, see [file join $dir run.log]"
    exit 1
}
set lsb [expr {($full - $zero) / 255.0}]
foreach end {top bottom} flo {1.60 1.32} {
    set command [list $calibrate --tuning [file join $out tuning.txt] --flo-ghz $flo --frac 65535 \
        --dac-zero-v [format %.5f $zero] --dac-lsb-v [format %.7f $lsb] --seed 1]
    puts "osc: [join $command]"
    catch {exec {*}$command 2>@1} text
    if {![regexp -line {^cal_ok = ([01])$} $text -> ok($end)] || ![regexp -line {^band = (\d+)$} $text -> band]
        || ![regexp -line {^preset = (\d+)$} $text -> preset]} {
        puts stderr "osc.tcl: the calibration at f_LO $flo GHz printed no result:\n$text"
        exit 1
    }
    puts "osc: calibration at f_LO $flo GHz, F 0xFFFF: band $band, preset word $preset, [expr {$ok($end) ? "locked" : "failed"}]"
}

puts "f_min_ghz = $freq(0,0.20)"
puts "f_max_ghz = $freq(31,0.50)"
puts "overlap_min = [format %.4f $overlap]"
puts "kvco_min_ghz_per_v = [format %.3f $kmin]"
puts "kvco_max_ghz_per_v = [format %.3f $kmax]"
puts "gain_variation_pct = [format %.1f [expr {100 * $variation}]]"
puts "cal_top_ok = $ok(top)"
puts "cal_bottom_ok = $ok(bottom)"
