#!/usr/bin/env tclsh
# Gain trim against temperature

proc usage {} {
    puts stderr "usage: tclsh benches/trim_temp.tcl \[--corners LIST\] \[--temps LIST\] \[--flo LIST\] \[--reuse\] OUTDIR"
    exit 2
}

proc fail {message} {
    puts stderr "trim_temp.tcl: $message"
    exit 1
}

# Read the options
set corners {tt}
set temps {-20 105}
set flos {1.32 1.6}
set reuse 0
set out ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set arg [lindex $argv $i]
    switch -- $arg {
        --corners { set corners [lindex $argv [incr i]] }
        --temps { set temps [lindex $argv [incr i]] }
        --flo { set flos [lindex $argv [incr i]] }
        --reuse { set reuse 1 }
        default {
            if {$out ne "" || [string match --* $arg]} usage
            set out $arg
        }
    }
}
if {$out eq "" || ![llength $corners] || ![llength $temps] || ![llength $flos]} usage
foreach value [concat $temps $flos] {
    if {![string is double -strict $value]} { fail "$value is not a number" }
}
set root [file dirname [file dirname [file normalize [info script]]]]
set out [file normalize $out]
file mkdir $out
set python python3
set started [clock milliseconds]
source [file join $root scripts cputime.tcl]

# Read the corners from the specification's limits file
proc read_corners {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    set table {}
    foreach block [regexp -all -inline -indices {\[\[corner\]\]} $text] {
        set body [string range $text [lindex $block 1] end]
        regexp {^(.*?)(\n\[|$)} $body -> body
        foreach key {name process vdd temp} {
            if {![regexp "\n$key = \"?(\[^\"\n\]+)\"?" $body -> value($key)]} { fail "a corner has no $key" }
        }
        if {![regexp {params = \{([^\}]*)\}} $body -> params]} { fail "corner $value(name) has no params" }
        set entry [dict create process $value(process) vdd $value(vdd)]
        foreach {-> key number} [regexp -all -inline {(\w+) = ([^,]+)} $params] { dict set entry $key [string trim $number] }
        foreach key {rspread cspread cwire} {
            if {![dict exists $entry $key]} { fail "corner $value(name) has no $key" }
        }
        dict set table $value(name) $entry
    }
    return $table
}
set table [read_corners [file join $root signoff papyx.limits.toml]]
foreach corner $corners {
    if {![dict exists $table $corner]} { fail "unknown corner $corner ([dict keys $table])" }
}

# Write the header and the cells as signoff does for a command bench, then measure every block
proc measure {corner temp flo dir} {
    global root table
    file mkdir $dir
    set entry [dict get $table $corner]
    set fh [open [file join $dir header.spice] w]
    puts $fh "* $corner temp=$temp flo_ghz=$flo (written by benches/trim_temp.tcl)"
    puts $fh ".include $::env(PDK_ROOT)/asap7/models/ngspice/7nm_[string toupper [dict get $entry process]].pm"
    puts $fh ".option seed=1\n.temp $temp\n.param vdd=[dict get $entry vdd]"
    foreach key {rspread cspread cwire} { puts $fh ".param $key=[dict get $entry $key]" }
    puts $fh ".param flo_ghz=$flo"
    close $fh

    # Copy the cells now, so a netlist rebuilt meanwhile cannot mix into this run
    set files [lsort [glob -nocomplain [file join $root build netlist *.spice]]]
    if {![llength $files]} { fail "no netlists in build/netlist (make netlist)" }
    set fh [open [file join $dir cells.spice] w]
    puts $fh "* The cells for benches/trim_temp.tcl"
    foreach file $files {
        set cell [open $file]; set text [read $cell]; close $cell
        puts $fh "* [file rootname [file tail $file]]\n[string trimright $text]"
    }
    close $fh

    set ::env(SIGNOFF_HEADER) [file join $dir header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $dir cells.spice]
    set ::env(SIGNOFF_CORNER) $corner
    set ::env(SIGNOFF_PROCESS) [dict get $entry process]
    set ::env(SIGNOFF_VDD) [dict get $entry vdd]
    set ::env(SIGNOFF_TEMP) $temp
    set ::env(SIGNOFF_FLO_GHZ) $flo
    set ::env(SIGNOFF_RSPREAD) [dict get $entry rspread]
    set ::env(SIGNOFF_CSPREAD) [dict get $entry cspread]
    set ::env(SIGNOFF_CWIRE) [dict get $entry cwire]
    set t0 [clock milliseconds]
    set cpu0 [children_cpu]
    set blocks [file join $dir blocks]
    file delete -force $blocks
    puts "trim_temp: measuring $corner at $temp C, f_LO $flo GHz in $dir"
    if {[catch {exec tclsh [file join $root scripts measure.tcl] --stage codes $blocks >@stdout 2>@stderr} why]} {
        puts stderr "trim_temp.tcl: pump, tuning and calibration at $corner, $temp C, f_LO $flo GHz failed: $why"
        return 0
    }

    # Pass over a failure of the second stage after the front end, because only its delay is used here
    if {[catch {exec tclsh [file join $root scripts measure.tcl] --stage blocks $blocks >@stdout 2>@stderr} why]} {
        puts "trim_temp: the block stage failed at $corner, $temp C, f_LO $flo GHz ($why); the loop delay comes from the front end's own files"
    }
    puts "trim_temp: $corner at $temp C, f_LO $flo GHz measured after [format %.1f [expr {([clock milliseconds] - $t0) / 60000.0}]] min ([format %.1f [expr {([children_cpu] - $cpu0) / 60.0}]] min of CPU)"
    return 1
}

# Read the pump table and filter of stage codes
proc pump_of {dir} {
    set codes [file join $dir blocks codes.tcl]
    if {![file readable $codes]} { fail "no $codes" }
    return [apply {{file} { source $file; return $pump }} $codes]
}

# Interpolate the mean pump current at 0.35 V between the measured codes
proc pump_current {pump code} {
    set points {}
    dict for {measured rows} [dict get $pump pump] {
        set mean ""
        foreach row $rows {
            lassign $row v up down
            if {abs($v - 0.35) < 1e-6} { set mean [expr {($up + $down) / 2.0}] }
        }
        if {$mean eq ""} { fail "pump code $measured has no point at 0.35 V" }
        lappend points [list $measured $mean]
    }
    set points [lsort -integer -index 0 $points]
    if {[llength $points] < 2} { fail "fewer than two pump codes" }
    set last [expr {[llength $points] - 2}]
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lindex $points $i] c0 i0
        lassign [lindex $points [expr {$i + 1}]] c1 i1
        if {$code <= $c1 || $i == $last} break
    }
    return [expr {$i0 + ($code - $c0) * ($i1 - $i0) / double($c1 - $c0)}]
}

# Gather one point's codes, filter and front-end delay
proc loop_of {dir} {
    global python root
    set blocks [file join $dir blocks]
    set keys {icp_code band kvco_hz_per_v vctl_lock_v flo_hz frac f_target_hz}
    if {[catch {exec $python -c {
import json, sys
codes = json.load(open(sys.argv[1]))
print(" ".join(str(codes[key]) for key in sys.argv[2:]))
} [file join $blocks codes.json] {*}$keys 2>@1} text]} { fail "[file join $blocks codes.json]: $text" }
    if {[llength $text] != [llength $keys]} { fail "[file join $blocks codes.json]: unreadable" }
    set result [dict create]
    foreach key $keys value $text { dict set result $key $value }

    # Take the delay from blocks.json, or from the front end's wave when a later deck failed
    if {[file readable [file join $blocks blocks.json]]} {
        set command [list $python -c {
import json, sys
print(json.load(open(sys.argv[1]))["td_s"])
} [file join $blocks blocks.json]]
    } else {
        set log [file join $blocks frontend.log]
        if {![file readable $log]} { fail "no blocks.json and no front end run in $blocks" }
        set fh [open $log]; set text [read $fh]; close $fh
        if {[regexp -line -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small} $text]} { fail "the front end run in $blocks failed" }
        set command [list $python [file join $root scripts measure analyse.py] frontend \
            [file join $blocks frontend_wave.txt] [file join $blocks frontend.json]]
    }
    if {[catch {exec {*}$command 2>@1} text]} { fail "no loop delay in $blocks: $text" }
    if {[string is double -strict $text]} {
        dict set result td_s $text
    } elseif {[regexp {"td_s": ([^,\}]+)} $text -> td] && [string is double -strict $td]} {
        dict set result td_s $td
    } else {
        fail "no loop delay in $blocks"
    }
    set pump [pump_of $dir]
    foreach key {r1 c1 c2} { dict set result $key [dict get $pump $key] }
    dict set result pump $pump
    return $result
}

# Find bandwidth and phase margin with another temperature's pump code
proc cross {dir_trim dir_run} {
    global python root
    set trim [loop_of $dir_trim]
    set run [loop_of $dir_run]
    set code [dict get $trim icp_code]
    set icp [pump_current [dict get $run pump] $code]

    # Repeat with the trim temperature's current, as a temperature-flat pump would keep it
    set flat [pump_current [dict get $trim pump] $code]
    set figures [list flo_hz [dict get $run flo_hz] frac [dict get $run frac] kvco_hz_per_v [dict get $run kvco_hz_per_v] \
        r1_ohm [dict get $run r1] c1_f [dict get $run c1] c2_f [dict get $run c2] td_s [dict get $run td_s]]
    if {[catch {exec $python -c {
import math, sys
sys.path.insert(0, sys.argv[1])
import budget
currents = [float(value) for value in sys.argv[2:4]]
blocks = dict(zip(sys.argv[4::2], map(float, sys.argv[5::2])))
n = 16 + blocks["frac"] / 65536
blocks["t_pfd_s"] = (n - 1) / (4 * blocks["flo_hz"])
for current in currents:
    loop = budget.loop_from_blocks(dict(blocks, icp_a=current))
    print(budget.bandwidth(loop) / 1e6, budget.phase_margin(loop))
} [file join $root model] $icp $flat {*}$figures 2>@1} text]} { fail "budget on $dir_run with code $code: $text" }
    lassign $text bw pm bw_flat pm_flat
    foreach value [list $bw $pm $bw_flat $pm_flat] {
        if {![string is double -strict $value]} { fail "budget on $dir_run: $text" }
    }
    return [dict create code $code icp $icp ir [expr {$icp * [dict get $run r1]}] bw $bw pm $pm bw_flat $bw_flat pm_flat $pm_flat \
        band [dict get $run band] kvco [dict get $run kvco_hz_per_v] td [dict get $run td_s]]
}

# Measure every point, one at a time
puts "trim_temp: corners $corners, temperatures $temps C, f_LO $flos GHz, in $out"
set lost {}
foreach corner $corners {
    foreach flo $flos {
        foreach temp $temps {
            set dir [file join $out ${corner}_${flo}_$temp]
            # Keep a point that an earlier run measured, when asked to
            if {$reuse && [file readable [file join $dir blocks codes.json]]} {
                puts "trim_temp: keeping $corner at $temp C, f_LO $flo GHz from $dir"
                continue
            }
            if {![measure $corner $temp $flo $dir]} { lappend lost ${corner}_${flo}_$temp }
        }
    }
}

# Cross every trim temperature with every run temperature
set rows {}
set missed 0
puts "\n| Corner | f_LO (GHz) | Trim at (C) | Run at (C) | Band | icp code | I_cp (uA) | I_cp R1 (mV) | K_vco (GHz/V) | T_d (ns) | bw (MHz) | pm (deg) | bw, flat I_cp (MHz) | pm, flat I_cp (deg) |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    foreach flo $flos {
        foreach trim $temps {
            foreach run $temps {
                set name ${corner}_${flo}_trim${trim}_run$run
                if {"${corner}_${flo}_$trim" in $lost || "${corner}_${flo}_$run" in $lost} {
                    puts "| $corner | $flo | $trim | $run | not measured |||||||||"
                    continue
                }
                set result [cross [file join $out ${corner}_${flo}_$trim] [file join $out ${corner}_${flo}_$run]]
                dict with result {
                    puts [format "| %s | %s | %s | %s | %d | %d | %.3f | %.2f | %.3f | %.3f | %.3f | %.2f | %.3f | %.2f |" $corner $flo $trim $run $band $code \
                        [expr {$icp * 1e6}] [expr {$ir * 1e3}] [expr {$kvco / 1e9}] [expr {$td * 1e9}] $bw $pm $bw_flat $pm_flat]
                    if {$bw < 5 || $bw > 12 || $pm < 50} { incr missed }
                }
                dict set rows $name $result
            }
        }
    }
}
puts ""
dict for {name result} $rows {
    puts "bw_mhz_$name = [format %.3f [dict get $result bw]]"
    puts "pm_deg_$name = [format %.2f [dict get $result pm]]"
    puts "icp_r1_mv_$name = [format %.2f [expr {[dict get $result ir] * 1e3}]]"
    puts "bw_flat_icp_mhz_$name = [format %.3f [dict get $result bw_flat]]"
    puts "pm_flat_icp_deg_$name = [format %.2f [dict get $result pm_flat]]"
}
puts "trim_temp: rows bandwidth 5-12 MHz and phase margin >= 50 deg: $missed of [dict size $rows] points miss"
if {[llength $lost]} { puts "trim_temp: not measured: [join $lost {, }]" }
puts "trim_temp: done after [format %.1f [expr {([clock milliseconds] - $started) / 60000.0}]] min ([format %.1f [expr {[children_cpu] / 60.0}]] min of CPU)"
exit [expr {$missed > 0 || [llength $lost] > 0}]
