#!/usr/bin/env tclsh
# Power bench
package require json

foreach var {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_FLO_GHZ} {
    if {![info exists ::env($var)]} { puts stderr "power.tcl: $var is not set (run it through signoff)"; exit 2 }
}
set root [pwd]
set dir [file normalize $::env(SIGNOFF_DIR)]
set corner $::env(SIGNOFF_CORNER)
set vdd $::env(SIGNOFF_VDD)
set flo [expr {$::env(SIGNOFF_FLO_GHZ) * 1e9}]
set frac 24123 ;# the loop bench's word, F = 0x5E3B
set nratio [expr {16 + $frac / 65536.0}]
set tref [expr {($nratio - 1) / (4 * $flo)}]

# Set the windows. The locked deck is woken with the loop bench's wake sequence, with the
# preset at the locked vctl, released at 10 ns and averaged over five reference
# cycles from 10 ns after release. One slow node starts where it settles, so that every block
# has settled by the release: the DAC's output, which the preset switch puts on the filter
# until the release, at the preset word's level, as the filter is. The bench checks that it
# holds within 2 mV through the window. The mixer and the limiter start from zero and settle
# within about 10 ns of their enable.
set release 10e-9
set locked_from [expr {$release + 10e-9}]
set locked_to [expr {$locked_from + 5 * $tref}]
set start_drift 2e-3
# The standby deck starts the track DAC's nets at their operating point, but its current still
# rises for about 30 ns (0.009 mA over 2-8 ns, 0.045 mA over 8-28 ns, 0.082 mA from 28 ns on at
# tt), so its window opens at 60 ns.
set standby_from 60e-9
set standby_to 80e-9
set analog_step 3e-12
# The standby deck has no ring running, so its step may be as long as the LO's 30 ps edges
# allow: at 10 ps, against 3 ps, every block's figure is the same to 0.01 uW but the divider's,
# which depends on the state its nodes reach from the power-up start (0.0061 to 0.0071 mW over
# steps of 3, 5, 6 and 10 ps, and still falling through the window)
set standby_step 10e-12
# Cover whole periods of the 400 MHz and 50 MHz clocks where the run is cheap: the locked logic
# window holds two clk_lo4 periods, the standby one a pclk period. The locked deck runs half a
# clk_lo4 period before its window, so that every clock has made an edge: the first edge after
# the start charges the inner nodes of the merged flops, which read 8 % high over the first
# clk_lo4 period and put 1.3 % on the logic over four periods from the start. The two periods
# after the half read the logic 0.2 % below the four from the start, and the first two 2 %
# above them.
set logic_locked_warmup 1.25e-9
set logic_locked_window 5e-9
set logic_standby_window 20e-9

# Keep the ngspice runs still going, by name, so a failure can stop them
set running {}
set started_at [clock milliseconds]

proc fail {message} {
    puts stderr "power.tcl: $message"
    foreach pid [dict values $::running] { catch {exec kill {*}$pid} }
    exit 1
}

source [file join $root scripts decks.tcl]
source [file join $root scripts cputime.tcl]

# The CPU minutes of the children reaped since a reading of children_cpu
proc cpu_minutes {since} { format %.2f [expr {([children_cpu] - $since) / 60.0}] }

# Run a tool to its end, or fail with its output
proc tool {what args} {
    set t0 [clock milliseconds]
    set cpu0 [children_cpu]
    if {[catch {exec {*}$args 2>@1} out]} { fail "$what failed: $out" }
    puts "power: $what ended after [minutes $t0] min ([cpu_minutes $cpu0] min of CPU)"
    return $out
}

# Start one deck in its own folder, in the background
proc start {run deck} {
    global dir
    puts "power: run $run started"
    set ::began($run) [clock milliseconds]
    cd [file join $dir [file dirname $run]]
    set pipe [open "|ngspice -b $deck >& [file tail $run].log" w]
    dict set ::running $run [pid $pipe]
    cd $dir
    return $pipe
}

# Wait for a run and read its measures. An ngspice error fails the bench.
proc finish {run pipe} {
    global dir
    set cpu0 [children_cpu]
    set crashed [catch {close $pipe} why]
    dict unset ::running $run
    puts "power: run $run ended after [minutes $::began($run)] min ([cpu_minutes $cpu0] min of CPU)"
    set name [file join $dir $run.log]
    set log [read_text $name]
    if {$crashed || [regexp -line -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such command|unable to open|unknown subckt|failed!} $log]} {
        puts stderr [string range $log end-1500 end]
        fail "run $run failed ($why); see $name"
    }
    if {[regexp {condition met: stop\s+when} $log]} { fail "run $run stopped early: vctl left the DAC's window" }
    set result {}
    foreach {-> name value} [regexp -all -line -inline {^(\w+)\s+=\s+(\S+)} $log] {
        if {[string is double -strict $value]} { dict set result $name $value }
    }
    return $result
}

puts "power: corner $corner, f_LO [expr {$flo / 1e9}] GHz, F $frac"

# Measure the corner's codes, as the loop bench does
set blocks_dir [file join $dir blocks]
tool "scripts/measure.tcl --stage codes" tclsh [file join $root scripts measure.tcl] --stage codes $blocks_dir
set codes_file [file join $blocks_dir codes.json]
set codes [json::json2dict [read_text $codes_file]]
foreach key {band icp_code preset_word dac_zero_v dac_lsb_v tuning} {
    if {![dict exists $codes $key]} { fail "codes.json has no $key" }
}
set zero [dict get $codes dac_zero_v]
set lsb [dict get $codes dac_lsb_v]
set band [dict get $codes band]

# Find the locked vctl in the band's table
set target [expr {4 * $flo * $nratio / ($nratio - 1)}]
set vctl [band_vctl [dict get $codes tuning] $band $target]
set word [expr {int(round(($vctl - $zero) / $lsb))}]
puts "power: band $band, locked vctl [format %.4f $vctl] V, preset word $word"

# Write a stimulus table from the loop's wake case with some entries replaced
proc stimulus {run changes} {
    global root dir
    set table [regsub -all -line {^\s*#.*$} [read_text [file join $root tests cases loop_tt.tcl]] ""]
    if {[catch {dict size $table}]} { fail "tests/cases/loop_tt.tcl is not a Tcl dict" }
    file mkdir [file join $dir $run]
    set name [file join $dir $run stimulus.tcl]
    set fh [open $name w]
    dict for {key value} [dict merge $table $changes] { puts $fh [list $key $value] }
    close $fh
    return $name
}

# Meter each block's supply inside a copy of the core
set core [read_text [file join $root spice papyx_core.sp]]
set metered {}
set blocks {}
set lines [split $core \n]
for {set i 0} {$i < [llength $lines]} {incr i} {
    set line [lindex $lines $i]
    if {[regexp {^(x\w+)\s} $line -> instance]} {
        set text $line
        while {[string match +* [lindex $lines [expr {$i + 1}]]]} {
            incr i
            append text " [string range [lindex $lines $i] 1 end]"
        }
        set words [regexp -all -inline {\S+} $text]
        # the supply pin is the last vdd, because an always-on enable may be tied to vdd as well
        set at [lindex [lsearch -all -exact $words vdd] end]
        if {$at eq ""} { fail "instance $instance of papyx_core has no vdd pin" }
        lappend metered "Vm_$instance vdd vdd_$instance 0" [join [lreplace $words $at $at vdd_$instance]]
        lappend blocks $instance
        continue
    }
    lappend metered $line
}
write_text [file join $dir papyx_core_metered.sp] [join $metered \n]

# The measure name of a node started where it settles
proc start_name {node} { string map {. _} [regsub {^xcore\.} $node ""] }

# Write an analog deck through the loop deck writer, then start it from power-up with both
# filter capacitors at the held vctl, as the loop bench does, and add the power measures. Nodes
# of {node volts} start there too, and each is averaged over the window's first and last
# reference cycles.
proc analog_deck {run changes from to {starts {}}} {
    global root dir codes_file blocks
    set table [stimulus $run $changes]
    if {[catch {exec tclsh [file join $root scripts loopdeck.tcl] --core transistor --stimulus $table \
            --blocks $codes_file --out [file join $dir $run] --header $::env(SIGNOFF_HEADER) \
            --netlist $::env(SIGNOFF_NETLIST) 2>@1} out]} {
        fail "loopdeck.tcl for run $run: $out"
    }
    set deck [file join $dir $run loop.sp]
    set text [read_text $deck]
    set text [replace $text ".include $root/spice/papyx_core.sp" ".include [file join $dir papyx_core_metered.sp]"]
    if {![regexp -line {^\.ic v\(vctl\)=(\S+)$} $text line held]} { fail "the deck has no .ic of vctl" }
    set ics [join [lmap {node volts} $starts {expr {"v($node)=$volts"}}]]
    set text [replace $text $line [string trimright "$line v(xcore.xlf.mid)=$held $ics"]]
    if {![regexp -line {^tran .*$} $text line]} { fail "the deck has no tran line" }
    set measures "meas tran supply_a avg i(vdd) from=$from to=$to"
    foreach instance $blocks {
        append measures "\nmeas tran ${instance}_a avg i(v.xcore.vm_$instance) from=$from to=$to"
    }
    set saves "i(vdd) [join [lmap instance $blocks {expr {"i(v.xcore.vm_$instance)"}}]]"
    foreach {node volts} $starts {
        set name [start_name $node]
        append measures "\nmeas tran ${name}_first_v avg v($node) from=$from to=[expr {$from + $::tref}]"
        append measures "\nmeas tran ${name}_last_v avg v($node) from=[expr {$to - $::tref}] to=$to"
        append saves " v($node)"
    }
    set text [replace $text $line "$line uic\n$measures"]
    set text [replace $text ".save v(clk_out) v(vctl)" ".save v(clk_out) v(vctl) $saves"]
    write_text $deck $text
}

# Locked: the wake case with the preset at lock, released at 10 ns, the DAC's output started
# where it settles
set held [expr {$zero + $lsb * $word}]
set starts [list xcore.dacout $held]
analog_deck analog_locked [list preset $word vctl_start_v $held \
    t_bias_on 0.5e-9 t_dac_on 0.5e-9 t_ring_on 3e-9 t_preset_open $release t_pump_on $release \
    t_div_release $release t_stop $locked_to t_step $analog_step] $locked_from $locked_to $starts

# Standby: every enable low but the LO divider's, codes and preset word kept, the LO running
set never 1.0
analog_deck analog_standby [list preset $word vctl_start_v [expr {$zero + $lsb * $word}] \
    t_bias_on $never t_dac_on $never t_ring_on $never t_preset_open [expr {$never + 1e-9}] t_pump_on $never \
    t_div_release $never t_stop $standby_to t_step $standby_step] $standby_from $standby_to

set locked_run [start analog_locked/run loop.sp]
set standby_run [start analog_standby/run loop.sp]

# Synthesise papyx_ctrl and write it in kit cells. Yosys gets a folder of its own for abc,
# because a merged Liberty cached by another run in a shared folder can break abc's mapper.
set scratch [file join /tmp papyx_power_[pid]]
file mkdir $scratch
set synth_dir [file join $dir synth]
set ::env(SYNTH_OUT) $synth_dir
set ::env(TMPDIR) $scratch
tool "synthesis (scripts/synth.tcl)" yosys -q -l [file join $dir synth.log] -c [file join $root scripts synth.tcl]
file delete -force $scratch
set stat [read_text [file join $synth_dir stat.txt]]
if {![regexp {(\d+)\s+\S+\s+cells\n} $stat -> cell_count] && ![regexp {(\d+) cells} $stat -> cell_count]} {
    fail "no cell count in [file join $synth_dir stat.txt]"
}
puts "logic_cells = $cell_count"
set net_dir [file join $dir netlist]
puts [tool "kit-cell netlist" tclsh [file join $root benches power netlist.tcl] $synth_dir $net_dir]

# Run the RTL to lock and into standby, recording both windows
set sources [lsearch -all -inline -not [lsort [glob [file join $root rtl *.sv]]] *_tb.sv]
set build [file join $dir lockstate]
# Unoptimised: the run takes a second, and the build takes a third less CPU than at -O1
tool "Verilator build" verilator --cc --exe --build -j 2 --trace --top-module papyx_ctrl -Wno-fatal \
    -Wno-lint -Wno-style -CFLAGS "-O0 -I[file join $root rtl tb]" \
    -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" --Mdir $build -o lockstate \
    {*}$sources [file join $root benches power lockstate.cpp]
set tuning [file join $dir tuning.txt]
set fh [open $tuning w]
puts $fh "# band vctl_v f_ghz, measured at $corner by scripts/measure.tcl"
foreach row [dict get $codes tuning] { puts $fh "[lindex $row 0] [lindex $row 1] [expr {[lindex $row 2] / 1e9}]" }
close $fh
set vcd [file join $dir rtl.vcd]
set out [tool "RTL run to lock and standby" [file join $build lockstate] --tuning $tuning \
    --flo-ghz [expr {$flo / 1e9}] --frac $frac \
    --window [expr {max($logic_standby_window, $logic_locked_warmup + $logic_locked_window)}] --vcd $vcd \
    --dac-zero-v $zero --dac-lsb-v $lsb]
puts $out
if {![regexp {locked_start_s = (\S+)} $out -> locked_start] || ![regexp {standby_start_s = (\S+)} $out -> standby_start]} {
    fail "the RTL run gave no window"
}

# Write the logic decks
foreach {run start warmup window} [list logic_locked $locked_start $logic_locked_warmup $logic_locked_window \
        logic_standby $standby_start 0 $logic_standby_window] {
    puts [tool "logic deck $run" tclsh [file join $root benches power logicdeck.tcl] --netlist $net_dir \
        --vcd $vcd --start $start --warmup $warmup --window $window --out [file join $dir $run] \
        --header $::env(SIGNOFF_HEADER) --vdd $vdd]
}

# Run them beside the analog decks, three at a time, the leakage decks last
set results(analog_standby) [finish analog_standby/run $standby_run]
set logic_locked_run [start logic_locked/logic logic.sp]
set logic_standby_run [start logic_standby/logic logic.sp]
set results(logic_standby) [finish logic_standby/logic $logic_standby_run]
set results(logic_locked) {}
foreach run {logic_standby logic_locked} {
    set results($run) [dict merge $results($run) [finish $run/leak [start $run/leak leak.sp]]]
}
set results(logic_locked) [dict merge $results(logic_locked) [finish logic_locked/logic $logic_locked_run]]
set results(analog_locked) [finish analog_locked/run $locked_run]

# Add up the logic: the cells alone, each merged instance times its count, and the clock pins
# of the merged flops beyond the first, each drawing C V^2 f from the clock tree
proc logic_power {run} {
    global dir vdd results
    set figures $results($run)
    if {![dict exists $figures logic_main_a]} { fail "run $run measured no supply current" }
    set total [expr {-[dict get $figures logic_main_a]}]
    foreach row [split [string trim [read_text [file join $dir $run groups.txt]]] \n] {
        lassign $row name count type clocked
        set key group_${name}_a
        if {![dict exists $figures $key]} { fail "runs $run have no $key" }
        set total [expr {$total - $count * [dict get $figures $key]}]
        if {$clocked} {
            set key pin_${name}_a
            if {![dict exists $figures $key]} { fail "run $run has no $key" }
            set total [expr {$total + ($count - 1) * [dict get $figures $key] / 2}]
        }
    }
    return [expr {$total * $vdd * 1e3}]
}

# Check that the transistor logic steps its MASH as the RTL did
proc mash_check {run} {
    global dir
    set rows {}
    foreach line [split [read_text [file join $dir $run outputs.txt]] \n] {
        if {[llength $line] >= 3 && [string is double -strict [lindex $line 0]]} { lappend rows $line }
    }
    if {[llength $rows] < 100} { fail "run $run wrote [llength $rows] rows of outputs" }
    set wrong 0
    set checked 0
    set column 1
    foreach row [split [string trim [read_text [file join $dir $run expected.txt]]] \n] {
        lassign $row port net start moves
        set checks [list [list 0.15e-9 $start]]
        foreach move $moves { lappend checks [list [expr {[lindex $move 0] + 0.4e-9}] [lindex $move 1]] }
        foreach check $checks {
            lassign $check t expected
            foreach sample $rows {
                if {[lindex $sample 0] >= $t} {
                    incr checked
                    if {([lindex $sample $column] > $::vdd / 2) != $expected} { incr wrong }
                    break
                }
            }
        }
        incr column
    }
    return [list $checked $wrong]
}

lassign [mash_check logic_locked] checked wrong
puts "power: run logic_locked, MASH outputs against the RTL: $wrong of $checked samples differ"
if {$wrong > 0} { fail "the transistor logic does not follow the RTL's locked state" }

# Each node started where it settles must hold still through the window
foreach {node volts} $starts {
    set first [dict get $results(analog_locked) [start_name $node]_first_v]
    set last [dict get $results(analog_locked) [start_name $node]_last_v]
    puts "power: run analog_locked, v($node) started at [format %.4f $volts] V:\
        [format %.4f $first] V over the window's first cycle, [format %.4f $last] V over its last"
    if {abs($last - $first) > $start_drift} {
        fail "v($node) moved [format %.1f [expr {($last - $first) * 1e3}]] mV through the locked window, so it had not settled from its start"
    }
}

# Report
set analog_active [expr {-[dict get $results(analog_locked) supply_a] * $vdd * 1e3}]
set analog_standby [expr {-[dict get $results(analog_standby) supply_a] * $vdd * 1e3}]
foreach {window run} {active analog_locked standby analog_standby} {
    foreach instance $blocks {
        set key ${instance}_a
        if {![dict exists $results($run) $key]} { fail "run $run has no $key" }
        puts "${window}_[string range $instance 1 end]_mw = [format %.4f [expr {[dict get $results($run) $key] * $vdd * 1e3}]]"
    }
}
set logic_active [logic_power logic_locked]
set logic_standby [logic_power logic_standby]
puts "analog_active_mw = [format %.4f $analog_active]"
puts "analog_standby_mw = [format %.4f $analog_standby]"
puts "logic_active_mw = [format %.4f $logic_active]"
puts "logic_standby_mw = [format %.4f $logic_standby]"
puts "active_mw = [format %.4f [expr {$analog_active + $logic_active}]]"
puts "standby_mw = [format %.4f [expr {$analog_standby + $logic_standby}]]"
puts "power: bench ended after [minutes $started_at] min ([cpu_minutes 0] min of CPU in its tools and runs)"
