#!/usr/bin/env tclsh
# Bench duty: output duty cycle under mismatch

foreach var {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_FLO_GHZ} {
    if {![info exists ::env($var)]} { puts stderr "duty.tcl: $var is not set (run it through signoff)"; exit 2 }
}
set root [file dirname [file dirname [file normalize [info script]]]]
set dir [file normalize $::env(SIGNOFF_DIR)]
set header [file normalize $::env(SIGNOFF_HEADER)]
set netlist [file normalize $::env(SIGNOFF_NETLIST)]
set calibrate [file join $root build rtl calibrate]
set started [clock milliseconds]

# The loop's word (0x5E3B, N = 16.368) and its target, as the block measurements take them
set flo [expr {$::env(SIGNOFF_FLO_GHZ) * 1e9}]
set frac 24123
set nratio [expr {16 + $frac / 65536.0}]
set f_target [expr {4 * $flo * $nratio / ($nratio - 1)}]

# Draw Vt mismatch of 25 mV for one fin, seeds 1 to 20 in two runs side by side
set sigma 0.025
set halves {{0 1 2 3 4 5 6 7 8 9 10} {11 12 13 14 15 16 17 18 19 20}}
set step 0.5p

# Measure once the buffer's duty loop has settled, about 4 ns after the ring starts
set settle 4e-9

proc fail {message} {
    puts stderr "duty.tcl: $message"
    exit 1
}

file mkdir $dir
cd $dir
set fh [open .spiceinit w]
puts $fh "set num_threads=1\nset ng_nomodcheck\nosdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
close $fh
set ::env(SPICE_USERINIT_DIR) $dir
puts "duty: corner $::env(SIGNOFF_CORNER), f_LO [expr {$flo / 1e9}] GHz, target [format %.4f [expr {$f_target / 1e9}]] GHz"

# Tune one band of the ring and add it to tuning.txt
proc tune {band} {
    global root dir tuning
    set pass [file join $dir tuning band$band]
    if {[catch {exec tclsh [file join $root scripts tuning.tcl] --bands $band $pass 2>@stderr} text]} {
        fail "scripts/tuning.tcl failed for band $band: $text"
    }
    puts $text

    # Keep the level that the tuning gave the ring's track input
    if {[regexp -line {track DAC at word \d+ settles at (\S+) V} $text -> level]} {
        if {![string is double -strict $level]} { fail "band $band: track level $level is not a number" }
        set ::track_v $level
    }
    set fh [open [file join $pass tuning.txt]]; set text [read $fh]; close $fh
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]] || [lindex $line 0] != $band} {
            fail "band $band: unreadable tuning line: $line"
        }
        lappend tuning $line
        incr count
    }
    if {$count < 2} { fail "band $band: $count tuning points" }
    set fh [open [file join $dir tuning.txt] w]
    puts $fh "# ring tuning at corner $::env(SIGNOFF_CORNER): band, vctl (V), frequency of p2 (GHz)"
    puts $fh [join [lsort -integer -index 0 [lsort -real -index 1 $tuning]] \n]
    close $fh
}

# Let the calibration pick the band, tuning each band it asks for
if {![file executable $calibrate]} { fail "no $calibrate (make -C rtl calibrate builds it)" }
set tuning {}
tune 16
set tuned 16
while {1} {
    set command [list $calibrate --tuning [file join $dir tuning.txt] --flo-ghz [expr {$flo / 1e9}] --frac $frac --seed 1]
    set failed [catch {exec {*}$command 2>@1} text]
    if {$failed && [regexp {visited band (\d+), which the tuning file lacks} $text -> missing]} {
        if {$missing in $tuned || [llength $tuned] >= 32} { fail "calibration asks again for band $missing" }
        lappend tuned $missing
        tune $missing
        continue
    }
    if {$failed} { fail "calibration failed: $text" }
    break
}
if {![regexp -line {^band = (\d+)} $text -> band] || ![regexp -line {^cal_ok = 1} $text]} {
    fail "calibration found no band: $text"
}

# Place vctl for the target between the band's two nearest points
set points [lsort -real -index 1 [lmap row $tuning { if {[lindex $row 0] != $band} continue; set row }]]
set last [expr {[llength $points] - 2}]
for {set i 0} {$i <= $last} {incr i} {
    lassign [lindex $points $i] -> v0 f0
    lassign [lindex $points [expr {$i + 1}]] -> v1 f1
    if {$f_target <= $f1 * 1e9 || $i == $last} break
}
set vctl [expr {$v0 + ($f_target / 1e9 - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
puts "duty: band $band of [llength $tuned] tuned ([lsort -integer $tuned]), vctl [format %.4f $vctl] V"

# Read every subcircuit of the netlist: its ports and its lines
set fh [open $netlist]; set text [read $fh]; close $fh
regsub -all {\n\+} $text { } text
set cells {}
foreach line [split $text \n] {
    set line [string trim $line]
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        set cell [string tolower $name]
        dict set cells $cell ports [lmap port $ports { if {[string match *=* $port]} continue; string tolower $port }]
        dict set cells $cell lines {}
    } elseif {[regexp -nocase {^\.ends} $line]} {
        unset -nocomplain cell
    } elseif {[info exists cell]} {
        dict with cells $cell { lappend lines $line }
    }
}
foreach cell {vco obuf} {
    if {![dict exists $cells $cell]} { fail "the netlist has no subcircuit $cell" }
}

# List the transistors below an instance with their fins, subcircuits included
proc transistors {cell path} {
    global cells
    set found {}
    foreach line [dict get $cells $cell lines] {
        if {![regexp {^(\S+)} $line -> name]} continue
        set name [string tolower $name]
        switch -glob -- $name {
            n* {
                if {![regexp -nocase {\ynfin\s*=\s*([0-9.]+)} $line -> nfin]} { fail "no nfin on $path.$name: $line" }
                set m 1
                regexp -nocase {\ym\s*=\s*([0-9.]+)} $line -> m
                lappend found [list n.$path.$name [expr {$nfin * $m}]]
            }
            x* {
                set words [lmap word [regexp -all -inline {\S+} $line] { if {[string match *=* $word]} continue; set word }]
                set child [string tolower [lindex $words end]]
                if {![dict exists $cells $child]} { fail "$path.$name: no subcircuit $child" }
                lappend found {*}[transistors $child $path.$name]
            }
        }
    }
    return $found
}
set devices [concat [transistors vco xvco] [transistors obuf xobuf]]

# Wire the ring by its port names
set nodes [dict create en en_vco vctl vctl track track p0 p0 p1 p1 p2 p2 vdd vdd vss vss]
set bandlines {}
for {set i 0} {$i < 5} {incr i} {
    dict set nodes b$i b$i
    lappend bandlines "Vb$i b$i 0 [expr {($band >> $i) & 1 ? "{vdd}" : 0}]"
}
set ports [dict get $cells vco ports]
foreach port $ports {
    if {![dict exists $nodes $port]} { fail "the ring has a port $port that the bench does not know" }
}
set trackline ""
if {"track" in $ports} {
    if {![info exists track_v]} { fail "the ring has a track input, but the tuning printed no track level" }
    set trackline "Vtrack track 0 $track_v\n.ic v(xvco.tg)=$track_v"
    puts "duty: track input and the ring's track node at $track_v V, as the tuning had them"
}
set instance "Xvco [join [lmap port $ports { dict get $nodes $port }]] vco"

# Draw every transistor's Vt shift in the deck
set mismatch {}
foreach device $devices {
    lassign $device path fins
    append mismatch "  let dv = sigma*sgauss(0)/sqrt($fins)\n  alter @$path\[delvtrand\] = \$&dv\n"
}

# Write the two decks
set fh [open [file join $root benches duty duty.sp]]; set template [read $fh]; close $fh
set runs {}
set k 0
foreach seeds $halves {
    set name half[incr k]
    set map [list @HEADER@ $header @NETLIST@ $netlist @VCTL@ [format %.5f $vctl] @BAND@ [join $bandlines \n] \
        @TRACK@ $trackline @VCO@ $instance @PERIOD@ [expr {1 / $f_target}] @SETTLE@ $settle @SEEDS@ $seeds \
        @SIGMA@ $sigma @MISMATCH@ [string trimright $mismatch] @STEP@ $step]
    set fh [open $name.sp w]; puts $fh [string map $map $template]; close $fh
    lappend runs $name
}

# Run them side by side, one thread each
puts "duty: [llength $devices] transistors, seeds 1-20 in [llength $runs] runs, started"
set t0 [clock milliseconds]
set chans [lmap name $runs { open [list | ngspice -b $name.sp >& $name.log] w }]
set crashed {}
foreach chan $chans name $runs {
    if {[catch {close $chan} why]} { lappend crashed "$name: $why" }
}
puts "duty: runs ended after [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
if {$crashed ne ""} { fail "ngspice failed: [join $crashed {; }]" }

# Read one line a seed from each log
set results {}
foreach name $runs seeds $halves {
    set fh [open $name.log]; set log [read $fh]; close $fh
    if {[regexp -line -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such vector|\ymeas(ure)?\s.*failed|interrupted} $log]} {
        fail "ngspice failed, see [file join $dir $name.log]"
    }
    foreach seed $seeds {
        if {![regexp -line "^SEED $seed (\\S+) (\\S+) (\\S+) (\\S+)\$" $log -> early late p2 f_ghz]} {
            fail "seed $seed: no result in [file join $dir $name.log]"
        }
        foreach value [list $early $late $p2 $f_ghz] {
            if {![string is double -strict $value]} { fail "seed $seed: not a number: $value" }
        }
        # Two cycles four apart must agree, or the ring had not settled
        if {abs($early - $late) > 0.3} { fail "seed $seed: duty $early then $late %, not settled" }
        dict set results $seed [list $late $p2 $f_ghz]
    }
}

# Report one duty a seed
lassign [dict get $results 0] late p2 f_ghz
puts "duty_nominal_pct = [format %.3f $late]  # no mismatch, p2 [format %.3f $p2] %, [format %.4f $f_ghz] GHz"
set duties {}
foreach seed [lsort -integer [dict keys $results]] {
    if {$seed == 0} continue
    lassign [dict get $results $seed] late p2 f_ghz
    puts "duty_pct = [format %.3f $late]  # seed $seed, p2 [format %.3f $p2] %, [format %.4f $f_ghz] GHz"
    lappend duties $late
}
puts "duty_min_pct = [format %.3f [tcl::mathfunc::min {*}$duties]]"
puts "duty_max_pct = [format %.3f [tcl::mathfunc::max {*}$duties]]"
puts "duty: done after [format %.1f [expr {([clock milliseconds] - $started) / 60000.0}]] min"
