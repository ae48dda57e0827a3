#!/usr/bin/env tclsh
# Drift bench

proc usage {} {
    puts stderr "usage: tclsh benches/drift.tcl --corner NAME OUTDIR (or run it through signoff)"
    exit 2
}

# Read the options
set root [file dirname [file dirname [file normalize [info script]]]]
set corner ""
set out ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set arg [lindex $argv $i]
    switch -- $arg {
        --corner { set corner [lindex $argv [incr i]] }
        default {
            if {$out ne "" || [string match -* $arg]} usage
            set out $arg
        }
    }
}
if {$corner eq ""} {
    foreach var {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($var)]} { puts stderr "drift.tcl: $var is not set; outside signoff, give --corner"; exit 2 }
    }
    if {$out eq ""} { set out $::env(SIGNOFF_DIR) }
    set includes ".include [file normalize $::env(SIGNOFF_HEADER)]\n.include [file normalize $::env(SIGNOFF_NETLIST)]"
    set where "corner $::env(SIGNOFF_CORNER)"
} else {
    if {$out eq ""} usage
    set includes "* header from scripts/spice.tcl"
    set where "corner $corner"
}
set out [file normalize $out]
file mkdir $out
set started [clock milliseconds]
source [file join $root scripts cputime.tcl]

# Conditions: the nominal point first, then the four supply and temperature extremes
set conditions {{0.70 25} {0.665 -20} {0.665 105} {0.735 -20} {0.735 105}}
set target 6.22e9
set mid 4096
set top 8191

# The ring with its tap loads, the track DAC and the bias, all on the swept supply
# Every point starts from an operating point with the ring held off, so the bias and the track
# DAC have settled before the ring starts. Rshunt gives the band capacitors, which float when
# their switches are off, a path to ground.
set circuit {
.param vsup=0.70 band=20 code=4096 vc=0.35
.param bb0={band-2*floor(band/2)} bb1={floor(band/2)-2*floor(band/4)} bb2={floor(band/4)-2*floor(band/8)}
.param bb3={floor(band/8)-2*floor(band/16)} bb4={floor(band/16)}
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)-2*floor(code/8)}
.param c3={floor(code/8)-2*floor(code/16)} c4={floor(code/16)-2*floor(code/32)} c5={floor(code/32)-2*floor(code/64)}
.param c6={floor(code/64)-2*floor(code/128)} c7={floor(code/128)-2*floor(code/256)} c8={floor(code/256)-2*floor(code/512)}
.param c9={floor(code/512)-2*floor(code/1024)} c10={floor(code/1024)-2*floor(code/2048)} c11={floor(code/2048)-2*floor(code/4096)}
.param c12={floor(code/4096)}
Vdd vdd 0 {vsup}
Vss vss 0 0
Ven en 0 pwl(0 0 100p 0 120p {vsup})
Vctl vctl 0 {vc}
Vb0 b0 0 {bb0*vsup}
Vb1 b1 0 {bb1*vsup}
Vb2 b2 0 {bb2*vsup}
Vb3 b3 0 {bb3*vsup}
Vb4 b4 0 {bb4*vsup}
Vt0 t0 0 {c0*vsup}
Vt1 t1 0 {c1*vsup}
Vt2 t2 0 {c2*vsup}
Vt3 t3 0 {c3*vsup}
Vt4 t4 0 {c4*vsup}
Vt5 t5 0 {c5*vsup}
Vt6 t6 0 {c6*vsup}
Vt7 t7 0 {c7*vsup}
Vt8 t8 0 {c8*vsup}
Vt9 t9 0 {c9*vsup}
Vt10 t10 0 {c10*vsup}
Vt11 t11 0 {c11*vsup}
Vt12 t12 0 {c12*vsup}
Xtrk vdd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 track vdd vss trk
Xvco en vctl track b0 b1 b2 b3 b4 p0 p1 p2 vdd vss vco

* Hold the ring's track node at the DAC's level through the ring's start, and let go of it once the
* ring runs, because the start kicks the node through the footer's gate and the 6 us low-pass
* would take far longer than a run to restore it. A run from zero holds it until the DAC has
* settled, or the node would start near 0 V.
.param release=250p
Ehold hold 0 track 0 1
Shold hold xvco.tg release 0 hold_switch
Vrelease release 0 pwl(0 1 {release} 1 {release+10p} 0)
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e16

* the taps' loads
.include @TAPLOADS@
Xloads p0 p1 p2 vss tap_loads
.options method=trap rshunt=1e12
}
set circuit [string map [list @TAPLOADS@ [file join $root spice tap_loads.sp]] $circuit]

# Write the control lines of one point
# Option temp is set after each reset, since the header's .temp would hold otherwise. Four periods
# of p2 are timed after the ring has run for 0.3 ns, at 3 ps a step (54 points a cycle at 6.22 GHz).
# A point whose operating point fails runs again from zero, and is timed after the track DAC has
# settled: at ss, -20 C it is still 0.8 mV low at 8 ns, which moves the ring by 1.6 %, and within
# 0.02 mV at 20 ns.
proc point_lines {id point {zero 0}} {
    lassign $point band vsup temp code vctl tstop
    if {$tstop eq ""} { set tstop 1.4n }
    set start 0.3n
    set uic ""
    set release 250p
    if {$zero} {
        set tstop [expr {[string trimright $tstop n] + 20}]n
        set start 20.3n
        set uic uic
        set release 20n
    }
    return "alterparam band=$band
alterparam release=$release
alterparam vsup=$vsup
alterparam code=$code
alterparam vc=$vctl
reset
option temp=$temp
tran 3p $tstop 0 3p $uic
let ta = -1
let tb = -1
meas tran ta when v(p2)=[expr {$vsup / 2}] rise=2 td=$start > /dev/null
meas tran tb when v(p2)=[expr {$vsup / 2}] rise=6 td=$start > /dev/null
let f = -1
if tb gt ta
  if ta gt 0
    let f = 4/(tb - ta)
  end
end
echo \"point $id \$&f\"
destroy all"
}

# Run one deck in its own folder in the background
proc launch {dir text} {
    global corner root
    file mkdir $dir
    file delete -force [file join $dir rc] [file join $dir run.log]
    set fh [open [file join $dir deck.sp] w]; puts $fh $text; close $fh
    if {$corner ne ""} {
        set command "tclsh [file join $root scripts spice.tcl] $corner deck.sp $dir > /dev/null 2>&1"
    } else {
        set command "ngspice -b deck.sp > run.log 2>&1"
    }
    exec sh -c "cd $dir && $command; echo \$? > rc" &
}

# Wait for a deck and return its log
proc collect {dir} {
    while {![file exists [file join $dir rc]] || [file size [file join $dir rc]] == 0} { after 200 }
    set log [file join $dir run.log]
    if {![file exists $log]} { puts stderr "drift.tcl: no log in $dir"; exit 1 }
    set fh [open $log]; set text [read $fh]; close $fh
    # A point whose measure finds no crossing, or whose operating point fails, prints f = -1 and is
    # handled by the caller; any other error stops the bench.
    set rest [regsub -all -line {^.*(: measure |Transient op failed|operating point could not|Timestep too small|simulation\(s\) aborted|has no data|incomplete or empty netlist).*$} $text {}]
    if {[regexp -line -nocase {^\s*(error|fatal)\y} $rest]} {
        puts stderr "drift.tcl: ngspice failed, see $log"
        exit 1
    }
    return $text
}

# Find the track DAC nodes at each condition, for the ring decks' nodesets
# A point whose operating point still fails runs again from zero.
set nodes {xtrk.pg track}
set control ".control\nset noaskquit"
set i 0
foreach condition $conditions {
    lassign $condition vsup temp
    append control "\nalterparam vsup=$vsup\nreset\noption temp=$temp\nop"
    foreach node $nodes { append control "\nlet x = v($node)\necho \"op $i $node \$&x\"" }
    incr i
}
# The DAC's reference node and output start near their levels: from zero, the operating point at
# tt, 0.735 V, -20 C fails with a singular matrix at the reference node.
set dir [file join $out bias]
set guess ".nodeset v(xtrk.pg)=0.5 v(track)=0.2"
launch $dir "drift track DAC operating points (written by benches/drift.tcl)\n$includes\n[regsub {Xvco [^\n]*\n.*hold_switch[^\n]*\n} $circuit {}]\n$guess\n$control\n.endc\n.end"
set text [collect $dir]
set i 0
foreach condition $conditions {
    set line ".nodeset"
    foreach node $nodes {
        if {![regexp -line "^op $i $node (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            puts stderr "drift.tcl: no operating point of $node at $condition"
            exit 1
        }
        append line " v($node)=$value"
    }
    set nodeset($condition) $line
    incr i
}

# Run points, one deck a condition and two decks at a time, and return their frequencies in Hz
# A point of the band search may run too slow to be timed (0 is returned); any other must be timed.
set stage 0
proc measure {points {search 0} {retry 0}} {
    global out includes circuit stage conditions nodeset
    incr stage
    set count [llength $points]
    set decks {}
    set part 0
    foreach condition $conditions {
        set ids {}
        for {set i 0} {$i < $count} {incr i} {
            if {[lrange [lindex $points $i] 1 2] eq $condition} { lappend ids $i }
        }
        if {$ids eq ""} continue
        set control ".control\nset noaskquit"
        foreach i $ids { append control "\n[point_lines $i [lindex $points $i] $retry]" }
        lappend decks [list [file join $out stage$stage.[incr part]] \
            "drift points at [lindex $condition 0] V, [lindex $condition 1] C (written by benches/drift.tcl)\n$includes\n$circuit\n[expr {$retry ? "" : $nodeset($condition)}]\n$control\n.endc\n.end"]
    }
    set results {}
    set running {}
    foreach deck $decks {
        lassign $deck dir text
        if {[llength $running] == 2} {
            set done [lindex $running 0]
            set running [lrange $running 1 end]
            foreach {-> id f} [regexp -all -inline -line {^point (\d+) (\S+)$} [collect $done]] { dict set results $id $f }
        }
        launch $dir $text
        lappend running $dir
    }
    foreach done $running {
        foreach {-> id f} [regexp -all -inline -line {^point (\d+) (\S+)$} [collect $done]] { dict set results $id $f }
    }
    # Run a point whose operating point failed again from zero
    if {!$search && !$retry} {
        set again {}
        for {set i 0} {$i < $count} {incr i} {
            if {[dict exists $results $i] && [dict get $results $i] == -1} { lappend again $i }
        }
        if {$again ne ""} {
            puts "drift: stage $stage, [llength $again] points again"
            foreach i $again f [measure [lmap i $again { lindex $points $i }] 0 1] { dict set results $i $f }
        }
    }
    set freqs {}
    for {set i 0} {$i < $count} {incr i} {
        if {$search && [dict exists $results $i] && [dict get $results $i] == -1} {
            lappend freqs 0
            continue
        }
        if {![dict exists $results $i] || ![string is double -strict [dict get $results $i]] || [dict get $results $i] <= 0} {
            puts stderr "drift.tcl: point $i ([lindex $points $i]) not measured in stage $stage"
            exit 1
        }
        lappend freqs [dict get $results $i]
    }
    puts "drift: stage $stage, [llength $points] points measured"
    return $freqs
}

# Interpolate x where a quadratic through three points reaches y
proc solve3 {xs ys y} {
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2

    # Newton steps on the Lagrange form, from the linear estimate
    set x [expr {$x0 + ($y - $y0) * ($x2 - $x0) / double($y2 - $y0)}]
    for {set n 0} {$n < 30} {incr n} {
        set p [expr {$y0 * ($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2)) \
            + $y1 * ($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2)) \
            + $y2 * ($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
        set d [expr {$y0 * (2 * $x - $x1 - $x2) / (($x0 - $x1) * ($x0 - $x2)) \
            + $y1 * (2 * $x - $x0 - $x2) / (($x1 - $x0) * ($x1 - $x2)) \
            + $y2 * (2 * $x - $x0 - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
        if {$d == 0} break
        set x [expr {$x - ($p - $y) / $d}]
    }
    return $x
}

# Slope of the same quadratic at x
proc slope3 {xs ys x} {
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2
    return [expr {$y0 * (2 * $x - $x1 - $x2) / (($x0 - $x1) * ($x0 - $x2)) \
        + $y1 * (2 * $x - $x0 - $x2) / (($x1 - $x0) * ($x1 - $x2)) \
        + $y2 * (2 * $x - $x0 - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
}

puts "drift: $where, calibration at each of [llength $conditions] conditions, started"

# Find the band nearest 6.22 GHz at the nominal point, word 4096, vctl 0.35 V
set coarse {6 10 14 18 22 26 30}
set freqs [measure [lmap band $coarse { list $band 0.70 25 $mid 0.35 3.2n }] 1]
set guess [lindex $coarse end]
foreach band $coarse f $freqs {
    if {$f > $target} { set guess $band; break }
}
set fine {}
for {set band [expr {max(0, $guess - 4)}]} {$band <= min(31, $guess)} {incr band} { lappend fine $band }
set freqs [measure [lmap band $fine { list $band 0.70 25 $mid 0.35 3.2n }] 1]
set base [lindex $fine 0]
foreach band $fine f $freqs {
    if {$f <= $target} { set base $band }
}
puts "drift: band $base is the highest at or below 6.22 GHz at 0.70 V, 25 C"

# Measure the nominal band at every condition, word 4096, vctl 0.35 V
set points [lmap condition $conditions { list $base {*}$condition $mid 0.35 }]
foreach condition $conditions f [measure $points] {
    lassign $condition vsup temp
    set centre($base,$vsup,$temp) $f
}

# Measure the two bands either side of 6.22 GHz at each condition
# The band step is taken as a constant ratio, from bands base-4 and base at the nominal point.
set first [lsearch -exact -not $freqs 0]
set ratio [expr {([lindex $freqs end] / [lindex $freqs $first]) ** (1.0 / ([lindex $fine end] - [lindex $fine $first]))}]
set points {}
foreach condition $conditions {
    lassign $condition vsup temp
    set offset [expr {log($target / $centre($base,$vsup,$temp)) / log($ratio)}]
    set candidates($vsup,$temp) {}
    foreach band [list [expr {$base + int(floor($offset))}] [expr {$base + int(ceil($offset))}]] {
        set band [expr {max(0, min(31, $band))}]
        if {$band in $candidates($vsup,$temp)} continue
        lappend candidates($vsup,$temp) $band
        if {![info exists centre($band,$vsup,$temp)]} { lappend points [list $band $vsup $temp $mid 0.35] }
    }
}
foreach point $points f [measure $points] {
    lassign $point band vsup temp
    set centre($band,$vsup,$temp) $f
}

# Sweep vctl in the band nearest 6.22 GHz at each condition
# The band whose frequency at 0.35 V is nearest 6.22 GHz in ratio is the one whose vctl for
# 6.22 GHz is nearest 0.35 V, since neighbouring bands share their K_vco to a few percent.
set levels {0.28 0.35 0.42}
set points {}
foreach condition $conditions {
    lassign $condition vsup temp
    set best ""
    foreach band $candidates($vsup,$temp) {
        set error [expr {abs(log($centre($band,$vsup,$temp) / $target))}]
        if {$best eq "" || $error < $least} { set best $band; set least $error }
    }
    lappend points [list $best $vsup $temp $mid 0.28] [list $best $vsup $temp $mid 0.42]
    set nearest($vsup,$temp) $best
}
set freqs [measure $points]
set i 0
foreach condition $conditions {
    lassign $condition vsup temp
    set band $nearest($vsup,$temp)
    set curve($band,$vsup,$temp) [list [lindex $freqs $i] $centre($band,$vsup,$temp) [lindex $freqs [expr {$i + 1}]]]
    incr i 2
}

# Calibrate at each condition: that band, with its vctl for 6.22 GHz
set calibrated {}
foreach condition $conditions {
    lassign $condition vsup temp
    set band $nearest($vsup,$temp)
    set v [solve3 $levels $curve($band,$vsup,$temp) $target]
    lappend calibrated $band
    puts [format "drift: calibration at %.3f V, %d C: band %d, vctl %.4f V with word 4096" $vsup $temp $band $v]
}

# Measure words 0 and 8191 in the nominal band at every condition, vctl 0.35 V
# They run slower or faster than the band's own range, so they get 2.4 ns.
set points {}
foreach condition $conditions {
    lappend points [list $base {*}$condition 0 0.35 2.4n] [list $base {*}$condition $top 0.35 2.4n]
}
set freqs [measure $points]
set i 0
foreach condition $conditions {
    lassign $condition vsup temp
    set words($vsup,$temp) [list [lindex $freqs $i] $centre($base,$vsup,$temp) [lindex $freqs [expr {$i + 1}]]]
    incr i 2
}

# Measure word 4096 for every band in use at every condition
# A band calibrated at one extreme runs far from 6.22 GHz at the other, so these get 2.4 ns.
set pairs {}
foreach band [lsort -integer -unique $calibrated] {
    foreach condition $conditions { lappend pairs [list $band {*}$condition] }
}
set points {}
foreach pair $pairs {
    lassign $pair band vsup temp
    if {![info exists centre($band,$vsup,$temp)]} { lappend points [list {*}$pair $mid 0.35 2.4n] }
}
foreach point $points f [measure $points] {
    lassign $point band vsup temp
    set centre($band,$vsup,$temp) $f
}

# Estimate each pair's word for 6.22 GHz at vctl 0.35 V, then measure vctl there
# A band's frequency against the word is taken as the nominal band's at that condition, scaled to
# its own frequency at word 4096 (a quadratic through words 0, 4096 and 8191).
proc shape {vsup temp} {
    global words
    lassign $words($vsup,$temp) f0 f1 f2
    return [list [expr {$f0 / $f1}] 1.0 [expr {$f2 / $f1}]]
}
set codes [list 0 $mid $top]
set points {}
foreach pair $pairs {
    lassign $pair band vsup temp
    lassign [shape $vsup $temp] q0 q1 q2
    set want [expr {$target / $centre($band,$vsup,$temp)}]
    if {$want <= $q0} {
        set word 0
    } elseif {$want >= $q2} {
        set word $top
    } else {
        set word [expr {max(0, min($top, int(round([solve3 $codes [list $q0 $q1 $q2] $want]))))}]
    }
    set start_word($band,$vsup,$temp) $word
    set tstop [expr {$word == 0 || $word == $top ? "2.4n" : "1.4n"}]
    lappend points [list {*}$pair $word 0.32 $tstop] [list {*}$pair $word 0.38 $tstop]
}
set freqs [measure $points]
set i 0
foreach pair $pairs {
    lassign $pair band vsup temp
    lassign [lrange $freqs $i [expr {$i + 1}]] fa fb
    set kvco($band,$vsup,$temp) [expr {($fb - $fa) / 0.06}]
    set vfirst($band,$vsup,$temp) [expr {0.32 + ($target - $fa) / $kvco($band,$vsup,$temp)}]
    incr i 2
}

# Step each pair to the word that brings vctl nearest 0.35 V and measure it at 0.35 V
# The step uses the slope against the word and K_vco measured at the first word. The vctl
# needed there is 0.35 V plus the frequency error over that K_vco.
set points {}
set moved {}
foreach pair $pairs {
    lassign $pair band vsup temp
    set word $start_word($band,$vsup,$temp)
    set slope [expr {$centre($band,$vsup,$temp) * [slope3 $codes [shape $vsup $temp] $word]}]
    set step [expr {($vfirst($band,$vsup,$temp) - 0.35) * $kvco($band,$vsup,$temp) / $slope}]
    set next [expr {max(0, min($top, int(round($word + $step))))}]
    set chosen($band,$vsup,$temp) $next
    set tracked($band,$vsup,$temp) $vfirst($band,$vsup,$temp)
    if {$next != $word} {
        lappend moved $pair
        lappend points [list {*}$pair $next 0.35 [expr {$next == 0 || $next == $top ? "2.4n" : "1.4n"}]]
    }
}
foreach pair $moved f [measure $points] {
    lassign $pair band vsup temp
    set tracked($band,$vsup,$temp) [expr {0.35 + ($target - $f) / $kvco($band,$vsup,$temp)}]
    set reached($band,$vsup,$temp) $f
}

# Step again where vctl is still more than 5 mV from 0.35 V, up to three times
# The ring's frequency grows about exponentially with the word, so one step from the quadratic
# can fall short; each further step uses the secant through the last two words measured. The
# tracking loop walks the word until vctl reaches the window's middle, which this stands for.
foreach pair $moved {
    lassign $pair band vsup temp
    set last($band,$vsup,$temp) [list $start_word($band,$vsup,$temp) \
        [expr {$target - ($vfirst($band,$vsup,$temp) - 0.35) * $kvco($band,$vsup,$temp)}] \
        $chosen($band,$vsup,$temp) $reached($band,$vsup,$temp)]
}
for {set round 0} {$round < 3} {incr round} {
    set points {}
    set again {}
    foreach pair $moved {
        lassign $pair band vsup temp
        lassign $last($band,$vsup,$temp) w1 f1 w2 f2
        if {abs($tracked($band,$vsup,$temp) - 0.35) <= 0.005 || $f2 == $f1 || $w2 == $w1} continue
        set next [expr {max(0, min($top, int(round($w2 + ($target - $f2) * ($w2 - $w1) / ($f2 - $f1)))))}]
        if {$next == $w2} continue
        set chosen($band,$vsup,$temp) $next
        lappend again $pair
        lappend points [list {*}$pair $next 0.35 [expr {$next == 0 || $next == $top ? "2.4n" : "1.4n"}]]
    }
    if {$again eq ""} break
    foreach pair $again f [measure $points] {
        lassign $pair band vsup temp
        lassign $last($band,$vsup,$temp) w1 f1 w2 f2
        set last($band,$vsup,$temp) [list $w2 $f2 $chosen($band,$vsup,$temp) $f]
        set tracked($band,$vsup,$temp) [expr {0.35 + ($target - $f) / $kvco($band,$vsup,$temp)}]
    }
}

# Gather the figures over every calibration and every condition after it
set vmin 1e9
set vmax -1e9
set wmin 1e9
set wmax -1e9
foreach condition $conditions band $calibrated {
    lassign $condition vsup0 temp0
    foreach other $conditions {
        lassign $other vsup temp
        set v $tracked($band,$vsup,$temp)
        set w $chosen($band,$vsup,$temp)
        puts [format "drift: calibrated at %.3f V, %d C (band %d), run at %.3f V, %d C: word %d, vctl %.4f V" \
            $vsup0 $temp0 $band $vsup $temp $w $v]
        set vmin [expr {min($vmin, $v)}]
        set vmax [expr {max($vmax, $v)}]
        set wmin [expr {min($wmin, $w)}]
        set wmax [expr {max($wmax, $w)}]
    }
}

# Authority and the largest step in the nominal band, scaled to 6.22 GHz
# Every unit of the DAC is the same device, so a step of one word is the local slope of the
# frequency; the largest slope of the quadratic over 0..8191 is at one of its ends.
set authority 1e9
set lsb 0
foreach condition $conditions {
    lassign $condition vsup temp
    lassign $words($vsup,$temp) f0 f1 f2
    set authority [expr {min($authority, 100.0 * ($f2 - $f0) / $f1)}]
    foreach x [list 0 $top] f [list $f0 $f2] {
        set step [expr {[slope3 $codes [list $f0 $f1 $f2] $x] / $f * $target / 1e6}]
        set lsb [expr {max($lsb, $step)}]
    }
    puts [format "drift: band %d at %.3f V, %d C: %.4f, %.4f, %.4f GHz at words 0, 4096, 8191" \
        $base $vsup $temp [expr {$f0 / 1e9}] [expr {$f1 / 1e9}] [expr {$f2 / 1e9}]]
}

# The ring's own drift at the nominal band, word 4096, vctl 0.35 V
set f0 $centre($base,0.70,25)
set cold [expr {($centre($base,0.665,-20) + $centre($base,0.735,-20)) / 2}]
set hot [expr {($centre($base,0.665,105) + $centre($base,0.735,105)) / 2}]
set low [expr {($centre($base,0.665,-20) + $centre($base,0.665,105)) / 2}]
set high [expr {($centre($base,0.735,-20) + $centre($base,0.735,105)) / 2}]
puts [format "drift: band %d, word 4096, vctl 0.35 V: %.1f ppm/C over temperature, %.2f GHz/V of supply" \
    $base [expr {1e6 * ($hot - $cold) / 125.0 / $f0}] [expr {($high - $low) / 0.07 / 1e9}]]

set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
puts "drift: ended after [format %.1f $seconds] s ([format %.1f [children_cpu]] s of CPU)"
puts "drift_vctl_min_v = [format %.4f $vmin]"
puts "drift_vctl_max_v = [format %.4f $vmax]"
puts "drift_vctl_span_v = [format %.4f [expr {$vmax - $vmin}]]"
puts "drift_track_min = $wmin"
puts "drift_track_max = $wmax"
puts "drift_track_lsb_mhz = [format %.3f $lsb]"
puts "drift_track_authority_pct = [format %.1f $authority]"
