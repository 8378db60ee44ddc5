namespace eval wireload {}

# Node positions of each element letter; X takes every token between its name
# and its subcircuit, up to the first parameter.
proc wireload::nodes {tokens} {
    set name [lindex $tokens 0]
    set letter [string tolower [string index $name 0]]
    switch -- $letter {
        n { return [lrange $tokens 1 4] }
        c - r - l - v - i - b - d { return [lrange $tokens 1 2] }
        e - g { return [lrange $tokens 1 4] }
        a { return {} }
        x {
            set nodes {}
            foreach token [lrange $tokens 1 end] {
                if {[string first = $token] >= 0} { break }
                lappend nodes $token
            }
            return [lrange $nodes 0 end-1]
        }
        default { error "unknown element $name" }
    }
}

# Groups raw lines into statements: a line and the continuation lines after it.
# Comments and blank lines stand alone.
proc wireload::statements {text} {
    set statements {}
    set open -1
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "+"} {
            if {$open < 0} { error "continuation with nothing before it: $line" }
            lset statements $open [linsert [lindex $statements $open] end $line]
            continue
        }
        lappend statements [list $line]

        # A comment or blank line may sit between a line and its continuation
        if {$trimmed ne "" && [string index $trimmed 0] ne "*"} {
            set open [expr {[llength $statements] - 1}]
        }
    }
    return $statements
}

# Drops an inline comment, which ngspice starts with ; or with $ after a blank.
proc wireload::strip {line} {
    regsub {;.*$} $line "" line
    regsub {\s\$.*$} $line "" line
    return [string trim $line]
}

# Returns the text with one {cwire} capacitor on every net of each subcircuit
# that is not one of its ports or ground. Each net gets exactly one.
proc wireload::add {text} {
    set result {}
    set inside 0
    set count 0
    foreach statement [statements $text] {
        set joined [string trim [join [lmap line $statement {
            set line [strip $line]
            if {[string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} { string range $line 1 end } else { set line }
        }] " "]]
        set lower [string tolower $joined]
        if {[string match .subckt* $lower]} {
            if {$inside} { error "nested .subckt" }
            set inside 1
            set ports {}
            foreach token [lrange [regexp -all -inline {\S+} $joined] 2 end] {
                if {[string first = $token] >= 0} { break }
                lappend ports [string tolower $token]
            }
            set body {}
            lappend result {*}$statement
            continue
        }
        if {[string match .ends* $lower]} {
            if {!$inside} { error ".ends with no .subckt" }
            set seen [dict create]
            foreach port $ports { dict set seen $port 1 }
            dict set seen 0 1
            set caps {}
            foreach logical $body {
                if {$logical eq "" || [string index $logical 0] in {* .}} { continue }
                foreach node [nodes [regexp -all -inline {\S+} $logical]] {
                    if {[dict exists $seen [string tolower $node]]} { continue }
                    dict set seen [string tolower $node] 1
                    lappend caps "Cw[incr count] $node 0 {cwire}"
                }
            }
            if {[llength $caps]} {
                lappend result "* WIRE LOAD"
                lappend result {*}$caps
            }
            lappend result {*}$statement
            set inside 0
            continue
        }
        if {$inside} { lappend body $joined }
        lappend result {*}$statement
    }
    if {$inside} { error ".subckt with no .ends" }
    return [join $result \n]
}

proc wireload::add_file {source target} {
    set in [open $source r]
    set text [read $in]
    close $in
    set out [open $target w]
    puts -nonewline $out [add $text]
    close $out
}
