#!/usr/bin/env tclsh
# papyx_ctrl in kit cells for ngspice
#   tclsh benches/power/netlist.tcl SYNTHDIR OUTDIR
package require json

proc fail {message} { puts stderr "netlist.tcl: $message"; exit 1 }
if {[llength $argv] != 2} { puts stderr "usage: netlist.tcl SYNTHDIR OUTDIR"; exit 2 }
lassign $argv synth out
set out [file normalize $out]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
file mkdir $out

proc module_of {name} {
    if {![file exists $name]} { fail "no file $name" }
    set fh [open $name]; set text [read $fh]; close $fh
    if {[catch {dict get [json::json2dict $text] modules papyx_ctrl} module]} { fail "$name has no module papyx_ctrl" }
    return $module
}
set mapped [module_of [file join $synth papyx_ctrl.json]]
set generic [module_of [file join $synth generic.json]]

# Name every public bit of the generic netlist
set public {}
dict for {name net} [dict get $generic netnames] {
    if {[dict get $net hide_name]} continue
    set offset [expr {[dict exists $net offset] ? [dict get $net offset] : 0}]
    set index $offset
    foreach bit [dict get $net bits] {
        dict lappend public $bit "$name\[$index\]"
        incr index
    }
}

# Find the register names of each generic flop and latch
set registers {}
dict for {name cell} [dict get $generic cells] {
    if {![regexp {^\$_(DFF|SDFF|DLATCH)|^D[HL]Lx} [dict get $cell type]]} continue
    set q [lindex [dict get $cell connections Q] 0]
    if {![dict exists $public $q]} { fail "flop $name drives no named net" }
    dict set registers $name [dict get $public $q]
}

# Read the kit cells that the netlist uses, and the buffer that stands for each clock root in
# the logic decks (benches/power/logicdeck.tcl), which the netlist need not use itself
set types [lmap cell [dict values [dict get $mapped cells]] { dict get $cell type }]
set types [lsort -unique [concat $types BUFx4_ASAP7_75t_R]]
set kit [file join $out kitcells.sp]
if {[catch {exec tclsh [file join $root benches blocks kitcells.tcl] $kit {*}$types} why]} { fail "kitcells.tcl: $why" }
set fh [open $kit]; set kittext [read $fh]; close $fh
foreach {-> type pins} [regexp -all -line -inline {^\.subckt (\S+) (.*)$} $kittext] {
    set order($type) $pins
    if {"vdd" ni $pins || "vss" ni $pins} { fail "cell $type has no vdd or vss pin" }
}

# Name nets by their bit number, ports by their own name
proc net {bit} {
    if {$bit eq "0"} { return vss }
    if {$bit eq "1"} { return vdd }
    if {[info exists ::portnet($bit)]} { return $::portnet($bit) }
    return n$bit
}
set ports {}
set directions {}
dict for {name port} [dict get $mapped ports] {
    set bits [dict get $port bits]
    set index 0
    foreach bit $bits {
        set pin [expr {[llength $bits] > 1 ? "${name}_$index" : $name}]
        if {$bit in {0 1}} {
            lappend links [list $pin [net $bit]]
        } elseif {[info exists portnet($bit)]} {
            # a port that repeats another port's bit gets a zero-volt link
            lappend links [list $pin $portnet($bit)]
        } else {
            set portnet($bit) $pin
        }
        lappend directions [list $pin [dict get $port direction] [net $bit]]
        lappend ports $pin
        incr index
    }
}

# Write each cell instance and count the pins on every net
set lines {}
set table {}
set flops {}
set count 0
set load {}
dict for {name cell} [dict get $mapped cells] {
    set type [string tolower [dict get $cell type]]
    if {![info exists order($type)]} { fail "no kit cell $type" }
    set connections {}
    dict for {pin bits} [dict get $cell connections] { dict set connections [string tolower $pin] [lindex $bits 0] }
    set nets {}
    set pinnets {}
    foreach pin $order($type) {
        if {$pin in {vdd vss}} { lappend nets $pin; lappend pinnets $pin $pin; continue }
        if {![dict exists $connections $pin]} { fail "cell $name ($type) leaves pin $pin open" }
        set bit [dict get $connections $pin]
        lappend nets [net $bit]
        lappend pinnets $pin [net $bit]
        dict incr load [net $bit]
    }
    set instance x[incr count]
    lappend lines "$instance [join $nets] $type"
    set names [expr {[dict exists $registers $name] ? [dict get $registers $name] : {}}]
    lappend table [list $instance $type $pinnets $names]
    if {[dict exists $registers $name]} {
        lappend flops [list $instance $type [dict get $registers $name]]
    } elseif {[string match {df*} $type] || [string match {d?lx*} $type]} {
        fail "kit flop $name has no register name"
    }
}
set wires {}
set index 0
dict for {node pins} $load {
    if {$node in {vdd vss}} continue
    lappend wires "Cn[incr index] $node vss {$pins*cwire}"
}

# Write the subcircuit
set fh [open [file join $out papyx_ctrl.sp] w]
puts $fh "* papyx_ctrl in kit cells (written by benches/power/netlist.tcl)"
puts $fh ".include $kit"
puts $fh ".subckt papyx_ctrl [join $ports] vdd vss"
puts $fh [join $lines \n]
if {[info exists links]} {
    foreach link $links { puts $fh "Vlink_[lindex $link 0] [lindex $link 0] [lindex $link 1] 0" }
}
puts $fh "* wire load: cwire on a net for each cell pin on it"
puts $fh [join $wires \n]
puts $fh ".ends papyx_ctrl"
close $fh
set fh [open [file join $out cells.txt] w]
puts $fh [join $table \n]
close $fh
set fh [open [file join $out ports.txt] w]
puts $fh [join $directions \n]
close $fh
puts "netlist: [dict size [dict get $mapped cells]] cells, [llength $flops] flops and latches, [llength $ports] ports"
