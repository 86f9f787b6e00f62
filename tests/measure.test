package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench lib measure.tcl]

set pi [expr {acos(-1)}]
set omega [expr {2 * $pi * 1e6}]

customMatch near match_near
proc match_near {expected actual} {
    lassign $expected value tolerance
    return [expr {abs($actual - $value) <= $tolerance}]
}

# SIGNAL HELPERS

# Node voltages of the power stage with known stress: the pMOS switch sees 3.9 V
# drain-source and 4.0 V gate-drain while LX rings 0.6 V below ground.
proc stress_columns {times lx} {
    set pvdd [lmap time $times {expr {3.3}}]
    set pgnd [lmap time $times {expr {0.0}}]
    set pgate [lmap value $lx {expr {$value > 1.65 ? 0.0 : 3.4}}]
    set ngate [lmap value $lx {expr {$value > 1.65 ? 0.0 : 3.3}}]
    set pdrive [lmap value $pgate {expr {$value > 1.65 ? 0.0 : 3.3}}]
    set ndrive [lmap value $ngate {expr {$value > 1.65 ? 0.0 : 3.3}}]
    return [list $pvdd $pgnd $pgate $ngate $pdrive $ndrive]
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

# Piecewise-linear samples
proc pwl_samples {corners {between 4}} {
    set times {}
    set values {}
    foreach {ta va} [lrange $corners 0 end-2] {tb vb} [lrange $corners 2 end] {
        if {$tb eq ""} {
            break
        }
        for {set k 0} {$k < $between} {incr k} {
            set fraction [expr {$k / double($between)}]
            lappend times [expr {$ta + $fraction * ($tb - $ta)}]
            lappend values [expr {$va + $fraction * ($vb - $va)}]
        }
    }
    lappend times [lindex $corners end-1]
    lappend values [lindex $corners end]
    return [list $times $values]
}

# Square wave with 1 ns ramps, and its rising edges
proc square_wave {first period duty high stop} {
    set corners [list 0.0 0.0]
    set edge [expr {$first - floor($first / $period) * $period}]
    if {$edge < 2e-9} {
        set edge [expr {$edge + $period}]
    }
    set rising {}
    while {$edge + $duty * $period + 1e-9 < $stop} {
        lappend rising $edge
        set fall [expr {$edge + $duty * $period}]
        lappend corners [expr {$edge - 1e-9}] 0.0 [expr {$edge + 1e-9}] $high \
            [expr {$fall - 1e-9}] $high [expr {$fall + 1e-9}] 0.0
        set edge [expr {$edge + $period}]
    }
    lappend corners $stop 0.0
    return [list {*}[pwl_samples $corners] $rising]
}

proc write_table {path names columns} {
    set handle [open $path w]
    puts $handle " [join $names { }]"
    set rows [llength [lindex $columns 0]]
    for {set k 0} {$k < $rows} {incr k} {
        puts $handle " [join [lmap column $columns {format %.9e [lindex $column $k]}] { }]"
    }
    close $handle
}

proc run_post {script directory args} {
    set command [list [info nameofexecutable] [file join $::root bench $script] {*}$args]
    set status 0
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $directory
    try {
        set output [exec {*}$command 2>@1]
    } trap CHILDSTATUS {message} {
        set output $message
        set status 1
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    return [list $status $output]
}

proc figure_lines {text} {
    return [regexp -all -inline -line {^\w+ = \S+$} $text]
}

# READING

test read-1 {reads an ngspice wrdata file by header name} -body {
    set data [measure::read_data [file join $cases measure_wrdata.dat] {vout il psupply}]
    list [llength [dict get $data time]] [lsort [dict keys $data]] \
        [expr {[lindex [dict get $data vout] 0] == 0.8}] [expr {[lindex [dict get $data time] end] == 1e-6}]
} -result {59 {il psupply time vout} 1 1}

test read-2 {columns follow the header, not the requested order} -body {
    set data [measure::read_data [file join $cases measure_reordered.dat] {vref vout il psupply iload}]
    lmap name {time vout vref il iload psupply} expected {2e-9 0.82 0.42 0.032 0.022 0.0012} {
        expr {[lindex [dict get $data $name] 2] == $expected}
    }
} -result {1 1 1 1 1 1}

foreach {name file pattern} {
    missing-file    measure_absent.dat           {cannot read*}
    empty           measure_empty.dat            {*is empty}
    missing-column  measure_missing_column.dat   {*no column psupply*}
    non-numeric     measure_nonnumeric.dat       {*non-numeric field 'abc'}
    nan             measure_nan.dat              {*non-numeric field 'nan'}
    short-row       measure_short_row.dat        {*row 3 has 5 fields*}
    few-rows        measure_few_rows.dat         {*has 2 rows*}
    time-repeat     measure_time_repeat.dat      {*time does not increase at row 3*}
    time-backwards  measure_time_backwards.dat   {*time does not increase at row 3*}
    garbled         measure_garbled.dat          {*row 3*}
} {
    test read-$name "rejects $file" -body {
        measure::read_data [file join $cases $file] {vout vref il iload psupply}
    } -returnCodes error -match glob -result $pattern
}

# TRACKING ERROR

# The 4 MHz square wave is orthogonal to the 1 MHz sine and to a constant over
# the 4 us window, so the answer is exactly its amplitude and the delay.
proc tracking_case {delay noise offset} {
    set times [uneven_times 0.0 5.1e-6 1e-9]
    set vref [lmap time $times {expr {0.8 + 0.4 * sin($::omega * $time)}}]
    set vout [lmap time $times {
        set square [expr {sin(4 * $::omega * $time) >= 0 ? $noise : -$noise}]
        expr {$offset + 2 * (0.8 + 0.4 * sin($::omega * ($time - $delay))) + $square}
    }]
    return [measure::tracking_error $times $vout $vref 1e-6 5e-6]
}

test tracking-1 {37 ns and a 5 mV square wave} -body {
    lassign [tracking_case 37e-9 5e-3 0.1] rms delay
    list [match_near {5e-3 5e-5} $rms] [match_near {37e-9 0.05e-9} $delay]
} -result {1 1}

test tracking-2 {263.4 ns and a 12 mV square wave, offset of the other sign} -body {
    lassign [tracking_case 263.4e-9 12e-3 -0.2] rms delay
    list [match_near {12e-3 1.2e-4} $rms] [match_near {263.4e-9 0.05e-9} $delay]
} -result {1 1}

test tracking-3 {a delay of 0.3 ns is found at the start of the search} -body {
    lassign [tracking_case 0.3e-9 2e-3 0.0] rms delay
    list [match_near {2e-3 2e-5} $rms] [match_near {0.3e-9 0.05e-9} $delay]
} -result {1 1}

test tracking-4 {an output of the wrong sign reads large} -body {
    set times [uneven_times 0.0 5.1e-6 1e-9]
    set vref [lmap time $times {expr {0.8 + 0.4 * sin($::omega * $time)}}]
    set vout [lmap time $times {expr {1.6 - 0.8 * sin($::omega * ($time - 37e-9))}}]
    lassign [measure::tracking_error $times $vout $vref 1e-6 5e-6] rms delay
    expr {$rms > 0.1}
} -result 1

test tracking-5 {the window must leave room for the longest delay} -body {
    set times [uneven_times 0.0 5.1e-6 1e-9]
    set values [lmap time $times {expr {0.0}}]
    measure::tracking_error $times $values $values 0.2e-6 5e-6
} -returnCodes error -match glob -result {*outside the data*}

# EFFICIENCY

# LC fed by a source into 50 ohm, from vout = 1.6 + 0.8 sin(wt). The window
# runs from a crest to a trough, so the stored energy differs at its edges.
set inductance 47e-6
set capacitance 2.2e-9
set resistance 50.0
set lc_times [uneven_times 0.0 5.0e-6 1e-9]
set lc_vout {}
set lc_iload {}
set lc_il {}
set lc_psupply {}
foreach time $lc_times {
    set phase [expr {$omega * $time}]
    set vout [expr {1.6 + 0.8 * sin($phase)}]
    set il [expr {$vout / $resistance + $capacitance * 0.8 * $omega * cos($phase)}]
    set slope [expr {0.8 * $omega * cos($phase) / $resistance
                     - $capacitance * 0.8 * $omega * $omega * sin($phase)}]
    lappend lc_vout $vout
    lappend lc_iload [expr {$vout / $resistance}]
    lappend lc_il $il
    lappend lc_psupply [expr {($vout + $inductance * $slope) * $il}]
}

test efficiency-1 {a lossless LC reads 100% over a window of 3.5 periods} -body {
    set eta [measure::efficiency $lc_times $lc_vout $lc_iload $lc_psupply $lc_il 1.25e-6 4.75e-6 \
        $inductance $capacitance]
    match_near {1.0 0.001} $eta
} -result 1

test efficiency-2 {without the stored energy the same run reads far off} -body {
    set eta [measure::efficiency $lc_times $lc_vout $lc_iload $lc_psupply $lc_il 1.25e-6 4.75e-6 0.0 0.0]
    expr {abs($eta - 1.0) > 0.1}
} -result 1

test efficiency-3 {a constant 10 mW loss gives the known ratio} -body {
    set lossy [lmap power $lc_psupply {expr {$power + 10e-3}}]
    set eta [measure::efficiency $lc_times $lc_vout $lc_iload $lossy $lc_il 1.25e-6 4.75e-6 \
        $inductance $capacitance]
    # Load energy (1.6^2 + 0.8^2 / 2) / 50 * 3.5 us, with the sine terms zero here
    set load [expr {(2.56 + 0.32) / 50 * 3.5e-6}]
    match_near [list [expr {$load / ($load + 10e-3 * 3.5e-6)}] 0.001] $eta
} -result 1

# SHARES

# Dense samples on the crest make a mean over samples read high.
proc share_case {} {
    set times {}
    set time 0.0
    while {$time <= 5e-6} {
        lappend times $time
        set time [expr {$time + (sin($::omega * $time) > 0 ? 0.5e-9 : 3e-9)}]
    }
    set vout [lmap time $times {expr {1.6 + 0.8 * sin($::omega * $time)}}]
    set iload [lmap value $vout {expr {$value / 50.0}}]
    set il [lmap time $times {expr {0.03 + 0.01 * cos($::omega * $time)}}]
    return [measure::shares $times $vout $il $iload 1.25e-6 4.75e-6]
}

test shares-1 {current and power shares of a known split} -body {
    lassign [share_case] current power
    # Over the window, mean(sin) = 0, mean(cos) = -2 / (w T), mean(sin^2) = 1/2
    set mean_cos [expr {-2.0 / ($omega * 3.5e-6)}]
    set current_expected [expr {(0.03 + 0.01 * $mean_cos) / 0.032}]
    set power_expected [expr {(0.048 + 0.016 * $mean_cos) / 0.0576}]
    list [match_near [list $current_expected 1e-4] $current] [match_near [list $power_expected 1e-4] $power] \
        [expr {abs($current - $power) > 0.05}]
} -result {1 1 1}

# EDGES

test edges-1 {rising edges only, at their interpolated times} -body {
    lassign [square_wave 0.3e-6 1e-6 0.3 3.3 3.5e-6] times values rising
    set edges [measure::rising_edges $times $values 1.65]
    list [llength $edges] [match_near {0.3e-6 1e-15} [lindex $edges 0]] \
        [match_near {2.3e-6 1e-15} [lindex $edges end]]
} -result {3 1 1}

test edges-2 {only edges inside the window count} -body {
    lassign [square_wave 0.3e-6 1e-6 0.3 3.3 3.5e-6] times values rising
    llength [measure::rising_edges $times $values 1.65 0.5e-6 3.5e-6]
} -result 2

foreach {name frequency first count} {
    0.65mhz-early 0.65e6 0.05e-6 4
    0.65mhz-late  0.65e6 0.9e-6  3
    3.55mhz-early 3.55e6 0.01e-6 18
    3.55mhz-late  3.55e6 0.25e-6 17
} {
    test frequency-$name "$frequency Hz, first edge at $first s, $count edges in 5 us" -body {
        lassign [square_wave $first [expr {1.0 / $frequency}] 0.5 3.3 5.6e-6] times values
        set edges [measure::rising_edges $times $values 1.65 0.0 5e-6]
        list [llength $edges] [match_near [list $frequency [expr {$frequency * 1e-9}]] \
            [measure::edge_frequency $edges]]
    } -result [list $count 1]
}

test frequency-two-edges {fewer than three edges give 0} -body {
    lassign [square_wave 1e-6 3e-6 0.5 3.3 5.6e-6] times values
    set edges [measure::rising_edges $times $values 1.65 0.0 5e-6]
    list [llength $edges] [measure::edge_frequency $edges]
} -result {2 0.0}

test frequency-three-edges {three edges give a frequency} -body {
    measure::edge_frequency {1e-6 2e-6 3e-6}
} -match near -result {1e6 1e-3}

# RIPPLE

# Three whole cycles between edges at 1.0 and 2.5 us. The partial cycles
# outside them swing 200 mA and must not enter the mean.
proc ripple_case {order} {
    set corners [list 0.0 0.02 0.5e-6 0.22 1.0e-6 0.02]
    set start 1.0e-6
    foreach swing $order {
        lappend corners [expr {$start + 0.25e-6}] [expr {0.02 + $swing}] [expr {$start + 0.5e-6}] 0.02
        set start [expr {$start + 0.5e-6}]
    }
    lappend corners 3.0e-6 0.22 3.5e-6 0.02
    lassign [pwl_samples $corners 7] times values
    return [measure::ripple $times $values {1.0e-6 1.5e-6 2.0e-6 2.5e-6}]
}

test ripple-1 {mean of whole-cycle swings} -body {
    ripple_case {0.04 0.06 0.05}
} -match near -result {0.05 1e-9}

test ripple-2 {the same swings in another order, and unequal ones} -body {
    list [match_near {0.05 1e-9} [ripple_case {0.06 0.05 0.04}]] \
        [match_near {0.04 1e-9} [ripple_case {0.02 0.06 0.04}]]
} -result {1 1}

test ripple-3 {one edge has no whole cycle} -body {
    measure::ripple {0 1 2} {0 1 0} {1}
} -returnCodes error -match glob -result {ripple needs two edges*}

# PEAKS AND STRESS

test peak-1 {largest value inside the window, one outside ignored} -body {
    measure::peak {0 1 2 3 4 5 6} {0.0 5.0 1.0 2.0 1.0 1.0 9.0} 2 4.5
} -result 2.0

test peak-2 {interpolated window edges count} -body {
    measure::peak {0 1 2} {0 4 0} 0.5 0.75
} -result 3.0

test peak-magnitude {a negative excursion larger than the positive one} -body {
    measure::peak_magnitude {0 1 2 3} {0 0.2 -0.3 0} 0 3
} -result 0.3

test difference-1 {largest magnitude of a difference} -body {
    measure::largest_difference {1.0 2.0 3.0} {1.0 5.0 2.0}
} -result 3.0

test difference-2 {the same columns in the other order} -body {
    measure::largest_difference {1.0 5.0 2.0} {1.0 2.0 3.0}
} -result 3.0

test difference-3 {columns of unequal length fail} -body {
    measure::largest_difference {1 2} {1 2 3}
} -returnCodes error -match glob -result {largest_difference needs*}

test stress-1 {drain-source, gate-source and gate-drain of a known ringing} -body {
    set times {0 1 2 3}
    set lx {3.3 -0.6 0.0 3.3}
    lassign [stress_columns $times $lx] pvdd pgnd pgate ngate pdrive ndrive
    set columns [dict create pvdd $pvdd pgnd $pgnd lx $lx pgate $pgate ngate $ngate pdrive $pdrive ndrive $ndrive]
    measure::switch_stress $columns
} -result {3.9 3.3 4.0}

test stress-2 {an LX spike above the supply loads the nMOS side} -body {
    set times {0 1 2 3}
    set lx {3.3 4.2 0.0 3.3}
    lassign [stress_columns $times $lx] pvdd pgnd pgate ngate pdrive ndrive
    set columns [dict create pvdd $pvdd pgnd $pgnd lx $lx pgate $pgate ngate $ngate pdrive $pdrive ndrive $ndrive]
    measure::switch_stress $columns
} -result {4.2 3.3 4.2}

test stress-3 {a missing node fails} -body {
    measure::switch_stress [dict create pvdd {3.3} pgnd {0} lx {1}]
} -returnCodes error -match glob -result {*}

# POST SCRIPTS

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-test-[pid]]
file mkdir $work

proc write_tracking {directory} {
    set times [uneven_times 0.0 9.2e-6 1e-9]
    set vref [lmap time $times {
        expr {$time < 2e-6 ? 0.8 : 0.8 + 0.4 * sin($::omega * ($time - 2e-6))}
    }]
    set vout [lmap time $times {
        set square [expr {sin(4 * $::omega * $time + 0.3) >= 0 ? 4e-3 : -4e-3}]
        set bump [expr {$time > 0.9e-6 && $time < 1.1e-6 ? 0.12 : 0.0}]
        set delayed [expr {$time - 41e-9}]
        set ideal [expr {$delayed < 2e-6 ? 0.8 : 0.8 + 0.4 * sin($::omega * ($delayed - 2e-6))}]
        expr {2 * $ideal + ($time > 2e-6 ? $square : 0.0) + $bump}
    }]
    set iload [lmap value $vout {expr {$value / 50.0}}]
    set il [lmap value $iload {expr {0.9 * $value}}]
    set psupply [lmap value $vout current $iload {expr {$value * $current / 0.7}}]
    set lx [lmap time $times {
        set phase [expr {fmod($time, 500e-9) / 500e-9}]
        expr {$phase < 0.5 ? 3.3 : ($phase < 0.52 ? -0.6 : 0.0)}
    }]
    set vss [lmap time $times {
        expr {$time > 3e-6 && $time < 3.1e-6 ? 0.1 : ($time > 6e-6 && $time < 6.1e-6 ? -0.02 : 0.0)}
    }]
    write_table [file join $directory tracking.dat] \
        {time vout vref il iload psupply lx pvdd pgnd vss pgate ngate pdrive ndrive} \
        [list $times $vout $vref $il $iload $psupply $lx {*}[lrange [stress_columns $times $lx] 0 1] \
            $vss {*}[lrange [stress_columns $times $lx] 2 end]]
}

# The counter closes its window with DONE at done_time, holding count from then on.
# With the post's 20 ns clock and 250-cycle window, the counted edges of a 1.3 MHz train
# from 0.2 us lie between 2.53 and 7.47 us: six of them.
proc write_switching {directory frequency stop {vout_level 1.6} {count 6} {done_time 7.5115e-6}} {
    lassign [square_wave 0.2e-6 [expr {1.0 / $frequency}] 0.5 3.3 $stop] times vlx
    set extra [list [expr {$done_time - 1e-12}] $done_time [expr {$done_time + 20e-9 - 1e-12}] \
        [expr {$done_time + 20e-9}]]
    set extra [lmap time $extra {if {$time >= $stop} continue; set time}]
    set grid [lsort -real -unique [concat $times $extra]]
    set vlx [measure::sample $times $vlx $grid]
    set times $grid
    set period [expr {1.0 / $frequency}]
    set il [lmap time $times {
        set phase [expr {fmod($time - 0.2e-6 + 10 * $period, $period) / $period}]
        expr {0.02 + 0.05 * ($phase < 0.5 ? 2 * $phase : 2 - 2 * $phase)}
    }]
    set vdd [lmap time $times {expr {3.3}}]
    set vout [lmap time $times {
        expr {$time > 1e-6 && $time < 2e-6 ? $vout_level + 0.05 : $vout_level}
    }]
    set vss [lmap time $times {expr {$time > 5e-6 && $time < 5.5e-6 ? 0.015 : 0.0}}]
    set done [lmap time $times {expr {$time >= $done_time && $time < $done_time + 20e-9 ? 1.0 : 0.0}}]
    set counts [lmap time $times {expr {$time >= $done_time ? $count : 0}}]
    lassign [stress_columns $times $vlx] pvdd pgnd pgate ngate pdrive ndrive
    write_table [file join $directory switching.dat] \
        {time vlx il vdd vout lx pvdd pgnd vss pgate ngate pdrive ndrive count count_done} \
        [list $times $vlx $il $vdd $vout $vlx $pvdd $pgnd $vss $pgate $ngate $pdrive $ndrive $counts $done]
}

test post-tracking {tracking figures of a known run} -setup {
    write_tracking $work
} -body {
    lassign [run_post tracking_post.tcl $work] status output
    set figures [dict create {*}[string map {" = " " "} [join [figure_lines $output] " "]]]
    list $status [dict keys $figures] \
        [match_near {4.0 0.05} [dict get $figures error_mv]] \
        [match_near {70.0 0.01} [dict get $figures efficiency_pct]] \
        [match_near {90.0 0.01} [dict get $figures buck_share_pct]] \
        [match_near {90.0 0.01} [dict get $figures buck_power_share_pct]] \
        [match_near {41.0 0.05} [dict get $figures delay_ns]] \
        [dict get $figures stress_v] [dict get $figures stress_vds_v] \
        [dict get $figures stress_vgs_v] [dict get $figures stress_vgd_v] \
        [dict get $figures vss_bounce_mv] [dict get $figures powerup_overshoot_mv]
} -result {0 {error_mv efficiency_pct buck_share_pct buck_power_share_pct delay_ns stress_v stress_vds_v stress_vgs_v stress_vgd_v vss_bounce_mv powerup_overshoot_mv} 1 1 1 1 1 4.0000 3.9000 3.3000 4.0000 20.000 120.00}

test post-switching {switching figures of a known run} -setup {
    write_switching $work 1.3e6 9e-6
} -body {
    lassign [run_post switching_post.tcl $work] status output
    set figures [dict create {*}[string map {" = " " "} [join [figure_lines $output] " "]]]
    list $status [dict keys $figures] [match_near {1.3 1e-4} [dict get $figures fsw_mhz]] \
        [match_near {50.0 0.3} [dict get $figures ripple_ma]] [dict get $figures edges] \
        [dict get $figures vout_v] [dict get $figures stress_v] [dict get $figures vss_bounce_mv] \
        [dict get $figures powerup_overshoot_mv]
} -result {0 {fsw_mhz vout_v ripple_ma edges stress_v stress_vds_v stress_vgs_v stress_vgd_v vss_bounce_mv powerup_overshoot_mv count lx_edges_in_count_window count_error_edges} 1 1 8 1.6000 3.4000 15.000 50.00}

test post-switching-off-target {an output 40 mV off 1.6 V prints no frequency} -setup {
    write_switching $work 1.3e6 10e-6 1.56
} -body {
    lassign [run_post switching_post.tcl $work] status output
    set figures [dict create {*}[string map {" = " " "} [join [figure_lines $output] " "]]]
    list $status [dict get $figures fsw_mhz] [dict get $figures vout_v] [dict get $figures edges]
} -result {0 0.0000 1.5600 10}

test post-switching-above-target {an output 40 mV above 1.6 V prints no frequency either} -setup {
    write_switching $work 1.3e6 10e-6 1.64
} -body {
    lassign [run_post switching_post.tcl $work] status output
    set figures [dict create {*}[string map {" = " " "} [join [figure_lines $output] " "]]]
    list $status [dict get $figures fsw_mhz] [dict get $figures vout_v]
} -result {0 0.0000 1.6400}

test post-switching-inside-tolerance {an output 20 mV off keeps its frequency} -setup {
    write_switching $work 1.3e6 10e-6 1.58
} -body {
    lassign [run_post switching_post.tcl $work] status output
    set figures [dict create {*}[string map {" = " " "} [join [figure_lines $output] " "]]]
    list $status [match_near {1.3 1e-4} [dict get $figures fsw_mhz]]
} -result {0 1}

test post-switching-flat {an LX that never switches prints failing figures} -setup {
    set times [uneven_times 0.0 10.2e-6 5e-9]
    set zeros [lmap time $times {expr {0.0}}]
    set supply [lmap time $times {expr {3.3}}]
    set output [lmap time $times {expr {1.6}}]
    write_table [file join $work switching.dat] \
        {time vlx il vdd vout lx pvdd pgnd vss pgate ngate pdrive ndrive count count_done} \
        [list $times $zeros $zeros $supply $output $zeros $supply $zeros $zeros $zeros $zeros $zeros $zeros \
            $zeros $zeros]
} -body {
    lassign [run_post switching_post.tcl $work] status output
    lrange [list $status {*}[figure_lines $output]] 0 4
} -result {0 {fsw_mhz = 0.0000} {vout_v = 1.6000} {ripple_ma = -1.000} {edges = 0}}

# EDGE COUNTER
test post-counter-agrees {a count equal to the LX edges in its window gives no error} -setup {
    write_switching $work 1.3e6 9e-6
} -body {
    lassign [run_post switching_post.tcl $work] status output
    list $status {*}[lrange [figure_lines $output] end-2 end]
} -result {0 {count = 6} {lx_edges_in_count_window = 6} {count_error_edges = 0}}

test post-counter-double {a count of both edges is off by the whole count} -setup {
    write_switching $work 1.3e6 9e-6 1.6 12
} -body {
    lassign [run_post switching_post.tcl $work] status output
    list $status {*}[lrange [figure_lines $output] end-2 end]
} -result {0 {count = 12} {lx_edges_in_count_window = 6} {count_error_edges = 6}}

test post-counter-low {a count below the edges reads as a positive error} -setup {
    write_switching $work 1.3e6 9e-6 1.6 4
} -body {
    lassign [run_post switching_post.tcl $work] status output
    lindex [figure_lines $output] end
} -result {count_error_edges = 2}

test post-counter-no-done {a window that never closes prints failing counter figures} -setup {
    write_switching $work 1.3e6 9e-6 1.6 6 9.5e-6
} -body {
    lassign [run_post switching_post.tcl $work] status output
    list $status {*}[lrange [figure_lines $output] end-2 end] [match_near {1.3 1e-4} [dict get \
        [dict create {*}[string map {" = " " "} [join [figure_lines $output] " "]]] fsw_mhz]]
} -result {0 {count = -1} {lx_edges_in_count_window = -1} {count_error_edges = 1000} 1}

test post-counter-early {a window that opens before the switching window fails} -setup {
    write_switching $work 1.3e6 9e-6 1.6 6 7.0e-6
} -body {
    lassign [run_post switching_post.tcl $work] status output
    lindex [figure_lines $output] end
} -result {count_error_edges = 1000}

test counter-window {window limits from the rise of DONE} -body {
    set times {0 7.5e-6 7.51e-6 7.52e-6 9e-6}
    set done {0 0 0 1 1}
    lmap value [measure::counter_window $times $done 20e-9 250 1.5e-9 2.5e-6] {
        format %.4f [expr {$value * 1e6}]
    }
} -result {7.5150 2.5335 7.4735}

test edges-between {an edge on the window's end counts, one on its start does not} -body {
    measure::edges_between {1.0 2.0 3.0 4.0 5.0} 2.0 4.0
} -result {3.0 4.0}

test post-switching-short {a window shorter than 5 us fails} -setup {
    write_switching $work 1.3e6 7.2e-6
} -body {
    lassign [run_post switching_post.tcl $work] status output
    list $status [figure_lines $output]
} -result {1 {}}

foreach {script data} {tracking_post.tcl tracking.dat switching_post.tcl switching.dat} {
    test post-missing-$script "$script fails without $data" -setup {
        file delete [file join $work $data]
    } -body {
        lassign [run_post $script $work] status output
        list $status [figure_lines $output]
    } -result {1 {}}

    test post-garbled-$script "$script fails on a garbled $data" -setup {
        file copy -force [file join $cases measure_garbled.dat] [file join $work $data]
    } -body {
        lassign [run_post $script $work] status output
        list $status [figure_lines $output]
    } -result {1 {}}
}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
