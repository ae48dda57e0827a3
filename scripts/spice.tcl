#!/usr/bin/env tclsh
# Runs a plain ngspice deck of the project at one corner, outside signoff, while designing:
#   tclsh scripts/spice.tcl CORNER DECK [RUNDIR] [temp=T] [vdd=V] [rspread=X] [cspread=X] [process=tt|ss|ff]
# It writes RUNDIR/header.spice (the kit's models of the corner, the corner's supply,
# temperature and parameters, and every netlisted leaf cell) and runs ngspice on one thread
# with the kit's BSIM-CMG and the project's compiled Verilog-A loaded. The deck is written as
# signoff takes it (a title line, no models, no cells); the header goes in after its title.
# Each option replaces one value of the corner (process picks the model card), so a crossing
# of the ranges is a corner plus overrides. Exit status 1 when ngspice reports an error.
# Read the corners from the specification's limits file, so they are stated once.
proc corners {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    set table {}
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set body [string range $text [lindex $block 1] end]
        regexp {^(.*?)(\n\[|$)} $body -> body
        foreach key {name process vdd temp} { regexp "\n$key = \"?(\[^\"\n\]+)\"?" $body -> v($key) }
        regexp {params = \{([^\}]*)\}} $body -> params
        foreach {-> key value} [regexp -all -inline {(\w+) = ([^,]+)} $params] { set p($key) [string trim $value] }
        dict set table $v(name) [list [string toupper $v(process)] $v(vdd) $v(temp) $p(rspread) $p(cspread) $p(cwire)]
    }
    return $table
}
set usage "usage: spice.tcl CORNER DECK \[RUNDIR\] \[temp=T\] \[vdd=V\] \[rspread=X\] \[cspread=X\] \[process=tt|ss|ff\]"
if {[llength $argv] < 2} { puts stderr $usage; exit 2 }
lassign $argv name deck dir
set options [lrange $argv 3 end]
if {[string match *=* $dir]} { set options [lrange $argv 2 end]; set dir "" }

# Check the overrides
set overrides {}
foreach arg $options {
    if {![regexp {^(temp|vdd|rspread|cspread|process)=(.+)$} $arg -> key value]} {
        puts stderr "spice.tcl: unknown option $arg\n$usage"; exit 2
    }
    if {$key eq "process"} {
        if {$value ni {tt ss ff}} { puts stderr "spice.tcl: process must be tt, ss or ff, not $value"; exit 2 }
    } elseif {![string is double -strict $value]} {
        puts stderr "spice.tcl: $key=$value is not a number"; exit 2
    }
    dict set overrides $key $value
}
set root [file dirname [file dirname [file normalize [info script]]]]
array set corner [corners [file join $root signoff papyx.limits.toml]]
if {![info exists corner($name)]} { puts stderr "spice.tcl: unknown corner $name ([array names corner])"; exit 2 }
if {![file exists $deck]} { puts stderr "spice.tcl: no deck $deck"; exit 2 }
if {$dir eq ""} {
    set dir [file join $root build run [file rootname [file tail $deck]]_$name]
    dict for {key value} $overrides { append dir _$key$value }
}
file mkdir $dir
lassign $corner($name) models vdd temp rs cs cw

# Apply the overrides to the corner
dict for {key value} $overrides {
    switch $key {
        temp { set temp $value }
        vdd { set vdd $value }
        rspread { set rs $value }
        cspread { set cs $value }
        process { set models [string toupper $value] }
    }
}
set pdk $::env(PDK_ROOT)
set h [open [file join $dir header.spice] w]
if {[dict size $overrides] == 0} {
    puts $h "* corner $name (written by scripts/spice.tcl)"
} else {
    puts $h "* corner $name with [join [lmap {key value} $overrides {string cat $key = $value}]] (written by scripts/spice.tcl)"
}
puts $h ".include $pdk/asap7/models/ngspice/7nm_$models.pm"
puts $h ".temp $temp\n.param vdd=$vdd rspread=$rs cspread=$cs cwire=$cw"
foreach f [lsort [glob -nocomplain [file join $root build netlist *.spice]]] { puts $h ".include $f" }
close $h
set h [open [file join $dir .spiceinit] w]
puts $h "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi $pdk/asap7/models/osdi/bsimcmg.osdi"
foreach f [lsort [glob -nocomplain [file join $root build osdi *.osdi]]] { puts $h "osdi $f" }
close $h
set fh [open $deck]; set lines [split [read $fh] \n]; close $fh
set fh [open [file join $dir deck.sp] w]
puts $fh [lindex $lines 0]
puts $fh ".include header.spice"
puts $fh [join [lrange $lines 1 end] \n]
close $fh
set ::env(SPICE_USERINIT_DIR) $dir
cd $dir
set crashed [catch {exec ngspice -b deck.sp > run.log 2>@1} why]
set fh [open run.log]; set log [read $fh]; close $fh
puts $log
if {$crashed} { puts stderr "spice.tcl: ngspice failed: $why"; exit 1 }
if {[regexp -line -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|Timestep too small} $log]} { exit 1 }
