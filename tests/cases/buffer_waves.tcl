# Writes buffer_delays.txt, buffer_garbled.txt and buffer_unsettled.txt here,
# in the column layout of ngspice's wrdata. Run: tclsh tests/cases/buffer_waves.tcl

set here [file dirname [file normalize [info script]]]
set vdd 0.7

proc level {points time} {
    foreach {ta va} [lrange $points 0 end-2] {tb vb} [lrange $points 2 end] {
        if {$time >= $ta && $time <= $tb} {
            if {$tb == $ta} { return $vb }
            return [expr {$va + ($vb - $va) * ($time - $ta) / ($tb - $ta)}]
        }
    }
    return [lindex $points end]
}

# Corners of each wave in ps and V.
proc write {name waves {garble {}}} {
    global here
    set times {}
    foreach wave $waves { foreach {time value} $wave { lappend times $time } }
    set out [open [file join $here $name] w]
    set row 0
    foreach time [lsort -real -unique $times] {
        incr row
        set fields {}
        set column 0
        foreach wave $waves {
            incr column
            set value [format %.6e [level $wave $time]]
            if {$garble eq [list $row $column]} { set value nan }
            lappend fields [format %.6e [expr {$time * 1e-12}]] $value
        }
        puts $out " [join $fields \t]\t"
    }
    close $out
}

set input [list 0 0 10 0 30 $vdd 100 $vdd 120 0 200 0]
set first [list 0 0 40 0 60 $vdd 135 $vdd 155 0 200 0]
set second [list 0 0 45 0 65 $vdd 128 $vdd 148 0 200 0]
set slow [list 0 0 40 0 160 $vdd 180 0 200 0]

write buffer_delays.txt [list $input $first $input $second]
write buffer_garbled.txt [list $input $first $input $second] {6 2}
write buffer_unsettled.txt [list $input $slow]
