#!/usr/bin/env tclsh
# Known-answer test of the ring's gain and ISF extraction
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set decks [file join $root scripts measure]
set python python3
set vdd 0.7
if {![info exists ::env(PDK_ROOT)]} { puts "FAIL: PDK_ROOT is not set"; exit 1 }

set work [file join $root build tests ring_gain]
file delete -force $work
file mkdir $work
cd $work
set fh [open .spiceinit w]
puts $fh "set num_threads=1\nset ng_nomodcheck\nosdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
close $fh
set ::env(SPICE_USERINIT_DIR) $work

# Write the corner's header and the stand-in cells
# A ring of starved inverters on a shared node vsn, with footers on vctl, en and track, stands in
# for the vco cell, so that the test runs in seconds. Its decks are the bench's own.
set header [file join $work header.spice]
set fh [open $header w]
puts $fh "* tt, as the locked corner
.include $::env(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=$vdd rspread=1.0 cspread=1.0 cwire=3e-16"
close $fh
set netlist [file join $work cells.spice]
set fh [open $netlist w]
puts $fh {.subckt vco en vctl track b0 b1 b2 b3 b4 p0 p1 p2 vdd vss
N1 n0 n2 vdd vdd pmos_slvt nfin=6 l=40n
N2 n0 n2 vsn vss nmos_slvt nfin=6 l=40n
N3 n1 n0 vdd vdd pmos_slvt nfin=6 l=40n
N4 n1 n0 vsn vss nmos_slvt nfin=6 l=40n
N5 n2 n1 vdd vdd pmos_slvt nfin=6 l=40n
N6 n2 n1 vsn vss nmos_slvt nfin=6 l=40n
C1 n0 vss 8f
C2 n1 vss 8f
C3 n2 vss 8f
N7 vsn vctl vss vss nmos_slvt nfin=6 l=40n
N8 vsn en vss vss nmos_slvt nfin=3 l=40n
N9 vsn tg vss vss nmos_slvt nfin=8 l=40n
R3 track tl 100k
N16 tl en tg vss nmos_lvt nfin=1 l=20n
C5 tg vss 1p
C4 vsn vss 15f
N10 p0 n0 vdd vdd pmos_lvt nfin=4 l=20n
N11 p0 n0 vss vss nmos_lvt nfin=4 l=20n
N12 p1 n1 vdd vdd pmos_lvt nfin=4 l=20n
N13 p1 n1 vss vss nmos_lvt nfin=4 l=20n
N14 p2 n2 vdd vdd pmos_lvt nfin=4 l=20n
N15 p2 n2 vss vss nmos_lvt nfin=4 l=20n
.ends
.subckt trk en t0 t1 track vdd vss
R1 vdd track 10k
R2 track vss 12k
.ends}
close $fh

source [file join $root scripts cputime.tcl]
source [file join $decks simulate.tcl]
source [file join $decks steps.tcl]

set passed 0
set failed 0
proc check {what ok} {
    puts "[expr {$ok ? "pass" : "FAIL"}]: $what"
    if {$ok} { incr ::passed } else { incr ::failed }
}
proc field {json key} {
    return [exec $::python -c "import json,sys; print(json.load(sys.stdin)\[sys.argv\[1\]\])" $key << $json]
}

# Measure the stand-in as bench model measures the vco cell
set vctl 0.40
puts "test_ring_gain: the stand-in ring at vctl $vctl V"
set push [measure_push 0 $vctl 5e9]
set f_ring [field $push f_hz]
puts "test_ring_gain: it runs at [format %.4f [expr {$f_ring / 1e9}]] GHz, vsn at [format %.4f [field $push vsn_v]] V"
set slope [measure_slope 0 $vctl $f_ring]
set isf [measure_isf 0 $vctl $f_ring]
set points [exec $python -c "import json,sys; print(' '.join(map(str, json.load(sys.stdin)\['bias_points'\]\[0\])))" << $isf]
set held [measure_vsn_noise 0 $vctl $points $push]

# The low-pass in front of the track footer (100 ns here) must start at the track level, so
# the ring runs as fast as one whose footer takes the track input directly
set fh [open $netlist]; set cells [read $fh]; close $fh
set fh [open $netlist w]; puts -nonewline $fh [string map {"N9 vsn tg vss" "N9 vsn track vss"} $cells]; close $fh
set direct [field [measure_push 0 $vctl $f_ring] f_hz]
set fh [open $netlist w]; puts -nonewline $fh $cells; close $fh
check "the low-pass starts charged ([format %.4f [expr {$f_ring / 1e9}]] GHz against [format %.4f [expr {$direct / 1e9}]] GHz)" \
    [expr {abs($f_ring / $direct - 1) < 1e-3}]

# Compare through the budget's own code
# The known answers come from plain transients: two rings 10 mV apart give the gain, and a DC
# current into n1 the shift that the ISF's mean must predict.
set fh [open gain.json w]
puts $fh "{\"noise\": {\"isf\": $isf, \"push\": $push, \"ring_vsn_pull_a_per_v\": [dict get $held vsn_pull]}}"
close $fh
set text [exec $python -c {
import json, sys
sys.path.insert(0, sys.argv[2])
import budget
blocks = json.load(open(sys.argv[1]))
print(budget.kvco_from_shared(blocks), budget.isf_dc_ratio(blocks), blocks["noise"]["push"]["n1_hz_per_a"])
} gain.json [file join $root model]]
lassign $text kvco_path isf_ratio n1_push
puts "test_ring_gain: K_vco [format %.4f [expr {$slope / 1e9}]] GHz/V from the slope,\
    [format %.4f [expr {$kvco_path / 1e9}]] GHz/V from vsn's pull and pushing"
puts "test_ring_gain: a DC current into n1 moves the ring [format %.3f [expr {$n1_push * 1e-6 / 1e6}]] MHz/uA,\
    the ISF's mean [format %.3f [expr {$isf_ratio * $n1_push * 1e-6 / 1e6}]] MHz/uA"
check "the stand-in tunes with vctl" [expr {$slope > 0.2e9}]
check "a DC current into n1 moves the ring by more than 1 MHz/uA" [expr {abs($n1_push) > 1e12}]
check "vsn's pull times its pushing gives the slope within 5 % ([format %.3f [expr {$kvco_path / $slope}]])" \
    [expr {abs($kvco_path / $slope - 1) < 0.05}]
check "the ISF's mean gives the DC shift at n1 within 5 % ([format %.3f $isf_ratio])" [expr {abs($isf_ratio - 1) < 0.05}]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
