#!/usr/bin/env tclsh
# Kit standard cells for the block benches
#   tclsh benches/blocks/kitcells.tcl OUT.spice CELL...
# Copies the named cells from the kit's schematic netlist and writes their MOS cards as
# BSIM-CMG instances (N prefix, nfin and l kept). The width is dropped because the fin count
# sets it. Every net inside a cell gets {cwire}, as the project's own cells do.
if {[llength $argv] < 2} { puts stderr "usage: kitcells.tcl OUT.spice CELL..."; exit 2 }
set out [lindex $argv 0]
set cells [lrange $argv 1 end]
set source [file join $::env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_R.cdl]
if {![file exists $source]} { puts stderr "kitcells.tcl: no kit netlist $source"; exit 1 }
set fh [open $source]; set lines [split [read $fh] \n]; close $fh

# Copy each cell
set text "* kit cells from [file tail $source] (written by benches/blocks/kitcells.tcl)\n"
set found {}
set inside 0
foreach line $lines {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        set inside [expr {$name in $cells}]
        if {$inside} { lappend found $name; append text "[string tolower $line]\n" }
        set ports [string tolower $ports]
        set nets {}
        continue
    }
    if {!$inside} continue
    if {[regexp -nocase {^\.ends} $line]} {
        set count 0
        foreach net $nets { append text "Cw[incr count] $net vss {cwire}\n" }
        append text ".ends\n"
        set inside 0
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase m* [lindex $words 0]]} {
        lassign $words name d g s b model
        if {![regexp -nocase {nfin=(\d+)} $line -> nfin] || ![regexp -nocase {\yl=(\S+)} $line -> length]} {
            puts stderr "kitcells.tcl: unparsed device line: $line"; exit 1
        }
        append text "N[string range $name 1 end] $d $g $s $b $model nfin=$nfin l=$length\n"
        foreach net [string tolower [list $d $g $s $b]] {
            if {$net ni $ports && $net ni $nets} { lappend nets $net }
        }
    } elseif {[llength $words] > 0 && ![string match {\**} $line]} {
        puts stderr "kitcells.tcl: unparsed line in a cell: $line"; exit 1
    }
}

# Fail on a missing cell
foreach cell $cells {
    if {$cell ni $found} { puts stderr "kitcells.tcl: no cell $cell in the kit"; exit 1 }
}
file mkdir [file dirname $out]
set fh [open $out w]; puts -nonewline $fh [string tolower $text]; close $fh
puts "kitcells: [llength $found] cells to $out"
