#!/usr/bin/env tclsh
# Tests of the deck procedures of benches loop and power (scripts/decks.tcl) and of the
# block measurements (scripts/measure/steps.tcl)
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts decks.tcl]
proc fail {message} { error $message }

set passed 0
set failed 0
proc check {what ok} {
    puts "[expr {$ok ? "pass" : "FAIL"}]: $what"
    if {$ok} { incr ::passed } else { incr ::failed }
}

# A band on f = 5 + 2 v + 4 v^2 GHz at 0.2, 0.35 and 0.5 V reaches 6 GHz at v = 0.309 V; the
# other band must not count
set table {}
foreach v {0.2 0.35 0.5} {
    lappend table [list 7 $v [expr {(5 + 2 * $v + 4 * $v * $v) * 1e9}]]
    lappend table [list 8 $v [expr {(7 + $v) * 1e9}]]
}
set v [band_vctl $table 7 6e9]
set exact [expr {(-2 + sqrt(4 + 16)) / 8}]
check "the quadratic through the band's points ([format %.5f $v] V, exact [format %.5f $exact] V)" \
    [expr {abs($v - $exact) < 1e-6}]
check "the points come in any order" [expr {abs([band_vctl [lreverse $table] 7 6e9] - $exact) < 1e-6}]
check "a band with one point fails" [catch {band_vctl {{7 0.2 5.2e9}} 7 6e9}]
check "a band not in the table fails" [catch {band_vctl $table 9 6e9}]

# replace takes exactly the piece asked for, and fails where it is missing
check "replace swaps the piece" [expr {[replace "tran 1p 2n" "2n" "3n"] eq "tran 1p 3n"}]
check "replace fails where the piece is missing" [catch {replace "tran 1p 2n" "uic" "x"}]
check "read_text fails on a missing file" [catch {read_text [file join $root build no_such_file]}]


# The shared node's sources: the footers from vsn to vss, a low-pass between the track port and
# its footer's gate, and every device and resistor of the track DAC, but no stage device on vsn
source [file join $root scripts measure steps.tcl]
set netlist [file join [pwd] [format "test_cells_%d.spice" [pid]]]
write_text $netlist [join {
    ".subckt vco en vctl track b0 p0 vdd vss"
    "N2 n0 n2 t0 vss nmos_slvt nfin=8 l=40n"
    "N15 n1 n0 t1 vss nmos_slvt nfin=8 l=40n"
    "N3 t0 en vsn vss nmos_slvt nfin=16 l=20n"
    "N40 vsn en vss vss nmos_slvt nfin=3 l=40n"
    "N41 vss vctl vsn vss nmos_slvt nfin=4 l=40n"
    "N46 vsn tg vss vss nmos_slvt nfin=82 l=40n"
    "Rlp track tl {100k*rspread}"
    "Nsw tl en tg vss nmos_lvt nfin=1 l=20n"
    "Clp tg vss {1p*cspread}"
    ".ends"
    ".subckt trk en t0 track vdd vss"
    "N1 pg pg vdd vdd pmos_lvt nfin=8 l=40n"
    "R1 track dio {571*rspread}"
    "C1 track vss {1f*cspread}"
    ".ends"} \n]
set names [ring_shared_sources]
set want {n.xr.n40 n.xr.n41 n.xr.n46 n.xr.nsw r.xr.rlp n.xtrk.n1 r.xtrk.r1}
check "the shared node's sources ([join $names {, }])" [expr {[lsort $names] eq [lsort $want]}]

# The low-pass nets between the track port and its footer start at the track level in the ring decks
set nets [track_inner_nets]
check "the low-pass nets inside the ring ([join $nets {, }])" [expr {[lsort $nets] eq {tg tl}}]
check "the held track line starts them in each ring" \
    [expr {[track_held 0.25 {xa xb}] eq "Vtrack track 0 0.25\n.ic v(xa.tl)=0.25 v(xa.tg)=0.25 v(xb.tl)=0.25 v(xb.tg)=0.25"}]
check "the held track node is the footer's gate behind the low-pass ([track_held_net])" [expr {[track_held_net] eq "tg"}]
set saved [pwd]
cd [file dirname $netlist]
ring_with_nodes
check "the ring copy brings out n0, n1, n2 and vsn" [expr {[lindex [split [read_text vco_nodes.spice] \n] 0] eq \
    ".subckt vco_nodes en vctl track b0 p0 vdd vss n0 n1 n2 vsn"}]
file delete vco_nodes.spice
cd $saved
write_text $netlist [string map {"Rlp track tl" "Rlp vctl tl"} [read_text $netlist]]
check "with no low-pass from the track port there are no such nets" [expr {[track_inner_nets] eq ""}]
write_text $netlist [string map {vsn vs1} [read_text $netlist]]
check "a ring with no footer on vsn fails" [catch {ring_shared_sources}]
check "a ring with no footer behind the low-pass has no held node" [catch {track_held_net}]

# The track DAC's start line sets the top bit of however many bits the cell has
write_text $netlist ".subckt trk en [join [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12} { string cat t $k }]] track vdd vss\n.ends"
check "the start word of a 13-bit track DAC is its top bit" \
    [expr {[track_start] eq "Xtrk vdd [join [lrepeat 12 0]] vdd track vdd 0 trk"}]
write_text $netlist ".subckt trk en t0 t1 vdd track vss\n.ends"
check "a track DAC with its ports out of order fails" [catch {track_start}]
file delete $netlist

# The ring decks' tap loads carry hm's prefilter values, side p and side n
set sch [read_text [file join $root xschem cells hm.sch]]
set loads [read_text [file join $root spice tap_loads.sp]]
set same 1
foreach {cell load} {R1 1 C1 1 R2 2 C2 2 R3 3 C3 3 R4 4 C4 4 R5 5 Rpu 6} {
    foreach {side prefix} {p Rh n Rn} {
        if {![regexp "name=$cell$side value=\\\\\\{(\\S+?)\\\\\\}" $sch -> value]} { set same 0; continue }
        set kind [string index $cell 0]
        set name [expr {$kind eq "C" ? "[string map {Rh Ch Rn Cn} $prefix]$load" : "$prefix$load"}]
        if {![regexp -line "^$name \\S+ \\S+ \\{(\\S+)\\}\$" $loads -> mine] || $mine ne $value} { set same 0 }
    }
}
check "spice/tap_loads.sp holds hm's prefilter values" $same

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
