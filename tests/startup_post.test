package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root bench startup_post.tcl]
source $script

# HELPERS
# A bias current column on a 1 us grid from 0 to 60 us, equal to final from
# settle_at on and off by the given fraction before it.
proc current_column {final settle_at off} {
    set values {}
    for {set step 0} {$step <= 60} {incr step} {
        if {$step < $settle_at} {
            lappend values [expr {$final * (1.0 + $off)}]
        } else {
            lappend values $final
        }
    }
    return $values
}

proc time_column {} {
    set times {}
    for {set step 0} {$step <= 60} {incr step} {
        lappend times [expr {$step * 1e-6}]
    }
    return $times
}

# Supply reaching 3.3 V at ramp_end microseconds
proc supply_column {ramp_end} {
    set values {}
    for {set step 0} {$step <= 60} {incr step} {
        lappend values [expr {$step >= $ramp_end ? 3.3 : 3.3 * $step / double($ramp_end)}]
    }
    return $values
}

proc table {ramp_end amp comp start} {
    dict create time [time_column] v(vdd) [supply_column $ramp_end] \
        ib_amp $amp ib_comp $comp i_start [current_column $start 0 0.0]
}

# Seconds as microseconds, rounded to the nanosecond
proc us {seconds} {
    format %.3f [expr {$seconds * 1e6}]
}

proc run_post {case} {
    global root script env
    set env(SIGNOFF_DIR) [file join $root tests cases $case]
    set code [catch {exec tclsh $script 2>@1} output]
    return [list $code $output]
}

# SETTLING TIME
test settle-known-answer {settles 7 us after a ramp ending at 1 us} -body {
    us [startup_post::settle_time [time_column] [current_column 20e-6 8 -0.5] 1e-6]
} -result 7.000

test settle-overshoot {a current above its final value counts as unsettled too} -body {
    us [startup_post::settle_time [time_column] [current_column 20e-6 25 0.1] 0.0]
} -result 25.000

test settle-negative-current {the band follows the magnitude of a negative current} -body {
    us [startup_post::settle_time [time_column] [current_column -20e-6 12 0.05] 2e-6]
} -result 10.000

test settle-inside-band {a 1% step is already settled} -body {
    us [startup_post::settle_time [time_column] [current_column 20e-6 30 0.01] 1e-6]
} -result 0.000

test settle-before-ramp-end {settling during a slow ramp gives 0, not a negative time} -body {
    us [startup_post::settle_time [time_column] [current_column 20e-6 3 -0.5] 10e-6]
} -result 0.000

test settle-last-exit {a current that returns to the band and leaves it again counts from its last exit} -body {
    set values [current_column 20e-6 4 -0.5]
    lset values 9 25e-6
    us [startup_post::settle_time [time_column] $values 1e-6]
} -result 9.000

test ramp-end {the ramp ends where the supply first reaches its final value} -body {
    us [startup_post::ramp_end [time_column] [supply_column 12]]
} -result 12.000

# FIGURES
test worst-amp-slower {the worse of the two bias currents counts} -body {
    set figures [startup_post::figures [table 1 [current_column 20e-6 9 -0.5] [current_column 20e-6 4 -0.5] 0.3e-6]]
    format %.3f [dict get $figures settle_us]
} -result 8.000

test worst-comp-slower {the worse of the two bias currents counts, other order} -body {
    set figures [startup_post::figures [table 1 [current_column 20e-6 4 -0.5] [current_column 20e-6 9 -0.5] 0.3e-6]]
    format %.3f [dict get $figures settle_us]
} -result 8.000

test dead-bias {a bias that stays at zero fails however flat it is} -body {
    set figures [startup_post::figures [table 1 [current_column 0.0 0 0.0] [current_column 0.0 0 0.0] 0.0]]
    dict get $figures settle_us
} -result 1000

test current-above-band {a final current of 31 uA fails} -body {
    set figures [startup_post::figures [table 1 [current_column 20e-6 2 -0.5] [current_column 31e-6 2 -0.5] 0.3e-6]]
    dict get $figures settle_us
} -result 1000

test current-below-band {a final current of 9 uA fails} -body {
    set figures [startup_post::figures [table 1 [current_column 9e-6 2 -0.5] [current_column 20e-6 2 -0.5] 0.3e-6]]
    dict get $figures settle_us
} -result 1000

test current-inside-band {a final current of 11 uA is inside the band} -body {
    set figures [startup_post::figures [table 1 [current_column 11e-6 3 -0.5] [current_column 20e-6 2 -0.5] 0.3e-6]]
    format %.3f [dict get $figures settle_us]
} -result 2.000

test start-branch-microamps {the start-up branch's final current in microamps} -body {
    set figures [startup_post::figures [table 1 [current_column 20e-6 2 -0.5] [current_column 20e-6 2 -0.5] 0.35e-6]]
    format %.3f [dict get $figures start_branch_ua]
} -result 0.350

test combine-zero-run-worse {the run from zero current can set the figure} -body {
    set combined [startup_post::combine {settle_us 2.0 start_branch_ua 0.2} {settle_us 6.0 start_branch_ua 0.3}]
    list [dict get $combined settle_us] [dict get $combined start_branch_ua]
} -result {6.0 0.3}

test combine-ramp-run-worse {the ramp run can set the figure} -body {
    set combined [startup_post::combine {settle_us 6.0 start_branch_ua 0.3} {settle_us 2.0 start_branch_ua 0.2}]
    list [dict get $combined settle_us] [dict get $combined start_branch_ua]
} -result {6.0 0.3}

# DATA FILES
test file-good {both runs read from the run folder} -body {
    run_post startup_good
} -result {0 {settle_us = 7
start_branch_ua = 0.3
ib_amp_ua = 20
ib_comp_ua = 20}}

test file-missing {a missing data file fails with no figure} -body {
    lassign [run_post startup_missing] code output
    list $code [regexp {settle_us|start_branch_ua} $output]
} -result {1 0}

test file-garbled {a value that is not a number fails with no figure} -body {
    lassign [run_post startup_garbled] code output
    list $code [regexp {settle_us|start_branch_ua} $output]
} -result {1 0}

test file-short-row {a row with a value missing fails with no figure} -body {
    lassign [run_post startup_short_row] code output
    list $code [regexp {settle_us|start_branch_ua} $output]
} -result {1 0}

test file-no-folder {an unset run folder fails with no figure} -body {
    global script
    set code [catch {exec env -u SIGNOFF_DIR tclsh $script 2>@1} output]
    list $code [regexp {settle_us|start_branch_ua} $output]
} -result {1 0}

cleanupTests
