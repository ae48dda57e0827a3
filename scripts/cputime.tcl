# CPU time of finished children

set clock_ticks [exec getconf CLK_TCK]

# Return the user and system seconds of every child this process has waited for
proc children_cpu {} {
    global clock_ticks
    set fh [open /proc/self/stat]; set stat [read $fh]; close $fh
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($clock_ticks)}]
}
