#!/usr/bin/env tclsh
# Loop bench
package require json

foreach var {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_FLO_GHZ} {
    if {![info exists ::env($var)]} { puts stderr "loop.tcl: $var is not set (run it through signoff)"; exit 2 }
}
set root [pwd]
set dir [file normalize $::env(SIGNOFF_DIR)]
set corner $::env(SIGNOFF_CORNER)
set flo [expr {$::env(SIGNOFF_FLO_GHZ) * 1e9}]
set frac 24123 ;# F = 0x5E3B, alpha = 0.3681: not a simple fraction
set nratio [expr {16 + $frac / 65536.0}]
set tref [expr {($nratio - 1) / (4 * $flo)}]

# Set run lengths and steps. The ten cycles count ring edges and the filter's direction, which
# the ring's shift of about 950 ppm at a 3 ps step (against 1 ps, at ff) leaves unchanged.
set window 100e-9
set model_step 2e-12
set fitted_step 6e-12
set whole_step 3e-12
set lock_stop 380e-9

# Release every deck's loop 37 ns after its ring starts: at ss the limiter's output takes
# about 25 ns to settle, and a divider released before it sees too few IF edges and runs away.
# Its first steady IF edge can come 20 ns after that, so the ten cycles get 40 ns to start.
# A phase step leaves a tail of about 80 ns in the loop filter, and the lock figure is read over
# the last 100 ns: the wake runs 360 ns past the release, and the whole deck at tt 380 ns in all
# (18.6 ppm at 340 ns, 6.2 ppm at 380 ns).
set release 40e-9
set first_edge 40e-9
set cycles 10
set wake_stop [expr {$release + 360e-9}]
set wake_times [list t_bias_on 0.5e-9 t_dac_on 0.5e-9 t_ring_on 3e-9 t_preset_open $release \
    t_pump_on $release t_div_release $release save_pfd 1]

# Preset the ten-cycle runs 15 mV above the model's locked vctl (the comparator's 3-sigma
# offset), so the first cycles must pull vctl down. The lock run at tt starts at its own locked
# vctl, read from a short free-running run of the same deck, because a 15 mV start takes longer
# to settle than the run.
set lock_offset [expr {$corner eq "tt" ? 0.0 : 0.015}]
set free_stop 16e-9

# ngspice runs still going, by name, with their process ids; a failure stops them
set running {}

proc fail {message} {
    puts stderr "loop.tcl: $message"
    foreach pid [dict values $::running] { catch {exec kill {*}$pid} }
    exit 1
}

source [file join $root scripts decks.tcl]

# Read "name = value" lines into a dict
proc figures {text} {
    set result {}
    foreach {-> name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $text] {
        dict set result $name $value
    }
    return $result
}

# Start one deck in its own folder, in the background
proc start {run} {
    global dir started_at
    puts "loop: run $run started"
    set started_at($run) [clock milliseconds]
    cd [file join $dir $run]
    set pipe [open "|ngspice -b loop.sp >& loop.log" w]
    dict set ::running $run [pid $pipe]
    cd $dir
    return $pipe
}

# Wait for a run to end; an ngspice error or a missing wave fails the bench
proc finish {run pipe} {
    global dir started_at
    set folder [file join $dir $run]
    set crashed [catch {close $pipe} why]
    dict unset ::running $run
    set took [minutes $started_at($run)]
    puts "loop: run $run ended after $took min"
    set fh [open [file join $folder loop.log]]; set log [read $fh]; close $fh
    if {$crashed || [regexp -line -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such command|unable to open|unknown subckt} $log]} {
        puts stderr [string range $log end-1500 end]
        fail "run $run failed ($why); see [file join $folder loop.log]"
    }
    if {![file exists [file join $folder loop_wave.txt]]} { fail "run $run wrote no loop_wave.txt" }
    if {[regexp {condition met: stop\s+when v\(cycles_done\)} $log]} {
        puts "loop: run $run stopped after its reference cycles"
        return $took
    }
    if {[regexp {condition met: stop\s+when} $log]} {
        puts "loop: run $run stopped early: vctl left the DAC's window, so the loop ran away"
        return $took
    }

    # Fail a run that ended before its stop time for any other reason
    set stop [dict get [read_text [file join $folder stimulus.tcl]] t_stop]
    set rows [split [string trim [read_text [file join $folder loop_wave.txt]]] \n]
    set last [lindex [lindex $rows end] 0]
    if {![string is double -strict $last] || $last < 0.999 * $stop} {
        fail "run $run ended at $last s, before its stop time $stop s; see [file join $folder loop.log]"
    }
    return $took
}

# Analyse the output edges and vctl of one run
proc edges {run args} {
    global root dir flo frac window
    set wave [file join $dir $run loop_wave.txt]
    if {[catch {exec python3 [file join $root model edges.py] --wave $wave --flo $flo --frac $frac \
            --window $window {*}$args 2>@1} out]} {
        fail "edge analysis of run $run failed: $out"
    }
    set result [figures $out]
    set keys {freq_error_ppm vctl_mv settle_ns jitter_rms_ps}
    if {"--release" in $args} { lappend keys first_error_ps }
    foreach key $keys {
        if {![dict exists $result $key]} { fail "edge analysis of run $run gave no $key" }
    }
    return $result
}

# Write a stimulus table from the wake case with some entries replaced
proc stimulus {run changes} {
    global root dir
    set fh [open [file join $root tests cases loop_tt.tcl]]; set text [read $fh]; close $fh
    set table [regsub -all -line {^\s*#.*$} $text ""]
    if {[catch {dict size $table}]} { fail "tests/cases/loop_tt.tcl is not a Tcl dict" }
    set table [dict merge $table $changes]
    file mkdir [file join $dir $run]
    set name [file join $dir $run stimulus.tcl]
    set fh [open $name w]
    dict for {key value} $table { puts $fh [list $key $value] }
    close $fh
    return $name
}

# Write a deck for a run through the loop deck writer, from a table of stimulus and the block
# figures (codes.json is enough for a transistor core)
proc deck {run core table figures} {
    global root dir
    if {[catch {exec tclsh [file join $root scripts loopdeck.tcl] --core $core --stimulus $table \
            --blocks $figures --out [file join $dir $run] --header $::env(SIGNOFF_HEADER) \
            --netlist $::env(SIGNOFF_NETLIST) 2>@1} out]} {
        fail "loopdeck.tcl for run $run: $out"
    }
    puts $out
}

# Start a transistor deck from power-up instead of an operating point, with both filter
# capacitors at the held voltage. The operating point of the whole deck does not converge at
# ss (singular BSIM-CMG internal nodes of the ring's MOS capacitors), and the standby state
# settles within the first nanoseconds, long before the bias is enabled.
proc power_up {text} {
    if {![regexp -line {^\.ic v\(vctl\)=(\S+)$} $text line held]} { fail "the deck has no .ic of vctl" }
    set text [replace $text $line "$line v(xcore.xlf.mid)=$held"]
    if {![regexp -line {^tran .*$} $text line]} { fail "the deck has no tran line" }
    return [replace $text $line "$line uic"]
}

# Solve a transistor deck with KLU, which gives the same waveforms (C1 within 0.1 uV over the
# whole deck's first 120 ns at tt) 4 % faster, and keep the standard time-step tolerance, which
# ngspice lowers from 7 to 1 for the whole circuit once a deck holds XSPICE devices (the release,
# the MASH playback, the fitted dividers). The tolerance moves C1 by 0.03 mV and the edges by
# 0.02 ps over those 120 ns, and the fitted core's edges at ss by under 0.4 ps; the whole deck
# runs 4 % and the fitted core 15 % faster.
proc solver {text} {
    set text [replace $text "\n.options method=trap rshunt=1e10\n" "\n.options method=trap rshunt=1e10 klu\n"]
    return [replace $text "\n.control\n" "\n.control\nset xtrtol=7\n"]
}

set started [clock milliseconds]
puts "loop: corner $corner, f_LO [expr {$flo / 1e9}] GHz, F $frac"

# Measure the corner's codes, then start the whole transistor deck while the other blocks are
# measured for the model, which only its decks need
proc measure {stage} {
    global root blocks_dir
    if {[catch {exec tclsh [file join $root scripts measure.tcl] --stage $stage $blocks_dir >@stdout 2>@1} why]} {
        fail "scripts/measure.tcl --stage $stage failed: $why"
    }
}
puts "loop: block measurements started"
set t0 [clock milliseconds]
set blocks_dir [file join $dir blocks]
measure codes
set codes_file [file join $blocks_dir codes.json]
if {![file exists $codes_file]} { fail "scripts/measure.tcl wrote no codes.json" }
set codes [json::json2dict [read_text $codes_file]]
foreach key {band icp_code preset_word dac_zero_v dac_lsb_v tuning} {
    if {![dict exists $codes $key]} { fail "codes.json has no $key" }
}

# Report the model's saved codes
set band [dict get $codes band]
set icp [dict get $codes icp_code]
set preset [dict get $codes preset_word]
puts "loop: saved codes (build/rtl/calibrate on the corner's tuning table): band $band, icp $icp, preset $preset"
puts "band = $band"
puts "icp_code = $icp"
puts "preset_word = $preset"

# Write the whole transistor deck, started in lock with the filter at the offset preset. At
# tt it runs on until the loop has settled, for the row lock; elsewhere it runs ten reference
# cycles.
set zero [dict get $codes dac_zero_v]
set lsb [dict get $codes dac_lsb_v]
set target [expr {4 * $flo * $nratio / ($nratio - 1)}]
set locked [band_vctl [dict get $codes tuning] $band $target]
puts "loop: the model's band table reaches [format %.6f [expr {$target / 1e9}]] GHz at vctl [format %.4f $locked] V"
set word [expr {int(round(($locked + $lock_offset - $zero) / $lsb))}]
set whole_stop [expr {$corner eq "tt" ? $lock_stop : $release + $first_edge + ($cycles + 2) * $tref}]

# Write a transistor deck through the deck writer, started from power-up and solved with KLU
proc whole_deck {run table} {
    global dir codes_file
    deck $run transistor $table $codes_file
    set name [file join $dir $run loop.sp]
    set text [solver [power_up [read_text $name]]]
    write_text $name $text
    return $name
}

# At tt, run the whole deck free (preset held, pump off, divider held) at the model's word, and
# move the preset near the deck's own lock: the ring with its real loads and the deck's step runs
# a few MHz from the band table, and a deck preset off its own lock must also remove a frequency
# step, which takes longer than the run. The frequency and vctl are read over the last two IF
# periods, because the mixer pulls the ring at the IF.
if {$corner eq "tt"} {
    set never 1.0
    set free_table [stimulus free [concat [list preset $word vctl_start_v [expr {$zero + $lsb * $word}]] \
        $wake_times [list t_preset_open $never t_pump_on $never t_div_release $never t_stop $free_stop t_step $whole_step]]]
    whole_deck free $free_table
    set took(free) [finish free [start free]]
    set late [edges free --window [expr {2.0 / ($target - 4 * $flo)}]]
    set f_free [expr {$target * (1 + 1e-6 * [dict get $late freq_error_ppm])}]
    set v_free [expr {1e-3 * [dict get $late vctl_mv]}]
    set kvco [expr {1e-3 * $target / ([band_vctl [dict get $codes tuning] $band [expr {1.001 * $target}]] - $locked)}]
    set own [expr {$v_free + ($target - $f_free) / $kvco}]
    if {abs($own - $locked) > 0.010} { fail "run free puts the whole deck's lock at [format %.4f $own] V, over 10 mV from the model's" }
    set moved [expr {int(round(($own - $zero) / $lsb)) - $word}]
    set word [expr {$word + $moved}]
    puts "loop: run free reads [format %.6f [expr {$f_free / 1e9}]] GHz at vctl [format %.4f $v_free] V, so the whole deck locks near [format %.4f $own] V; its preset moves by $moved words"
    puts "free_freq_error_ppm = [format %.1f [dict get $late freq_error_ppm]]"
    puts "free_lock_estimate_v = [format %.5f $own]"
    puts "free_sim_minutes = $took(free)"
}
set table [stimulus whole [concat [list preset $word vctl_start_v [expr {$zero + $lsb * $word}]] \
    $wake_times [list t_stop $whole_stop t_step $whole_step]]]
set whole [whole_deck whole $table]
set whole_table $table
set text [read_text $whole]
set text [replace $text ".save v(clk_out) v(vctl)" ".save v(clk_out) v(vctl) v(xcore.div_ref) v(m1) v(m0) v(xcore.xlf.mid)"]
set text [replace $text "wrdata loop_wave.txt v(clk_out) v(vctl)" \
    "wrdata loop_wave.txt v(clk_out) v(vctl)\nwrdata cycles_wave.txt v(clk_out) v(xcore.div_ref) v(m1) v(m0) v(xcore.xlf.mid)"]

# Stop the ten-cycle runs at the divider's thirteenth edge after the release, which comes from
# 2 to 24 ns after t_div_release as the limiter settles (ff and ss)
if {$corner ne "tt"} {
    set lines [list "* divider edges after the release: state, done, run -> next (written by benches/loop.tcl)"]
    set last [expr {$cycles + 3}]
    for {set k 0} {$k <= $last} {incr k} {
        set done [expr {$k == $last ? "1s" : "0s"}]
        lappend lines "$k $done 0 -> $k" "$k $done 1 -> [expr {min($k + 1, $last)}]"
    }
    write_text [file join $dir whole cycles_state.txt] "[join $lines \n]\n"
    set text [replace $text "\nxcore " "\n* count the divider's edges once released\nacycles \[run\] clkd zero \[cycles_done_d\] cycles_m
.model cycles_m d_state(clk_delay=1p reset_delay=1p state_file=\"cycles_state.txt\" reset_state=0)
acycles_out \[cycles_done_d\] \[cycles_done\] bout\n\nxcore "]
    set text [replace $text "\ntran " "\nstop when v(cycles_done) > 0.3\ntran "]
    set text [replace $text "\n.save " "\n.save v(cycles_done) "]
}
write_text $whole $text
set whole_run [start whole]

# The rest of the blocks that the model's decks read
measure loop
set measure_minutes [minutes $t0]
puts "loop: block measurements ended after $measure_minutes min"
set blocks_file [file join $blocks_dir blocks.json]
if {![file exists $blocks_file]} { fail "scripts/measure.tcl wrote no blocks.json" }
set blocks [json::json2dict [read_text $blocks_file]]
foreach key {kvco_hz_per_v div_delay_s} {
    if {![dict exists $blocks $key]} { fail "blocks.json has no $key" }
}

# Write the wake decks for the model and the fitted core, both preset at the word nearest the
# band table's lock, which is their own, as both run the ring from that table. At tt the whole
# deck is compared with the model of its own stimulus instead, so no fitted run is needed there.
set fitted_runs [expr {$corner ne "tt"}]
set word_lock [expr {int(round(($locked - $zero) / $lsb))}]
set preset_lock [list preset $word_lock vctl_start_v [expr {$zero + $lsb * $word_lock}]]
set wake [stimulus model [concat $wake_times $preset_lock [list t_stop $wake_stop t_step $model_step]]]
deck model behavioural $wake $blocks_file
if {$fitted_runs} {
    deck fitted transistor [stimulus fitted [concat $wake_times $preset_lock [list t_stop $wake_stop t_step $fitted_step]]] $blocks_file

    # Swap the ring and dividers of the fitted deck for their models, from the model's own band
    # table and divider states. The phase step comes from releasing the divider on an IF edge, so
    # the ring's start phase does not change it.
    set fitted [file join $dir fitted loop.sp]
    set text [read_text $fitted]
    set text [replace $text ".include $root/spice/papyx_core.sp" \
        ".include $root/spice/papyx_core.sp\n.include $root/benches/loop_fitted.sp\n.include [file join $dir model tables.sp]"]
    set text [replace $text "\n+ papyx_core\n" \
        "\n+ papyx_core_fitted vdd_v={vdd} div_delay=[dict get $blocks div_delay_s]\n"]
    regsub {\* the track DAC and the ring's track node[^\n]*\n\.ic [^\n]*\n} $text "" text
    write_text $fitted [solver [power_up $text]]
    file copy -force [file join $dir model mmd_state.txt] [file join $dir fitted mmd_state.txt]
}

# Run the model decks beside the whole deck, one thread each
set model_run [start model]
if {$fitted_runs} {
    set fitted_run [start fitted]
    set took(fitted) [finish fitted $fitted_run]
}
set took(model) [finish model $model_run]
set took(whole) [finish whole $whole_run]

# At tt, run the model of the whole deck's own stimulus once the whole deck has ended, preset at
# the model's own lock plus the whole deck's own offset: its vctl before the release less its
# settled vctl
if {!$fitted_runs} {
    set before 0.0
    set count 0
    foreach line [split [read_text [file join $dir whole loop_wave.txt]] \n] {
        lassign $line t out v
        if {[string is double -strict $t] && $t > $release - 2e-9 && $t <= $release} {
            set before [expr {$before + $v}]
            incr count
        }
    }
    if {$count < 10} { fail "the whole deck's wave holds $count points in the 2 ns before its release" }
    set before [expr {$before / $count}]
    set settled [expr {1e-3 * [dict get [edges whole] vctl_mv]}]
    set offset [expr {$before - $settled}]
    set level [expr {$locked + $offset}]
    puts "loop: run whole starts [format %+.2f [expr {1e3 * $offset}]] mV from its own lock ([format %.4f $before] V before the release, [format %.4f $settled] V settled); run model_lock starts as far from the model's"
    puts "whole_preset_offset_mv = [format %.3f [expr {1e3 * $offset}]]"
    set same [stimulus model_lock [dict merge [read_text $whole_table] [list t_step $model_step \
        preset [expr {int(round(($level - $zero) / $lsb))}] preset_v $level vctl_start_v $level]]]
    deck model_lock behavioural $same $blocks_file
    set took(model_lock) [finish model_lock [start model_lock]]
}

# Check the first reference cycles of the whole deck: each divider period counts 15 + m ring
# edges, with m the MASH's output of the period before (the divider captures the ratio one
# period late), and the filter's integrating node moves against the preset offset.
proc cycle_check {wave release count vth} {
    set rows {}
    foreach line [split [read_text $wave] \n] {
        if {[llength $line] == 6 && [string is double -strict [lindex $line 0]]} { lappend rows $line }
    }
    if {[llength $rows] < 100} { fail "$wave holds [llength $rows] rows" }
    set ring {}
    set divider {}
    set last {}
    foreach row $rows {
        lassign $row t out div m1 m0 mid
        if {$last ne ""} {
            lassign $last t0 out0 div0
            if {$out0 < $vth && $out >= $vth} { lappend ring [expr {$t0 + ($vth - $out0) * ($t - $t0) / ($out - $out0)}] }
            if {$div0 < $vth && $div >= $vth && $t > $release} { lappend divider $t }
        }
        set last $row
    }
    if {[llength $divider] < $count + 2} { fail "the whole deck gave [llength $divider] divider edges after release, fewer than [expr {$count + 2}]" }
    set wrong 0
    set counts {}
    set previous ""
    for {set k 0} {$k <= $count} {incr k} {
        set start [lindex $divider $k]
        set stop [lindex $divider [expr {$k + 1}]]
        set edges [lmap t $ring { expr {$t > $start && $t <= $stop ? $t : [continue]} }]
        set n [llength $edges]
        set capture [lindex [lmap t $ring { expr {$t > $start ? $t : [continue]} }] 8]
        set m 0
        foreach row $rows {
            if {[lindex $row 0] >= $capture} {
                set m [expr {2 * ([lindex $row 3] > $vth) + ([lindex $row 4] > $vth)}]
                break
            }
        }
        if {$previous ne ""} {
            lappend counts "$n/[expr {15 + $previous}]"
            if {$n != 15 + $previous} { incr wrong }
        }
        set previous $m
    }
    set first ""
    foreach row $rows {
        if {$first eq "" && [lindex $row 0] >= $release} { set first [lindex $row 5] }
    }
    set end [lindex $divider [expr {$count + 1}]]
    set sum 0.0
    set n 0
    foreach row $rows {
        if {[lindex $row 0] > $end - 2e-9 && [lindex $row 0] <= $end} { set sum [expr {$sum + [lindex $row 5]}]; incr n }
    }
    return [list $wrong $counts [expr {1e3 * ($sum / $n - $first)}]]
}
set vdd [dict get $blocks vdd]
lassign [cycle_check [file join $dir whole cycles_wave.txt] $release $cycles [expr {$vdd / 2}]] wrong counts moved
puts "loop: run whole, ring edges per divider period (counted/expected) over $cycles reference cycles: $counts"
puts "whole_count_errors = $wrong"
puts "whole_c1_move_mv = [format %.3f $moved]"
if {$lock_offset != 0} {
    puts "whole_correction_ok = [expr {$moved * $lock_offset < 0 ? 1 : 0}]"
}

# Analyse every run
set model [edges model]
set runs [list model $model]
if {$fitted_runs} {
    set fit [edges fitted]
    lappend runs fitted $fit
} else {
    set model_lock [edges model_lock]
    lappend runs model_lock $model_lock
}
foreach {run result} $runs {
    foreach key {freq_error_ppm vctl_mv settle_ns jitter_rms_ps} {
        puts "${run}_$key = [dict get $result $key]"
    }
    puts "${run}_sim_minutes = $took($run)"
}
puts "whole_sim_minutes = $took(whole)"
if {$corner eq "tt"} {
    set lock [edges whole]
    foreach key {freq_error_ppm vctl_mv settle_ns jitter_rms_ps} {
        puts "whole_$key = [dict get $lock $key]"
    }
}

# Compare the transistors with the model. The row lock takes the whole deck at tt; at the
# other corners the fitted run stands in, as its whole deck would take too long, unless the
# whole deck's ten cycles miscount or correct the wrong way. Then the frequency error is the
# whole deck's own over those cycles, so the row fails.
if {$corner eq "tt"} {
    set source whole
    set transistor $lock
} elseif {$wrong > 0 || $moved * $lock_offset >= 0} {
    set source whole
    set transistor [edges whole --window [expr {$cycles * $tref}]]
    puts "loop: the whole deck failed its ten-cycle check, so the fitted run does not stand in for it"
} else {
    set source fitted
    set transistor $fit
}
# Time each response from its own phase step. Each core's release is its first IF edge after
# t_div_release (at ss the transistor limiter's first steady edge comes about 15 ns after the
# model's). The phase error that each release leaves differs (the transistor divider's first
# edge falls on its prescaler's grid, 4 to 7 ring edges after the release, the model's 8 edges
# after it), so each decay is normalised by its own first error: the model's is timed to 5 ps,
# the transistors' to the same fraction of their own first error.
if {$fitted_runs} {
    lassign [list model fitted [dict get [read_text $wake] t_div_release]] model_run step_run release_time
} else {
    lassign [list model_lock whole [dict get [read_text $whole_table] t_div_release]] model_run step_run release_time
}
proc response {run tol} {
    global dir release_time
    set figures [edges $run --release $release_time --release-edge [file join $dir $run pfd_wave.txt] --tol $tol]
    if {![dict exists $figures release_ns]} { fail "edge analysis of run $run gave no release_ns" }
    return $figures
}
set tol 5e-12
set reference [response $model_run $tol]
set first_model [dict get $reference first_error_ps]
if {abs($first_model) < 2e12 * $tol} { fail "the model's phase step ([format %.1f $first_model] ps) is too small to time its settling to [expr {$tol * 1e12}] ps" }
set first_step [dict get [response $step_run $tol] first_error_ps]
set band_step [expr {$tol * abs($first_step / $first_model)}]
set response [response $step_run $band_step]
foreach {run figures} [list $model_run $reference $step_run $response] {
    puts "${run}_release_ns = [format %.3f [dict get $figures release_ns]]"
}
puts "${model_run}_first_error_ps = [format %.2f $first_model]"
puts "${step_run}_first_error_ps = [format %.2f $first_step]"
puts "${step_run}_settle_band_ps = [format %.3f [expr {1e12 * $band_step}]]"
set settle_model [expr {[dict get $reference settle_ns] - [dict get $reference release_ns]}]
set settle_step [expr {[dict get $response settle_ns] - [dict get $response release_ns]}]
if {$settle_model <= 0} { fail "the model settled before its phase step ($settle_model ns)" }
puts "model_response_ns = [format %.2f $settle_model]"
puts "${step_run}_response_ns = [format %.2f $settle_step]"
puts "loop: freq_error_ppm from run $source, vctrl_gap_mv against run $model_run, settle_gap_pct from runs $step_run and $model_run"
puts "freq_error_signed_ppm = [dict get $transistor freq_error_ppm]"
puts "freq_error_ppm = [expr {abs([dict get $transistor freq_error_ppm])}]"
puts "vctrl_gap_mv = [format %.3f [expr {abs([dict get $transistor vctl_mv] - [dict get $reference vctl_mv])}]]"
puts "settle_gap_pct = [format %.2f [expr {100 * abs($settle_step - $settle_model) / $settle_model}]]"
puts "measure_minutes = $measure_minutes"
puts "sim_minutes = [minutes $started]"
