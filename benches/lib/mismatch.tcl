namespace eval mismatch {
    variable sigma 0.010                 ;# V, threshold offset of every device
    variable libraries [dict create]     ;# parsed netlists by file list
}

# DRAWS
# Each device's offset follows from the seed and the device's path in the
# assembled TDC alone (xtdc.xline_x3.n1), so that a line deck and the whole
# TDC give the same device the same offset, whatever else either deck holds.

proc mismatch::hash {text} {
    set value 2166136261
    foreach byte [split [encoding convertto utf-8 $text] ""] {
        scan $byte %c code
        set value [expr {(($value ^ $code) * 16777619) & 0xffffffff}]
    }
    return $value
}

proc mismatch::draw {seed path} {
    variable sigma
    if {![string is integer -strict $seed] || $seed < 1} { error "seed must be a whole number from 1, not $seed" }
    if {$path eq ""} { error "no device path to draw for" }
    set start [expr {[hash "$seed/[string tolower $path]"] % 2147483646 + 1}]
    expr {srand($start)}
    set u1 [expr {1.0 - rand()}]
    set u2 [expr {rand()}]
    return [expr {$sigma * sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1) * $u2)}]
}

# NETLIST
# Subcircuits of the netlist files as name -> {ports lines}, names in lower
# case, continuation lines joined.
proc mismatch::subcircuits {files} {
    variable libraries
    if {[dict exists $libraries $files]} { return [dict get $libraries $files] }
    set cells [dict create]
    set current ""
    foreach path $files {
        regsub -all {\n\s*\+} [spicerun::read_file $path] " " text
        foreach line [split $text \n] {
            set line [string trim $line]
            set lower [string tolower $line]
            if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $lower -> name ports]} {
                if {[dict exists $cells $name]} { error "subcircuit $name is defined twice" }
                set current $name
                dict set cells $name [list [regexp -all -inline {\S+} $ports] {}]
            } elseif {[string match .ends* $lower]} {
                set current ""
            } elseif {$current ne "" && $line ne "" && ![string match {[*$]*} $line]} {
                set entry [dict get $cells $current]
                lset entry 1 end+1 $line
                dict set cells $current $entry
            }
        }
        if {$current ne ""} { error "subcircuit $current in $path has no .ends" }
    }
    dict set libraries $files $cells
    return $cells
}

# Cell of an instance line: the last token before the first parameter.
proc mismatch::instance_cell {tokens} {
    set cell ""
    foreach token [lrange $tokens 1 end] {
        if {[string first = $token] >= 0} break
        set cell $token
    }
    if {$cell eq ""} { error "no cell on instance line: [join $tokens]" }
    return [string tolower $cell]
}

# A device line with its offset added. A second offset on the same device
# would hide the first, so it is refused.
proc mismatch::offset_device {line seed path} {
    if {[regexp -nocase {delvtrand} $line]} { error "device $path already carries an offset" }
    return "$line delvtrand=[format %.6g [draw $seed $path]]"
}

# A copy of cell for the instance at path, every device carrying its own
# offset. Copies of the cells below it are appended to the definitions.
proc mismatch::copy {cells cell path seed definitionsVar countVar} {
    upvar 1 $definitionsVar definitions $countVar count
    if {![dict exists $cells $cell]} { error "no subcircuit $cell in the netlist" }
    lassign [dict get $cells $cell] ports lines
    set name m[incr count]_$cell
    set body {}
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        set instance [string tolower [lindex $tokens 0]]
        switch -glob -- $instance {
            n* { lappend body [offset_device $line $seed $path.$instance] }
            x* {
                set inner [copy $cells [instance_cell $tokens] $path.$instance $seed definitions count]
                lappend body [rename_instance $tokens $inner]
            }
            default { lappend body $line }
        }
    }
    append definitions ".subckt $name [join $ports]\n[join $body \n]\n.ends\n"
    return $name
}

proc mismatch::rename_instance {tokens cell} {
    set index 0
    for {set k 1} {$k < [llength $tokens]} {incr k} {
        if {[string first = [lindex $tokens $k]] >= 0} break
        set index $k
    }
    return [join [lreplace $tokens $index $index $cell]]
}

# The deck with an offset on every device of its instances and its own
# device lines, for one seed. places maps a deck instance (lower case) to its
# path in the assembled TDC; others keep their own name as the path. Lines in
# the control section are left alone. The copies go before the analysis line.
proc mismatch::apply {deck files seed {places {}}} {
    set cells [subcircuits $files]
    set definitions ""
    set count 0
    set out {}
    set control 0
    foreach line [split $deck \n] {
        set trimmed [string trim $line]
        set lower [string tolower $trimmed]
        if {[string match .control* $lower]} { set control 1 }
        if {$control || $trimmed eq "" || [string match {[*.+]*} $trimmed]} {
            if {[string match .endc* $lower]} { set control 0 }
            lappend out $line
            continue
        }
        set tokens [regexp -all -inline {\S+} $trimmed]
        set instance [string tolower [lindex $tokens 0]]
        set path [expr {[dict exists $places $instance] ? [dict get $places $instance] : $instance}]
        switch -glob -- $instance {
            n* { lappend out [offset_device $trimmed $seed $path] }
            x* {
                set cell [instance_cell $tokens]
                if {[dict exists $cells $cell]} {
                    lappend out [rename_instance $tokens [copy $cells $cell $path $seed definitions count]]
                } else {
                    lappend out $line
                }
            }
            default { lappend out $line }
        }
    }
    set text [join $out \n]
    if {![regexp -indices {\n\.tran\s} $text where]} { error "the deck has no .tran line" }
    set at [expr {[lindex $where 0] + 1}]
    return "[string range $text 0 [expr {$at - 1}]]$definitions[string range $text $at end]"
}
