#!/usr/bin/env tclsh
# Block measurements at one corner

# Read the corner from the environment
foreach var {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_FLO_GHZ} {
    if {![info exists ::env($var)]} { puts stderr "measure.tcl: $var is not set"; exit 2 }
}
# Stage codes: the pump, the visited bands, the calibration and the ring's slope at the lock
# (codes.json, for a transistor deck).
# Stage blocks: the rest, from the codes that stage codes left in OUTDIR. With no stage, both.
# Stage loop: of the rest, only what the loop decks read (the front end, the wake and the pump's
# sweep), without the noise budget's ISF, noise decks and comparator offsets.
set stage all
if {[lindex $argv 0] eq "--stage"} {
    set stage [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 1 || $stage ni {all codes blocks loop}} {
    puts stderr "usage: measure.tcl \[--stage codes|blocks|loop\] OUTDIR"
    exit 2
}
set root [file dirname [file dirname [file normalize [info script]]]]
set out [file normalize [lindex $argv 0]]
file mkdir $out
set header [file normalize $::env(SIGNOFF_HEADER)]
set netlist [file normalize $::env(SIGNOFF_NETLIST)]
set corner $::env(SIGNOFF_CORNER)
set vdd $::env(SIGNOFF_VDD)
set temp $::env(SIGNOFF_TEMP)
set flo [expr {$::env(SIGNOFF_FLO_GHZ) * 1e9}]
# The word of the transistor loop (0x5E3B), N = 16.368: not a simple fraction
set frac 24123
set nratio [expr {16 + $frac / 65536.0}]
set f_target [expr {4 * $flo * $nratio / ($nratio - 1)}]
set decks [file join $root scripts measure]
set python python3
set calibrate [file join $root build rtl calibrate]

# Give every run one thread and the kit's BSIM-CMG
set fh [open [file join $out .spiceinit] w]
puts $fh "set num_threads=1\nset ng_nomodcheck\nosdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
close $fh
set ::env(SPICE_USERINIT_DIR) $out
cd $out

source [file join $root scripts cputime.tcl]

source [file join $decks simulate.tcl]
source [file join $decks steps.tcl]

# Format a Tcl value as JSON: numbers stay, lists of lists become arrays
proc json_list {value} {
    if {[string is double -strict $value]} { return $value }
    return "\[[join [lmap item $value { json_list $item }] {, }]\]"
}

set started [clock milliseconds]
puts "measure: corner $corner, f_LO [expr {$flo / 1e9}] GHz, F $frac, target [format %.6f [expr {$f_target / 1e9}]] GHz"

# The codes: the pump, filter and DAC, and the calibration as papyx_ctrl does it
set codes_file [file join $out codes.tcl]
if {$stage in {all codes}} {
    set pump [measure_pump]

    # Only the bands that the search visits are tuned. The calibration exits naming a band that
    # tuning.txt lacks, so each such band is tuned in turn and the calibration run again.
    set tuning [measure_tuning 16]
    set tuned 16
    for {set try 1} {1} {incr try} {
        set cal [run_calibrate $pump]
        if {![dict exists $cal missing]} break
        set missing [dict get $cal missing]
        if {$missing in $tuned} { fail "calibration asks again for band $missing" }
        if {$try >= 32} { fail "calibration still lacks a band after $try tries" }
        puts "measure: calibration reached band $missing"
        lappend tuned $missing
        lappend tuning {*}[measure_tuning $missing]
    }
    set tuning [lsort -integer -index 0 [lsort -real -index 1 $tuning]]
    puts "measure: [llength $tuned] bands tuned ([lsort -integer $tuned])"

    # The ring's gain where the loop will lock, from a short deck of the locked band
    lassign [band_point $tuning [dict get $cal band] $f_target] vctl_lock
    set kvco [measure_slope [dict get $cal band] $vctl_lock $f_target]
    set ring_power $::ring_power

    # The kick that the ring's start gives its track node, which every deck woken from standby sees
    set hold [measure_hold [dict get $cal band] $vctl_lock $f_target]
    set fh [open $codes_file w]
    puts $fh "# The codes of scripts/measure.tcl at corner $corner, f_LO [expr {$flo / 1e9}] GHz (written by it)"
    foreach var {pump tuning cal kvco ring_power hold} { puts $fh [list set $var [set $var]] }
    close $fh
} else {
    if {![file readable $codes_file]} { fail "stage blocks needs $codes_file from stage codes" }
    source $codes_file
    if {![info exists kvco] || ![info exists hold] || ![info exists ring_power]} { fail "$codes_file holds no ring slope, ring power or track node; run stage codes again" }
}
set band [dict get $cal band]
set icp [dict get $cal icp]
set preset [dict get $cal preset]
lassign [band_point $tuning $band $f_target] vctl_lock kvco_chord
puts "measure: band $band, icp $icp, preset $preset, vctl [format %.4f $vctl_lock] V, K_vco [format %.3f [expr {$kvco / 1e9}]] GHz/V\
    at the lock ([format %.3f [expr {$kvco_chord / 1e9}]] GHz/V from the band's tuning points)"

# The part of blocks.json that a transistor deck needs
proc codes_json {} {
    global corner vdd temp flo frac tuning band icp preset cal vctl_lock kvco kvco_chord f_target pump hold ring_power
    return [join [list \
        "  \"corner\": \"$corner\", \"vdd\": $vdd, \"temp\": $temp, \"flo_hz\": $flo, \"frac\": $frac," \
        "  \"tuning\": [json_list $tuning]," \
        "  \"band\": $band, \"icp_code\": $icp, \"preset_word\": $preset, \"kvco_trim_hz_per_v\": [expr {[dict get $cal kvco_ghz_per_v] * 1e9}]," \
        "  \"vctl_lock_v\": $vctl_lock, \"kvco_hz_per_v\": $kvco, \"kvco_chord_hz_per_v\": $kvco_chord, \"f_target_hz\": $f_target," \
        "  \"dac_zero_v\": [dict get $pump dac_zero], \"dac_lsb_v\": [dict get $pump dac_lsb], \"track_hold\": $hold, \"ring_power_w\": $ring_power,"] \n]
}
if {$stage eq "codes"} {
    set fh [open [file join $out codes.json] w]
    puts $fh "\{\n[string trimright [codes_json] ,]\n\}"
    close $fh
    puts "measure: codes.json written after [format %.1f [expr {([clock milliseconds] - $started) / 60000.0}]] min ([format %.1f [expr {[children_cpu] / 60.0}]] min of CPU)"
    exit 0
}

# Measure the loop's blocks at the locked point, the independent runs side by side
set ::track_level [lindex [track_levels] 0]
if {$stage eq "loop"} {
    together [list frontend {measure_frontend $band $icp $vctl_lock $kvco} \
        wake {measure_wake $icp $preset [dict get $pump dac_lsb] $vctl_lock}]
    set noise [measure_pump_sweep $icp $vctl_lock]
} else {
    # the front end, the longest, beside the other three in turn
    together [list frontend {measure_frontend $band $icp $vctl_lock $kvco} \
        offsets {
            set ::push [measure_push $band $vctl_lock $f_target]
            set ::isf [measure_isf $band $vctl_lock $f_target]
            set ::wake [measure_wake $icp $preset [dict get $pump dac_lsb] $vctl_lock]
            measure_offset $vctl_lock
        }]
    set points [exec $python -c "import json,sys; print(' '.join('{' + ' '.join(map(str, p)) + '}' for p in json.load(sys.stdin)\['bias_points'\]))" << $isf]
    set f_if [exec $python -c "import json,sys; print(json.load(sys.stdin)\['f_if_hz'\])" << $frontend]
    set noise [measure_noise $band $icp $vctl_lock $f_if $points $push]
}

# Read the mixer's sampling capacitors (Cs...), for their kT/C
# The sample is the difference of the caps' voltages, so their kT/C add: the series value is kept.
if {$stage ne "loop"} {
    lassign [cell hm] ports body
    set inverse 0
    foreach {-> cs_ff} [regexp -all -line -inline {^Cs\S* \S+ \S+ \{([0-9.]+)f\*cspread\}} $body] {
        set inverse [expr {$inverse + 1 / ($cs_ff * 1e-15 * $::env(SIGNOFF_CSPREAD))}]
    }
    if {$inverse == 0} { fail "no sampling capacitor Cs... in the hm cell" }
    set sample_cap [expr {1 / $inverse}]
}

# Pump current and mismatch at the chosen code
set mismatch {}
set icp_a 0
foreach row [dict get $noise pump] {
    lassign $row v up down
    set mean [expr {($up + $down) / 2}]
    lappend mismatch [list $v [expr {($up - $down) / $mean}]]
    if {abs($v - 0.35) < 1e-6} { set icp_a $mean }
}
set worst_mismatch 0
foreach row $mismatch { if {abs([lindex $row 1]) > abs($worst_mismatch)} { set worst_mismatch [lindex $row 1] } }
set worst_offset 0
if {$stage ne "loop"} {
    foreach value $offsets { if {abs($value) > abs($worst_offset)} { set worst_offset $value } }
}

# Write blocks.json
set fh [open [file join $out blocks.json] w]
puts $fh "{"
puts $fh [codes_json]
puts $fh "  \"icp_a\": $icp_a, \"icp_per_code_a\": [dict get $cal icp_per_code_a],"
puts $fh "  \"cp_mismatch\": $worst_mismatch, \"cp_mismatch_by_vctl\": [json_list $mismatch],"
puts $fh "  \"r1_ohm\": [dict get $pump r1], \"c1_f\": [dict get $pump c1], \"c2_f\": [dict get $pump c2],"
puts $fh "  \"t_pfd_s\": [expr {($nratio - 1) / (4 * $flo)}],"
puts $fh "  \"frontend\": $frontend,"
puts $fh "  \"dac_settle_s\": [dict get $wake dac_settle_s],"
if {$stage eq "loop"} {
    puts $fh "  \"bias_startup_s\": [dict get $wake bias_startup_s]"
} else {
    puts $fh "  \"bias_startup_s\": [dict get $wake bias_startup_s],"
    puts $fh "  \"cmp_offset_worst_v\": $worst_offset, \"cmp_offsets_v\": [json_list $offsets],"
    puts $fh "  \"noise\": {\"isf\": $isf, \"cp_a2_per_hz\": [json_list [dict get $noise cp]], \"ring_stage_a2_per_hz\": [json_list [dict get $noise stage]],"
    puts $fh "            \"ring_shared_a2_per_hz\": [json_list [dict get $noise shared]], \"ring_vctl_pull_a_per_v\": [json_list [dict get $noise pull]],"
    puts $fh "            \"push\": $push, \"ring_vsn_a2_per_hz\": [json_list [dict get $noise vsn]], \"ring_vsn_pull_a_per_v\": [dict get $noise vsn_pull],"
    puts $fh "            \"lim_gain\": [dict get $noise lim_gain], \"lim_out_noise_v\": [dict get $noise lim_out_noise_v], \"sample_cap_f\": $sample_cap}"
}
puts $fh "}"
close $fh

# Lift the front end's figures to the top level and check every key
if {[catch {exec $python [file join $root scripts measure analyse.py] finish [file join $out blocks.json] \
        {*}[expr {$stage eq "loop" ? "loop" : ""}] 2>@1} why]} { fail "blocks.json: $why" }
puts "measure: blocks.json written after [format %.1f [expr {([clock milliseconds] - $started) / 60000.0}]] min ([format %.1f [expr {[children_cpu] / 60.0}]] min of CPU)"
