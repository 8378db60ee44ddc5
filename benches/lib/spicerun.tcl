namespace eval spicerun {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc spicerun::setting {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "$key is not set; run this bench through signoff"
    }
    return $::env($key)
}

# Run folder with the same .spiceinit that signoff gives its own decks.
proc spicerun::folder {} {
    set dir [setting dir]
    file mkdir $dir
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "set ng_nomodcheck"
    puts $out "set norefvalue"
    puts $out "set numdgt=10"
    puts $out "osdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
    close $out
    return $dir
}

# Models, corner parameters and the leaf cells, then the hand-written levels named.
proc spicerun::preamble {args} {
    variable root
    set text ".include [setting header]\n.include [setting netlist]\n"
    foreach level $args {
        set path [file join $root build netlist $level.spice]
        if {![file exists $path]} { error "no netlist $path; run make netlist" }
        append text ".include $path\n"
    }
    return $text
}

# Runs one deck in the run folder and returns its log. Any sign of a failed or
# aborted simulation is an error, because ngspice can exit 0 after aborting.
proc spicerun::run {name deck} {
    set dir [folder]
    set path [file join $dir $name.sp]
    set out [open $path w]
    puts $out $deck
    close $out
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set status [catch {
        exec ngspice -b $name.sp >& $log
    } message]
    cd $here
    set text [read_file $log]
    if {$status} { error "ngspice failed on $name.sp: $message" }
    set bad [failure $text]
    if {$bad ne ""} { error "ngspice reported '$bad' in $name.log" }
    return $text
}

# The first sign of a failed or aborted simulation in a log, or "" for none.
# A run paused at a stop breakpoint reports the pause as "doAnalyses:" and a
# message, then "simulation interrupted", which ngspice prints only for a
# pause. The message is the last one left by a step the analysis recovered
# from, such as the operating point's first try before gmin stepping, or
# "pause requested" where there is none, so such a pair is no failure. An
# analysis that fails ends in "simulation(s) aborted" instead.
proc spicerun::failure {text} {
    regsub -all {doAnalyses: [^\n]*\n(?:[ \t]*\n)*[ \t]*(?:\w+ )?simulation interrupted[ \t]*(?=\n|$)} $text "" text
    foreach bad {
        "simulation(s) aborted" "Timestep too small" "doAnalyses: TRAN"
        "Error:" "ERROR:" "error on line" "Fatal error" "fatal error" "Too many iterations"
        "on non-existent node"
    } {
        if {[string first $bad $text] >= 0} { return $bad }
    }
    return ""
}

proc spicerun::read_file {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

# Reads a wrdata file: pairs of columns (time, value) for each vector.
# Returns a list of columns, the first being time.
proc spicerun::read_table {path} {
    if {![file exists $path]} { error "missing waveform file $path" }
    set columns {}
    set lines 0
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] % 2} { error "odd column count in $path line [expr {$lines + 1}]" }
        if {!$lines} {
            set columns [lrepeat [expr {[llength $fields] / 2 + 1}] {}]
        } elseif {[llength $fields] / 2 + 1 != [llength $columns]} {
            error "column count changes in $path line [expr {$lines + 1}]"
        }
        foreach value $fields {
            # Tcl takes nan and inf as doubles
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "not a finite number in $path: $value"
            }
        }
        lset columns 0 end+1 [lindex $fields 0]
        set index 1
        foreach {time value} $fields {
            lset columns $index end+1 $value
            incr index
        }
        incr lines
    }
    if {!$lines} { error "empty waveform file $path" }
    return $columns
}

proc spicerun::figure {name value} {
    if {![string is double -strict $value]} { error "figure $name is not a number: $value" }
    puts "$name = $value"
}
