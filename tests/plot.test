package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts plot_lock.py]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kadra_plot_[pid]]
file mkdir $scratch

proc ramp {t start width} {
    expr {min(1.0, max(0.0, ($t - $start) / $width))}
}

# SYNTHETIC WAVEFORM
# REF at 2.5 ns from 1 ns with 20 ps edges, DIV lagging by 110 ps plus a
# 40 ps error that decays by 0.6 a cycle, sampled every 5 ps.
proc synthetic_wave {path cycles} {
    set vdd 0.7
    set lines {}
    set end [expr {int((1e-9 + 2.5e-9 * $cycles + 0.5e-9) / 5e-12)}]
    for {set i 0} {$i <= $end} {incr i} {
        set t [expr {$i * 5e-12}]
        set k [expr {max(0, int(floor(($t - 1e-9) / 2.5e-9)))}]
        set start [expr {1e-9 + 2.5e-9 * $k}]
        set ref [expr {$vdd * ([ramp $t $start 20e-12] - [ramp $t [expr {$start + 1.25e-9}] 20e-12])}]
        set lag [expr {110e-12 + 40e-12 * pow(0.6, $k)}]
        set rise [expr {$start + $lag}]
        set div [expr {$vdd * ([ramp $t $rise 20e-12] - [ramp $t [expr {$rise + 1e-9}] 20e-12])}]
        set code [expr {40 + min(14, $k > 1 ? 14 / $k : 14)}]
        set fine [expr {256 + $k}]
        set row {}
        foreach value [list $ref $div $code $fine -1e-4] {
            lappend row [format %.10e $t] [format %.10e $value]
        }
        lappend lines [join $row " "]
    }
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
}

proc plot_lock {wavefile png} {
    exec python3 $::script $wavefile $png --title "synthetic loop, test" --vdd 0.7 2>@1
}

# PNG width and height from the IHDR chunk
proc png_size {path} {
    set in [open $path rb]
    set head [read $in 24]
    close $in
    if {[string range $head 1 3] ne "PNG"} { error "$path is not a PNG" }
    binary scan [string range $head 16 23] II width height
    list $width $height
}

synthetic_wave [file join $scratch good.txt] 16

test plot-matplotlib {matplotlib is installed} -body {
    exec python3 -c "import matplotlib"
} -result {}

test plot-writes-png {a PNG of about 900 by 600 under 150 kB} -body {
    set png [file join $scratch good.png]
    plot_lock [file join $scratch good.txt] $png
    list [png_size $png] [expr {[file size $png] < 150000}]
} -result {{900 600} 1}

test plot-settled {settled error is the lag plus the mean residue of the last 8 cycles} -body {
    set log [plot_lock [file join $scratch good.txt] [file join $scratch settled.png]]
    if {![regexp {(\d+) REF cycles, settled at ([-0-9.]+) ps} $log -> cycles settled]} {
        error "no summary in: $log"
    }
    list $cycles [expr {abs($settled - 110.21) < 0.02}]
} -result {16 1}

test plot-missing {a missing waveform file fails} -body {
    plot_lock [file join $scratch absent.txt] [file join $scratch absent.png]
} -returnCodes error -match glob -result {*cannot read waveform file*}

test plot-garbled {a garbled line fails} -setup {
    set good [open [file join $scratch good.txt] r]
    set lines [split [read -nonewline $good] \n]
    close $good
    lset lines 100 [lreplace [lindex $lines 100] 3 3 0.3x5]
    set out [open [file join $scratch garbled.txt] w]
    puts $out [join $lines \n]
    close $out
} -body {
    plot_lock [file join $scratch garbled.txt] [file join $scratch garbled.png]
} -returnCodes error -match glob -result {*line 101: not a number*}

test plot-short-line {a line with a missing column fails} -setup {
    set out [open [file join $scratch short.txt] w]
    puts $out "0 0 0 0 0 0 0 0 0 0"
    puts $out "1e-12 0 1e-12 0 1e-12 0 1e-12 0 1e-12"
    close $out
} -body {
    plot_lock [file join $scratch short.txt] [file join $scratch short.png]
} -returnCodes error -match glob -result {*line 2: 9 columns*}

test plot-nonfinite {a NaN fails} -setup {
    set out [open [file join $scratch nan.txt] w]
    puts $out "0 0 0 0 0 0 0 0 0 0"
    puts $out "1e-12 0 1e-12 nan 1e-12 0 1e-12 0 1e-12 0"
    close $out
} -body {
    plot_lock [file join $scratch nan.txt] [file join $scratch nan.png]
} -returnCodes error -match glob -result {*line 2: non-finite value*}

# TDC INL BY CODE

set inl_script [file join $root scripts plot_tdc_inl.py]

proc inl_table {path {rows 84} {bad {}}} {
    set out [open $path w]
    puts $out "code,seed1,seed2"
    for {set code 0} {$code < $rows} {incr code} {
        set value [expr {$code == 40 && $bad ne "" ? $bad : 0.01 * $code}]
        puts $out "$code,[format %s $value],-0.5"
    }
    close $out
}

test plot-inl-png {a PNG of the INL by code} -body {
    inl_table [file join $scratch inl.csv]
    exec python3 $inl_script [file join $scratch inl.csv] [file join $scratch inl.png] --title test 2>@1
    png_size [file join $scratch inl.png]
} -result {750 420}

test plot-inl-short {a table with a code missing fails} -body {
    inl_table [file join $scratch inl_short.csv] 83
    exec python3 $inl_script [file join $scratch inl_short.csv] [file join $scratch inl_short.png] --title test 2>@1
} -returnCodes error -match glob -result {*83 codes, expected 84*}

test plot-inl-garbled {a value that is not a number fails} -body {
    inl_table [file join $scratch inl_bad.csv] 84 0.3x
    exec python3 $inl_script [file join $scratch inl_bad.csv] [file join $scratch inl_bad.png] --title test 2>@1
} -returnCodes error -match glob -result {*line 42: not a number*}

test plot-inl-missing {a missing table fails} -body {
    exec python3 $inl_script [file join $scratch absent.csv] [file join $scratch absent.png] --title test 2>@1
} -returnCodes error -match glob -result {*cannot read*}

file delete -force $scratch
cleanupTests
