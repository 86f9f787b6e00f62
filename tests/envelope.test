package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root bench lib envelope.tcl]
source $script
source [file join $root tests cases generate.tcl]
set cases [tables::envelope [file join $root build tests envelope_tables]]

customMatch near match_near
proc match_near {expected actual} {
    lassign $expected value tolerance
    return [expr {abs($actual - $value) <= $tolerance}]
}

# SIGNAL HELPERS
# Samples of gain * vref(t - delay), computed from the tone sum and not interpolated
proc delayed_output {bandwidth times gain delay} {
    lmap time $times {expr {$gain * [envelope::value_at $bandwidth [expr {$time - $delay}]]}}
}

# Uneven steps, 0.4 to 1.6 times base
proc uneven_times {start stop base} {
    set times {}
    set time $start
    set k 0
    while {$time <= $stop} {
        lappend times $time
        set time [expr {$time + $base * (1 + 0.6 * sin(0.7 * $k))}]
        incr k
    }
    return $times
}

# Samples every step up to stop, and every dense step over a spike of the given
# height from start. The spike rises and falls within one dense step, so its
# trapezoid area is height * count * dense.
proc crowded_spike {stop step start count dense height} {
    set times {}
    set spike {}
    for {set k 0} {$k * $step < $start - 0.5 * $step} {incr k} {
        lappend times [expr {$k * $step}]
        lappend spike 0.0
    }
    for {set k 0} {$k <= $count + 1} {incr k} {
        lappend times [expr {$start + $k * $dense}]
        lappend spike [expr {$k == 0 || $k == $count + 1 ? 0.0 : $height}]
    }
    set next [expr {int(ceil([lindex $times end] / $step + 0.5))}]
    for {set k $next} {$k * $step <= $stop * (1 + 1e-12)} {incr k} {
        lappend times [expr {$k * $step}]
        lappend spike 0.0
    }
    return [list $times $spike]
}

# 0.6 V reference on 2 ns steps to 2.3 us, and an output of 1.2 V with a spike
# at 1.2 us sampled every 20 ps. The window runs from 0.3 to 2.3 us.
proc spike_error {height count} {
    lassign [crowded_spike 2.3e-6 2e-9 1.2e-6 $count 20e-12 $height] times spike
    set ref_times [lmap k [lsearch -all [lrepeat 1151 x] x] {expr {$k * 2e-9}}]
    set output [lmap value $spike {expr {1.2 + $value}}]
    return [envelope::error $times $output $ref_times [lrepeat 1151 0.6] \
        -t1 [lindex $ref_times 150] -t2 [lindex $ref_times end]]
}

proc scaled {values expression} {
    lmap v $values [list expr $expression]
}

proc rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

proc spread {values} {
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# Reference at 5 MHz, 1 ns steps, 1.5 periods (5.7 us)
lassign [envelope::reference 5e6 1e-9 1.5] ref_times ref_values

# PHASES AND PAPR
test phases-generator {seed 1 gives the generator's first two states as phases} -body {
    lassign [envelope::phases 1] first second
    set turn [expr {2 * acos(-1) / 4294967296.0}]
    list [format %.6f [expr {$first / $turn}]] [format %.6f [expr {$second / $turn}]]
} -result {1015568748.000000 1586005467.000000}

test phases-count {twenty phases within one turn} -body {
    set phases [envelope::phases 7]
    list [llength $phases] [expr {[tcl::mathfunc::min {*}$phases] >= 0}] \
        [expr {[tcl::mathfunc::max {*}$phases] < 2 * acos(-1)}]
} -result {20 1 1}

test phases-bad-seed {a seed of zero is refused} -body {
    envelope::phases 0
} -returnCodes error -match glob -result {phase seed must be a positive integer*}

test papr-equal-phases {twenty tones in phase give 10 log 20} -body {
    envelope::papr_of_magnitudes [envelope::grid_magnitudes [lrepeat 20 1.0 0.0]]
} -match near -result {13.0103 0.0001}

test papr-mean-power {mean |x|^2 over the grid is the tone count} -body {
    set sum 0.0
    foreach value [envelope::grid_magnitudes [envelope::coefficients $envelope::phase_seed]] {
        set sum [expr {$sum + $value * $value}]
    }
    expr {$sum / $envelope::grid_points}
} -match near -result {20.0 1e-9}

test papr-chosen-seed {the chosen seed gives 7.5 dB} -body {
    envelope::papr_db
} -match near -result {7.5 0.05}

test papr-search {the search finds the chosen seed} -body {
    lassign [envelope::find_seed] seed papr
    list [expr {$seed == $envelope::phase_seed}] [expr {abs($papr - 7.5) <= 0.05}]
} -result {1 1}

test papr-search-none {an empty range fails} -body {
    envelope::find_seed 1 5
} -returnCodes error -match glob -result {no seed from 1 to 5*}

# SCALED REFERENCE
test reference-span {the envelope spans 0.4 to 1.2 V} -body {
    lassign [spread $ref_values] low high
    list [expr {$low >= 0.4 && $low < 0.45}] [expr {$high <= 1.2 && $high > 1.199}]
} -result {1 1}

test reference-peak {the refined peak is exactly 1.2 V} -body {
    set shape [envelope::shape]
    set coefficients [dict get $shape coefficients]
    set best 0.0
    for {set n 0} {$n < 20000} {incr n} {
        set best [expr {max($best, [envelope::magnitude $coefficients [expr {$n / 20000.0}]])}]
    }
    expr {0.4 + 0.8 * $best / [dict get $shape peak]}
} -match near -result {1.2 1e-6}

test reference-period {the envelope repeats every 19 / B and not every 9.5 / B} -body {
    set whole 0.0
    set half 0.0
    foreach time {0 37e-9 411e-9 1.234e-6 2.9e-6} {
        set value [envelope::value_at 5e6 $time]
        set whole [expr {max($whole, abs([envelope::value_at 5e6 [expr {$time + 3.8e-6}]] - $value))}]
        set half [expr {max($half, abs([envelope::value_at 5e6 [expr {$time + 1.9e-6}]] - $value))}]
    }
    list [expr {$whole < 1e-9}] [expr {$half > 0.05}]
} -result {1 1}

test reference-double-speed {10 MHz is the 5 MHz envelope at twice the speed} -body {
    lassign [envelope::reference 10e6 1e-9 1] fast_times fast_values
    lassign [envelope::reference 5e6 2e-9 1] slow_times slow_values
    set worst 0.0
    foreach fast $fast_values slow $slow_values {
        set worst [expr {max($worst, abs($fast - $slow))}]
    }
    list [llength $fast_values] [llength $slow_values] [expr {$worst < 1e-12}]
} -result {1901 1901 1}

test reference-hold {the opening hold sits at the mean and meets the envelope without a step} -body {
    lassign [envelope::reference 5e6 1e-9 1 2e-6] times values
    set mean [envelope::mean_level]
    list [lrange $times 0 2] [expr {abs([lindex $values 0] - $mean) < 1e-12}] \
        [expr {abs([lindex $values 1] - $mean) < 1e-9}] [format %.4f $mean]
} -result {{0.0 2e-6 2.001e-6} 1 1 0.6991}

test reference-bad-bandwidth {a zero bandwidth fails} -body {
    envelope::reference 0 1e-9 1
} -returnCodes error -match glob -result {bandwidth must be a positive number*}

test reference-bad-step {a step longer than the record fails} -body {
    envelope::reference 5e6 5e-6 1
} -returnCodes error -match glob -result {a step of 5e-6 s leaves fewer than two intervals*}

# PWL FILE
test pwl-file {the file holds the reference, one time and value per line} -setup {
    set path [makeFile {} envelope_pwl.txt]
} -body {
    set written [envelope::write_pwl $path 10e6 2e-9 2 1e-6]
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    lassign [envelope::reference 10e6 2e-9 2 1e-6] times values
    set worst 0.0
    foreach line [lrange $lines 1 end] time $times value $values {
        lassign $line file_time file_value
        set worst [expr {max($worst, abs($file_time - $time) / 1e-15, abs($file_value - $value) / 1e-8)}]
    }
    list [string index [lindex $lines 0] 0] [expr {[llength $lines] - 1}] \
        [dict get $written points] [format %.4g [dict get $written stop]] [expr {$worst <= 1.0}]
} -cleanup {
    removeFile envelope_pwl.txt
} -result {{#} 1902 1902 4.8e-06 1}

test pwl-command {the command line writes the file} -setup {
    set path [makeFile {} envelope_pwl_command.txt]
} -body {
    set message [exec tclsh $script pwl $path 5e6 1e-9 1 0.5e-6]
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [llength $lines] [lindex $lines 1] [string match {wrote 3802 points*} $message]
} -cleanup {
    removeFile envelope_pwl_command.txt
} -result {3803 {0.0000000000e+00 0.699094061} 1}

test pwl-ngspice {ngspice's filesource reads the file and follows the reference} -setup {
    set directory [makeDirectory envelope_ngspice]
    envelope::write_pwl [file join $directory vref.txt] 10e6 1e-9 1 0.5e-6
    set handle [open [file join $directory deck.spice] w]
    puts $handle "filesource reads the envelope
.options num_threads=1
Aref %vd(\[vref 0\]) envelope_source
.model envelope_source filesource (file=\"vref.txt\" amploffset=\[0\] amplscale=\[1\]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
Rload vref 0 1k
.tran 1n 2.4u 0 1n
.control
run
meas tran hold find v(vref) at=0.3u
meas tran early find v(vref) at=0.8234u
meas tran late find v(vref) at=2.1u
.endc
.end"
    close $handle
    set here [pwd]
    cd $directory
} -body {
    set log [exec ngspice -b deck.spice 2>@1]
    set found {}
    foreach name {hold early late} time {-1 0.3234e-6 1.6e-6} {
        if {![regexp "\\m$name\\s*=\\s*(\\S+)" $log -> value]} {
            return "no $name in the ngspice log"
        }
        set expected [expr {$time < 0 ? [envelope::mean_level] : [envelope::value_at 10e6 $time]}]
        lappend found [expr {abs($value - $expected) < 2e-4}]
    }
    return $found
} -cleanup {
    cd $here
    removeDirectory envelope_ngspice
} -result {1 1 1}

# ALIGNMENT ERROR
test error-delayed-copy {2 x reference delayed by exactly 40 steps reads 0%} -body {
    set times [lmap time $ref_times {expr {$time + 40e-9}}]
    set result [envelope::error $times [scaled $ref_values {2.0 * $v}] $ref_times $ref_values]
    list [expr {[dict get $result error_pct] < 1e-6}] \
        [expr {abs([dict get $result delay_s] - 40e-9) < 1e-9}]
} -result {1 1}

test error-delayed-uneven {a delayed copy on an uneven output grid reads 0%} -body {
    set times [uneven_times 0.2e-6 5.6e-6 1.3e-9]
    set result [envelope::error $times [delayed_output 5e6 $times 2.0 40e-9] $ref_times $ref_values]
    list [expr {[dict get $result error_pct] < 0.01}] \
        [expr {abs([dict get $result delay_s] - 40e-9) < 1e-9}]
} -result {1 1}

test error-gain {an output of 2.06 x reference reads 3%} -body {
    dict get [envelope::error $ref_times [scaled $ref_values {2.06 * $v}] $ref_times $ref_values] error_pct
} -match near -result {3.0 0.001}

test error-double {an output twice too large reads 100%} -body {
    dict get [envelope::error $ref_times [scaled $ref_values {4.0 * $v}] $ref_times $ref_values] error_pct
} -match near -result {100.0 0.01}

test error-half {an output of 1 x reference reads 50%} -body {
    dict get [envelope::error $ref_times [scaled $ref_values {1.0 * $v}] $ref_times $ref_values] error_pct
} -match near -result {50.0 0.01}

test error-swapped-sign {an envelope inverted about its mean reads large} -body {
    set mean [envelope::mean_level]
    set output [scaled $ref_values "2.0 * (2.0 * $mean - \$v)"]
    expr {[dict get [envelope::error $ref_times $output $ref_times $ref_values] error_pct] > 20.0}
} -result 1

test error-mean-kept {a 100 mV offset counts, since the mean is not removed} -body {
    set window {}
    foreach time $ref_times value $ref_values {
        if {$time >= 300e-9} {
            lappend window [expr {2.0 * $value}]
        }
    }
    set expected [expr {100.0 * 0.1 / [rms $window]}]
    set result [envelope::error $ref_times [scaled $ref_values {2.0 * $v + 0.1}] $ref_times $ref_values]
    expr {abs([dict get $result error_pct] - $expected) < 0.01 && $expected > 7.0}
} -result 1

test error-delays-both-orders {25 ns then 170 ns, and 170 ns then 25 ns} -body {
    set found {}
    foreach delay {25e-9 170e-9 170e-9 25e-9} {
        set result [envelope::error $ref_times [delayed_output 5e6 $ref_times 2.0 $delay] \
            $ref_times $ref_values]
        lappend found [format %.1f [expr {[dict get $result delay_s] * 1e9}]]
    }
    return $found
} -result {25.0 170.0 170.0 25.0}

test error-delay-fraction {a delay between samples is found within one step} -body {
    set result [envelope::error $ref_times [delayed_output 5e6 $ref_times 2.0 93.4e-9] \
        $ref_times $ref_values]
    expr {[dict get $result delay_s] * 1e9}
} -match near -result {93.4 1.0}

test error-10mhz {the 10 MHz envelope, delayed 120 ns on 0.5 ns steps} -body {
    lassign [envelope::reference 10e6 0.5e-9 2] times values
    set result [envelope::error $times [delayed_output 10e6 $times 2.0 120e-9] $times $values]
    list [expr {[dict get $result error_pct] < 0.01}] \
        [expr {abs([dict get $result delay_s] - 120e-9) < 0.5e-9}]
} -result {1 1}

test error-ahead {an output ahead of the reference stops at zero delay} -body {
    set result [envelope::error $ref_times [delayed_output 5e6 $ref_times 2.0 -30e-9] \
        $ref_times $ref_values]
    list [expr {[dict get $result delay_s] < 1e-11}] [expr {[dict get $result error_pct] > 2.0}]
} -result {1 1}

test error-longest-delay {a delay past the search range is found once the range covers it} -body {
    set output [delayed_output 5e6 $ref_times 2.0 350e-9]
    set short [envelope::error $ref_times $output $ref_times $ref_values]
    set long [envelope::error $ref_times $output $ref_times $ref_values -max_delay 400e-9]
    list [format %.1f [expr {[dict get $short delay_s] * 1e9}]] \
        [expr {[dict get $short error_pct] > 2.0}] \
        [format %.1f [expr {[dict get $long delay_s] * 1e9}]] \
        [expr {[dict get $long error_pct] < 0.01}]
} -result {300.0 1 350.0 1}

test error-window {a window that reaches before the reference fails} -body {
    envelope::error $ref_times $ref_values $ref_times $ref_values -t1 100e-9
} -returnCodes error -match glob -result {window*is outside the reference*}

test error-short-record {a record shorter than the delay range fails} -body {
    envelope::error [lrange $ref_times 0 199] [lrange $ref_values 0 199] $ref_times $ref_values
} -returnCodes error -match glob -result {window*is empty*}

test error-few-samples {a window of a few samples fails} -body {
    envelope::error $ref_times $ref_values $ref_times $ref_values -t1 1e-6 -t2 1.01e-6
} -returnCodes error -match glob -result {*holds 11 output samples, at least 20*}

test error-lengths {columns of unequal length fail} -body {
    envelope::error $ref_times [lrange $ref_values 1 end] $ref_times $ref_values
} -returnCodes error -match glob -result {output has 5701 times and 5700 values}

test error-time-order {a reference whose time repeats fails} -body {
    envelope::error $ref_times $ref_values [lreplace $ref_times 5 5 4e-9] $ref_values
} -returnCodes error -match glob -result {reference time does not increase*}

test error-zero-reference {a reference of zero fails} -body {
    set zeros [lrepeat [llength $ref_times] 0.0]
    envelope::error $ref_times $zeros $ref_times $zeros
} -returnCodes error -result {the reference is zero over the window}

test error-bad-option {an unknown option fails} -body {
    envelope::error $ref_times $ref_values $ref_times $ref_values -delay 1e-9
} -returnCodes error -match glob -result {unknown option -delay*}

# TIME WEIGHTING
# By time the spike holds 0.3^2 V^2 over 20 ns against 1.2^2 V^2 over 2 us, so
# the error is sqrt(1.8e-9 / 2.88e-6) = 2.5%. By sample its 1000 samples weigh as
# much as the other 992 of the window, which would read 17.7%.
test error-crowded-spike {a spike sampled 100 times denser is weighed by its time} -body {
    lassign [crowded_spike 2.3e-6 2e-9 1.2e-6 1000 20e-12 0.3] times spike
    set residual 0.0
    set target 0.0
    foreach time $times value $spike {
        if {$time >= 0.3e-6 - 1e-15} {
            set residual [expr {$residual + $value * $value}]
            set target [expr {$target + 1.44}]
        }
    }
    set by_sample [expr {100.0 * sqrt($residual / $target)}]
    set found [dict get [spike_error 0.3 1000] error_pct]
    list [match_near {2.5 0.001} $found] [match_near {17.71 0.01} $by_sample]
} -result {1 1}

test error-crowded-both-orders {spikes of 20 and 80 ns read 2.5% and 5%, in both orders} -body {
    lmap count {1000 4000 4000 1000} {
        format %.3f [dict get [spike_error 0.3 $count] error_pct]
    }
} -result {2.500 5.000 5.000 2.500}

# 2 x vref delayed 40 ns on 2 ns steps, except from 3.0 to 3.2 us, where it is
# delayed 200 ns and sampled every 20 ps. That stretch holds three quarters of
# the samples but under 4% of the time, so a coarse scan on every n-th sample
# would settle on 200 ns.
test error-crowded-coarse {the coarse scan weighs a crowded stretch by its time} -body {
    lassign [crowded_spike 5.7e-6 2e-9 3e-6 9999 20e-12 1.0] times stretch
    set output [lmap time $times inside $stretch {
        expr {2.0 * [envelope::value_at 5e6 [expr {$time - ($inside > 0 ? 200e-9 : 40e-9)}]]}
    }]
    set result [envelope::error $times $output $ref_times $ref_values]
    list [match_near {40e-9 2e-9} [dict get $result delay_s]] \
        [expr {[llength [lsearch -all -exact $stretch 1.0]] > 0.75 * [llength $times]}]
} -result {1 1}

# A ramp from 0.4 to 1.2 V over the 2 us window, with no delay search, sampled
# every 20 ps from 1.6 to 1.7 us. Against 2 x ramp, an output of 4 x ramp reads
# 100% and one of 1 x ramp 50%. Inverted about the mid level m = 0.8 V the
# residual is 4 (m - ramp), and the error (b - a) / sqrt(a^2 + ab + b^2) with
# a = 0.4 and b = 1.2, that is 0.8 / sqrt(2.08) = 55.47%.
test error-crowded-gain-sign {gain errors and an inverted output on a crowded grid} -body {
    lassign [crowded_spike 2e-6 2e-9 1.6e-6 5000 20e-12 0.0] times
    set ramp_times [lmap k [lsearch -all [lrepeat 1001 x] x] {expr {$k * 2e-9}}]
    set ramp_values [lmap time $ramp_times {expr {0.4 + 0.4e6 * $time}}]
    set ramp [lmap time $times {expr {0.4 + 0.4e6 * $time}}]
    lmap expression {{2.0 * $v} {4.0 * $v} {1.0 * $v} {3.2 - 2.0 * $v}} {
        set result [envelope::error $times [scaled $ramp $expression] $ramp_times $ramp_values \
            -max_delay 0.0]
        format %.2f [dict get $result error_pct]
    }
} -result {0.00 100.00 50.00 55.47}

test error-non-numeric {a non-numeric output value fails} -body {
    envelope::error $ref_times [lreplace $ref_values 300 300 abc] $ref_times $ref_values
} -returnCodes error -result {output has a non-numeric value 'abc'}

test error-nan {a reference value of nan fails} -body {
    envelope::error $ref_times $ref_values $ref_times [lreplace $ref_values 300 300 nan]
} -returnCodes error -result {reference has a non-numeric value 'nan'}

test error-non-numeric-time {a non-numeric output time fails} -body {
    envelope::error [lreplace $ref_times 7 7 {}] $ref_values $ref_times $ref_values
} -returnCodes error -result {output has a non-numeric time ''}

test error-output-time-order {an output whose time steps back fails} -body {
    envelope::error [lreplace $ref_times 9 9 7.5e-9] $ref_values $ref_times $ref_values
} -returnCodes error -match glob -result {output time does not increase (8e-9 then 7.5e-9)}

test error-one-sample {a record of one sample fails} -body {
    envelope::error [lrange $ref_times 0 0] [lrange $ref_values 0 0] $ref_times $ref_values
} -returnCodes error -result {output has 1 samples, at least 2 are needed}

test error-coarse-samples {a coarse scan of one sample fails} -body {
    envelope::error $ref_times $ref_values $ref_times $ref_values -coarse_samples 1
} -returnCodes error -match glob -result {coarse samples must be an integer of at least 2*}

# DATA FILES
# envelope_good.dat holds the 10 MHz envelope as vref and 2 x vref delayed
# 40 ns as vout, 1.2 periods on 2 ns steps, printed as wrdata prints them.
proc run_error {args} {
    global script
    set code [catch {exec tclsh $script error {*}$args 2>@1} output]
    return [list $code $output]
}

test file-good {the command line reads a wrdata table} -body {
    run_error [file join $cases envelope_good.dat]
} -result {0 {envelope_error_pct = 0.0000
envelope_delay_ns = 40.00}}

test file-options {columns, gain, delay range and name are options} -body {
    run_error [file join $cases envelope_good.dat] -output vout -reference vref -gain 2.0 \
        -max_delay 100e-9 -coarse_step 1e-9 -name env10
} -result {0 {env10_error_pct = 0.0000
env10_delay_ns = 40.00}}

test file-columns-swapped {vout taken as the reference runs ahead and reads large} -body {
    lassign [run_error [file join $cases envelope_good.dat] -output vref -reference vout -gain 0.5] \
        code output
    regexp {envelope_error_pct = (\S+)\nenvelope_delay_ns = (\S+)} $output -> error delay
    list $code [expr {$error > 10.0}] $delay
} -result {0 1 0.00}

test file-run-folder {a relative path is read from the run's folder} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $cases
} -body {
    run_error envelope_good.dat -name env10
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result {0 {env10_error_pct = 0.0000
env10_delay_ns = 40.00}}

test file-garbled {a garbled table fails} -body {
    run_error [file join $cases envelope_garbled.dat]
} -match glob -result {1 {envelope: *envelope_garbled.dat row 120 has 10 fields, the header has 3*}}

test file-non-numeric {a table with nan in vout fails} -body {
    run_error [file join $cases envelope_nonnumeric.dat]
} -match glob -result {1 {envelope: *envelope_nonnumeric.dat row 305 has a non-numeric field 'nan'*}}

test file-missing {a missing file fails} -body {
    run_error [file join $cases envelope_absent.dat]
} -match glob -result {1 {envelope: cannot read data file *envelope_absent.dat*}}

test file-missing-column {a table without vref fails} -body {
    run_error [file join $cases envelope_missing_column.dat]
} -match glob -result {1 {envelope: *has no column vref*}}

test file-short {a record of 98 ns fails} -body {
    run_error [file join $cases envelope_short.dat]
} -match glob -result {1 {envelope: window*is empty*}}

test command-unknown {an unknown command fails with the usage} -body {
    exec tclsh $script plot
} -returnCodes error -match glob -result {envelope: usage:*}

test command-seed {the seed command prints the chosen seed} -body {
    exec tclsh $script seed
} -result "seed = $envelope::phase_seed\npapr_db = [format %.4f [envelope::papr_db]]"

cleanupTests
