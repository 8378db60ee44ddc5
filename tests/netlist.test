package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts wireload.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kadra_netlist_[pid]]
file mkdir $scratch

# Nets that got a wire capacitor, in order
proc loaded {text} {
    set nets {}
    foreach line [split $text \n] {
        if {[regexp {^Cw\d+ (\S+) 0 \{cwire\}$} $line -> net]} { lappend nets $net }
    }
    return $nets
}

# Wire-loaded nets of each subcircuit, as {name nets} pairs
proc loaded_by_subckt {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set nets {} }
        if {[regexp {^Cw\d+ (\S+) 0 \{cwire\}$} $line -> net]} { lappend nets $net }
        if {[regexp -nocase {^\.ends} $line]} { lappend result $name $nets }
    }
    return $result
}

# WIRE LOADS
test wireload-local-nets {one capacitor on every local net, none on ports or ground} -body {
    loaded [wireload::add [join {
        "* cell under test"
        ".subckt cell a b"
        "+ vdd vss"
        "N1 x a vdd vdd pmos_lvt nfin=2"
        "N2 x b mid vss nmos_lvt nfin=1"
        "N3 mid a vss 0 nmos_lvt nfin=1"
        "N4 p"
        "+ x vss vss nmos_lvt nfin=1"
        "C1 p 0 {cscale*1f}"
        "R1 y vdd {rscale*1k}"
        ".ends"
    } \n]]
} -result {x mid p y}

test wireload-text-kept {the input lines are kept and the loads go before .ends} -body {
    wireload::add ".subckt cell a\n+ b\nR1 a n1 1k\nR2 n1 b 1k\n.ends cell\n"
} -result ".subckt cell a\n+ b\nR1 a n1 1k\nR2 n1 b 1k\n* WIRE LOAD\nCw1 n1 0 {cwire}\n.ends cell\n"

test wireload-two-subckts {each subcircuit loads its own nets} -body {
    loaded_by_subckt [wireload::add [join {
        ".subckt first a y"
        "R1 a mid 1k"
        "R2 mid y 1k"
        ".ends"
        ".subckt second a y"
        "X1 a mid first"
        "X2 mid y first"
        ".ends"
        "X0 in out second"
    } \n]]
} -result {first mid second mid}

test wireload-unique-names {capacitor names do not repeat across subcircuits} -body {
    set text [wireload::add ".subckt one a\nR1 a m 1k\n.ends\n.subckt two a\nR1 a m 1k\n.ends"]
    regexp -all -inline {Cw\d+} $text
} -result {Cw1 Cw2}

test wireload-shared-net {a net on several devices gets one capacitor} -body {
    loaded [wireload::add [join {
        ".subckt fanout a vdd vss"
        "N1 n a vdd vdd pmos_lvt nfin=1"
        "N2 n a vss vss nmos_lvt nfin=1"
        "N3 z n vss vss nmos_lvt nfin=1"
        "N4 z n vdd vdd pmos_lvt nfin=1"
        "C1 n vss 1f"
        "X1 n z vdd vss inv"
        ".ends"
    } \n]]
} -result {n z}

test wireload-x-parameters {an X line stops at its first parameter} -body {
    loaded [wireload::add ".subckt top a\nX1 a n stage w=2 l=1\n.ends"]
} -result {n}

test wireload-unknown-element {an unknown element letter fails} -body {
    wireload::add ".subckt bad a\nQ1 c a e npn\n.ends"
} -returnCodes error -result {unknown element Q1}

test wireload-no-ends {a .subckt with no .ends fails} -body {
    wireload::add ".subckt open a\nR1 a n 1k\n"
} -returnCodes error -result {.subckt with no .ends}

test wireload-leading-continuation {a continuation with nothing before it fails} -body {
    wireload::add "+ a b\n.subckt cell a b\n.ends"
} -returnCodes error -match glob -result {continuation with nothing before it*}

# SPICE node names are case-insensitive, so A and a are one port.
test wireload-port-case {a port written in another case gets no capacitor} -body {
    loaded [wireload::add ".subckt cell A Y\nR1 a mid 1k\nR2 Mid y 1k\n.ends"]
} -result {mid}

# ngspice strips inline comments, so the words after ; are not nodes.
test wireload-inline-comment {an inline comment on an X line adds no nets} -body {
    loaded [wireload::add ".subckt top a y\nX1 a mid stage ; first stage\nX2 mid y stage\n.ends"]
} -result {mid}

# SCHEMATIC GENERATION AND EXPORT
proc export {description} {
    global root scratch env
    if {![info exists env(HOME)] || $env(HOME) eq ""} { error "HOME is not set" }
    file mkdir [file join $env(HOME) .xschem]
    set cell [file rootname [file tail $description]]
    set schematic [file join $scratch $cell.sch]
    exec tclsh [file join $root scripts schgen.tcl] $description $schematic
    exec xschem --rcfile [file join $root xschem xschemrc] -n -s -q -x -o $scratch $schematic >& [file join $scratch $cell.log]
    set netlist [file join $scratch $cell.spice]
    if {![file exists $netlist]} { error "xschem wrote no netlist for $cell" }
    set in [open $netlist r]
    set text [read $in]
    close $in
    return $text
}

proc spice_lines {text} {
    lmap line [split [string trim $text] \n] {
        if {[string index $line 0] eq "*"} continue
        string trim $line
    }
}

test schgen-export {the generated schematic exports the described subcircuit} -body {
    spice_lines [export [file join $root tests cases netlist_inverter.tcl]]
} -result [list \
    ".subckt netlist_inverter a y vdd vss" \
    "N1 y a vdd vdd pmos_lvt nfin=2" \
    "N2 y a mid vss nmos_lvt nfin=1" \
    "N3 mid a vss vss nmos_lvt nfin=1" \
    "C1 y vss {cscale*1.5f} m=1" \
    "R1 a y {rscale*20k} m=1" \
    ".ends"]

test schgen-wireload {the exported cell gets its one local net loaded} -body {
    loaded [wireload::add [export [file join $root tests cases netlist_inverter.tcl]]]
} -result {mid}

test schgen-device-name {a transistor name not starting with N fails} -setup {
    set description [file join $scratch netlist_badname.tcl]
    set out [open $description w]
    puts $out "pin in a\npin io vss\nnmos M1 {a a vss vss} 1"
    close $out
} -body {
    exec tclsh [file join $root scripts schgen.tcl] $description [file join $scratch netlist_badname.sch]
} -returnCodes error -match glob -result {*M1: device names start with N*}

file delete -force $scratch
cleanupTests
