# Procedures of the benches that write and run decks (benches/loop.tcl, benches/power.tcl); the
# caller defines fail

proc minutes {since} { format %.2f [expr {([clock milliseconds] - $since) / 60000.0}] }

proc read_text {name} {
    if {![file exists $name]} { fail "no file $name" }
    set fh [open $name]; set text [read $fh]; close $fh
    return $text
}

proc write_text {name text} {
    set fh [open $name w]; puts -nonewline $fh $text; close $fh
}

# Replace one exact piece of a deck, and fail if it is not there
proc replace {text old new} {
    if {[string first $old $text] < 0} { fail "the deck has no \"$old\"" }
    return [string map [list $old $new] $text]
}

# The vctl at which a band of a tuning table {band vctl f} reaches a frequency, with the band's
# points joined by the quadratic through them. A straight line between two points lies up to
# 13 mV off on the ring's curved tuning.
proc band_vctl {tuning band target} {
    set points [lsort -real -index 1 [lmap row $tuning { if {[lindex $row 0] != $band} continue; set row }]]
    if {[llength $points] < 2} { fail "the tuning table has [llength $points] points in band $band" }
    set low [lindex $points 0 1]
    set high [lindex $points end 1]
    for {set i 0} {$i < 60} {incr i} {
        set v [expr {($low + $high) / 2}]
        set f 0.0
        foreach p $points {
            set term [lindex $p 2]
            foreach q $points {
                if {$q ne $p} { set term [expr {$term * ($v - [lindex $q 1]) / ([lindex $p 1] - [lindex $q 1])}] }
            }
            set f [expr {$f + $term}]
        }
        if {$f < $target} { set low $v } else { set high $v }
    }
    return $v
}
