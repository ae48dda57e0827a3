#!/usr/bin/env tclsh
# papyx loop deck writer
package require json

proc usage {} {
    puts stderr "usage: loopdeck.tcl --core transistor|behavioural --stimulus FILE --blocks FILE --out DIR \[--header FILE --netlist FILE\]"
    exit 2
}
proc fail {message} { puts stderr "loopdeck.tcl: $message"; exit 1 }

# Read the options
array set opt {--core "" --stimulus "" --blocks "" --out "" --header "" --netlist ""}
foreach {key value} $argv {
    if {![info exists opt($key)] || $value eq ""} usage
    set opt($key) $value
}
foreach key {--core --stimulus --blocks --out} { if {$opt($key) eq ""} usage }
set core $opt(--core)
if {$core ni {transistor behavioural}} usage
set root [file dirname [file dirname [file normalize [info script]]]]

# Read the block figures and the stimulus
foreach key {--stimulus --blocks} {
    if {![file readable $opt($key)]} { fail "cannot read $opt($key)" }
}
set fh [open $opt(--blocks)]; set text [read $fh]; close $fh
if {[catch {json::json2dict $text} blocks]} { fail "$opt(--blocks) is not JSON: $blocks" }
# A transistor core needs only the codes and the DAC (the codes.json of scripts/measure.tcl's
# first stage); the behavioural core needs every block figure
set need {vdd flo_hz frac tuning band icp_code preset_word vctl_lock_v dac_zero_v dac_lsb_v}
if {$core eq "behavioural"} {
    lappend need icp_per_code_a cp_mismatch_by_vctl r1_ohm c1_f c2_f td_s t_pfd_s products \
        div_delay_s dac_settle_s bias_startup_s ring_startup_s track_hold
}
foreach key $need {
    if {![dict exists $blocks $key]} { fail "$opt(--blocks) has no key $key" }
}
set fh [open $opt(--stimulus)]; set text [read $fh]; close $fh
set stimulus [regsub -all -line {^\s*#.*$} $text ""]
if {[catch {dict size $stimulus}]} { fail "$opt(--stimulus) is not a Tcl dict" }
set keys {flo_hz frac band icp preset mash vctl_start_v t_bias_on t_dac_on t_ring_on
    t_preset_open t_pump_on t_div_release t_stop t_step seed}
foreach key $keys {
    if {![dict exists $stimulus $key]} { fail "$opt(--stimulus) has no key $key" }
}
dict for {key value} $stimulus {
    if {$key ni [concat $keys preset_offset_v preset_v lo_pm save_pfd track]} { fail "$opt(--stimulus): unknown key $key" }
}

# Take "blocks" entries from the block figures
proc pick {key blockkey} {
    set value [dict get $::stimulus $key]
    if {$value eq "blocks"} { set value [dict get $::blocks $blockkey] }
    return $value
}
set flo [pick flo_hz flo_hz]
set frac [pick frac frac]
set band [pick band band]
set icp [pick icp icp_code]
set vstart [pick vctl_start_v vctl_lock_v]
set zero [dict get $blocks dac_zero_v]
set lsb [dict get $blocks dac_lsb_v]
set preset [dict get $stimulus preset]
if {$preset eq "blocks"} {
    set preset [dict get $blocks preset_word]
} elseif {$preset eq "lock"} {
    # the word the comparator would capture at lock, shifted by its offset
    set offset 0.0
    if {[dict exists $stimulus preset_offset_v]} { set offset [dict get $stimulus preset_offset_v] }
    set preset [expr {int(round(([dict get $blocks vctl_lock_v] + $offset - $zero) / $lsb))}]
}
lassign [dict get $stimulus mash] acc1 acc2

# The behavioural DAC can hold the preset word at a stated level, so that the model starts from
# its own lock plus the same offset as a transistor core whose DAC sits between two model words
set dac_zero $zero
if {[dict exists $stimulus preset_v]} {
    set level [dict get $stimulus preset_v]
    if {$core ne "behavioural"} { fail "preset_v is for the behavioural core; a transistor DAC holds its own level" }
    if {![string is double -strict $level] || abs($level - ($zero + $lsb * $preset)) > $lsb} {
        fail "preset_v = $level is not within one step of word $preset ([expr {$zero + $lsb * $preset}] V)"
    }
    set dac_zero [expr {$level - $lsb * $preset}]
}

# Hold the track word at the calibration's mid word unless the table gives one
set track 4096
if {[dict exists $stimulus track]} { set track [dict get $stimulus track] }
foreach {name value low high} [list frac $frac 0 65535 band $band 0 31 icp $icp 0 63 preset $preset 0 255 track $track 0 8191 acc1 $acc1 0 65535 acc2 $acc2 0 65535] {
    if {![string is integer -strict $value] || $value < $low || $value > $high} { fail "$name = $value is outside $low..$high" }
}
foreach key {t_bias_on t_dac_on t_ring_on t_preset_open t_pump_on t_div_release t_stop t_step vctl_start_v} {
    if {![string is double -strict [pick $key vctl_lock_v]]} { fail "$key is not a number" }
    set t($key) [pick $key vctl_lock_v]
}
if {![string is double -strict $flo]} { fail "flo_hz is not a number" }
set vdd [dict get $blocks vdd]

# LO: a square, or phase-modulated by {amplitude_rad frequency_hz} for an injection
set lo "Vlo lo_s 0 pulse(0 {vdd} 0 30p 30p {0.5/flo-30p} {1/flo})"
if {[dict exists $stimulus lo_pm]} {
    lassign [dict get $stimulus lo_pm] pm_amplitude pm_frequency
    if {![string is double -strict $pm_amplitude] || ![string is double -strict $pm_frequency]} {
        fail "lo_pm must be {amplitude_rad frequency_hz}"
    }
    set lo "Blo lo_s 0 V = {vdd}/2*(1 + tanh(8*sin(2*pi*{flo}*time + $pm_amplitude*sin(2*pi*$pm_frequency*time))))"
}
set save "v(clk_out) v(vctl)"
set write "wrdata loop_wave.txt v(clk_out) v(vctl)"
if {[dict exists $stimulus save_pfd] && [dict get $stimulus save_pfd]} {
    append save " v(clk_div) v(ifd)"
    append write "\nwrdata pfd_wave.txt v(clk_div) v(ifd)"
}
file mkdir $opt(--out)
set dir [file normalize $opt(--out)]

# Play the MASH back from a table
# The MASH has no analog input, so its codes are taken from rtl/mash2.sv in Icarus before the run
# and replayed by a d_state machine clocked by the divider, one state a cycle. This keeps a second
# simulator out of the transient. The table holds half as many cycles again as the fastest band
# can run, and its last state holds.
set fmax 0.0
foreach row [dict get $blocks tuning] { set fmax [expr {max($fmax, [lindex $row 2])}] }
set count [expr {int(ceil(1.5 * $t(t_stop) * $fmax / 15.0)) + 64}]
set vvp [file join $dir mash2_seq.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root model mash2_seq.sv] [file join $root rtl mash2.sv] 2>@1} why]} {
    fail "iverilog: $why"
}
if {[catch {exec vvp -n $vvp +frac=$frac +count=$count +acc1=$acc1 +acc2=$acc2} digits]} {
    fail "vvp mash2_seq: $digits"
}
set digits [join [split $digits] ""]
if {![regexp {^[0-3]+$} $digits] || [string length $digits] != $count} {
    fail "mash2_seq gave [string length $digits] codes, not $count"
}
set fh [open [file join $dir mash_state.txt] w]
puts $fh "* MASH codes m1 m0 for frac $frac from {$acc1 $acc2} (written by scripts/loopdeck.tcl): state, m1 m0, in -> next"
puts $fh "0 0s 1s 0 -> 1"
for {set k 1} {$k <= $count} {incr k} {
    set m [string index $digits [expr {$k - 1}]]
    puts $fh "$k [expr {$m >> 1}]s [expr {$m & 1}]s 0 -> [expr {min($k + 1, $count)}]"
}
close $fh

# Write the behavioural core's tables, state file and parameters
proc bits {value count prefix} {
    set lines {}
    for {set i 0} {$i < $count} {incr i} {
        lappend lines "V$prefix$i ${prefix}_s$i 0 {vdd*[expr {($value >> $i) & 1}]}"
        lappend lines "R$prefix$i ${prefix}_s$i $prefix$i 200"
    }
    return [join $lines \n]
}
set instance ""
if {$core eq "behavioural"} {
    # band table: frequency in GHz against the band code and vctl (Lagrange through the points)
    set points {}
    foreach row [dict get $blocks tuning] {
        lassign $row b v f
        dict set table $b $v [expr {$f / 1e9}]
        if {$v ni $points} { lappend points $v }
    }
    set points [lsort -real $points]
    if {[llength $points] < 2} { fail "the tuning table needs two vctl points a band" }
    set fh [open [file join $dir tables.sp] w]
    puts $fh "* tables of the behavioural core (written by scripts/loopdeck.tcl)"
    puts $fh ".subckt papyx_tables b0 b1 b2 b3 b4 vctl fghz mism vss"
    set sum [join [lmap i {0 1 2 3 4} {expr {"[expr {1 << $i}]*(v(b$i)>[expr {$vdd / 2}])"}}] " + "]
    puts $fh "Bn n vss V = $sum"
    set terms {}
    foreach v $points j [lsearch -all $points *] {
        set pairs {}
        foreach b [lsort -integer [dict keys $table]] {
            if {![dict exists $table $b $v]} { fail "band $b has no point at vctl $v" }
            lappend pairs $b [dict get $table $b $v]
        }
        puts $fh "Bf$j f$j vss V = pwl(v(n), [join $pairs {, }])"
        set factor "v(f$j)"
        foreach u $points {
            if {$u != $v} { append factor "*(v(vctl)-$u)/([expr {$v - $u}])" }
        }
        lappend terms $factor
    }
    puts $fh "Bf fghz vss V = [join $terms { + }]"
    set pairs {}
    set mis [lsort -real -index 0 [dict get $blocks cp_mismatch_by_vctl]]
    lappend pairs -1 [lindex $mis 0 1]
    foreach row $mis { lappend pairs {*}$row }
    lappend pairs 2 [lindex $mis end 1]
    puts $fh "Bm mism vss V = pwl(v(vctl), [join $pairs {, }])"
    puts $fh ".ends papyx_tables"
    close $fh

    # divider states: k counts ring edges, out is high for k = 0..7, the ratio is taken at k = 9
    set fh [open [file join $dir mmd_state.txt] w]
    puts $fh "* divider 15..18 (written by scripts/loopdeck.tcl): state, out, m1 m0 -> next"
    set base {15 10 16 15 17 21 18 28}
    set index {}
    for {set k 0} {$k < 10} {incr k} { dict set index $k,any $k }
    foreach {r b} $base {
        for {set k 10} {$k < $r} {incr k} { dict set index $k,$r [expr {$b + $k - 10}] }
    }
    dict for {key state} $index {
        lassign [split $key ,] k r
        set out [expr {$k < 8 ? "1s" : "0s"}]
        foreach m {0 1 2 3} {
            set inputs "[expr {$m >> 1}] [expr {$m & 1}]"
            if {$k < 9} {
                set next [expr {$k + 1}]
            } elseif {$k == 9} {
                set next [dict get $index 10,[expr {15 + $m}]]
            } elseif {$k == $r - 1} {
                set next 0
            } else {
                set next [dict get $index [expr {$k + 1}],$r]
            }
            puts $fh "$state $out $inputs -> $next"
        }
    }
    close $fh

    # postfilter poles: three real poles that put the image at its measured level
    set fif [expr {1.0 / [dict get $blocks t_pfd_s]}]
    set fpost 700e6
    set lofeed 0.0
    set hold [expr {0.25 / $flo}]
    foreach product [dict get $blocks products] {
        set name [dict get $product name]
        set level [dict get $product level_dbc]
        set fp [dict get $product f_hz]
        if {[string match -nocase *image* $name]} {
            # Keep the poles above f_IF/4.5, where they take about 40 dB off the IF. Three poles
            # never reject an image by more than 60 log10(f_image/f_IF) dB, and chasing a level
            # beyond that drove the poles to the search's floor and buried the IF, so no IF edge
            # ever released the divider. Such an image is modelled somewhat too high.
            set low [expr {$fif / 4.5}]; set high 1e11
            for {set i 0} {$i < 100} {incr i} {
                set mid [expr {sqrt($low * $high)}]
                set rejection [expr {30.0 * log10((1 + ($fp / $mid)**2) / (1 + ($fif / $mid)**2))}]
                if {$rejection > -$level} { set low $mid } else { set high $mid }
            }
            set fpost $mid
            set rejection [expr {30.0 * log10((1 + ($fp / $fpost)**2) / (1 + ($fif / $fpost)**2))}]
            if {$rejection < -$level - 0.5} {
                puts "loopdeck: image modelled at [format %.1f [expr {-$rejection}]] dBc, not the measured [format %.1f $level] dBc"
            }
        }
    }
    foreach product [dict get $blocks products] {
        if {[string match -nocase *feed* [dict get $product name]]} {
            # IF at the limiter input: half the taps' difference (0.37 V at 0.7 V), halved by the
            # track-and-hold, through the three poles
            set gain [expr {(1 + ($fif / $fpost)**2) ** -1.5}]
            set lofeed [expr {0.53 * $vdd * 0.5 * $gain * 10 ** ([dict get $product level_dbc] / 20.0)}]
        }
    }
    set delay [expr {3.0 / (2 * 3.141592653589793 * $fpost) / (1 + ($fif / $fpost)**2)}]
    set tlim [expr {max(1e-12, [dict get $blocks td_s] - $delay - $hold)}]
    set c1 [dict get $blocks c1_f]
    set c2 [dict get $blocks c2_f]
    set vword [expr {$dac_zero + $lsb * $preset}]
    set rdac [expr {[dict get $blocks dac_settle_s] / (($c1 + $c2) * log($vword / $lsb))}]
    expr {srand([dict get $stimulus seed])}
    set ph0 [expr {rand()}]

    # The ring's start kicks its track node, which the band table holds (the tuning reads a ring
    # just woken) and the low-pass takes back over microseconds
    set hold [dict get $blocks track_hold]
    set track_wake [expr {[dict get $hold hz_per_v] * [dict get $hold kick_v] / 1e9}]
    set track_tau [dict get $hold tau_s]
    puts "loopdeck: the ring's start kicks its track node by [format %+.3f [expr {[dict get $hold kick_v] * 1e3}]] mV, so it wakes [format %+.2f [expr {$track_wake * 1e3}]] MHz off its settled frequency, restored in [format %.2f [expr {$track_tau * 1e6}]] us"
    set instance " papyx_core_beh vdd_v=$vdd r1=[dict get $blocks r1_ohm] c1=$c1 c2=$c2
+ icp_per_code=[dict get $blocks icp_per_code_a] fpost=$fpost tlim=$tlim
+ div_delay=[dict get $blocks div_delay_s] dac_zero=$dac_zero dac_lsb=$lsb rdac=$rdac
+ bias_startup=[dict get $blocks bias_startup_s] ring_startup=[dict get $blocks ring_startup_s]
+ ph0=$ph0 fnom=[expr {4.0 * $flo * (16 + $frac / 65536.0) / (15 + $frac / 65536.0)}] lofeed=$lofeed flo=$flo
+ track_wake=$track_wake track_tau=$track_tau track_on=$t(t_ring_on)"
    set includes ".include $root/model/papyx_core_beh.sp\n.include tables.sp"
} else {
    set instance " papyx_core"
    set includes ".include $root/spice/papyx_core.sp"
    set ph0 ""
}
if {$opt(--header) ne ""} { set includes ".include $opt(--header)\n$includes" }
if {$opt(--netlist) ne ""} { set includes ".include $opt(--netlist)\n$includes" }

# Read where the track DAC leaves its own nets and the ring's track node (tg), from an operating
# point of trk and vco alone. A deck started from power-up (uic) starts them there, as standby
# leaves them, because the DAC's mirror would overshoot from zero and the low-pass would carry
# that into tg for microseconds.
proc track_hold {word} {
    global opt dir
    if {$opt(--header) eq "" || $opt(--netlist) eq ""} { fail "a transistor core needs --header and --netlist" }
    set fh [open $opt(--netlist)]; set text [read $fh]; close $fh
    if {![regexp -nocase {\n\.subckt vco (.*?)\n\.ends} "\n$text" -> body]} { fail "$opt(--netlist) has no vco cell" }
    if {![regexp {\stg\s} $body]} { return "" }
    # cut the cell out by position, because a regexp's first quantifier sets its greediness
    set at [string first "\n.subckt trk " "\n[string tolower $text]"]
    if {$at < 0} { fail "$opt(--netlist) has no trk cell" }
    set cell [string range "\n$text" $at+1 [expr {[string first "\n.ends" "\n$text" $at] - 1}]]
    set lines [split $cell \n]
    set ports [lrange [lindex $lines 0] 2 end]
    set body [join [lrange $lines 1 end] \n]
    set nets {}
    foreach line [split $body \n] {
        if {[regexp {^N\S* (\S+) (\S+) (\S+) } $line -> d g s] || [regexp {^R\S* (\S+) (\S+) ()} $line -> d g s]} {
            foreach net [list $d $g $s] { if {$net ne "" && $net ni $ports && $net ni $nets} { lappend nets $net } }
        }
    }
    set fh [open [file join $dir track_hold.sp] w]
    puts $fh "papyx track hold, operating point (written by scripts/loopdeck.tcl)
.include $opt(--header)
.include $opt(--netlist)
Vdd vdd 0 {vdd}
Vctl vctl 0 0.35
[bits $word 13 t]
Xtrk vdd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 track vdd 0 trk
Xvco vdd vctl track 0 0 0 0 0 p0 p1 p2 vdd 0 vco
.options rshunt=1e10
.control
op
[join [lmap net [concat xvco.tg track [lmap net $nets {string cat xtrk.$net}]] {string cat "let held = v($net)\necho \"HELD $net \$&held\""}] \n]
.endc
.end"
    close $fh
    if {[catch {exec ngspice -b [file join $dir track_hold.sp] 2>@1} log]} { fail "the track hold's operating point failed: [string range $log end-800 end]" }
    set ics {}
    foreach net [concat xvco.tg track [lmap net $nets {string cat xtrk.$net}]] {
        if {![regexp -line "^HELD [string map {. \\.} $net] (\[-+0-9.eE\]+)\$" $log -> value]} { fail "the track hold's operating point gave no $net" }
        lappend ics "v(xcore.$net)=$value"
    }
    return [join $ics]
}
set held_track ""
if {$core eq "transistor"} { set held_track [track_hold $track] }

# Write the deck
proc step {name on {off ""}} {
    set line "V$name ${name}_s 0 pwl(0 0 $on 0 [expr {$on + 20e-12}] {vdd}"
    if {$off ne ""} { append line " $off {vdd} [expr {$off + 20e-12}] 0" }
    return "$line)\nR$name ${name}_s $name 200"
}
# Pick the integration method
set options ".options method=trap rshunt=1e10"
if {$core eq "behavioural"} {
    set options "* Gear, not trap: with trap, ngspice can stop at a divider output event that lands within\n* rounding of a time point and take zero-length steps without end\n.options method=gear rshunt=1e10"
}
set fh [open [file join $dir loop.sp] w]
puts $fh "papyx loop, $core core, stimulus [file tail $opt(--stimulus)]
$includes
.param flo=$flo
Vdd vdd 0 {vdd}

* LO through its source impedance
$lo
Rlo lo_s lo 100

* wake sequence
[step en_bias $t(t_bias_on)]
[step en_dac $t(t_dac_on)]
[step preset $t(t_dac_on) $t(t_preset_open)]
[step en_vco $t(t_ring_on)]
[step en_hm $t(t_ring_on)]
[step en_obuf $t(t_ring_on)]
[step en_cp $t(t_pump_on)]
Ven_lo4 en_lo4 0 {vdd}
Vcmpclk cmpclk 0 0

* saved codes: band $band, pump $icp, preset word $preset, track word $track
[bits $band 5 b]
[bits $icp 6 i]
[bits $preset 8 d]
[bits $track 13 t]

* divider released on the first IF edge after t_div_release
.model bsl adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bout dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
Vgo go_a 0 pwl(0 0 $t(t_div_release) 0 [expr {$t(t_div_release) + 20e-12}] {vdd})
ago \[go_a ifd clk_div\] \[go ifdd clkd\] bsl
azero zero pull0
.model pull0 d_pulldown(load=0)
arel go ifdd zero zero run runb dff_rel
.model dff_rel d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
arst \[runb\] \[rst_div\] bout

* MASH (rtl/mash2.sv, saved state $acc1 $acc2) played back a divider cycle at a time
Vrst rstn_a 0 pwl(0 {vdd} 50p {vdd} 60p 0 1n 0 1.01n {vdd})
actl \[rstn_a\] \[rstn\] bsl
arstm rstn mreset inv_m
.model inv_m d_inverter(rise_delay=1p fall_delay=1p)
amash \[zero\] clkd mreset \[m1d m0d\] mash_m
.model mash_m d_state(clk_delay=5p reset_delay=5p state_file=\"mash_state.txt\" reset_state=0)
am \[m1d m0d\] \[m1 m0\] bout

xcore lo clk_out clk_div lo4 cmpq vctl ifd
+ en_bias en_vco en_hm en_cp en_obuf en_dac en_lo4 preset rst_div cmpclk
+ b0 b1 b2 b3 b4 i0 i1 i2 i3 i4 i5 d0 d1 d2 d3 d4 d5 d6 d7 m0 m1
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 vdd 0
+$instance

* the ADC's clock load
Cload clk_out 0 20f

.ic v(vctl)=$vstart
[expr {$held_track eq "" ? "" : "* the track DAC and the ring's track node, as standby leaves them\n.ic $held_track"}]
$options
.save $save
.control
set wr_singlescale
set wr_vecnames
* a control voltage outside the DAC's window means the loop ran away: stop there
stop when v(vctl) > 0.6
stop when v(vctl) < 0.1
* a run that needs three times its expected steps is stopped rather than left to crawl
stop after [expr {int(3 * $t(t_stop) / $t(t_step)) + 20000}]
tran 1p $t(t_stop) 0 $t(t_step)
$write
.endc
.end"
close $fh

set fh [open [file join $dir stimulus.txt] w]
puts $fh "core $core\nflo_hz $flo\nfrac $frac\nband $band\nicp $icp\npreset $preset\nmash {$acc1 $acc2}\nrestart_phase_cycles $ph0"
close $fh
puts "loopdeck: wrote [file join $dir loop.sp] ($core core, band $band, icp $icp, preset $preset, frac $frac)"
