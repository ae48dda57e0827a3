#!/usr/bin/env tclsh
# Logic decks of one RTL window
#   tclsh benches/power/logicdeck.tcl --netlist DIR --vcd FILE --start S --window S --out DIR
#       --header FILE --vdd V [--warmup S --offset S --step S]
# The deck runs the RTL from START for WARMUP + WINDOW and measures the last WINDOW of it
package require json

proc fail {message} { puts stderr "logicdeck.tcl: $message"; exit 1 }
array set opt {--netlist "" --vcd "" --start "" --window "" --out "" --header "" --vdd "" --warmup 0 --offset 0.2e-9 --step 5e-12}
foreach {key value} $argv {
    if {![info exists opt($key)] || $value eq ""} { fail "unknown option $key" }
    set opt($key) $value
}
foreach key {--netlist --vcd --start --window --out --header --vdd} {
    if {$opt($key) eq ""} { fail "$key is missing" }
}
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set netdir [file normalize $opt(--netlist)]
set opt(--header) [file normalize $opt(--header)]
set out [file normalize $opt(--out)]
file mkdir $out
set t0 [expr {double($opt(--start))}]
set window [expr {double($opt(--window))}]
set warmup [expr {double($opt(--warmup))}]
set offset [expr {double($opt(--offset))}]

proc read_text {name} {
    if {![file exists $name]} { fail "no file $name" }
    set fh [open $name]; set text [read $fh]; close $fh
    return $text
}

# Read the cells and ports
set cells [split [string trim [read_text [file join $netdir cells.txt]]] \n]
set ports [split [string trim [read_text [file join $netdir ports.txt]]] \n]

# Read the RTL run: each variable's value at the window's start and its changes in the window
set vcd [read_text $opt(--vcd)]
if {![regexp {\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end} $vcd -> scale unit]} { fail "$opt(--vcd) has no timescale" }
set tick [expr {$scale * [dict get {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
set scope {}
set header_end [string first "\$enddefinitions" $vcd]
if {$header_end < 0} { fail "$opt(--vcd) has no definitions" }
foreach line [split [string range $vcd 0 $header_end] \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        {$scope} { lappend scope [lindex $words 2] }
        {$upscope} { set scope [lrange $scope 0 end-1] }
        {$var} {
            lassign $words -> kind width id name range
            set path [join [concat $scope [list $name]] .]
            if {![regexp {(?:^|\.)papyx_ctrl\.(.*)$} $path -> path]} {
                if {[llength $scope] > 2} continue
                set path $name
            }
            set msb [expr {$width - 1}]
            set lsb 0
            if {[regexp {^\[(\d+):(\d+)\]$} $range -> msb lsb]} {}
            if {![info exists variable($path)]} { set variable($path) [list $id $msb $lsb] }
        }
    }
}
set value {}
set changes {}
set time 0.0
set stop [expr {$t0 + $warmup + $window}]
set snapshot {}
set taken 0
foreach line [split [string range $vcd $header_end end] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "\$"} continue
    set first [string index $line 0]
    if {$first eq "#"} {
        set time [expr {[string range $line 1 end] * $tick}]
        if {!$taken && $time > $t0 + 0.5e-12} {
            set snapshot $value
            set taken 1
        }
        if {$time > $stop + 0.5e-12} break
        continue
    }
    if {$first eq "b" || $first eq "r"} {
        lassign [split $line] bits id
        set bits [string range $bits 1 end]
    } else {
        set bits $first
        set id [string range $line 1 end]
    }
    dict set value $id $bits
    if {$taken && $time > $t0 + 0.5e-12} { dict lappend changes $id [list [expr {$time - $t0}] $bits] }
}
if {!$taken && $time >= $t0 - 0.5e-12} {
    set snapshot $value
    set taken 1
}
if {!$taken} { fail "the RTL run has no dump at [format %.6g $t0] s" }

# One bit of a variable: its value at the start and its changes
proc bit_of {name index} {
    global variable snapshot changes
    if {![info exists variable($name)]} { return "" }
    lassign $variable($name) id msb lsb
    if {![dict exists $snapshot $id]} { return "" }
    set low [expr {min($msb, $lsb)}]
    set width [expr {abs($msb - $lsb) + 1}]
    set position [expr {$index - $low}]
    if {$position < 0 || $position >= $width} { return "" }
    set pick [list apply {{bits width position} {
        set bits [string range [string repeat 0 $width]$bits end-[expr {$width - 1}] end]
        set c [string index $bits end-$position]
        return [expr {$c eq "1" ? 1 : 0}]
    }}]
    set start [{*}$pick [dict get $snapshot $id] $width $position]
    set moves {}
    set last $start
    if {[dict exists $changes $id]} {
        foreach change [dict get $changes $id] {
            lassign $change t bits
            set level [{*}$pick $bits $width $position]
            if {$level != $last} { lappend moves [list $t $level]; set last $level }
        }
    }
    return [list $start $moves]
}
proc register_bit {aliases} {
    foreach alias $aliases {
        if {![regexp {^(.*)\[(\d+)\]$} $alias -> name index]} continue
        set found [bit_of $name $index]
        if {$found ne ""} { return $found }
        set found [bit_of "$name\[$index\]" 0]
        if {$found ne ""} { return $found }
    }
    return ""
}

# Read each cell's logic function from the kit's Liberty
set functions {}
foreach name [glob [file join $::env(FLOW_HOME) platforms asap7 lib NLDM asap7sc7p5t_*_RVT_TT_nldm_2*.lib*]] {
    set fh [open $name rb]; set data [read $fh]; close $fh
    if {[string match *.gz $name]} { set data [zlib gunzip $data] }
    set cell ""
    set pin ""
    foreach {-> kind label - logic} [regexp -all -inline {\m(cell|pin)\s*\(\s*"?([^")\s]*)"?\s*\)|\m(function)\s*:\s*"([^"]*)"} $data] {
        switch -- $kind {
            cell { set cell [string tolower $label] }
            pin { set pin [string tolower $label] }
            "" {
                set label $logic
                set logic [string map {* && + ||} [string tolower $label]]
                set logic [regsub -all {\m([a-z]\w*)} $logic {$v(\1)}]
                dict set functions $cell $pin $logic
            }
        }
    }
}

# Sort the cells: flops and latches, and the logic with its output pins
set driver {}
set flops {}
foreach row $cells {
    lassign $row instance type pins names
    if {$names ne ""} {
        lappend flops $instance
        set state($instance) [register_bit $names]
        if {$state($instance) eq ""} { fail "no value in the RTL run for $instance ([lindex $names 0])" }
        continue
    }
    if {![dict exists $functions $type]} { fail "no Liberty function for $type" }
    dict for {pin logic} [dict get $functions $type] {
        if {[dict exists $pins $pin]} { dict set driver [dict get $pins $pin] [list $instance $pin] }
    }
    set gate($instance) [list $type $pins]
}
foreach row $cells {
    lassign $row instance type pins names
    set celltype($instance) $type
    set pinsof($instance) $pins
}

# Levels of the ports at the start, and the inputs that move in the window
set level(vdd) 1
set level(vss) 0
set moving {}
set inputs {}
foreach row $ports {
    lassign $row port direction net
    if {$direction ne "input"} continue
    lappend inputs $port
    if {[regexp {^(.*)_(\d+)$} $port -> name index] && [info exists variable($name)]} {
        set found [bit_of $name $index]
    } else {
        set found [bit_of $port 0]
    }
    if {$found eq ""} { fail "no value in the RTL run for input $port" }
    lassign $found level($net) inmoves($port)
    if {[llength $inmoves($port)] > 0} { dict set moving $net 1 }
}

# Flop outputs at the start, and the flops that move
foreach instance $flops {
    lassign $state($instance) q moves
    set pins $pinsof($instance)
    set output [expr {[dict exists $pins qn] ? [dict get $pins qn] : [dict get $pins q]}]
    set level($output) [expr {[dict exists $pins qn] ? !$q : $q}]
    if {[llength $moves] > 0} { dict set moving $output 1 }
}

# Evaluate the logic at the start, and mark every net that a moving net can reach
proc evaluate {net} {
    global level driver gate functions
    if {[info exists level($net)]} { return $level($net) }
    if {![dict exists $driver $net]} { fail "net $net has no driver" }
    lassign [dict get $driver $net] instance pin
    lassign $gate($instance) type pins
    foreach {input node} $pins {
        if {$input in {vdd vss} || [dict exists $functions $type $input]} continue
        set v($input) [evaluate $node]
    }
    set level($net) [expr [dict get $functions $type $pin]]
    return $level($net)
}
set fanout {}
foreach row $cells {
    lassign $row instance type pins names
    if {$names ne ""} continue
    foreach {pin net} $pins {
        if {![dict exists $functions $type $pin]} { dict lappend fanout $net $instance }
    }
}
# An output moves only if some pattern of its moving inputs changes it, with the others at their
# levels, so a gated clock whose enable holds low stays still
proc sensitive {instance pin} {
    global gate functions moving
    lassign $gate($instance) type pins
    set free {}
    foreach {input node} $pins {
        if {$input in {vdd vss} || [dict exists $functions $type $input]} continue
        if {[dict exists $moving $node]} { lappend free $input } else { set v($input) [evaluate $node] }
    }
    if {[llength $free] > 8} { return 1 }
    set seen {}
    for {set pattern 0} {$pattern < (1 << [llength $free])} {incr pattern} {
        foreach input $free bit [lsearch -all $free *] { set v($input) [expr {($pattern >> $bit) & 1}] }
        dict set seen [expr [dict get $functions $type $pin]] 1
        if {[dict size $seen] > 1} { return 1 }
    }
    return 0
}
set queue [dict keys $moving]
while {[llength $queue] > 0} {
    set net [lindex $queue end]
    set queue [lrange $queue 0 end-1]
    if {![dict exists $fanout $net]} continue
    foreach instance [dict get $fanout $net] {
        lassign $gate($instance) type pins
        foreach {pin node} $pins {
            if {[dict exists $functions $type $pin] && ![dict exists $moving $node] && [sensitive $instance $pin]} {
                dict set moving $node 1
                lappend queue $node
            }
        }
    }
}
foreach row $cells {
    foreach {pin net} [lindex $row 2] { evaluate $net }
}

# Check the RTL state against the netlist: an idle flop on a running clock, with still
# inputs, holds D = Q
set mismatches 0
set unlike {}
foreach instance $flops {
    set pins $pinsof($instance)
    lassign $state($instance) q moves
    if {[llength $moves] > 0 || [dict exists $moving [dict get $pins d]]} continue
    if {![dict exists $moving [dict get $pins clk]]} continue
    if {$level([dict get $pins d]) != $q} {
        incr mismatches
        lappend unlike [lindex [lsearch -inline -index 0 $cells $instance] 3 0]
    }
}
puts "logicdeck: [llength $flops] flops, [dict size $moving] nets move in the window, $mismatches idle clocked flops with D unlike Q"
if {$mismatches > 0} {
    fail "$mismatches idle flops have D unlike their RTL state ([join [lrange $unlike 0 4] {, }]), so the netlist is not in the RTL's state"
}

# Choose each cell's place: alone, or merged by kind and pin levels. A cell whose pins all hold
# still draws the same current as every other of its kind at the same levels, so one instance
# with its own supply stands for all of them and the bench multiplies its current by the count.
# An idle flop on a running clock is merged the same way and keeps its clock, and the charge
# into its clock pin is metered so the bench can add that of the merged copies.
set alone {}
set groups {}
foreach row $cells {
    lassign $row instance type pins names
    set moves {}
    if {$names ne ""} { set moves [lindex $state($instance) 1] }
    set still {}
    set clock ""
    set active [expr {[llength $moves] > 0}]
    foreach {pin net} $pins {
        if {[dict exists $moving $net]} {
            if {$names ne "" && $pin eq "clk" && $clock eq ""} { set clock $net; continue }
            set active 1
        }
        lappend still $pin $level($net)
    }
    if {$active} {
        lappend alone $instance
    } else {
        set key [list $type $clock $still]
        dict lappend groups $key $instance
    }
}

# Net loads: the kit's wire estimate for each pin on a moving net
set load {}
foreach row $cells {
    foreach {pin net} [lindex $row 2] {
        if {[dict exists $moving $net]} { dict incr load $net }
    }
}

# Internal nodes that hold a flop's or latch's state, and its inner clocks
proc hold {instance type q clock} {
    set nq [expr {!$q}]
    set nclock [expr {!$clock}]
    switch -glob -- $type {
        dffasrhqn* {
            return [list $instance.sh $q $instance.ss $nq $instance.mh $nq $instance.ms $q \
                $instance.clkb $nclock $instance.clkn $clock]
        }
        dllx* { return [list $instance.mh $nq $instance.net085 $q $instance.clkn $nclock $instance.clkb $clock] }
    }
    fail "no state nodes for cell $type"
}
proc rail {value supply} { expr {$value ? $supply : 0} }

# Output pins are never tied to a rail, because a device with drain and source on one node
# leaves BSIM-CMG's matrix singular
proc is_output {type pin} {
    expr {[dict exists $::functions $type $pin] || ([string match d* $type] && $pin in {q qn})}
}

# Write the deck
set lines {}
set ics {}
set meters {}
set ties {}
foreach instance $alone {
    set nets {}
    foreach {pin net} $pinsof($instance) {
        if {[dict exists $moving $net] || [is_output $celltype($instance) $pin] || $net in {vdd vss}} {
            lappend nets [expr {$net eq "vss" ? 0 : $net}]
        } else {
            lappend nets $net
            dict set ties $net $level($net)
        }
    }
    lappend lines "$instance [join $nets] $celltype($instance)"
    if {[info exists state($instance)]} {
        set clock $level([dict get $pinsof($instance) clk])
        foreach {node value} [hold $instance $celltype($instance) [lindex $state($instance) 0] $clock] { lappend ics "v($node)=[expr {$value ? $opt(--vdd) : 0}]" }
    }
}
# A still input of a cell alone keeps its own net, held by a kit tie cell, because pins tied
# straight to a rail can put a device's drain and source on one node, which BSIM-CMG cannot solve
dict for {net value} $ties {
    lappend lines [expr {$value ? "xtie_$net $net vdd 0 tiehix1_asap7_75t_r" : "xtie_$net $net vdd 0 tielox1_asap7_75t_r"}]
    lappend ics "v($net)=[expr {$value ? $opt(--vdd) : 0}]"
}
set index 0
set table {}
set leaks {}
dict for {key members} $groups {
    lassign $key type clock still
    set name g[incr index]
    set supply vdd_$name
    set pinlist {}
    set stubs {}
    foreach {pin net} $pinsof([lindex $members 0]) { lappend pinlist $pin }
    set nets {}
    foreach pin $pinlist {
        if {$pin eq "clk" && $clock ne ""} {
            lappend nets clk_$name
        } elseif {[is_output $type $pin]} {
            lappend nets ${name}_$pin
            lappend stubs "Cp_${name}_$pin ${name}_$pin 0 {cwire}"
        } else {
            lappend nets [rail [dict get $still $pin] $supply]
        }
    }
    set first [lindex $members 0]

    # Logic that holds still only leaks, so it goes to the operating-point deck
    if {![info exists state($first)]} {
        lappend leaks "Vdd_$name $supply 0 pwl(0 0 100p {vdd})" "x$name [join $nets] $type" {*}$stubs
        lappend table [list $name [llength $members] $type 0 leak]
        continue
    }
    lappend lines "Vdd_$name $supply 0 {vdd}"
    if {$clock ne ""} {
        lappend lines "Vclk_$name $clock clk_$name 0"
        lappend meters $name
    }
    lappend lines "x$name [join $nets] $type" {*}$stubs
    set clocklevel $level([dict get $pinsof($first) clk])
    foreach {node value} [hold x$name $type [lindex $state($first) 0] $clocklevel] { lappend ics "v($node)=[expr {$value ? $opt(--vdd) : 0}]" }
    lappend table [list $name [llength $members] $type [expr {$clock ne ""}] tran]
}

# Drive the moving inputs from the RTL run through a kit buffer each, standing for the clock
# tree's root, with 20 ps edges through 200 ohm and 1 fF of wire
set sources {}
foreach port $inputs {
    set net [lindex [lsearch -inline -index 0 $ports $port] 2]
    if {![dict exists $moving $net]} continue
    set points "0 [expr {$level($net) ? {{vdd}} : 0}]"
    foreach move $inmoves($port) {
        lassign $move t v
        set t [expr {$t + $offset}]
        append points " [format %.4e [expr {$t - 10e-12}]] [expr {$v ? 0 : {{vdd}}}] [format %.4e [expr {$t + 10e-12}]] [expr {$v ? {{vdd}} : 0}]"
    }
    lappend sources "V$port ${port}_s 0 pwl($points)" "R$port ${port}_s ${port}_in 200" \
        "C$port ${port}_in 0 1f" "xroot_$port ${port}_in vdd 0 $net bufx4_asap7_75t_r"
    lappend ics "v(${port}_in)=[expr {$level($net) ? $opt(--vdd) : 0}]"
}
dict for {net pins} $load {
    lappend ics "v($net)=[expr {$level($net) ? $opt(--vdd) : 0}]"
}
set wires {}
set count 0
dict for {net pins} $load {
    lappend wires "Cw[incr count] $net 0 {$pins*cwire}"
}

# Outputs that move are loaded by the core's input and its wire
set saves {}
foreach row $ports {
    lassign $row port direction net
    if {$direction eq "output" && [dict exists $moving $net]} {
        lappend wires "Cout_$port $net 0 1f"
        if {[regexp {^m_\d$} $port]} { lappend saves v($net) }
    }
}

set from [expr {$offset + $warmup}]
set stop [expr {$from + $window}]
set fh [open [file join $out logic.sp] w]
puts $fh "papyx_ctrl in kit cells over one window of the RTL run
.include $opt(--header)
.include [file join $netdir kitcells.sp]
Vdd vdd 0 {vdd}

* inputs from the RTL run
[join $sources \n]

* cells with a moving pin
[join [lsearch -all -inline -not -glob $lines {V*}] \n]

* merged cells: supply, clock meter and one instance each
[join [lsearch -all -inline -glob $lines {V*}] \n]

* wire load on moving nets
[join $wires \n]

.ic [join $ics "\n+ "]
* Gear, because trapezoidal steps find no start from the flops' initial conditions on some windows,
* and a charge tolerance a hundredth of the default, because Gear alone finds none on others within
* the first picoseconds: the steps out of the start stay shorter
.options method=gear rshunt=1e12 klu chgtol=1e-16
.save i(vdd) [join [lmap row $table {expr {[lindex $row 4] eq "tran" ? "i(vdd_[lindex $row 0])" : [continue]}}]] [join [lmap name $meters {expr {"i(vclk_$name)"}}]] [join $saves]
.control
set wr_singlescale
set wr_vecnames
tran 1p $stop 0 $opt(--step) uic
meas tran logic_main_a avg i(vdd) from=$from to=$stop
[join [lmap row $table {expr {[lindex $row 4] eq "tran" ? "meas tran group_[lindex $row 0]_a avg i(vdd_[lindex $row 0]) from=$from to=$stop" : [continue]}}] \n]
[join [lmap name $meters {expr {"let pin_$name = abs(i(vclk_$name))\nmeas tran pin_${name}_a avg pin_$name from=$from to=$stop"}}] \n]
wrdata outputs.txt [expr {[llength $saves] ? [join $saves] : "i(vdd)"}]
.endc
.end"
close $fh

# The kit's cells find no operating point when tied still, so the leakage deck ramps its
# supplies from zero and reads the currents once they have settled
set fh [open [file join $out leak.sp] w]
puts $fh "papyx_ctrl cells that hold still through the window, leakage only
.include $opt(--header)
.include [file join $netdir kitcells.sp]
[join $leaks \n]
.options method=trap rshunt=1e12 klu
.control
tran 1p 0.6n 0 10p uic
[join [lmap row $table {expr {[lindex $row 4] eq "leak" ? "meas tran group_[lindex $row 0]_a avg i(vdd_[lindex $row 0]) from=0.4n to=0.6n" : [continue]}}] \n]
.endc
.end"
close $fh

# Write the merged groups and the expected outputs
set fh [open [file join $out groups.txt] w]
foreach row $table { puts $fh $row }
close $fh
set fh [open [file join $out expected.txt] w]
foreach row $ports {
    lassign $row port direction net
    if {![regexp {^m_(\d)$} $port -> index]} continue
    set found [bit_of m $index]
    if {$found eq ""} { fail "no value in the RTL run for m" }
    puts $fh [list $port $net [lindex $found 0] [lmap move [lindex $found 1] { list [expr {[lindex $move 0] + $offset}] [lindex $move 1] }]]
}
close $fh
set merged 0
foreach row $table { incr merged [lindex $row 1] }
puts "logicdeck: [llength $alone] cells alone, $merged merged into [llength $table] instances, [llength $meters] metered clock pins"
