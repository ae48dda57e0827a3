#!/usr/bin/env tclsh
# Block benches at the crossings
#   tclsh benches/crossings.tcl run BENCH CROSSING
#   tclsh benches/crossings.tcl summary BENCH...

set root [file dirname [file dirname [file normalize [info script]]]]
set logs [file join $root build crossings]

# Key figures of each bench: a name, or a name and the pattern that finds its value. A name
# printed more than once (a sweep, a seed loop) is summarised as its range.
set figures {
    vbias_tb {in_ua ip_ua p_uw tstart_ns ioff_na ir_mv}
    cp_tb {cp_off_na icp_per_code_ua cp_mismatch_pct}
    pfd_tb {gain_small_ua gain_up_ua gain_dn_ua up_dn_asym_pct offset_at_zero_ps up_max_v dn_max_v power_mw}
    mmd_tb {fin_ghz ratios_checked wrong_ratios clk_div_delay_ps ratio_settled_after_out_ps capture_margin_periods}
    hm_tb {
        band ring_ghz fif_mhz p_hm_lim_uw ifd_duty_pct edge_wobble_pp_ps
        {if_at_lim_mv {RESULT duty \d+ line lim_a if amplitude_mv = (\S+)}}
        {image_at_lim_dbc {RESULT duty \d+ line lim_a image at \S+ MHz: dbc = (\S+)}}
        {products_at_lim_dbc {RESULT duty \d+ line lim_a \S+ at \S+ MHz: dbc = (\S+)}}
        standby_p_nw
    }
    obuf_tb {
        f_ghz t_rise_ps t_fall_ps duty_pct duty_p2_pct delay_rise_ps p_uw out_max_disabled_v
        {duty_seeds_pct {RESULT duty_s\d+ = (\S+)}}
    }
    dac_tb {dac_zero_v dac_full_v dac_lsb_mv inl_lsb dnl_lsb wake_c1_ns up_c1_ns dn_c1_ns ioff_na open_ns}
    lf_tb {t_set1_ns t_set2_ns q_inj1_mv q_inj2_mv drift1_mv drift2_mv leak_above_na leak_below_na p_open_uw}
    cmp_tb {errors tdmax_ps p_uw}
    lodiv_tb {flo_hz division_ratio lo4_held_high_when_disabled p_lodiv_w p_lodiv_disabled_w}
    ringtop_tb {f_top_ghz}
}

proc slurp {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    return $text
}

proc crossings {} {
    set table {}
    foreach line [split [slurp [file join $::root benches crossings.txt]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set overrides [lassign $line name corner]
        dict set table $name [list $corner $overrides]
    }
    return $table
}

# Value of a figure, or its range when printed more than once
proc figure {text name pattern} {
    if {$pattern eq ""} {
        set word [regsub -all {\W} $name {\\&}]
        set patterns [list "(?:^|\\s)$word\\s*=\\s*(\\S+)" "^RESULT\\s+$word\\s+(\[-+.0-9\]\\S*)"]
    } else {
        set patterns [list $pattern]
    }
    set values {}
    foreach pattern $patterns {
        foreach {-> value} [regexp -all -line -inline $pattern $text] {
            if {![string is double -strict $value]} { return "" }
            lappend values $value
        }
    }
    if {[llength $values] == 0} { return "" }
    set low [format %.4g [tcl::mathfunc::min {*}$values]]
    set high [format %.4g [tcl::mathfunc::max {*}$values]]
    if {$low eq $high} { return $low }
    return "$low to $high ([llength $values] values)"
}

proc run {bench crossing} {
    global root logs figures
    set table [crossings]
    if {![dict exists $table $crossing]} { puts stderr "crossings.tcl: no crossing $crossing in benches/crossings.txt"; exit 2 }
    if {![dict exists $figures $bench]} { puts stderr "crossings.tcl: no key figures for $bench"; exit 2 }
    lassign [dict get $table $crossing] corner overrides
    set deck [file join $root benches blocks $bench.sp]
    set dir [file join $root build run crossings ${bench}_$crossing]
    set log [file join $logs ${bench}_$crossing]
    file mkdir $logs
    file delete $log.log $log.failed.log

    # Note the netlists' times, because the cells may change between runs
    set cells {}
    foreach file [lsort [glob -nocomplain [file join $root build netlist *.spice]]] {
        lappend cells "[file rootname [file tail $file]] [clock format [file mtime $file] -format {%Y-%m-%d %H:%M} -gmt 1]"
    }

    # Run the bench
    puts "crossings: $bench at $crossing ($corner [join $overrides]) started"
    set started [clock milliseconds]
    set failed [catch {exec tclsh [file join $root scripts spice.tcl] $corner $deck $dir {*}$overrides 2>@1} output]
    set seconds [expr {([clock milliseconds] - $started) / 1000}]

    # Pick out the key figures
    set status ok
    set reason ""
    set lines {}
    foreach item [dict get $figures $bench] {
        lassign $item name pattern
        set value [figure $output $name $pattern]
        if {$value eq ""} { lappend missing $name; set value missing }
        lappend lines "figure $name = $value"
    }
    if {$failed} {
        set status failed
        regexp -line -nocase {^\s*(?:error|fatal)\y.*$|^.*simulation\(s\) aborted.*$|^.*Timestep too small.*$|^spice.tcl: .*$} $output reason
    } elseif {[info exists missing]} {
        set status incomplete
        set reason "no value for [join $missing {, }]"
    }

    # Write the log
    set header ""
    catch { set header [lindex [split [slurp [file join $dir header.spice]] \n] 0] }
    set fh [open $log.tmp w]
    puts $fh "crossing $crossing: $header"
    puts $fh "bench $bench, run folder $dir"
    puts $fh "netlists (UTC): [join $cells {, }]"
    puts $fh $output
    puts $fh [join $lines \n]
    puts $fh "status = $status"
    if {$reason ne ""} { puts $fh "reason = [string trim $reason]" }
    puts $fh "wall_seconds = $seconds"
    close $fh
    if {$status eq "ok"} {
        file rename -force $log.tmp $log.log
        puts "crossings: $bench at $crossing done in $seconds s"
    } else {
        file rename -force $log.tmp $log.failed.log
        puts "crossings: $bench at $crossing [string toupper $status] after $seconds s, see $log.failed.log"
    }
}

proc summary {benches} {
    global logs
    set table [crossings]
    set out [list "Block benches at the crossings of the specification's ranges (cwire 0.30 fF)" ""]
    dict for {crossing value} $table {
        lassign $value corner overrides
        lappend out "crossing $crossing: corner $corner with [join $overrides]"
    }
    set bad 0
    foreach bench $benches {
        lappend out ""
        dict for {crossing value} $table {
            set log [file join $logs ${bench}_$crossing]
            if {[file exists $log.log]} {
                set file $log.log
            } elseif {[file exists $log.failed.log]} {
                set file $log.failed.log
            } else {
                lappend out "run $bench at $crossing: not run"
                incr bad
                continue
            }
            set text [slurp $file]
            set status unknown
            set seconds ?
            regexp -line {^status = (.*)$} $text -> status
            regexp -line {^wall_seconds = (.*)$} $text -> seconds
            if {$status ne "ok"} { incr bad }
            lappend out "run $bench at $crossing: $status in $seconds s ([file tail $file])"
            if {[regexp -line {^reason = (.*)$} $text -> reason]} { lappend out "    $reason" }
            if {$status ne "ok"} { lappend out "    figures as printed (an aborted analysis leaves stale values)" }
            foreach {-> name value} [regexp -all -line -inline {^figure (\S+) = (.*)$} $text] {
                lappend out "    $name = $value"
            }
        }
    }
    lappend out "" "runs not ok: $bad"
    set fh [open [file join $logs crossings.log] w]
    puts $fh [join $out \n]
    close $fh
    puts [join $out \n]
    if {$bad} { exit 1 }
}

switch [lindex $argv 0] {
    run {
        if {[llength $argv] != 3} { puts stderr "usage: crossings.tcl run BENCH CROSSING"; exit 2 }
        run [lindex $argv 1] [lindex $argv 2]
    }
    summary {
        file mkdir $logs
        summary [lrange $argv 1 end]
    }
    names {
        puts [dict keys [crossings]]
    }
    default {
        puts stderr "usage: crossings.tcl run BENCH CROSSING | summary BENCH... | names"
        exit 2
    }
}
