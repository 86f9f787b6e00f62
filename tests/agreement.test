package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench agreement.tcl]
set tables [file join $root build tests agreement]
file mkdir $tables
configure -tmpdir $tables

# LX TABLES
# LX swings from 0 to 3.3 V with 2 ns edges, rising at first + k * period and
# falling half a period later, until 11 us. The table runs to 12 us.
proc pulse_train {first period {high 3.3}} {
    set points [list 0.0 0.0]
    for {set rise $first} {$rise < 11e-6} {set rise [expr {$rise + $period}]} {
        set fall [expr {$rise + $period / 2}]
        lappend points [expr {$rise - 1e-9}] 0.0 [expr {$rise + 1e-9}] $high \
            [expr {$fall - 1e-9}] $high [expr {$fall + 1e-9}] 0.0
    }
    lappend points 12e-6 0.0
    return $points
}

proc write_table {name points {header {time vout lx}}} {
    set lines [list " [join $header { }]"]
    foreach {time value} $points {
        lappend lines [format " %.9e %.9e %.9e" $time 1.6 $value]
    }
    return [makeFile [join $lines \n] $name]
}

proc rate_of {points} {
    set result [transistor_rate [write_table lx.dat $points] 1.65 $::window_start $::window_stop]
    list [dict get $result edges] [format %.4f [expr {[dict get $result rate_hz] * 1e-6}]]
}

# EDGE COUNT AND RATE
test rate-one-per-period {four rising edges in the 4 us window read 1 MHz} -body {
    rate_of [pulse_train 1.3e-6 1e-6]
} -result {4 1.0000}

test rate-near-boundaries {edges 3 ns inside the end and 3 ns before the start still read 1 MHz} -body {
    rate_of [pulse_train 0.997e-6 1e-6]
} -result {4 1.0000}

test rate-double {eight rising edges read 2 MHz} -body {
    rate_of [pulse_train 1.3e-6 0.5e-6]
} -result {8 2.0000}

test rate-window-length {three edges in the window read 0.75 MHz, not their spacing} -body {
    rate_of [list 0.0 0.0 5.999e-6 0.0 6.001e-6 3.3 6.4e-6 3.3 6.402e-6 0.0 \
        6.999e-6 0.0 7.001e-6 3.3 7.4e-6 3.3 7.402e-6 0.0 \
        7.999e-6 0.0 8.001e-6 3.3 8.4e-6 3.3 8.402e-6 0.0 12e-6 0.0]
} -result {3 0.7500}

test rate-falling-only {LX that only falls in the window counts nothing and fails} -body {
    rate_of [list 0.0 3.3 6.0e-6 3.3 6.002e-6 0.0 9.5e-6 0.0 9.502e-6 3.3 12e-6 3.3]
} -returnCodes error -match glob -result {no rising LX edge through 1.65 V*}

test rate-falling-edges {the falling edges of a train are not counted} -body {
    set points [pulse_train 1.3e-6 1e-6]
    set edges [measure::rising_edges [lmap {time value} $points {set time}] \
        [lmap {time value} $points {expr {3.3 - $value}}] 1.65 $window_start $window_stop]
    lmap edge $edges {format %.2f [expr {$edge * 1e6}]}
} -result {5.80 6.80 7.80 8.80}

test rate-below-threshold {a swing that stays below half the supply counts nothing} -body {
    rate_of [pulse_train 1.3e-6 1e-6 1.2]
} -returnCodes error -match glob -result {no rising LX edge*}

test rate-short-record {a table that stops at 8 us, inside the window, fails} -body {
    set points {}
    foreach {time value} [pulse_train 1.3e-6 1e-6] {
        if {$time <= 8e-6} {
            lappend points $time $value
        }
    }
    rate_of $points
} -returnCodes error -match glob -result {window*is outside the data*}

test rate-missing-column {a table without lx fails} -body {
    transistor_rate [write_table no_lx.dat [pulse_train 1.3e-6 1e-6] {time vout vsw}] \
        1.65 $window_start $window_stop
} -returnCodes error -match glob -result {*has no column lx*}

test rate-missing-file {a missing table fails} -body {
    transistor_rate [file join $tables absent.dat] 1.65 $window_start $window_stop
} -returnCodes error -match glob -result {cannot read data file*absent.dat}

test rate-garbled {a table with a stray line fails} -body {
    set path [write_table garbled.dat [pulse_train 1.3e-6 1e-6]]
    set channel [open $path a]
    puts $channel "Warning: timestep too small; time = 9.1e-06"
    close $channel
    transistor_rate $path 1.65 $window_start $window_stop
} -returnCodes error -match glob -result {*has 7 fields, the header has 3*}

test rate-non-numeric {a table with nan in lx fails} -body {
    set points [lreplace [pulse_train 1.3e-6 1e-6] 41 41 nan]
    set lines [list " time vout lx"]
    foreach {time value} $points {
        lappend lines " [format %.9e $time] 1.6 $value"
    }
    transistor_rate [makeFile [join $lines \n] nan.dat] 1.65 $window_start $window_stop
} -returnCodes error -match glob -result {*non-numeric field 'nan'*}

# MODEL AGAINST TRANSISTORS
test difference-both-orders {a model above and below the transistors keeps its sign} -body {
    list [rate_difference 1.25e6 1.0e6] [rate_difference 0.767e6 1.0e6] \
        [rate_difference 1.0e6 1.25e6]
} -match glob -result {250000.0 -233000.0* -250000.0}

test difference-not-a-number {a model rate printed as nan fails} -body {
    rate_difference nan 1.0e6
} -returnCodes error -match glob -result {no rate difference*}

test difference-zero {a model that never switches fails} -body {
    rate_difference 0.0 1.0e6
} -returnCodes error -match glob -result {no rate difference*}

test difference-failed-measure {the rate deck's failing start value of -1 Hz fails} -body {
    rate_difference 1.0e6 -1.0
} -returnCodes error -match glob -result {no rate difference*}

cleanupTests
