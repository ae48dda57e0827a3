#!/usr/bin/env tclsh
# mash2 in kit cells for ngspice
#   tclsh benches/handoff/netlist.tcl SYNTHDIR OUTDIR [CELL...]
# Kit cells named after OUTDIR are copied too, for the testbench's own use.
package require json

proc fail {message} { puts stderr "netlist.tcl: $message"; exit 1 }
if {[llength $argv] < 2} { puts stderr "usage: netlist.tcl SYNTHDIR OUTDIR \[CELL...\]"; exit 2 }
set extra [lassign $argv synth out]
set out [file normalize $out]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
file mkdir $out

# Read the mapped module
set name [file join $synth mash2.json]
if {![file exists $name]} { fail "no file $name" }
set fh [open $name]; set text [read $fh]; close $fh
if {[catch {dict get [json::json2dict $text] modules mash2} module]} { fail "$name has no module mash2" }

# Find the register bit and reset value of each generic flop
set generic_name [file join $synth generic.json]
if {![file exists $generic_name]} { fail "no file $generic_name" }
set fh [open $generic_name]; set text [read $fh]; close $fh
if {[catch {dict get [json::json2dict $text] modules mash2} generic]} { fail "$generic_name has no module mash2" }
set public {}
dict for {netname info} [dict get $generic netnames] {
    if {[dict get $info hide_name]} continue
    set index [expr {[dict exists $info offset] ? [dict get $info offset] : 0}]
    foreach bit [dict get $info bits] { dict lappend public $bit "$netname\[$index\]"; incr index }
}
set registers {}
dict for {cellname cell} [dict get $generic cells] {
    if {![regexp {^\$_DFFE?_PN([01])} [dict get $cell type] -> value]} continue
    set q [lindex [dict get $cell connections Q] 0]
    if {![dict exists $public $q]} { fail "flop $cellname drives no named net" }
    dict set registers $cellname [list [lindex [dict get $public $q] 0] $value]
}

# Copy the kit cells that it uses
set types [lsort -unique [lmap cell [dict values [dict get $module cells]] { dict get $cell type }]]
set kit [file join $out kitcells.sp]
set copied [lsort -unique [concat $types $extra]]
if {[catch {exec tclsh [file join $root benches blocks kitcells.tcl] $kit {*}$copied} why]} { fail "kitcells.tcl: $why" }
set fh [open $kit]; set kittext [read $fh]; close $fh
foreach {-> type pins} [regexp -all -line -inline {^\.subckt (\S+) (.*)$} $kittext] {
    set order($type) $pins
    set devices($type) 0
}
set type ""
foreach line [split $kittext \n] {
    if {[regexp {^\.subckt (\S+)} $line -> type]} continue
    if {$type ne "" && [string match n* $line]} { incr devices($type) }
}

# Name ports by their own name and bit, other nets by their bit number
proc net {bit} {
    if {$bit eq "0"} { return vss }
    if {$bit eq "1"} { return vdd }
    if {[info exists ::portnet($bit)]} { return $::portnet($bit) }
    return n$bit
}
set ports {}
set links {}
dict for {port info} [dict get $module ports] {
    set bits [dict get $info bits]
    set index 0
    foreach bit $bits {
        set pin [expr {[llength $bits] > 1 ? "${port}_$index" : $port}]
        if {$bit in {0 1} || [info exists portnet($bit)]} {
            lappend links [list $pin [net $bit]]
        } else {
            set portnet($bit) $pin
        }
        lappend ports $pin
        incr index
    }
}

# Write the instances and count the cell pins on each net
set lines {}
set load {}
set count 0
set transistors 0
set flops {}
dict for {cellname cell} [dict get $module cells] {
    set type [string tolower [dict get $cell type]]
    if {![info exists order($type)]} { fail "no kit cell $type" }
    set connections {}
    dict for {pin bits} [dict get $cell connections] { dict set connections [string tolower $pin] [lindex $bits 0] }
    set nets {}
    foreach pin $order($type) {
        if {$pin in {vdd vss}} { lappend nets $pin; continue }
        if {![dict exists $connections $pin]} { fail "cell $cellname ($type) leaves pin $pin open" }
        set node [net [dict get $connections $pin]]
        lappend nets $node
        dict incr load $node
    }
    lappend lines "x[incr count] [join $nets] $type"
    incr transistors $devices($type)
    if {[dict exists $registers $cellname]} {
        lappend flops "x$count [dict get $registers $cellname]"
    } elseif {[string match df* $type]} {
        fail "kit flop $cellname has no register name"
    }
}

# Load each net with cwire a pin, as benches/power/netlist.tcl does
set wires {}
set index 0
dict for {node pins} $load {
    if {$node in {vdd vss}} continue
    lappend wires "Cn[incr index] $node vss {$pins*cwire}"
}

set fh [open [file join $out mash2.sp] w]
puts $fh "* mash2 in kit cells (written by benches/handoff/netlist.tcl)"
puts $fh ".include $kit"
puts $fh ".subckt mash2 [join $ports] vdd vss"
puts $fh [join $lines \n]
foreach link $links { puts $fh "Vlink_[lindex $link 0] [lindex $link 0] [lindex $link 1] 0" }
puts $fh [join $wires \n]
puts $fh ".ends mash2"
close $fh
set fh [open [file join $out flops.txt] w]
puts $fh [join $flops \n]
close $fh
puts "netlist: mash2 in $count kit cells of [llength $types] kinds, $transistors transistors"
