package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench model.tcl]
source [file join $cases generate.tcl]
set tables [tables::model_bench [file join $root build tests model_bench_tables]]

customMatch near match_near
proc match_near {expected actual} {
    lassign $expected value tolerance
    return [expr {abs($actual - $value) <= $tolerance}]
}

# TABLES
# Both tables hold the 5 MHz envelope after a 0.5 us hold as vref, and vout as
# gain * vref(t - 40 ns) up to 2.6 us. The model's table steps every 2 ns with a
# gain of 2.02 (1%). The transistors' table steps by 0.8 to 3.2 ns with fifty
# 20 ps steps every 300 ns, and has a gain of 2.06 (3%). The window runs from
# 1.0 to 2.5 us.
proc case_error {name} {
    table_error [file join $::tables $name] 1.0e-6 2.5e-6
}

# A finished run in a folder of its own, with its log and table copied from the cases
proc finished_run {log table {code 0}} {
    set folder [makeDirectory model_bench_run]
    file copy -force [file join $::cases $log] [file join $folder run.log]
    if {$table ne ""} {
        file copy -force [file join $::tables $table] [file join $folder envelope.dat]
    }
    return [list [open |[list sh -c "exit $code"] r] envelope_transistors.spice $folder]
}

# SPANS
test span-model {the model's error runs over the last two of three periods} -body {
    lmap time [model_span 5e6] {format %.4g $time}
} -result {5.8e-06 1.34e-05}

test span-transistors {the transistors' error runs over both periods after the hold} -body {
    lmap time [transistor_span] {format %.4g $time}
} -result {2e-06 9.6e-06}

# TABLE ERROR
test table-transistors {the uneven table at a gain of 2.06 reads 3% at 40 ns} -body {
    set result [case_error model_bench_transistors.dat]
    list [match_near {3.0 0.002} [dict get $result error_pct]] \
        [match_near {40e-9 0.5e-9} [dict get $result delay_s]]
} -result {1 1}

test table-model {the even table at a gain of 2.02 reads 1% at 40 ns} -body {
    set result [case_error model_bench_model.dat]
    list [match_near {1.0 0.002} [dict get $result error_pct]] \
        [match_near {40e-9 0.5e-9} [dict get $result delay_s]]
} -result {1 1}

test table-short {a record that stops at 1.8 us fails} -body {
    case_error model_bench_short.dat
} -returnCodes error -match glob -result {*model_bench_short.dat ends at 1.8e-06 s, before the end of its window at 2.5e-06 s}

test table-missing-column {a table without vref fails} -body {
    case_error model_bench_missing_column.dat
} -returnCodes error -match glob -result {*has no column vref*}

test table-missing-file {a missing table fails} -body {
    case_error model_bench_absent.dat
} -returnCodes error -match glob -result {cannot read data file*}

test table-before-record {a window that starts before the record fails} -body {
    table_error [file join $tables model_bench_model.dat] 0.1e-6 2.5e-6
} -returnCodes error -match glob -result {window*is outside the reference*}

# GAP
test gap-known {transistors at 3% and model at 1% give +2 points} -body {
    envelope_gap [dict get [case_error model_bench_transistors.dat] error_pct] \
        [dict get [case_error model_bench_model.dat] error_pct]
} -match near -result {2.0 0.004}

test gap-swapped {swapped, the gap turns negative} -body {
    envelope_gap [dict get [case_error model_bench_model.dat] error_pct] \
        [dict get [case_error model_bench_transistors.dat] error_pct]
} -match near -result {-2.0 0.004}

test gap-both-orders {unequal figures in both orders keep their signs} -body {
    list [envelope_gap 5.4 1.25] [envelope_gap 1.25 5.4]
} -result {4.15 -4.15}

test gap-not-a-number {an error printed as nan fails} -body {
    envelope_gap nan 1.0
} -returnCodes error -match glob -result {no envelope gap*}

test gap-empty {a missing figure fails} -body {
    envelope_gap 2.0 {}
} -returnCodes error -match glob -result {no envelope gap*}

test gap-negative {a negative error fails} -body {
    envelope_gap 2.0 -1.0
} -returnCodes error -match glob -result {no envelope gap*}

# TRANSISTOR RUN
test run-good {a finished run's table is read over the window} -body {
    set result [transistor_error [finished_run model_bench_good.log model_bench_transistors.dat] \
        1.0e-6 2.5e-6]
    format %.2f [dict get $result error_pct]
} -cleanup {
    removeDirectory model_bench_run
} -result 3.00

test run-timestep {a run stopped by a too small timestep fails, even with its last line} -body {
    transistor_error [finished_run model_bench_failed.log model_bench_transistors.dat] 1.0e-6 2.5e-6
} -cleanup {
    removeDirectory model_bench_run
} -returnCodes error -match glob -result {ngspice reported 'timestep too small'*}

test run-silent {a run that never reached its last line fails} -body {
    transistor_error [finished_run model_bench_silent.log model_bench_transistors.dat] 1.0e-6 2.5e-6
} -cleanup {
    removeDirectory model_bench_run
} -returnCodes error -match glob -result {*printed no transistor_run*}

test run-exit-code {a run whose ngspice exits with an error fails} -body {
    transistor_error [finished_run model_bench_good.log model_bench_transistors.dat 1] 1.0e-6 2.5e-6
} -cleanup {
    removeDirectory model_bench_run
} -returnCodes error -match glob -result {ngspice failed on envelope_transistors.spice*}

test run-no-table {a run that wrote no table fails} -body {
    transistor_error [finished_run model_bench_good.log {}] 1.0e-6 2.5e-6
} -cleanup {
    removeDirectory model_bench_run
} -returnCodes error -match glob -result {cannot read data file*envelope.dat}

test run-short-table {a run whose table stops early fails} -body {
    transistor_error [finished_run model_bench_good.log model_bench_short.dat] 1.0e-6 2.5e-6
} -cleanup {
    removeDirectory model_bench_run
} -returnCodes error -match glob -result {*ends at 1.8e-06 s*}

# RAMPS
set transistor_lags {up {0.034 0.072 0.159 0.249 0.436} down {0.028 0.054 0.108 0.158 0.262}}
set model_ramps {lags {up {0.033 0.073 0.158 0.247 0.410} down {0.027 0.055 0.107 0.158 0.268}}
    slopes {large {up 44.7e6 down 66.9e6} small {up 7.2e6 down 13.3e6}}}

test ramps-printed {each ramp's lag prints for transistors and model, the steps' slopes for the model} -body {
    characterise::print_ramps $transistor_lags $model_ramps
} -match glob -output {ramp_lag_up_2p5_transistors_mv = 34.00
ramp_lag_up_2p5_model_mv = 33.00
*ramp_lag_up_25_transistors_mv = 436.00
ramp_lag_up_25_model_mv = 410.00
ramp_lag_down_2p5_transistors_mv = 28.00
*ramp_lag_down_25_model_mv = 268.00
slew_large_up_model_v_per_us = 44.700
slew_large_down_model_v_per_us = 66.900
slew_small_up_model_v_per_us = 7.200
slew_small_down_model_v_per_us = 13.300
}

test ramps-swapped {swapped directions print swapped} -body {
    set swapped [dict create up [dict get $transistor_lags down] down [dict get $transistor_lags up]]
    set printed [characterise::print_ramps $swapped $model_ramps]
} -match glob -output {ramp_lag_up_2p5_transistors_mv = 28.00
*ramp_lag_down_25_transistors_mv = 436.00
*}

test ramps-missing-direction {a model run without its falling lags fails} -body {
    set broken $model_ramps
    dict unset broken lags down
    characterise::print_ramps $transistor_lags $broken
} -returnCodes error -result {key "down" not known in dictionary}

test ramps-short {a model run with a lag missing fails} -body {
    set broken $model_ramps
    dict set broken lags up {0.033 0.073 0.158 0.247}
    characterise::print_ramps $transistor_lags $broken
} -returnCodes error -result {4 up lags of the model for 5 ramps}

cleanupTests
