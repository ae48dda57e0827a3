# Measurement steps of scripts/measure.tcl

# Tune some bands and add them to tuning.txt
proc measure_tuning {bands} {
    global root out tuning_lines
    set pass [file join $out tuning band[join $bands _]]
    if {[catch {exec tclsh [file join $root scripts tuning.tcl] --bands $bands $pass >@stdout 2>@stderr} why]} { fail "scripts/tuning.tcl failed: $why" }
    set fh [open [file join $pass tuning.txt]]
    set text [read $fh]
    close $fh
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "#"} {
            if {![info exists tuning_lines]} { set tuning_lines [list $line] }
            continue
        }
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} { fail "tuning.txt: unreadable line: $line" }
        lassign $line band vctl f
        if {$band ni $bands} { fail "tuning.txt: band $band was not asked for" }
        lappend rows [list $band $vctl [expr {$f * 1e9}]]
        lappend tuning_lines $line
    }
    if {[llength $rows] < 2 * [llength $bands]} { fail "tuning.txt holds [llength $rows] points for [llength $bands] bands" }

    # keep the file in band order for the calibration
    set fh [open tuning.txt w]
    puts $fh [lindex $tuning_lines 0]
    puts $fh [join [lsort -integer -index 0 [lrange $tuning_lines 1 end]] \n]
    close $fh
    return $rows
}

# Invert a complex number given as a pair
proc inverse {re im} {
    set m [expr {$re * $re + $im * $im}]
    return [list [expr {$re / $m}] [expr {-$im / $m}]]
}

# Measure pump codes, DAC ends and the filter
proc measure_pump {{codes {4 8 16 32}}} {
    global vdd
    set pi 3.141592653589793
    set fmid 7.5e6
    set map [list @VDD@ $vdd @FMID@ $fmid @CODES@ $codes @CODE@ [bits i 0 6] @DAC@ [bits d 0 8]]
    set log [simulate pump $map]
    set fig [figures $log]
    need $fig z_low_re z_low_im z_mid_re z_mid_im z_high_re z_high_im dac_code0_v dac_code255_v
    set pump {}
    foreach {-> code v up down} [regexp -all -line -inline {^PUMP (\S+) (\S+) (\S+) (\S+)} $log] {
        dict lappend pump [expr {int($code)}] [list $v $up $down]
    }
    if {[dict size $pump] != [llength $codes]} { fail "pump: [dict size $pump] codes measured of [llength $codes]" }

    # fit R1, C1 and C2 to the impedance
    lassign [inverse [dict get $fig z_low_re] [dict get $fig z_low_im]] -> yi
    set ctotal [expr {$yi / (2 * $pi * 1e3)}]
    lassign [inverse [dict get $fig z_high_re] [dict get $fig z_high_im]] -> yi
    set c2 [expr {$yi / (2 * $pi * 2e9)}]
    set w [expr {2 * $pi * $fmid}]
    lassign [inverse [dict get $fig z_mid_re] [dict get $fig z_mid_im]] yr yi
    lassign [inverse $yr [expr {$yi - $w * $c2}]] zr zi
    set r1 [expr {$zr}]
    set c1 [expr {-1.0 / ($w * $zi)}]
    if {$r1 <= 0 || $c1 <= 0 || $c2 <= 0} { fail "filter fit gives R1 $r1, C1 $c1, C2 $c2" }
    if {abs($c1 + $c2 - $ctotal) > 0.05 * $ctotal} { fail "filter fit: C1 + C2 = [expr {$c1 + $c2}] against [format %.4g $ctotal] at 1 kHz" }

    set zero [dict get $fig dac_code0_v]
    set lsb [expr {([dict get $fig dac_code255_v] - $zero) / 255.0}]
    return [dict create pump $pump r1 $r1 c1 $c1 c2 $c2 dac_zero $zero dac_lsb $lsb]
}

# Mean of UP and DN at 0.35 V, and the signed mismatch over 0.2-0.5 V, for one code
proc pump_at {pump code} {
    set mismatch {}
    set mean 0
    foreach row [dict get $pump $code] {
        lassign $row v up down
        set m [expr {($up + $down) / 2}]
        lappend mismatch [list [format %.3f $v] [expr {($up - $down) / $m}]]
        if {abs($v - 0.35) < 1e-6} { set mean $m }
    }
    return [list $mean $mismatch]
}

# Vctl of the target in one band, and the band's slope there
proc band_point {tuning band f_target} {
    set points [lsort -real -index 1 [lmap row $tuning { if {[lindex $row 0] != $band} continue; set row }]]
    if {[llength $points] < 2} { fail "tuning: band $band has [llength $points] points" }
    set last [expr {[llength $points] - 2}]
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lindex $points $i] -> v0 f0
        lassign [lindex $points [expr {$i + 1}]] -> v1 f1
        if {$f_target <= $f1 || $i == $last} break
    }
    set slope [expr {($f1 - $f0) / ($v1 - $v0)}]
    return [list [expr {$v0 + ($f_target - $f0) / $slope}] $slope]
}

# Run papyx_ctrl's own calibration on the measured figures
proc run_calibrate {pump} {
    global calibrate flo frac
    if {![file executable $calibrate]} { fail "no $calibrate (make -C rtl calibrate builds it)" }
    set table [dict get $pump pump]
    set per_code [expr {([lindex [pump_at $table 32] 0] - [lindex [pump_at $table 4] 0]) / 28.0}]
    set command [list $calibrate --tuning tuning.txt --flo-ghz [expr {$flo / 1e9}] --frac $frac \
        --dac-zero-v [dict get $pump dac_zero] --dac-lsb-v [dict get $pump dac_lsb] \
        --icp-ua-per-code [format %.4f [expr {$per_code * 1e6}]] --seed 1]
    puts "measure: [join $command]"
    set failed [catch {exec {*}$command 2>@1} text]
    set fh [open calibrate.txt w]; puts $fh $text; close $fh
    if {$failed && [regexp {visited band (\d+), which the tuning file lacks} $text -> band]} {
        return [dict create missing $band]
    }
    if {$failed} { fail "calibration failed: $text" }
    set result [dict create icp_per_code_a $per_code]
    foreach key {band icp preset kvco_ghz_per_v cal_ok} {
        if {![regexp -line "^$key = (\\S+)" $text -> value]} { fail "calibrate printed no $key" }
        dict set result $key $value
    }
    if {[dict get $result cal_ok] != 1} { fail "calibration cannot succeed at this corner" }
    return $result
}

# Mixer, limiter, divider and PFD behind the ring at its locked point
proc measure_frontend {band icp vctl kvco} {
    global vdd flo
    set dv [expr {100e6 / $kvco}]
    set times [dict create t_en 0.1e-9 t_win0 40e-9 t_win1 54e-9 t_lag0 40e-9 t_step 54e-9 t_settle 2.5e-9 t_end 68e-9]
    lassign [track_levels] level
    set map [list @TRACKHELD@ [track_held $level xvco] @BAND@ [bits b $band 5] @ICP@ [bits i $icp 6] @VCTL@ $vctl @VCTL2@ [expr {$vctl + $dv}] \
        @DV@ [format %.4f $dv] @TSTEP@ [dict get $times t_step] @FLO@ $flo @TSTOP@ [dict get $times t_end]]
    simulate frontend $map
    set fh [open frontend.json w]
    puts $fh "{\"vdd\": $vdd, \"flo_hz\": $flo, [join [lmap {k v} $times {string cat \"$k\": " " $v}] {, }]}"
    close $fh
    return [analyse frontend frontend_wave.txt frontend.json]
}

# Ports and body of one cell of the netlist
proc cell {name} {
    global netlist
    set fh [open $netlist]; set text [string map {\r {}} [read $fh]]; close $fh
    set start [string first "\n.subckt $name " "\n[string tolower $text]"]
    if {$start < 0} { fail "no $name cell in $netlist" }
    set end [string first "\n.ends" "\n$text" $start]
    set lines [split [string range "\n$text" $start+1 $end-1] \n]
    return [list [lrange [lindex $lines 0] 2 end] [join [lrange $lines 1 end] \n]]
}

# The track DAC enabled at the band search's start word, its top bit alone, on nets vdd and track
proc track_start {} {
    lassign [cell trk] ports
    set bits [lsearch -all -regexp $ports {^t[0-9]+$}]
    if {[llength $bits] < 2 || [lindex $ports 0] ne "en" || [lrange $ports end-2 end] ne {track vdd vss}} {
        fail "the trk cell's ports are not en, t0.., track, vdd, vss: $ports"
    }
    set word [lrepeat [expr {[llength $bits] - 1}] 0]
    return "Xtrk vdd [join $word] vdd track vdd 0 trk"
}

# Copy the ring cell with its inner nodes and the shared node vsn brought out
proc ring_with_nodes {} {
    lassign [cell vco] ports body
    foreach node {n0 n1 n2 vsn} {
        if {![regexp -line "^N\\S* (\\S+ )*$node " $body]} { fail "the vco cell has no inner node $node" }
    }
    set fh [open vco_nodes.spice w]
    puts $fh ".subckt vco_nodes [join $ports] n0 n1 n2 vsn\n$body\n.ends"
    close $fh
}

# Nets of the ring cell between its track port and the track footer's gate (a low-pass), which
# reach the track level only through the low-pass and so need it as their starting value
proc track_inner_nets {} {
    lassign [cell vco] ports body
    set nets {track}
    set inner {}
    while {[llength $nets]} {
        set next {}
        foreach line [split $body \n] {
            if {![regexp {^([NR]\S*) (\S+) (\S+) (\S+)} $line -> name a b c]} continue
            set ends [expr {[string index $name 0] eq "N" ? [list $a $c] : [list $a $b]}]
            if {![llength [lmap net $ends { if {$net ni $nets} continue; set net }]]} continue
            foreach net $ends {
                if {$net ni $ports && $net ni $inner && $net ni {vsn vss vdd}} { lappend inner $net; lappend next $net }
            }
        }
        set nets $next
    }
    return $inner
}

# The ring cell's track node: the gate of a footer on vsn that the track port reaches only
# through the low-pass
proc track_held_net {} {
    lassign [cell vco] ports body
    set inner [track_inner_nets]
    foreach {-> name drain gate source} [regexp -all -line -inline {^(N\S*) (\S+) (\S+) (\S+) } $body] {
        if {[lsort [list $drain $source]] eq {vsn vss} && $gate in $inner} { return $gate }
    }
    fail "the vco cell has no footer on vsn whose gate sits behind the track port's low-pass"
}

# Copy the ring cell with its track node brought out as a port
proc ring_with_held {} {
    lassign [cell vco] ports body
    set fh [open vco_held.spice w]
    puts $fh ".subckt vco_held [join $ports] [track_held_net]\n$body\n.ends"
    close $fh
}

# Run a deck of two rings set at V_LOW and V_HIGH of one input, and return the slope of their
# frequencies (Hz/V) after SETTLE
proc ring_pair_slope {deck map v_low v_high settle} {
    simulate $deck $map
    set fh [open $deck.json w]
    puts $fh "{\"vdd\": $::vdd, \"t_settle\": $settle, \"v_low\": $v_low, \"v_high\": $v_high}"
    close $fh
    set result [analyse slope slope_wave.txt $deck.json]
    set slope [exec $::python -c "import json,sys; print(json.load(sys.stdin)\['kvco_hz_per_v'\])" << $result]
    if {![string is double -strict $slope]} { fail "$deck: the rings' slope is $slope" }
    return $slope
}

# The ring's track node behind the low-pass: its time constant, the kick that the ring's start
# gives it, and the ring's frequency against it in the locked band
proc measure_hold {band vctl f_ring} {
    global vdd
    ring_with_held
    set net [track_held_net]
    lassign [track_levels] level
    set taploads [file join $::root spice tap_loads.sp]
    set fig [figures [simulate hold [list @LEVEL@ $level @TAPLOADS@ $taploads]]]
    need $fig cap_f conductance_s
    if {[dict get $fig cap_f] <= 0 || [dict get $fig conductance_s] <= 0} {
        fail "hold: the track node reads [dict get $fig cap_f] F and [dict get $fig conductance_s] S"
    }

    set t_wake 2e-9
    set t_stop 7e-9
    set map [list @VCTL@ $vctl @BAND@ [bits b $band 5] @TRACKHELD@ [track_held $level xh] @NET@ $net \
        @TAPLOADS@ $taploads @TWAKE@ $t_wake @TWAKEUP@ [expr {$t_wake + 20e-12}] @TBEFORE0@ [expr {$t_wake - 0.5e-9}] \
        @TBEFORE1@ [expr {$t_wake - 0.05e-9}] @TSTOP@ $t_stop @TFROM@ [expr {$t_stop - 2e-9}]]
    set kick [figures [simulate hold_kick $map]]
    need $kick kick_v

    set step 0.01
    set settle 0.6e-9
    set map [list @VCTL@ $vctl @VLOW@ [expr {$level - $step}] @VHIGH@ $level @BAND@ [bits b $band 5] \
        @TRACKHELD@ [track_held $level {xlow xhigh}] @TAPLOADS@ $taploads \
        @LOADS@ "[tap_loads l]\n[tap_loads h]" @TSTOP@ [expr {$settle + 12 / $f_ring}]]
    set gain [ring_pair_slope hold_push $map [expr {$level - $step}] $level $settle]
    set cap [dict get $fig cap_f]
    return [format {{"level_v": %s, "kick_v": %s, "cap_f": %s, "tau_s": %s, "hz_per_v": %s}} \
        $level [dict get $kick kick_v] $cap [expr {$cap / [dict get $fig conductance_s]}] $gain]
}

# The track DAC's output at its start word, at the supply and at the supply plus VPUSH. The level
# at the supply alone is read once a run, before the runs side by side, because two track_op
# decks at once would share one file.
proc track_levels {{push 0.0}} {
    global vdd
    if {$push == 0 && [info exists ::track_level]} { return [list $::track_level $::track_level] }
    set fig [figures [simulate track_op [list @VDDPUSH@ [expr {$vdd + $push}]]]]
    need $fig track_v track_push_v
    return [list [dict get $fig track_v] [dict get $fig track_push_v]]
}

# The track input of the ring decks held at the DAC's level, and the start values of the
# low-pass nets inside each ring instance
proc track_held {level instances} {
    set lines [list "Vtrack track 0 $level"]
    set start {}
    foreach instance $instances {
        foreach net [track_inner_nets] { lappend start "v([string tolower $instance].$net)=$level" }
    }
    if {[llength $start]} { lappend lines ".ic [join $start]" }
    return [join $lines \n]
}

# Noise sources of the node vsn that every stage's pull-down shares, as ngspice names their
# contributions in deck noise_ring (ring Xr, track DAC Xtrk): the footers from vsn to vss, any
# device or resistor of the ring cell between a footer's gate and a port (a low-pass on the
# track input), and every device and resistor of the track DAC.
proc ring_shared_sources {} {
    lassign [cell vco] ports body
    set names {}
    set gates {}
    foreach {-> name drain gate source} [regexp -all -line -inline {^(N\S*) (\S+) (\S+) (\S+) } $body] {
        if {[lsort [list $drain $source]] eq {vsn vss}} {
            lappend names n.xr.[string tolower $name]
            lappend gates $gate
        }
    }
    if {[llength $names] == 0} { fail "the vco cell has no footer from vsn to vss" }

    # follow the footers' gate nets through channels and resistors up to the ports
    set nets [lmap net [lsort -unique $gates] { if {$net in $ports} continue; set net }]
    set seen $nets
    while {[llength $nets]} {
        set next {}
        foreach line [split $body \n] {
            if {![regexp {^([NR]\S*) (\S+) (\S+) (\S+)} $line -> name a b c]} continue
            set ends [expr {[string index $name 0] eq "N" ? [list $a $c] : [list $a $b]}]
            set hit [lmap net $ends { if {$net ni $nets} continue; set net }]
            if {![llength $hit]} continue
            set element [string tolower [string index $name 0]].xr.[string tolower $name]
            if {$element ni $names} { lappend names $element }
            foreach net $ends {
                if {$net ni $seen && $net ni $ports} { lappend seen $net; lappend next $net }
            }
        }
        set nets $next
    }

    lassign [cell trk] ports body
    foreach {-> name} [regexp -all -line -inline {^([NR]\S*) } $body] {
        lappend names [string tolower [string index $name 0]].xtrk.[string tolower $name]
    }
    return $names
}

# The tap loads of the ring with prefix PREFIX (spice/tap_loads.sp)
proc tap_loads {prefix} {
    return "Xl$prefix ${prefix}p0 ${prefix}p1 ${prefix}p2 0 tap_loads"
}

# Ring sensitivity from charge kicks, its bias points and its supply pushing
proc measure_isf {band vctl f_ring} {
    global vdd
    set period [expr {1.0 / $f_ring}]
    set count 20
    set spacing 3
    set width 4e-12
    set charge 50e-18
    set current [expr {$charge / ($width - 1e-12)}]
    set t0 1.5e-9
    set kicks {}
    set pwl "0 0"
    set pwl_minus "0 0"
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$t0 + ($k * $spacing + double($k) / $count) * $period}]
        lappend kicks $t
        append pwl " $t 0 [expr {$t + 1e-12}] $current [expr {$t + $width - 1e-12}] $current [expr {$t + $width}] 0"
        append pwl_minus " $t 0 [expr {$t + 1e-12}] [expr {-$current}] [expr {$t + $width - 1e-12}] [expr {-$current}] [expr {$t + $width}] 0"
    }
    set t_end [expr {[lindex $kicks end] + $spacing * $period}]
    set t_push [expr {$t_end + 0.3e-9}]
    set v_push 0.005
    ring_with_nodes
    lassign [track_levels $v_push] level level_push
    set held [string map [list "Vtrack track 0 $level" "Vtrack track 0 pwl(0 $level $t_push $level [expr {$t_push + 20e-12}] $level_push)"] \
        [track_held $level {xa xb xc}]]
    set map [list @QKICK@ $charge @TPUSH@ $t_push @VPUSH@ $v_push @VCTL@ $vctl @BAND@ [bits b $band 5] @TRACKHELD@ $held \
        @TAPLOADS@ [file join $::root spice tap_loads.sp] @LOADS@ "[tap_loads a]\n[tap_loads b]\n[tap_loads c]" \
        @KICKS@ $pwl @KICKSMINUS@ $pwl_minus @TSTOP@ [expr {$t_push + 3e-9}]]
    simulate isf $map
    set fh [open isf.json w]
    puts $fh "{\"vdd\": $vdd, \"t_kick0\": $t0, \"t_kick_end\": $t_end, \"kick_width\": $width, \"q_kick\": $charge, \"kicks\": \[[join $kicks {, }]\], \"t_push\": $t_push, \"v_push\": $v_push}"
    close $fh
    return [analyse isf isf_wave.txt isf.json]
}

# The ring's local slope: two rings a few mV either side of the lock in the locked band
proc measure_slope {band vctl f_ring} {
    set step 0.005
    set settle 0.6e-9
    set t_stop [expr {$settle + 12 / $f_ring}]
    lassign [track_levels] level
    set map [list @VLOW@ [expr {$vctl - $step}] @VHIGH@ [expr {$vctl + $step}] @BAND@ [bits b $band 5] \
        @TRACKHELD@ [track_held $level {xlow xhigh}] @TAPLOADS@ [file join $::root spice tap_loads.sp] \
        @LOADS@ "[tap_loads l]\n[tap_loads h]" @TSTOP@ $t_stop @TSETTLE@ $settle]
    set slope [ring_pair_slope slope $map [expr {$vctl - $step}] [expr {$vctl + $step}] $settle]
    if {$slope <= 0} { fail "slope: the ring's local slope is $slope" }

    # Keep one ring's supply power, with its taps driving their loads
    set fh [open slope.log]; set fig [figures [read $fh]]; close $fh
    need $fig ring_supply_a
    set ::ring_power [expr {[dict get $fig ring_supply_a] * $::vdd}]
    return $slope
}

# The ring's frequency shift for slow currents into vsn and n1, and vsn's running level
proc measure_push {band vctl f_ring} {
    set current 0.1e-6
    set settle 0.6e-9
    set t_stop [expr {$settle + 12 / $f_ring}]
    ring_with_nodes
    lassign [track_levels] level
    set map [list @VCTL@ $vctl @IPUSH@ $current @BAND@ [bits b $band 5] \
        @TRACKHELD@ [track_held $level {xa xb xc}] @TAPLOADS@ [file join $::root spice tap_loads.sp] \
        @LOADS@ "[tap_loads a]\n[tap_loads b]\n[tap_loads c]" @TSTOP@ $t_stop]
    simulate push $map
    set fh [open push.json w]
    puts $fh "{\"vdd\": $::vdd, \"t_settle\": $settle, \"current\": $current}"
    close $fh
    return [analyse push push_wave.txt push.json]
}

# The pump's currents over the vctl window and its noise at the locked vctl
proc measure_pump_sweep {icp vctl} {
    set log [simulate noise_pump [list @ICP@ [bits i $icp 6] @VCTL@ $vctl]]
    set pump {}
    foreach {-> v up down} [regexp -all -line -inline {^PUMP (\S+) (\S+) ([-+0-9.eE]+)$} $log] { lappend pump [list $v $up $down] }
    set cp {}
    foreach {-> f s} [regexp -all -line -inline {^CPNOISE (\S+) ([-+0-9.eE]+)$} $log] { lappend cp [list $f [expr {$s * $s}]] }
    if {[llength $pump] != 7 || [llength $cp] < 10} { fail "noise: results missing from the pump's noise deck log" }
    return [dict create pump $pump cp $cp]
}

# The mixer's gain select as the front end left it, as a line that holds it there in the noise deck
proc frontend_gain {} {
    global vdd
    if {![file readable frontend_wave.txt]} { fail "noise: no frontend_wave.txt for the mixer's gain select" }
    set fh [open frontend_wave.txt]; set lines [split [string trim [read $fh]] \n]; close $fh
    set level [lindex [lindex $lines end] 9]
    if {![string is double -strict $level]} { fail "noise: frontend_wave.txt holds no gain select level" }
    puts "measure: the mixer's gain select ended at [format %.3f $level] V in the front end"
    if {$level > $vdd / 2} { return "Vhit xhm.hit 0 {vdd}" }
    return "Varm xhm.arm 0 0"
}

# Noise of the pump, the mixer and limiter, and the ring stage at its bias points
proc measure_noise {band icp vctl f_if points push} {
    set sweep [measure_pump_sweep $icp $vctl]
    set pump [dict get $sweep pump]
    set cp [dict get $sweep cp]

    set fig [figures [simulate noise_lim [list @VCTL@ $vctl @FIF@ $f_if @GAIN@ [frontend_gain]]]]
    need $fig lim_gain lim_out_noise_v

    # Each bias point: vctl's pull on n1, then the noise into n1, whole and from the shared node
    # alone. The lines go to a file because ngspice's warnings break lines of its log.
    ring_with_nodes
    set shared [ring_shared_sources]
    puts "measure: noise of the ring's shared node from [join $shared {, }]"
    set sum [join [lmap name $shared { string cat onoise_$name ^2 }] " + "]
    set ring {}
    foreach point $points {
        lassign $point x v0 v1 v2
        append ring "alter vn0 dc = $v0\nalter vn1 dc = $v1\nalter vn2 dc = $v2\n"
        append ring "alter vn1 acmag = 0\nalter vctl acmag = 1\nac lin 1 1e5 1e5\nlet g = real(i(vn1))\n"
        append ring "echo \"PULL $x \$&g\" >> noise_ring.txt\ndestroy all\nalter vctl acmag = 0\nalter vn1 acmag = 1\n"

        append ring "noise v(rn1) vn1 dec 4 1e3 1e10 1\nsetplot noise1\nlet part = sqrt($sum)\n"
        append ring "let j = 0\nwhile j < length(frequency)\n  let vv = frequency\[j\]\n  let a = onoise_spectrum\[j\]\n  let b = part\[j\]\n"
        append ring "  echo \"RING $x \$&vv \$&a \$&b\" >> noise_ring.txt\n  let j = j + 1\nend\ndestroy all\n"
    }
    file delete noise_ring.txt
    simulate noise_ring [list @BAND@ [bits b $band 5] @VCTL@ $vctl @RINGPOINTS@ $ring]
    if {![file readable noise_ring.txt]} { fail "noise: the ring's noise deck wrote no noise_ring.txt" }
    set fh [open noise_ring.txt]; set text [read $fh]; close $fh

    # Split each row into the stage's own noise and the shared node's
    set stage {}
    set part {}
    foreach {-> x f whole common} [regexp -all -line -inline {^RING (\S+) (\S+) ([-+0-9.eE]+) ([-+0-9.eE]+)$} $text] {
        set own [expr {$whole * $whole - $common * $common}]
        if {$own < -1e-4 * $whole * $whole} { fail "noise: the shared node gives more noise than the whole ring at $x, $f Hz" }
        lappend stage [list $x $f [expr {max($own, 0.0)}]]
        lappend part [list $x $f [expr {$common * $common}]]
    }
    if {[llength $stage] < 29 * [llength $points]} { fail "noise: [llength $stage] rows in noise_ring.txt for [llength $points] bias points" }
    set pull [lmap {-> x g} [regexp -all -line -inline {^PULL (\S+) ([-+0-9.eE]+)$} $text] { list $x $g }]
    if {[llength $pull] != [llength $points]} { fail "noise: vctl's pull on n1 read at [llength $pull] of [llength $points] bias points" }

    set held [measure_vsn_noise $band $vctl [lindex $points 0] $push]
    return [dict create pump $pump cp $cp stage $stage shared $part pull $pull vsn [dict get $held vsn] vsn_pull [dict get $held vsn_pull] \
        lim_gain [dict get $fig lim_gain] lim_out_noise_v [dict get $fig lim_out_noise_v]]
}

# The shared node's noise with vsn held at its running level (from deck push) and the stages at
# one bias point, and the current that vctl puts into vsn there
proc measure_vsn_noise {band vctl point push} {
    set vsn [exec $::python -c "import json,sys; print(json.load(sys.stdin)\['vsn_v'\])" << $push]
    lassign $point -> v0 v1 v2
    ring_with_nodes
    set shared [ring_shared_sources]
    set total [join [lmap name $shared { string cat onoise_$name ^2 }] " + "]
    set flicker [join [lmap name $shared { string cat onoise_${name}_1overf ^2 }] " + "]
    file delete noise_vsn.txt
    simulate noise_vsn [list @BAND@ [bits b $band 5] @VCTL@ $vctl @VN0@ $v0 @VN1@ $v1 @VN2@ $v2 @VSN@ $vsn \
        @SHARED@ $total @FLICKER@ $flicker]
    if {![file readable noise_vsn.txt]} { fail "noise: the shared node's noise deck wrote no noise_vsn.txt" }
    set fh [open noise_vsn.txt]; set text [read $fh]; close $fh
    set node {}
    foreach {-> f whole slow} [regexp -all -line -inline {^VSN (\S+) ([-+0-9.eE]+) ([-+0-9.eE]+)$} $text] {
        if {$slow > $whole * (1 + 1e-6)} { fail "noise: the shared node's flicker exceeds its whole noise at $f Hz" }
        lappend node [list $f [expr {$whole * $whole}] [expr {$slow * $slow}]]
    }
    if {[llength $node] < 29} { fail "noise: [llength $node] rows in noise_vsn.txt" }
    if {![regexp -line {^PULL ([-+0-9.eE]+)$} $text -> pull]} { fail "noise: no vctl pull on the held vsn in noise_vsn.txt" }
    return [dict create vsn $node vsn_pull $pull]
}

# Bias start-up and the preset's settling
proc measure_wake {icp preset lsb vctl} {
    set start [expr {$vctl > 0.35 ? 0.2 : 0.5}]
    set log [simulate wake [list @ICP@ [bits i $icp 6] @DAC@ [bits d $preset 8] @VSTART@ $start @LSB@ $lsb]]
    set fig [figures $log]
    need $fig bias_startup_s dac_settle_s dac_final_v
    return $fig
}

# Comparator offset at five fixed seeds
proc measure_offset {vctl} {
    global vdd flo
    lassign [cell cmp] ports body
    set devices {}
    foreach {-> name fins} [regexp -all -line -inline {^(N\S+) .* nfin=(\d+)} $body] { lappend devices [string tolower $name] $fins }
    if {[llength $devices] < 8} { fail "cmp: too few devices found" }
    set tclk [expr {4.0 / $flo}]
    set tclk0 0.1e-9
    set tstop [expr {$tclk0 + $tclk / 4}]
    set span 0.02
    set halvings 7

    # Check both ends of the span, then halve it
    set trial [string map [list @TSTOP@ $tstop @VCTL@ $vctl] {let level = @VCTL@ + @D@
alter vp dc = $&level
tran 1p @TSTOP@ 0 1p
let last = length(time) - 1
let @Q@ = v(q)[last]
destroy all
}]
    set seeds {}
    foreach seed {1 2 3 4 5} {
        append seeds "setseed $seed\n"
        foreach {name fins} $devices {
            append seeds "let dv = 0.025*sgauss(0)/sqrt($fins)\nalter @n.xc.$name\[delvtrand\] = \$&dv\n"
        }
        append seeds "let lo = -$span\nlet hi = $span\n"
        append seeds [string map {@D@ lo @Q@ qlo} $trial] [string map {@D@ hi @Q@ qhi} $trial]
        append seeds "echo \"ENDS $seed \$&qlo \$&qhi\"\nlet k = 0\nwhile k < $halvings\n  let mid = (lo + hi)/2\n"
        append seeds [string map {@D@ mid @Q@ qend} $trial]
        append seeds "  if qend > vh\n    let hi = mid\n  else\n    let lo = mid\n  end\n  let k = k + 1\nend\n"
        append seeds "let mid = (lo + hi)/2\necho \"OFFSET $seed \$&mid\"\n"
    }
    set log [simulate offset [list @TCLK@ $tclk @TCLK0@ $tclk0 @VCTL@ $vctl @VDD@ $vdd @SEEDS@ $seeds]]

    # Read the flips
    set result {}
    foreach seed {1 2 3 4 5} {
        if {![regexp -line "^ENDS $seed (\\S+) (\\S+)\$" $log -> qlo qhi]} { fail "offset: seed $seed gave no decisions" }
        if {$qlo > $vdd / 2 || $qhi < $vdd / 2} { fail "offset: seed $seed does not flip within +-[expr {$span * 1e3}] mV" }
        if {![regexp -line "^OFFSET $seed (\\S+)\$" $log -> value] || ![string is double -strict $value]} { fail "offset: no result for seed $seed" }
        lappend result $value
    }
    return $result
}
