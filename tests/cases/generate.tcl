if {[namespace which -command envelope::value_at] eq ""} {
    source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
        bench lib envelope.tcl]
}

namespace eval tables {}

# TABLE FILES
# wrdata's layout: a header of padded names, then one row of numbers per line. The
# model bench's tables carry nine digits and end each row in a blank, the envelope's
# carry eight.
proc tables::write {path names rows digits {ending {}}} {
    set width [expr {$digits + 7}]
    set lines [list " [join [lmap name $names {format %-${width}s $name}] { }]"]
    foreach row $rows {
        set fields [lmap value $row {
            if {[regexp $measure::number_pattern $value]} {
                set value [format %.${digits}e $value]
            }
            format %-[expr {$width - 1}]s $value
        }]
        lappend lines " [join $fields { }]$ending"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# A line of text after the given row
proc tables::insert_line {path row text} {
    set lines [split [read [set channel [open $path]]][close $channel] \n]
    set channel [open $path w]
    puts -nonewline $channel [join [linsert $lines [expr {$row + 1}] $text] \n]
    close $channel
    return $path
}

proc tables::columns {rows indices} {
    lmap row $rows {lmap index $indices {lindex $row $index}}
}

# ENVELOPE TESTS
# The 10 MHz envelope as vref and 2 x vref delayed 40 ns as vout, 1.2 periods on
# 2 ns steps. The bad tables are cut from it: the first 200 rows with a solver
# warning as row 120, nan as vout in row 305, the first 50 rows (98 ns), and the
# first 200 rows without vref.
proc tables::envelope {folder} {
    file mkdir $folder
    set rows {}
    for {set k 0} {$k <= 1140} {incr k} {
        set time [expr {$k * 2e-9}]
        lappend rows [list $time [expr {2.0 * [envelope::value_at 10e6 [expr {$time - 40e-9}]]}] \
            [envelope::value_at 10e6 $time]]
    }
    set names {time vout vref}
    write [file join $folder envelope_good.dat] $names $rows 8
    write [file join $folder envelope_nonnumeric.dat] $names \
        [lreplace $rows 304 304 [lreplace [lindex $rows 304] 1 1 nan]] 8
    insert_line [write [file join $folder envelope_garbled.dat] $names [lrange $rows 0 199] 8] 119 \
        "Warning: timestep too small; time = 2.38e-07, timestep = 1.25e-22"
    write [file join $folder envelope_short.dat] $names [lrange $rows 0 49] 8
    write [file join $folder envelope_missing_column.dat] {time vout} \
        [columns [lrange $rows 0 199] {0 1}] 8
    return $folder
}

# MODEL BENCH TESTS
# The 5 MHz envelope after a 0.5 us hold as vref, and vout as gain * vref(t - 40 ns)
# up to 2.6 us. The model's table steps every 2 ns at a gain of 2.02. The
# transistors' table steps by 0.8 to 3.2 ns with fifty 20 ps steps every 300 ns, at a
# gain of 2.06. The short table stops at 1.8 us, and the one without vref holds the
# first 100 rows.
proc tables::held_envelope {time} {
    if {$time < 0.5e-6} {
        return [envelope::mean_level]
    }
    return [envelope::value_at 5e6 [expr {$time - 0.5e-6}]]
}

proc tables::uneven_grid {stop base burst_period burst_count burst_step} {
    set times {}
    set time 0.0
    set burst $burst_period
    set k 0
    while {$time < $stop} {
        lappend times $time
        set next [expr {$time + $base * (1 + 0.6 * sin(0.7 * $k))}]
        incr k
        if {$next >= $burst} {
            for {set m 0} {$m < $burst_count} {incr m} {
                lappend times [expr {$burst + $m * $burst_step}]
            }
            set next [expr {$burst + $burst_count * $burst_step}]
            set burst [expr {$burst + $burst_period}]
        }
        set time $next
    }
    lappend times $stop
    return $times
}

proc tables::delayed_rows {times gain} {
    lmap time $times {
        list $time [expr {$gain * [held_envelope [expr {$time - 40e-9}]]}] [held_envelope $time]
    }
}

proc tables::model_bench {folder} {
    file mkdir $folder
    set names {time vout vref}
    set even [lmap k [lsearch -all [lrepeat 1301 x] x] {expr {$k * 2e-9}}]
    write [file join $folder model_bench_model.dat] $names [delayed_rows $even 2.02] 9 " "
    set rows [delayed_rows [uneven_grid 2.6e-6 2e-9 300e-9 50 20e-12] 2.06]
    write [file join $folder model_bench_transistors.dat] $names $rows 9 " "
    set short {}
    foreach row $rows {
        if {[lindex $row 0] < 1.8e-6 + 1e-12} {
            lappend short $row
        }
    }
    write [file join $folder model_bench_short.dat] $names $short 9 " "
    write [file join $folder model_bench_missing_column.dat] {time vout} \
        [columns [lrange $rows 0 99] {0 1}] 9 " "
    return $folder
}
