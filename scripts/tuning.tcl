#!/usr/bin/env tclsh
# Ring tuning table

proc usage {} {
    puts stderr "usage: tclsh scripts/tuning.tcl \[--corner NAME \[--temp C\]\] \[--bands LIST\] \[--vctl LIST\] OUTDIR"
    exit 2
}

# Sum the CPU time of finished children
proc children_cpu {} {
    set fh [open /proc/self/stat]; set stat [read $fh]; close $fh
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}]
}

# Read the options
set corner ""
set temp ""
set bands {}
for {set band 31} {$band >= 0} {incr band -1} { lappend bands $band }
set levels {0.2 0.35 0.5}
set out ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set arg [lindex $argv $i]
    switch -- $arg {
        --corner { set corner [lindex $argv [incr i]] }
        --temp { set temp [lindex $argv [incr i]] }
        --bands { set bands [lindex $argv [incr i]] }
        --vctl { set levels [lindex $argv [incr i]] }
        default {
            if {$out ne "" || [string match -* $arg]} usage
            set out $arg
        }
    }
}
if {$out eq ""} usage
foreach band $bands {
    if {![string is integer -strict $band] || $band < 0 || $band > 31} { puts stderr "tuning.tcl: no band $band"; exit 2 }
}
set bands [lsort -integer -decreasing -unique $bands]
foreach level $levels {
    if {![string is double -strict $level]} { puts stderr "tuning.tcl: vctl $level is not a number"; exit 2 }
}
if {[llength $levels] < 2} { puts stderr "tuning.tcl: give at least two vctl levels"; exit 2 }
if {$corner eq ""} {
    foreach var {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($var)]} { puts stderr "tuning.tcl: $var is not set; outside signoff, give --corner"; exit 2 }
    }
    if {$temp ne ""} { puts stderr "tuning.tcl: --temp goes with --corner (under signoff the header sets it)"; exit 2 }
    set includes ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)"
} else {
    set includes "* header from scripts/spice.tcl"
}
set root [file dirname [file dirname [file normalize [info script]]]]
set out [file normalize $out]
set work [file join $out tuning]
file mkdir $work
file delete [file join $out tuning.txt]

# Nominal frequency of each band at the last vctl level (tt, 25 C, 0.5 V), in GHz
set nominal_ghz {
    3.21 3.28 3.37 3.45 3.55 3.64 3.74 3.85 3.96 4.08 4.20 4.33 4.47 4.62 4.77 4.94
    5.11 5.30 5.49 5.70 5.92 6.15 6.40 6.67 6.95 7.24 7.55 7.88 8.23 8.60 8.98 9.37
}

# Build the vctl staircase
set pwl "0 [lindex $levels 0]"
set ramps {}
for {set i 1} {$i < [llength $levels]} {incr i} {
    append pwl " {w$i} [lindex $levels [expr {$i - 1}]] {w$i+20p} [lindex $levels $i]"
    lappend ramps "w$i=${i}n"
}

# Write the deck
set circuit {ring tuning, bands @BANDS@ at vctl @LEVELS@ V (written by scripts/tuning.tcl)
@INCLUDES@
.param band=@BAND@ wake=120p @RAMPS@
.param bb0={band-2*floor(band/2)} bb1={floor(band/2)-2*floor(band/4)} bb2={floor(band/4)-2*floor(band/8)}
.param bb3={floor(band/8)-2*floor(band/16)} bb4={floor(band/16)}
Vdd vdd 0 {vdd}
Vss vss 0 0

* Start from an operating point with en low for 100 ps. The track DAC's own operating point and
* the bank nodes are held (the .ic lines), and the other nodes start from the ring's operating
* point at band 0 (the .nodeset line). Behind an open band switch a bank node has no operating
* point of its own (rshunt only gives it a path to ground), and left free it makes the solver
* fail on some bands at ss and ff, so it keeps the value it had with every switch closed. From
* uic the DAC's reference node would take several ns to settle.
Ven en 0 pwl(0 0 100p 0 {wake} {vdd})
Vctl vctl 0 pwl(@PWL@)
Vb0 b0 0 {bb0*vdd}
Vb1 b1 0 {bb1*vdd}
Vb2 b2 0 {bb2*vdd}
Vb3 b3 0 {bb3*vdd}
Vb4 b4 0 {bb4*vdd}
@TRACK@
Xvco en vctl track b0 b1 b2 b3 b4 p0 p1 p2 vdd vss vco

* The taps carry passive equivalents of their loads (spice/tap_loads.sp). Against the real hm
* (sampling), mmd and obuf the frequency agrees within 0.01 % (bands 0, 20 and 31 at tt) and
* the run takes four times longer.

.include @TAPLOADS@
Xloads p0 p1 p2 vss tap_loads
@START_STATE@

.options method=trap rshunt=1e12
}
set control {.control
set noaskquit
@VECTORS@
let vh = @vdd[dc]/2
let freq = vector(n)*0
let fwindow = vector(n)*0
let opens = vector(n)*0
let closes = vector(n)*0
let start = @START@
let ramp = 20p
let points = 50

* Each level is read in a window that opens half a cycle after start or 1.5 cycles after its vctl
* step, and lasts 3.2 cycles of the window frequency. With the phase of the time step against the
* ring, its period moves by up to 0.25 % from one cycle to the next, in a beat of 2 to 20 cycles,
* so every whole period of the rising and falling edges of all three taps is timed. The reading
* then moves by up to 0.05 % with the window's place in the beat.
let lead = 0.5
let settle = 1.5
let span = 3.2

* A band sizes its run from a short pilot at the last vctl level, or, below a band measured just
* before it, from that band's frequency at the last level scaled by their nominal ratio and set
* 1 % high: adjacent bands keep their nominal ratio within 2 % at every corner and temperature,
* and the step check below accepts a sizing 2.9 % low to 14 % high. The pilot's step and length
* come from the band's nominal frequency at tt, 25 C, for a ring up to 1.5 times faster or 0.55
* times as fast. Its step is kept at 50 points a cycle of the fast ring: at 20 points a cycle of
* it the low bands stopped at tt with a timestep too small on the ring's nodes.
let pilotstart = @PILOT@
let fast = 1.5
let slow = 0.55
* The step is set 3 % finer than the pilot reads, which covers the pilot's error after one
* period. The windows below the last level allow for 40 %/V less frequency. The ring's gain
* reaches about 50 %/V at ss, -20 C, where the low windows hold a few % fewer cycles and no
* band has run short.
let margin = 1.03
let slope = 0.4
let failures = 0
let k = 0
let i = 0
let band = 0
let tries = 0
let done = 0
let short = 0
let found = 0
let ran = 0
let slowed = 0
let step = 0
let tw = 0
let tend = 0
let tfrom = 0
let tstop = 0
let ratio = 0
let tfirst = -1
let tlast = -1
let tnext = -1
let first = 1
let second = 2
let whole = 0
let spent = 0
let cycles = 0
let f = 0
let fpilot = 0
let fprev = -1
let predict = 1.01
let fstep = 0
while k lt count
  let band = bands[k]
  alterparam band=$&band
  if slowed gt 0
    alterparam wake=120p
    let slowed = 0
  end

  * predict the band from the one above, or time its pilot
  let fpilot = -1
  if k gt 0
    if fprev gt 0
      if bands[k-1] eq band + 1
        let fpilot = predict*fprev*nominal[k]/nominal[k-1]
      end
    end
  end
  if fpilot lt 0
    * time the pilot
    let i = 1
    while i lt n
      let tw = i*25p
      alterparam w$&i=$&tw
      let i = i + 1
    end
    let step = 1/(points*fast*nominal[k])
    let tstop = pilotstart + 3.5/(slow*nominal[k])
    let tries = 0
    while tries lt 2
      let tries = tries + 1
      let ran = 0
      reset
      tran $&step $&tstop 0 $&step @UIC@
      let ran = length(time)
      let tfirst = -1
      let tlast = -1
      meas tran tfirst when v(p2)=$&vh rise=2 td=$&pilotstart > /dev/null
      meas tran tlast when v(p2)=$&vh rise=3 td=$&pilotstart > /dev/null
      if tlast gt tfirst
        if tfirst gt 0
          let fpilot = 1/(tlast - tfirst)
        end
      end
      destroy all
      let tries = 2
      if fpilot lt 0
        if ran gt 1
          if slowed = 0
            alterparam wake=130p
            let slowed = 1
            let tries = 1
          end
        end
      end
    end
    if fpilot lt 0
      echo tuning: band $&band ran slower than its pilot allows
    end
  end

  * size the windows and the step
  let fstep = margin*fpilot
  let i = 0
  while i lt n
    let fwindow[i] = fpilot*(1 - slope*abs(levels[n-1] - levels[i]))
    if fwindow[i] lt 0.25*fpilot
      let fwindow[i] = 0.25*fpilot
    end
    let i = i + 1
  end
  let tries = 0
  let done = 0
  if fpilot lt 0
    let failures = failures + 1
    let freq = vector(n)*0 - 1
    let done = 1
  end
  while done = 0
    let tries = tries + 1

    * place the windows and the vctl steps
    let step = 1/(points*fstep)
    let tw = start + lead/fwindow[0]
    let i = 0
    while i lt n
      let opens[i] = tw
      let closes[i] = tw + span/fwindow[i]
      let i = i + 1
      if i lt n
        let tw = closes[i-1]
        alterparam w$&i=$&tw
        let tw = tw + ramp + settle/fwindow[i]
      end
    end
    let tstop = closes[n-1]
    let ran = 0
    reset
    tran $&step $&tstop 0 $&step @UIC@
    let ran = length(time)

    * time the whole periods of each edge in each window
    * ngspice may time the first crossing after "from" from the point before it, so the search
    * opens two steps early and skips a crossing that falls before the window.
    let short = 0
    let found = 0
    let i = 0
    while i lt n
      let tw = opens[i]
      let tend = closes[i]
      let tfrom = tw - 2*step
      let spent = 0
      let cycles = 0
      foreach tap p0 p1 p2
        foreach edge rise fall
          let first = 1
          let tfirst = -1
          let tlast = -1
          meas tran tfirst when v($tap)=$&vh $edge=1 from=$&tfrom to=$&tend > /dev/null
          if tfirst lt tw
            let first = 2
            let tfirst = -1
            meas tran tfirst when v($tap)=$&vh $edge=2 from=$&tfrom to=$&tend > /dev/null
          end
          meas tran tlast when v($tap)=$&vh $edge=last from=$&tfrom to=$&tend > /dev/null

          * count the periods by the first one
          let whole = 0
          if tfirst gt 0
            let found = found + 1
            if tlast gt tfirst
              let second = first + 1
              let tnext = -1
              meas tran tnext when v($tap)=$&vh $edge=$&second from=$&tfrom to=$&tend > /dev/null
              let whole = floor((tlast - tfirst)/(tnext - tfirst) + 0.5)
            end
          end
          if whole gt 0
            let spent = spent + tlast - tfirst
            let cycles = cycles + whole
          else
            let short = 1
          end
        end
      end
      if spent gt 0
        let freq[i] = cycles/spent
      else
        let freq[i] = 1
      end
      let i = i + 1
    end
    destroy all

    * retry a stop on the en edge, lengthen short windows, match the step to the band
    * At ss, -20 C some bands stop on the en edge with a timestep too small on the DAC's nodes,
    * and pass with a 30 ps edge. A run with no edge at all is left to a run from zero.
    * Every band runs at close to 50 points a cycle, so the step's small negative error cancels
    * in the overlap.
    let done = 1
    if found = 0
      if ran gt 1
        if slowed = 0
          echo tuning: band $&band stopped as en rose, again with a slower edge
          alterparam wake=130p
          let slowed = 1
          let done = 0
        end
      end
      if done gt 0
        echo tuning: band $&band did not run
        let failures = failures + 1
        let freq = vector(n)*0 - 1
      end
    else
      if short gt 0
        echo tuning: band $&band ran slower than its windows allow, again with longer ones
        let fwindow = fwindow/2
        let done = 0
      else
        let ratio = step*points*vecmax(freq)
        if ratio gt 1.001
          echo tuning: band $&band ran faster than its step allows, again with a finer one
          let fstep = vecmax(freq)
          let done = 0
        end
        if ratio lt 0.9
          echo tuning: band $&band again with a coarser step, as every other band has
          let fstep = vecmax(freq)
          let done = 0
        end
      end
    end
    if done = 0
      if tries gt 3
        echo tuning: band $&band not measured
        let failures = failures + 1
        let freq = vector(n)*0 - 1
        let done = 1
      end
    end
  end

  * report the band
  let density = 1/(step*vecmax(freq))
  echo tuning: band $&band sized at $&fpilot Hz, $&density points a cycle, $&tries runs
  let i = 0
  while i lt n
    let f = freq[i]/1e9
    echo tuning $&band $&i $&f
    let i = i + 1
  end
  let fprev = freq[n-1]
  let k = k + 1
end
echo tuning: bands not measured: $&failures
.endc
.end}

# Fill the deck for some bands, from an operating point or from zero
# A vector of one element is a scalar to ngspice and cannot be indexed, so each vector carries
# one spare element and the band count is given on its own.
proc fill {bands start} {
    global circuit control nominal_ghz levels includes ramps pwl track start_state root
    set nominal [lmap band $bands { expr {[lindex $nominal_ghz $band] * 1e9} }]
    set vectors "let count = [llength $bands]\nlet n = [llength $levels]"
    foreach name {bands levels nominal} {
        append vectors "\nlet $name = vector([expr {[llength [set $name]] + 1}])"
        set i 0
        foreach value [set $name] { append vectors "\nlet $name\[$i\] = $value"; incr i }
    }
    if {$start eq "op"} {
        set map [list @UIC@ "" @START@ 0.5n @PILOT@ 0.3n @TRACK@ $track @START_STATE@ $start_state]
    } else {
        set map [list @UIC@ uic @START@ 8.5n @PILOT@ 8.3n @TRACK@ "[lindex [split $track \n] 0]\n.ic v(xvco.tg)=$::level" @START_STATE@ ""]
    }
    lappend map @VECTORS@ $vectors @BANDS@ $bands @BAND@ [lindex $bands 0] @LEVELS@ $levels @INCLUDES@ $includes
    lappend map @TAPLOADS@ [file join $root spice tap_loads.sp] @RAMPS@ $ramps @PWL@ $pwl
    return [string map $map $circuit$control]
}

# Run one deck in its own folder and return its log
# A tuning deck goes on past a band that fails and reports it, so its log may hold that band's
# errors: it only has to reach its last line. Any other deck must run without an error.
proc run_deck {dir deck {tuning 0}} {
    global corner temp root
    file mkdir $dir
    set fh [open [file join $dir deck.sp] w]; puts $fh $deck; close $fh
    set log [file join $dir run.log]
    if {$corner ne ""} {
        set command [list tclsh [file join $root scripts spice.tcl] $corner [file join $dir deck.sp] $dir]
        if {$temp ne ""} { lappend command temp=$temp }
        set failed [catch {exec {*}$command > /dev/null 2>@stderr} why]
    } else {
        set failed [catch {exec ngspice -b [file join $dir deck.sp] > $log 2>@1} why]
    }
    if {![file exists $log]} { puts stderr "tuning.tcl: ngspice wrote no log in $dir ($why)"; exit 1 }
    set fh [open $log]; set text [read $fh]; close $fh
    if {$tuning} {
        set failed [expr {![regexp -line {^tuning: bands not measured: \d+$} $text]}]
    } elseif {[regexp -line -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|Timestep too small} $text]} {
        set failed 1
    }
    if {$failed} {
        puts stderr "tuning.tcl: ngspice failed, see $log"
        exit 1
    }
    return $text
}

# Find the track DAC's operating point at the band search's start word
set track "Xtrk vdd 0 0 0 0 0 0 0 0 0 0 0 0 vdd track vdd vss trk"
set nodes [list track xtrk.pg]
for {set k 0} {$k < 13} {incr k} { lappend nodes xtrk.d$k }
set text [run_deck [file join $work trk] "track DAC at word 4096, operating point (written by scripts/tuning.tcl)
$includes
Vdd vdd 0 {vdd}
Vss vss 0 0
$track
.control
op
[join [lmap node $nodes {string cat "print v($node)"}] \n]
.endc
.end"]
set start {}
foreach node $nodes {
    if {![regexp -line "^v\\($node\\) = (\\S+)" $text -> value]} { puts stderr "tuning.tcl: no operating point of $node"; exit 1 }
    lappend start "v($node)=$value"
}
set level [lindex [split [lindex $start 0] =] 1]
puts "tuning: track DAC at word 4096 settles at [format %.4f $level] V"

# Start the ring's track node at the DAC's level, because its 6 us low-pass would take far longer
# than a run to charge it
set track "$track\n.ic [join $start] v(xvco.tg)=$level"

# Find the ring's operating point at band 0, where every bank switch is closed
# The op command takes no .ic, so the DAC's values go in as a nodeset.
set start_state ""
set ring [string map [list "\n.ic v(track)" "\n.nodeset v(track)"] [fill 0 op]]
set ring [string range $ring 0 [string first "\n.control" $ring]]
set text [run_deck [file join $work ring] "ring at band 0 with en low, operating point (written by scripts/tuning.tcl)
[join [lrange [split $ring \n] 1 end] \n]
.control
op
print all
.endc
.end"]
set fixed [list vdd vss en vctl b0 b1 b2 b3 b4 {*}$nodes]
set bank {}
set free {}
foreach {-> node value} [regexp -all -inline -line {^(\S+) = (\S+)$} $text] {
    if {[string match *#* $node] || $node in $fixed} continue
    if {[regexp {^xvco\.s\d+$} $node]} { lappend bank "v($node)=$value" } else { lappend free "v($node)=$value" }
}
if {[llength $bank] == 0 || [llength $free] == 0} { puts stderr "tuning.tcl: no operating point of the ring's nodes, see [file join $work ring run.log]"; exit 1 }
set start_state ".ic [join $bank]\n.nodeset [join $free]"

# Run ngspice
set started [clock milliseconds]
set where [expr {$corner ne "" ? "corner $corner[expr {$temp ne "" ? ", $temp C" : ""}]" : "corner $::env(SIGNOFF_CORNER), $::env(SIGNOFF_TEMP) C"}]
puts "tuning: [llength $bands] bands at vctl $levels V, $where, started"
set text [run_deck $work [fill $bands op] 1]
set log [file join $work run.log]

# Collect the table
proc collect {text} {
    global levels
    set table {}
    foreach {-> band i f} [regexp -all -inline -line {^tuning (\d+) (\d+) (\S+)$} $text] {
        if {![string is double -strict $f] || $f <= 0} continue
        dict lappend table $band [lindex $levels $i] $f
    }
    return $table
}
set table [collect $text]

# Run the bands that did not run again from zero
# The solver fails on some bands at some corners. From zero, the ring's track node starts
# at the DAC's level behind its resistor, and the timing starts after 8.3 ns, once the DAC itself
# has nearly settled.
set again {}
foreach band $bands {
    if {![dict exists $table $band] || [llength [dict get $table $band]] != 2 * [llength $levels]} { lappend again $band }
}
if {$again ne ""} {
    puts "tuning: bands $again again from zero"
    set retry [collect [run_deck [file join $work again] [fill $again zero] 1]]
    foreach band $again {
        if {[dict exists $retry $band]} { dict set table $band [dict get $retry $band] }
    }
    set log "$log and [file join $work again run.log]"
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
puts "tuning: ngspice ended after [format %.1f $seconds] s ([format %.1f [children_cpu]] s of CPU)"
set expected [expr {[llength $bands] * [llength $levels]}]
set measured [expr {[llength [concat {*}[dict values $table]]] / 2}]
if {$measured != $expected} {
    puts stderr "tuning.tcl: $measured of $expected points measured, see $log"
    exit 1
}

# Write the table
set fh [open [file join $out tuning.txt] w]
puts $fh "# ring tuning at $where: band, vctl (V), frequency of p2 (GHz)"
foreach band [lsort -integer [dict keys $table]] {
    set line [format "band %2d:" $band]
    foreach {level f} [dict get $table $band] {
        puts $fh [format "%d %.3f %.5f" $band $level $f]
        append line [format " %.4f" $f]
    }
    puts "tuning: $line GHz"
}
close $fh
puts "tuning: [file join $out tuning.txt] written"
