#!/usr/bin/env tclsh
# Table of margins at 0.15 and 0.30 fF
#   tclsh scripts/wiretable.tcl REF_VALUES.csv HALF_DIR DATASHEET
# REF_VALUES.csv is spec/values.csv of a whole `signoff run` (the locked corners, 0.30 fF);
# HALF_DIR holds one folder a run of `signoff sim ... --at cwire=0.15e-15 --out HALF_DIR/NAME`; the points
# of every folder are joined, so a bench may be run in parts.
# The table between the datasheet's two marker lines is replaced; the rest is kept.
#   tclsh scripts/wiretable.tcl --benches
# lists the benches that carry a wire load (every bench with corners).
set root [file dirname [file dirname [file normalize [info script]]]]
set config [file join $root signoff papyx.toml]

# Read the benches and which of them have no corner
set fh [open $config]; set text [read $fh]; close $fh
set logic {}
set circuits {}
foreach body [lrange [split [string map {"\[\[bench\]\]" \x01} $text] \x01] 1 end] {
    regexp {^(.*?)(\n\[|$)} $body -> body
    if {![regexp {\nname = "([^"]+)"} $body -> name]} continue
    if {[regexp {\nno_corners = } $body]} { lappend logic $name } else { lappend circuits $name }
}
if {$argv eq "--benches"} { puts [join $circuits]; exit 0 }
if {[llength $argv] != 3} { puts stderr "usage: wiretable.tcl REF_VALUES.csv HALF_DIR DATASHEET"; exit 2 }
lassign $argv refcsv halfdir sheet
foreach f [list $refcsv $sheet] { if {![file exists $f]} { puts stderr "wiretable.tcl: no file $f"; exit 1 } }

# Read the rows' limits from both configuration files
proc rows {files} {
    set table {}
    foreach file $files {
        set fh [open $file]; set text [read $fh]; close $fh
        foreach body [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
            regexp {^(.*?)(\n\[|$)} $body -> body
            if {![regexp {\nname = "([^"]+)"} $body -> name]} continue
            set row [dict create min {} max {} unit {} stretch 0 bench {}]
            if {[regexp {\nfigure = "([^.]+)\.} $body -> bench]} { dict set row bench $bench }
            foreach key {min max} { if {[regexp "\n$key = (\[-0-9.e+\]+)" $body -> v]} { dict set row $key $v } }
            if {[regexp {\nunit = "([^"]*)"} $body -> u]} { dict set row unit $u }
            if {[regexp {\nstretch = true} $body]} { dict set row stretch 1 }
            dict set table $name $row
        }
    }
    return $table
}
set limits [rows [list [file join $root signoff papyx.limits.toml] $config]]

# Read one values.csv into row -> list of {where value}
proc values {file} {
    set out {}
    set fh [open $file]; gets $fh header
    if {![string match "row,where,value*" $header]} { puts stderr "wiretable.tcl: $file is not a values.csv"; exit 1 }
    while {[gets $fh line] >= 0} {
        if {$line eq ""} continue
        lassign [split $line ,] row where value
        if {$value eq ""} continue
        if {![string is double -strict $value]} { puts stderr "wiretable.tcl: unparsed value in $file: $line"; exit 1 }
        dict lappend out $row [list $where $value]
    }
    close $fh
    return $out
}

# Pick the point nearest its limit; the margin is signed (negative is a miss)
proc worst {limit points} {
    set best {}
    foreach point $points {
        lassign $point where value
        set margins {}
        if {[dict get $limit min] ne ""} { lappend margins [expr {$value - [dict get $limit min]}] }
        if {[dict get $limit max] ne ""} { lappend margins [expr {[dict get $limit max] - $value}] }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$best eq "" || $margin < [lindex $best 2]} { set best [list $where $value $margin] }
    }
    return $best
}

set ref [values $refcsv]
set half {}
foreach csv [lsort [glob -nocomplain [file join $halfdir * spec values.csv]]] {
    dict for {row points} [values $csv] { dict lappend half $row {*}$points }
}
if {[dict size $half] == 0} { puts stderr "wiretable.tcl: no runs at 0.15 fF under $halfdir"; exit 1 }

# Write the table
set lines [list "| Row | Limit | 0.15 fF: worst (where) | margin | 0.30 fF: worst (where) | margin | moved |" \
               "|---|---|---|---|---|---|---|"]
set moved {}
foreach name [dict keys $limits] {
    set limit [dict get $limits $name]
    set unit [dict get $limit unit]
    set bound {}
    if {[dict get $limit min] ne ""} { lappend bound "≥ [dict get $limit min]" }
    if {[dict get $limit max] ne ""} { lappend bound "≤ [dict get $limit max]" }
    set bound [string trim "[join $bound { and }] $unit"]
    if {[dict get $limit stretch]} { append bound " (stretch)" }
    if {[dict get $limit bench] in $logic} {
        lappend lines "| $name | $bound | logic, no cwire | | | | |"
        continue
    }
    set cells {}
    foreach source [list $half $ref] {
        if {![dict exists $source $name]} { lappend cells "not run" "" ; continue }
        lassign [worst $limit [dict get $source $name]] where value margin
        regsub { cwire=1\.5e-16} $where {} where
        lappend cells "[format %.4g $value] ($where)" [format %.4g $margin]
    }
    set change ""
    lassign $cells -> mhalf -> mref
    if {$mhalf ne "" && $mref ne ""} {
        set scale [expr {max(abs($mhalf), abs($mref))}]
        if {$scale > 0 && abs($mref - $mhalf) > $scale / 3.0} { set change "more than a third"; lappend moved $name }
    }
    lappend lines "| $name | $bound | [join $cells { | }] | $change |"
}

# Put it between the markers
set begin "<!-- wire table: generated by scripts/wiretable.tcl, do not edit by hand -->"
set end "<!-- end of wire table -->"
set fh [open $sheet]; set text [read $fh]; close $fh
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} { puts stderr "wiretable.tcl: $sheet lacks the wire table's markers"; exit 1 }
set block "$begin\n[join $lines \n]\n"
set text "[string range $text 0 [expr {$first - 1}]]$block[string range $text $last end]"
set fh [open $sheet w]; puts -nonewline $fh $text; close $fh
puts "wiretable: [llength $lines] lines written to $sheet; moved by more than a third: [expr {[llength $moved] ? [join $moved {, }] : {none}}]"
