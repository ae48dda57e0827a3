#!/usr/bin/env tclsh
# Ratio hand-off summary
#   tclsh benches/handoff/summary.tcl LOG...
# Each corner needs its segments (CORNER_fromN.log, no added delay), which together run 200 MASH
# codes, and a sweep (CORNER_sweep.log). Exit status 1 when a run is missing or a figure misses
# its limit.
set cycles_needed 200
set margin_needed 2

# Read the figures of every log, adding up the segments of each corner
set corners {}
foreach name $argv {
    if {![regexp {([a-z]+)_(\w+)\.log$} [file tail $name] -> corner kind]} { puts stderr "summary.tcl: unexpected log name $name"; exit 2 }
    set kind [expr {$kind eq "sweep" ? "sweep" : "full"}]
    if {$corner ni $corners} { lappend corners $corner }
    if {![file exists $name]} {
        if {[file exists [file rootname $name].failed.log]} {
            set status($corner,$kind) failed
        } elseif {[file exists $name.tmp]} {
            set status($corner,$kind) running
        } else {
            set status($corner,$kind) "not run"
        }
        continue
    }
    set fh [open $name]; set text [read $fh]; close $fh
    set values {}
    foreach {-> key value} [regexp -all -line -inline {^(\w+) = (.*)$} $text] { dict set values $key $value }
    if {$kind eq "sweep"} {
        dict for {key value} $values { set figure($corner,sweep,$key) $value }
        continue
    }

    # Each segment's first division runs the reset code, so it adds one division fewer of MASH codes
    foreach key {cycles_checked wrong_ratios mash_bits_wrong ratio_settled_ps ratio_settled_periods ngspice_cpu_seconds ratio_counts} {
        if {![dict exists $values $key]} { puts stderr "summary.tcl: $name has no $key"; exit 2 }
    }
    set add [list mash_codes [expr {[dict get $values cycles_checked] - 1}] segments 1]
    foreach key {cycles_checked wrong_ratios mash_bits_wrong ngspice_cpu_seconds} { lappend add $key [dict get $values $key] }
    foreach {key value} $add {
        set total [expr {[info exists figure($corner,full,$key)] ? $figure($corner,full,$key) : 0}]
        set figure($corner,full,$key) [expr {$total + $value}]
    }
    foreach key {ratio_settled_ps ratio_settled_periods} {
        set value [dict get $values $key]
        if {![info exists figure($corner,full,$key)] || $value > $figure($corner,full,$key)} { set figure($corner,full,$key) $value }
    }
    foreach pair [dict get $values ratio_counts] {
        lassign [split $pair :] ratio count
        incr counts($corner,$ratio) $count
    }
}
foreach corner $corners {
    if {[info exists status($corner,full)]} { unset -nocomplain figure($corner,full,mash_codes) }
    set pairs {}
    foreach ratio {15 16 17 18} {
        if {[info exists counts($corner,$ratio)]} { lappend pairs $ratio:$counts($corner,$ratio) }
    }
    if {[llength $pairs]} { set figure($corner,full,ratio_counts) [join $pairs] }
}
proc get {corner kind key} {
    global figure status
    if {[info exists status($corner,$kind)]} { return $status($corner,$kind) }
    if {[info exists figure($corner,$kind,$key)]} { return $figure($corner,$kind,$key) }
    return "not run"
}

# Print the table
set format "%-6s %-8s %-7s %-10s %-28s %-10s %-10s %-8s %-9s %-9s"
puts [format $format corner codes wrong mash_bits "ratio counts" settle_ps settle_per margin full_cpu sweep_cpu]
foreach corner $corners {
    puts [format $format $corner [get $corner full mash_codes] [get $corner full wrong_ratios] \
        [get $corner full mash_bits_wrong] [get $corner full ratio_counts] [get $corner full ratio_settled_ps] \
        [get $corner full ratio_settled_periods] [get $corner sweep margin_periods] \
        [get $corner full ngspice_cpu_seconds] [get $corner sweep ngspice_cpu_seconds]]
}
puts ""
puts "The segments check $cycles_needed MASH codes with no added delay, each segment from its own preset accumulators."
puts "Each corner's row adds up its segments and gives the latest settling of any of them."
foreach corner $corners {
    if {[get $corner sweep cycles_checked] ne "not run"} {
        puts "The $corner sweep checks [get $corner sweep cycles_checked] divisions from MASH clock [get $corner sweep mash_start_clock], one probe divider a delay:"
        foreach key [lsort -dictionary [array names figure $corner,sweep,probe_delay_*]] {
            puts "  [lindex [split $key ,] 2] = $figure($key)"
        }
    }
}

# Judge each corner
set failed 0
foreach corner $corners {
    set checks [list \
        "MASH codes checked" [get $corner full mash_codes] {$value == $cycles_needed} \
        "wrong ratios" [get $corner full wrong_ratios] {$value == 0} \
        "margin in input periods" [get $corner sweep margin_periods] {[string trimleft $value >=] >= $margin_needed}]
    foreach {label value rule} $checks {
        if {$value in {"not run" running failed}} {
            puts "$corner: $label $value"
            set failed 1
        } elseif {[expr $rule]} {
            puts "$corner: $label $value, met"
        } else {
            puts "$corner: $label $value, MISSED"
            set failed 1
        }
    }
}
exit $failed
