# Digests of measurement decks, for the cache of scripts/measure.tcl
#   deck_digest TEXT HEADER NETLIST ?EXTRA?: the digest of a deck's text with HEADER's and every
#   other include's text in full, and of NETLIST only the cells that the deck places (and theirs);
#   the folders of the included files do not count. The kit's model files, which the header
#   names by path, count by their path only.

proc slurp {path} {
    set fh [open $path]; set text [string map {\r {}} [read $fh]]; close $fh
    return $text
}

# Subcircuits of a netlist text, by lower-case name
proc subckts {text} {
    set found {}
    set name ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} { set name [string tolower $cell]; set block "" }
        if {$name eq ""} continue
        append block $line \n
        if {[regexp -nocase {^\.ends} $line]} { dict set found $name $block; set name "" }
    }
    return $found
}

# The digest of a deck: its text with the header and every local include in full, and of the
# netlist only the cells that it places (and theirs), so that a deck whose cells did not change
# matches across corners' folders and copies of the project. An instance of no known cell takes
# the whole netlist into the digest.
proc deck_digest {text header netlist {extra ""}} {
    set whole [slurp $netlist]
    set local ""
    set paths [list $header HEADER $netlist NETLIST]
    foreach {-> path} [regexp -all -inline -nocase -line {^\.include\s+(\S+)} $text] {
        if {$path in [list $header $netlist]} continue
        append local [slurp $path] \n
        lappend paths $path "INCLUDE [file tail $path]"
    }
    set cells [dict merge [subckts $whole] [subckts $local]]
    set key "measure cache 1\n$extra\n[slurp $header]\n"
    append key [string map $paths $text] \n $local \n
    set wanted {}
    set todo [list $text $local]
    while {[llength $todo]} {
        set body [string map {"\n+" " "} [lindex $todo 0]]
        set todo [lrange $todo 1 end]
        foreach line [regexp -all -inline -nocase -line {^X[^\n]*} $body] {
            set words [lmap w [lrange [regexp -all -inline {\S+} $line] 1 end] { if {[string match *=* $w]} continue; set w }]
            set name [string tolower [lindex $words end]]
            if {![dict exists $cells $name]} { return [lindex [exec md5sum << "$key\n$whole"] 0] }
            if {$name ni $wanted} {
                lappend wanted $name
                lappend todo [dict get $cells $name]
            }
        }
    }
    foreach name [lsort $wanted] { append key [dict get $cells $name] \n }
    return [lindex [exec md5sum << $key] 0]
}

