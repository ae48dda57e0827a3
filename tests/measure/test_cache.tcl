#!/usr/bin/env tclsh
# Tests of the measurement cache's deck digest (scripts/measure/cache.tcl)
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts measure cache.tcl]

set work [file join $root build test_cache]
file delete -force $work
file mkdir $work
proc write {name text} {
    set fh [open [file join $::work $name] w]; puts -nonewline $fh $text; close $fh
    return [file join $::work $name]
}
set failed 0
set passed 0
proc check {what ok} {
    puts "[expr {$ok ? "pass" : "FAIL"}]: $what"
    if {$ok} { incr ::passed } else { incr ::failed }
}

set header [write header.spice ".temp 25\n.param vdd=0.7\n"]
set cells ".subckt inv a y vdd vss\nN1 y a vdd vdd pmos_rvt nfin=2 l=20n\nN2 y a vss vss nmos_rvt nfin=2 l=20n\n.ends\n"
append cells ".subckt buf a y vdd vss\nX1 a m vdd vss inv\nX2 m y vdd vss inv\n.ends\n"
append cells ".subckt lf v vss\nC1 v vss 38p\n.ends\n"
set netlist [write cells.spice $cells]
set deck ".include $header\n.include $netlist\nXb in out vdd 0 buf\nVdd vdd 0 0.7\n.end\n"
set base [deck_digest $deck $header $netlist]

# A cell the deck does not place leaves the digest; one it places, even inside another, moves it
write cells.spice [string map {38p 3.8p} $cells]
check "a cell the deck does not place leaves the digest as it is" [expr {[deck_digest $deck $header $netlist] eq $base}]
write cells.spice [string map {"pmos_rvt nfin=2" "pmos_rvt nfin=3"} $cells]
check "a device inside a cell placed through another moves the digest" [expr {[deck_digest $deck $header $netlist] ne $base}]
write cells.spice $cells

# The header, the deck's own text and the extra text each move it
write header.spice ".temp 105\n.param vdd=0.7\n"
check "another corner header moves the digest" [expr {[deck_digest $deck $header $netlist] ne $base}]
write header.spice ".temp 25\n.param vdd=0.7\n"
check "another deck text moves the digest" [expr {[deck_digest [string map {0.7 0.665} $deck] $header $netlist] ne $base}]
check "another simulator version moves the digest" [expr {[deck_digest $deck $header $netlist "ngspice-46"] ne $base}]

# The same deck in another folder, with its own header and netlist at other paths, keeps it
file mkdir [file join $work copy]
set header2 [write copy/header.spice ".temp 25\n.param vdd=0.7\n"]
set netlist2 [write copy/cells.spice $cells]
set deck2 [string map [list $header $header2 $netlist $netlist2] $deck]
check "the same deck and cells at other paths keep the digest" [expr {[deck_digest $deck2 $header2 $netlist2] eq $base}]

# A local include is read in full; an instance of no known cell takes the whole netlist
set extra [write extra.spice ".subckt two a y vdd vss\nX1 a y vdd vss buf\n.ends\n"]
set deck3 ".include $header\n.include $netlist\n.include $extra\nXt in out vdd 0 two\n.end\n"
set d3 [deck_digest $deck3 $header $netlist]
write extra.spice ".subckt two a y vdd vss\nX1 a y vdd vss inv\n.ends\n"
check "a local include's text moves the digest" [expr {[deck_digest $deck3 $header $netlist] ne $d3}]
set deck4 ".include $header\n.include $netlist\nXq in out vdd 0 nocell\n.end\n"
set d4 [deck_digest $deck4 $header $netlist]
write cells.spice [string map {38p 3.8p} $cells]
check "an instance of no known cell puts the whole netlist in the digest" [expr {[deck_digest $deck4 $header $netlist] ne $d4}]

# A local include at another path, with the same text, keeps the digest
write cells.spice $cells
write extra.spice ".subckt two a y vdd vss\nX1 a y vdd vss buf\n.ends\n"
set extra2 [write copy/extra.spice ".subckt two a y vdd vss\nX1 a y vdd vss buf\n.ends\n"]
check "the same local include at another path keeps the digest" \
    [expr {[deck_digest [string map [list $extra $extra2] $deck3] $header $netlist] eq $d3}]

# A missing file fails
check "a missing netlist fails" [catch {deck_digest $deck $header [file join $work none.spice]}]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
