# Deck runs of scripts/measure.tcl

# ngspice runs still going, by name, with their process ids
set running {}

proc fail {message} {
    puts stderr "measure.tcl: $message"
    foreach pid [dict values $::running] { catch {exec kill {*}$pid} }
    exit 1
}

# Write a deck from its template and run it; a crash or an ngspice error fails the whole run.
# Inside a step of `together` it waits on the event loop, so the other steps run meanwhile.
proc simulate {name map} {
    global decks header netlist
    set fh [open [file join $decks $name.sp]]; set text [read $fh]; close $fh
    set text [string map [concat [list @HEADER@ $header @NETLIST@ $netlist @TRACK@ [track_start]] $map] $text]
    set fh [open $name.sp w]; puts -nonewline $fh $text; close $fh
    puts "measure: $name started"
    set t0 [clock milliseconds]
    set cpu0 [children_cpu]
    set chan [open |[list ngspice -b $name.sp 2>@1] r]
    dict set ::running $name [pid $chan]
    set log ""
    if {[info coroutine] eq ""} {
        set log [read $chan]
    } else {
        fconfigure $chan -blocking 0
        fileevent $chan readable [list [info coroutine]]
        while {1} {
            yield
            append log [read $chan]
            if {[eof $chan]} break
        }
        fileevent $chan readable {}
        fconfigure $chan -blocking 1
    }
    set crashed [catch {close $chan} why]
    dict unset ::running $name
    set fh [open $name.log w]; puts -nonewline $fh $log; close $fh
    set seconds [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {[info coroutine] eq ""} {
        puts "measure: $name ended after $seconds s ([format %.1f [expr {[children_cpu] - $cpu0}]] s of CPU)"
    } else {
        puts "measure: $name ended after $seconds s (beside other runs)"
    }
    if {$crashed || [regexp -line -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such vector|measure .* failed} $log]} {
        fail "$name: ngspice failed (see [file join [pwd] $name.log])"
    }
    return $log
}

# Run independent steps side by side, one ngspice thread each: pairs of a variable and a script,
# each script evaluated at the top level in its own coroutine, its result set in its variable
proc together {pairs} {
    set ::steps_left 0
    set k 0
    foreach {var script} $pairs {
        incr ::steps_left
        coroutine step[incr k] apply {{var script} {
            if {[catch {uplevel #0 $script} result]} { fail "step $var: $result" }
            set ::$var $result
            incr ::steps_left -1
        }} $var $script
    }
    while {$::steps_left > 0} { vwait ::steps_left }
}

proc analyse {args} {
    global python root
    if {[catch {exec $python [file join $root scripts measure analyse.py] {*}$args 2>@1} result]} {
        fail "analysis [lindex $args 0] failed: $result"
    }
    return $result
}

# Read "name = value" lines that a deck echoes
proc figures {log} {
    set result {}
    foreach {-> name value} [regexp -all -line -inline {^FIG (\S+) = (\S+)} $log] {
        if {![string is double -strict $value]} { fail "figure $name is not a number: $value" }
        dict set result $name $value
    }
    return $result
}

proc need {dict args} {
    foreach key $args {
        if {![dict exists $dict $key]} { fail "no figure $key" }
    }
}

proc bits {name value count} {
    set lines {}
    for {set i 0} {$i < $count} {incr i} {
        lappend lines "V$name$i $name$i 0 [expr {($value >> $i) & 1 ? "{vdd}" : 0}]"
    }
    return [join $lines \n]
}
