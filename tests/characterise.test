package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench lib characterise.tcl]

customMatch near match_near
proc match_near {expected actual} {
    lassign $expected value tolerance
    return [expr {abs($actual - $value) <= $tolerance}]
}

# SIGNAL HELPERS

# Closed-loop response of a pole pair with DC gain 2, seen through an output
# impedance into the PA load
proc measured_response {frequency f0 q impedance} {
    set ratio [expr {$frequency / $f0}]
    set internal [characterise::cdiv {2.0 0.0} [list [expr {1.0 - $ratio * $ratio}] [expr {$ratio / $q}]]]
    set load [characterise::load_impedance $frequency]
    return [characterise::cmul $internal [characterise::cdiv $load [characterise::cadd $load $impedance]]]
}

proc supply_of {fixed bias current} {
    return [expr {$fixed + [characterise::pmos_current $current $bias]}]
}

# POLE PAIR
test pole_pair-1 {a pole pair with no output impedance is found again} -body {
    lassign [characterise::pole_pair 5e6 [measured_response 5e6 20e6 0.6 {0 0}] {0 0} 2.0] f0 q
    expr {$f0 / 1e6}
} -match near -result {20.0 0.001}

test pole_pair-2 {the quality factor is found again} -body {
    lassign [characterise::pole_pair 5e6 [measured_response 5e6 20e6 0.6 {0 0}] {0 0} 2.0] f0 q
    set q
} -match near -result {0.6 0.0001}

test pole_pair-3 {the output impedance into the PA is taken out of the response} -body {
    set impedance {-0.35 1.8}
    lassign [characterise::pole_pair 5e6 [measured_response 5e6 15e6 0.8 $impedance] $impedance 2.0] f0 q
    list [format %.4f [expr {$f0 / 1e6}]] [format %.4f $q]
} -result {15.0000 0.8000}

test pole_pair-4 {ignoring that impedance reads a different pole pair} -body {
    set impedance {-0.35 1.8}
    lassign [characterise::pole_pair 5e6 [measured_response 5e6 15e6 0.8 $impedance] {0 0} 2.0] f0 q
    expr {abs($f0 - 15e6) > 0.3e6 || abs($q - 0.8) > 0.02}
} -result 1

test pole_pair-5 {a DC gain off by two reads another pole pair} -body {
    lassign [characterise::pole_pair 5e6 [measured_response 5e6 20e6 0.6 {0 0}] {0 0} 1.0] f0 q
    expr {abs($f0 - 20e6) > 1e6 || abs($q - 0.6) > 0.05}
} -result 1

test pole_pair-6 {a response of the wrong sign reads no pole pair} -body {
    lassign [measured_response 5e6 20e6 0.6 {0 0}] real imaginary
    characterise::pole_pair 5e6 [list [expr {-$real}] [expr {-$imaginary}]] {0 0} 2.0
} -returnCodes error -match glob -result {no pole pair fits*}

test pole_pair-7 {a faster pole pair reads faster, both orders} -body {
    lassign [characterise::pole_pair 5e6 [measured_response 5e6 10e6 0.7 {0 0}] {0 0} 2.0] slow
    lassign [characterise::pole_pair 5e6 [measured_response 5e6 40e6 0.7 {0 0}] {0 0} 2.0] fast
    list [format %.3f [expr {$slow / 1e6}]] [format %.3f [expr {$fast / 1e6}]]
} -result {10.000 40.000}

# CLASS AB
test class_ab-1 {bias and fixed current are found again} -body {
    set fixed 1.7e-3
    set bias 1.8e-3
    lassign [characterise::class_ab_bias 0.0 [supply_of $fixed $bias 0.0] -25e-3 \
        [supply_of $fixed $bias -25e-3]] found_bias found_fixed
    list [format %.6f [expr {$found_bias * 1e3}]] [format %.6f [expr {$found_fixed * 1e3}]]
} -result {1.800000 1.700000}

test class_ab-2 {twice the bias is read as twice, both orders} -body {
    set small [lindex [characterise::class_ab_bias 0.0 [supply_of 1e-3 1e-3 0.0] -25e-3 [supply_of 1e-3 1e-3 -25e-3]] 0]
    set large [lindex [characterise::class_ab_bias 0.0 [supply_of 1e-3 2e-3 0.0] -25e-3 [supply_of 1e-3 2e-3 -25e-3]] 0]
    list [format %.4f [expr {$small * 1e3}]] [format %.4f [expr {$large * 1e3}]]
} -result {1.0000 2.0000}

test class_ab-3 {a small idle offset of the output current is allowed for} -body {
    set found [lindex [characterise::class_ab_bias -10e-6 [supply_of 1.7e-3 1.8e-3 -10e-6] -25e-3 \
        [supply_of 1.7e-3 1.8e-3 -25e-3]] 0]
    format %.5f [expr {$found * 1e3}]
} -result {1.80000}

test class_ab-4 {a sourcing point in place of the sinking one fails} -body {
    characterise::class_ab_bias 0.0 3e-3 25e-3 27e-3
} -returnCodes error -match glob -result {the sinking point*}

test class_ab-5 {a supply that rises while sinking has no bias} -body {
    characterise::class_ab_bias 0.0 3e-3 -25e-3 4e-3
} -returnCodes error -match glob -result {no class-AB bias*}

test pmos_current-1 {the geometric-mean law} -body {
    set source [characterise::pmos_current 25e-3 2e-3]
    set sink [characterise::pmos_current -25e-3 2e-3]
    list [format %.6f [expr {($source - $sink) * 1e3}]] [format %.6f [expr {$source * $sink * 1e6}]]
} -result {25.000000 4.000000}

# LOOP DELAY
test delay-1 {the fall delay weighs with VDD - VOUT, the rise delay with VOUT} -body {
    list [format %.4f [expr {[characterise::effective_delay 30e-9 40e-9 3.3 1.6] * 1e9}]] \
         [format %.4f [expr {[characterise::effective_delay 40e-9 30e-9 3.3 1.6] * 1e9}]]
} -result {35.1515 34.8485}

test delay-2 {equal delays stand as they are} -body {
    format %.6f [expr {[characterise::effective_delay 35e-9 35e-9 3.0] * 1e9}]
} -result {35.000000}

# STATIC STAGE
test static-1 {the stage's static power beyond the output level is a current, the supply divided out} -body {
    lassign [characterise::static_currents 0.05e-3 1.70e-3 1.75e-3 3.3] high low
    list [format %.5f [expr {$high * 1e3}]] [format %.5f [expr {$low * 1e3}]]
} -result {0.50000 0.51515}

test static-2 {LX at VDD and at VSS stay apart, both orders} -body {
    lassign [characterise::static_currents 0.0 3.0e-3 1.5e-3 3.0] high low
    lassign [characterise::static_currents 0.0 1.5e-3 3.0e-3 3.0] high_swapped low_swapped
    list [format %.3f [expr {$high * 1e3}]] [format %.3f [expr {$low * 1e3}]] \
        [format %.3f [expr {$high_swapped * 1e3}]] [format %.3f [expr {$low_swapped * 1e3}]]
} -result {1.000 0.500 0.500 1.000}

test static-3 {no supply, no static current} -body {
    characterise::static_currents 0.0 1e-3 1e-3 0.0
} -returnCodes error -match glob -result {no static current*}

test static-4 {the static power weighs LX at VDD with the duty} -body {
    list [format %.4f [expr {[characterise::static_power 0.25 2e-3 1e-3] * 1e3}]] \
         [format %.4f [expr {[characterise::static_power 0.25 1e-3 2e-3] * 1e3}]]
} -result {1.2500 1.7500}

test static-5 {a duty outside 0 to 1 fails} -body {
    characterise::static_power -1 2e-3 1e-3
} -returnCodes error -match glob -result {duty -1 is not between 0 and 1}

# SWITCHING ENERGY
test energy-1 {loss less static and conduction, for each cycle} -body {
    format %.4f [expr {[characterise::switch_energy 4e-3 1e-3 2.5e-3 1.0 0.6 0.5 2e6] * 1e9}]
} -result {0.5000}

test energy-2 {a loss below its parts reads zero} -body {
    characterise::switch_energy 1e-3 1e-3 2.5e-3 1.0 0.6 0.5 2e6
} -result 0.0

test energy-3 {each switch conducts for its share of the cycle, both orders} -body {
    list [format %.4f [expr {[characterise::switch_energy 4e-3 1e-3 2.5e-3 1.0 0.6 0.25 2e6] * 1e9}]] \
         [format %.4f [expr {[characterise::switch_energy 4e-3 1e-3 2.5e-3 0.6 1.0 0.25 2e6] * 1e9}]]
} -result {0.6250 0.3750}

test energy-4 {a duty outside 0 to 1 fails} -body {
    characterise::switch_energy 4e-3 1e-3 2.5e-3 1.0 0.6 1.5 2e6
} -returnCodes error -match glob -result {duty 1.5 is not between 0 and 1}

# POWER STAGE
proc deck_figures {name} {
    set path [file join $::cases $name]
    set text [read [set channel [open $path]]][close $channel]
    return [characterise::printed_figures $text]
}

test power-1 {switch, static and switching parameters from the two decks} -body {
    set parameters [characterise::power_parameters [deck_figures power_deck_good.log] \
        [deck_figures static_deck_good.log] 3.3]
    list [dict get $parameters ron_p] [dict get $parameters ron_n] \
        [format %.5f [expr {[dict get $parameters i_static_high] * 1e3}]] \
        [format %.5f [expr {[dict get $parameters i_static_low] * 1e3}]] \
        [format %.4f [expr {[dict get $parameters e_switch] * 1e9}]]
} -result {0.8 0.6 0.50000 0.51515 0.7510}

test power-2 {the deck's figures for the check are kept} -body {
    set parameters [characterise::power_parameters [deck_figures power_deck_good.log] \
        [deck_figures static_deck_good.log] 3.3]
    dict get $parameters power_deck
} -result {stage_loss_mw 5 static_output_mw 0.05 lx_duty 0.4 vout_v 1.6}

test power-3 {a garbled duty fails} -body {
    characterise::power_parameters [deck_figures power_deck_garbled.log] [deck_figures static_deck_good.log] 3.3
} -returnCodes error -match glob -result {power.spice printed no lx_duty}

test power-4 {a missing coil current fails} -body {
    characterise::power_parameters [deck_figures power_deck_missing.log] [deck_figures static_deck_good.log] 3.3
} -returnCodes error -match glob -result {power.spice printed no coil_mean_a}

test power-5 {LX not held at VDD fails} -body {
    characterise::power_parameters [deck_figures power_deck_good.log] [deck_figures static_deck_failed.log] 3.3
} -returnCodes error -match glob -result {static:*}

test power-6 {a failed duty measure fails} -body {
    set power [dict replace [deck_figures power_deck_good.log] lx_duty -1]
    characterise::power_parameters $power [deck_figures static_deck_good.log] 3.3
} -returnCodes error -match glob -result {power:*}

test power-7 {a coil current with no ripple fails} -body {
    set power [dict replace [deck_figures power_deck_good.log] coil_square_a2 0.0025]
    characterise::power_parameters $power [deck_figures static_deck_good.log] 3.3
} -returnCodes error -match glob -result {power:*}

# STAGE LOSS CHECK
test check-1 {the ripple that puts the model at the deck's rate} -body {
    list [format %.4f [expr {[characterise::check_ripple 0.5 3.3 2e6] * 1e3}]] \
         [format %.4f [expr {[characterise::check_ripple 0.25 3.3 2e6] * 1e3}]]
} -result {41.2500 30.9375}

test check-2 {no ripple at a saturated duty} -body {
    characterise::check_ripple 1.0 3.3 2e6
} -returnCodes error -match glob -result {no ripple*}

test check-3 {the gap in percent of the deck's loss, both signs} -body {
    list [format %.3f [characterise::loss_gap 5.5 5.0]] [format %.3f [characterise::loss_gap 4.5 5.0]]
} -result {10.000 -10.000}

test check-4 {a gap within the tolerance passes, beyond it fails either way} -body {
    list [characterise::check_gap 9.9] [catch {characterise::check_gap 10.1}] [catch {characterise::check_gap -10.1}]
} -result {9.9 1 1}

test check-5 {switching energy booked as a current, VDD times too much, fails the check} -body {
    set loss 4.85e-3
    set static 1.73e-3
    set conduction [expr {2.577e-3 * 0.70}]
    set energy [characterise::switch_energy $loss $static 2.577e-3 0.70 0.70 0.5 2e6]
    set right [expr {$static + $conduction + 2e6 * $energy}]
    set wrong [expr {$static + $conduction + 2e6 * $energy * 3.3}]
    list [format %.3f [characterise::check_gap [characterise::loss_gap $right $loss]]] \
        [catch {characterise::check_gap [characterise::loss_gap $wrong $loss]} message] $message
} -match glob -result {0.000 1 {a stage loss gap of 62.* is beyond 10%}}

test check-6 {the check deck's figures are read} -body {
    set figures [deck_figures power_check_good.log]
    characterise::required_figures $figures {model_stage_mw model_fsw_mhz} power_check.spice
    dict get $figures model_stage_mw
} -result 4.81

test check-7 {a check deck that printed nan fails} -body {
    characterise::required_figures [deck_figures power_check_garbled.log] {model_stage_mw model_fsw_mhz} \
        power_check.spice
} -returnCodes error -result {power_check.spice printed model_stage_mw = nan}

test check-8 {a check deck that printed no loss fails} -body {
    characterise::required_figures [deck_figures power_check_good.log] {model_stage_mw model_power_mw} \
        power_check.spice
} -returnCodes error -result {power_check.spice printed no model_power_mw}

test check-9 {a deck loss of zero has no gap} -body {
    characterise::loss_gap 4.8 0
} -returnCodes error -match glob -result {no loss gap*}

# READING
test figures-1 {figures are read from name = number lines, the last one kept} -body {
    characterise::printed_figures "Doing analysis\nwindow_mv = 12.5\nnoise = abc\nwindow_mv = 12.75\n delay_ns=3e1\nx = 1 2"
} -result {window_mv 12.75 delay_ns 3e1}

test sweep-1 {an AC table is read by frequency} -setup {
    set path [file join [temporaryDirectory] characterise_ac.dat]
    file copy -force [file join $cases characterise_ac.dat] $path
} -body {
    set table [characterise::read_sweep $path {h_re z_im}]
    list [lindex [dict get $table time] 1] [lindex [dict get $table z_im] end]
} -cleanup {
    file delete $path $path.table
} -result {1000000.0 1.8}

test sweep-2 {a table with no frequency column fails} -setup {
    set path [file join [temporaryDirectory] characterise_time.dat]
    file copy -force [file join $cases measure_wrdata.dat] $path
} -body {
    characterise::read_sweep $path {h_re}
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*does not start with a frequency column}

test sweep-3 {a missing table fails} -body {
    characterise::read_sweep [file join $cases no_such_table.dat] {h_re}
} -returnCodes error -match glob -result {cannot read*}

test sweep-4 {a garbled table fails} -setup {
    set path [file join [temporaryDirectory] characterise_garbled.dat]
    file copy -force [file join $cases characterise_ac_garbled.dat] $path
} -body {
    characterise::read_sweep $path {h_re z_im}
} -cleanup {
    file delete $path $path.table
} -returnCodes error -match glob -result {*abc*}

# SLEW THROUGH CROSSOVER
proc ramp_at {corners time} {
    if {$time <= [lindex $corners 0]} {
        return [lindex $corners 1]
    }
    foreach {ta va} [lrange $corners 0 end-2] {tb vb} [lrange $corners 2 end] {
        if {$tb ne "" && $time <= $tb} {
            return [expr {$va + ($vb - $va) * ($time - $ta) / ($tb - $ta)}]
        }
    }
    return [lindex $corners end]
}

# A step from low to high at 100 ns and back at 700 ns, each a plain ramp at its
# own slope, on a 1 ns grid to 1.3 us
proc step_wave {low high rise fall} {
    set swing [expr {$high - $low}]
    set corners [list 100e-9 $low [expr {100e-9 + $swing / $rise}] $high 700e-9 $high \
        [expr {700e-9 + $swing / $fall}] $low]
    set times {}
    for {set k 0} {$k <= 1300} {incr k} {
        lappend times [expr {$k * 1e-9}]
    }
    return [list $times [lmap time $times {ramp_at $corners $time}]]
}

# i_lin of a resistive load with the coil held at twice the load current at 1.6 V,
# so that it crosses zero at 1.6 V and changes at slope / R
proc load_current {vout resistance} {
    lmap value $vout {expr {($value - 1.6) / $resistance}}
}

# i_lin of the coil copy: -16 mA, stepping to +16 mA at 300 ns at coil_rise and back
# at 900 ns at coil_fall (A/s)
proc coil_current {times coil_rise coil_fall} {
    set corners [list 300e-9 -0.016 [expr {300e-9 + 0.032 / $coil_rise}] 0.016 900e-9 0.016 \
        [expr {900e-9 + 0.032 / $coil_fall}] -0.016]
    lmap time $times {ramp_at $corners $time}
}

# The PA copy rises at pa_rise and falls at pa_fall into 50 ohm, the small copy steps
# 1.5 to 1.7 V at 8 and 16 V/us, and the coil copy's current moves at coil_rise and
# coil_fall.
proc write_steps {path {pa_rise 30e6} {pa_fall 45e6} {coil_rise 6e6} {coil_fall 9e6}} {
    lassign [step_wave 0.8 2.4 $pa_rise $pa_fall] times vout_pa
    lassign [step_wave 1.5 1.7 8e6 16e6] times vout_small
    set channel [open $path w]
    puts $channel "time vout_pa ilin_pa vout_small ilin_coil"
    foreach time $times a $vout_pa b [load_current $vout_pa 50.0] c $vout_small \
            d [coil_current $times $coil_rise $coil_fall] {
        puts $channel [format "%.9e %.9e %.9e %.9e %.9e" $time $a $b $c $d]
    }
    close $channel
    return $path
}

proc large_figures {result} {
    list [format %.3f [expr {[dict get $result full_slew_up] * 1e-6}]] \
        [format %.3f [expr {[dict get $result full_slew_down] * 1e-6}]] \
        [format %.1f [dict get $result large_deck current_coil_up_ma_per_us]] \
        [format %.1f [dict get $result large_deck current_coil_down_ma_per_us]]
}

# 0.96 V at 30 V/us is 32 ns from 20 to 80%, and i_lin moves 19.2 mA in that span
test crossover-1 {slope and current rate of a rise, known answers} -body {
    lassign [step_wave 0.8 2.4 30e6 45e6] times vout
    set result [characterise::crossover_step $times $vout [load_current $vout 50.0] 100e-9 700e-9 1]
    list [format %.4f [expr {[dict get $result slope] * 1e-6}]] \
        [format %.4f [expr {[dict get $result current_rate] * 1e-3}]]
} -result {30.0000 600.0000}

test crossover-2 {the fall reads its own slope and current rate} -body {
    lassign [step_wave 0.8 2.4 30e6 45e6] times vout
    set result [characterise::crossover_step $times $vout [load_current $vout 50.0] 700e-9 1.3e-6 -1]
    list [format %.4f [expr {[dict get $result slope] * 1e-6}]] \
        [format %.4f [expr {[dict get $result current_rate] * 1e-3}]]
} -result {45.0000 900.0000}

test crossover-3 {twice the load conductance reads twice the current rate at the same slope} -body {
    lassign [step_wave 0.8 2.4 30e6 45e6] times vout
    set light [characterise::crossover_step $times $vout [load_current $vout 50.0] 100e-9 700e-9 1]
    set heavy [characterise::crossover_step $times $vout [load_current $vout 25.0] 100e-9 700e-9 1]
    list [format %.4f [expr {[dict get $heavy current_rate] / [dict get $light current_rate]}]] \
        [format %.4f [expr {[dict get $heavy slope] / [dict get $light slope]}]]
} -result {2.0000 1.0000}

test crossover-4 {a fall read as a rise fails} -body {
    lassign [step_wave 0.8 2.4 30e6 45e6] times vout
    characterise::crossover_step $times $vout [load_current $vout 50.0] 700e-9 1.3e-6 1
} -returnCodes error -match glob -result {the output falls by 1.6* V where a rising step is expected}

test crossover-5 {a stage that sinks all along the step has no crossover} -body {
    lassign [step_wave 0.8 2.4 30e6 45e6] times vout
    set ilin [lmap value $vout {expr {$value / 50.0 - 0.064}}]
    characterise::crossover_step $times $vout $ilin 100e-9 700e-9 1
} -returnCodes error -result {no crossover: i_lin goes from -48.00 to -16.00 mA}

test crossover-6 {a current that crosses against the step fails} -body {
    lassign [step_wave 0.8 2.4 30e6 45e6] times vout
    set ilin [lmap value [load_current $vout 50.0] {expr {-$value}}]
    characterise::crossover_step $times $vout $ilin 100e-9 700e-9 1
} -returnCodes error -match glob -result {*where a rising step is expected}

test crossover-7 {a current that does not move fails} -body {
    lassign [step_wave 0.8 2.4 30e6 45e6] times vout
    set ilin [lmap value $vout {expr {0.0}}]
    characterise::crossover_step $times $vout $ilin 100e-9 700e-9 1
} -returnCodes error -match glob -result {the output moves by 0 V, less than the smallest step*}

# 32 mA at 6 A/us (6e6 A/s) is 5.33 ns, so the 1 ns grid holds its 20 to 80% span
test large-1 {full-drive slopes from the PA copy, the coil copy's current rate as a record} -setup {
    set path [write_steps [file join [temporaryDirectory] large_steps.dat]]
} -body {
    set result [characterise::large_parameters [deck_figures large_deck_good.log] $path]
    list {*}[large_figures $result] [format %.5f [dict get $result headroom_p]] \
        [format %.5f [dict get $result headroom_n]]
} -cleanup {
    file delete $path
} -result {30.000 45.000 6000.0 9000.0 0.11935 0.07326}

test large-2 {the check figures of the PA, small and coil copies} -setup {
    set path [write_steps [file join [temporaryDirectory] large_steps.dat]]
} -body {
    dict map {name value} [dict get [characterise::large_parameters [deck_figures large_deck_good.log] \
        $path] large_deck] {format %.1f $value}
} -cleanup {
    file delete $path
} -result {slew_large_up_v_per_us 30.0 slew_large_down_v_per_us 45.0 slew_small_up_v_per_us 8.0 slew_small_down_v_per_us 16.0 current_pa_up_ma_per_us 600.0 current_pa_down_ma_per_us 900.0 current_coil_up_ma_per_us 6000.0 current_coil_down_ma_per_us 9000.0}

test large-3 {rise and fall swapped read swapped, both orders} -setup {
    set path [file join [temporaryDirectory] large_steps.dat]
} -body {
    write_steps $path 45e6 30e6 9e6 6e6
    set swapped [large_figures [characterise::large_parameters [deck_figures large_deck_good.log] $path]]
    write_steps $path 30e6 45e6 6e6 9e6
    list $swapped [large_figures [characterise::large_parameters [deck_figures large_deck_good.log] $path]]
} -cleanup {
    file delete $path
} -result {{45.000 30.000 9000.0 6000.0} {30.000 45.000 6000.0 9000.0}}

test large-4 {a coil current half as fast reads half the rate} -setup {
    set path [write_steps [file join [temporaryDirectory] large_steps.dat] 30e6 45e6 3e6 4.5e6]
} -body {
    large_figures [characterise::large_parameters [deck_figures large_deck_good.log] $path]
} -cleanup {
    file delete $path
} -result {30.000 45.000 3000.0 4500.0}

test large-5 {a table without the coil copy's current fails} -body {
    characterise::large_parameters [deck_figures large_deck_good.log] \
        [file join $cases large_steps_missing_column.dat]
} -returnCodes error -match glob -result {*has no column ilin_coil*}

test large-6 {a deck that printed no supply fails} -setup {
    set path [write_steps [file join [temporaryDirectory] large_steps.dat]]
} -body {
    characterise::large_parameters [deck_figures large_deck_missing.log] $path
} -cleanup {
    file delete $path
} -returnCodes error -result {large.spice printed no rail_v}

test large-7 {a missing table fails} -body {
    characterise::large_parameters [deck_figures large_deck_good.log] [file join $cases no_such_steps.dat]
} -returnCodes error -match glob -result {cannot read data file*}

test large-8 {a stage that never crosses over fails, with the copy named} -setup {
    set path [file join [temporaryDirectory] large_steps.dat]
    write_steps $path
    set data [measure::read_data $path {vout_pa ilin_pa vout_small ilin_coil}]
    set channel [open $path w]
    puts $channel "time vout_pa ilin_pa vout_small ilin_coil"
    foreach time [dict get $data time] a [dict get $data vout_pa] b [dict get $data ilin_pa] \
            c [dict get $data vout_small] d [dict get $data ilin_coil] {
        puts $channel "$time $a [expr {$b - 0.064}] $c $d"
    }
    close $channel
} -body {
    characterise::large_parameters [deck_figures large_deck_good.log] $path
} -cleanup {
    file delete $path
} -returnCodes error -result {large: PA copy, up step: no crossover: i_lin goes from -80.00 to -48.00 mA}

test large-9 {rail outputs above the supply fail} -setup {
    set path [write_steps [file join [temporaryDirectory] large_steps.dat]]
} -body {
    characterise::large_parameters [dict replace [deck_figures large_deck_good.log] top_v 3.4] $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {large: rail outputs*}

test large-10 {a coil copy whose current never returns fails, with the copy named} -setup {
    set path [write_steps [file join [temporaryDirectory] large_steps.dat] 30e6 45e6 6e6 1e3]
} -body {
    characterise::large_parameters [deck_figures large_deck_good.log] $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {large: coil copy, down step: *}

# RAMPS
test ramp-plan-1 {the slow ramps start 150 ns ahead of 1.6 V, the fast ones at the range's ends} -body {
    set plan [characterise::ramp_plan]
    list [lmap ramp [dict get $plan ramps] {format %.3f [dict get $ramp low]}] \
        [lmap ramp [dict get $plan ramps] {format %.3f [dict get $ramp high]}] \
        [format %.4g [dict get $plan fall]] [format %.4g [dict get $plan stop]]
} -result {{1.225 0.850 0.800 0.800 0.800} {1.975 2.350 2.400 2.400 2.400} 5e-07 8e-07}

test ramp-plan-2 {labels that a figure name can hold} -body {
    lmap slope {2.5e6 10e6 25e6 0.75e6} {characterise::ramp_label $slope}
} -result {2p5 10 25 0p75}

test ramp-plan-3 {the reference is half the output, rising and then falling} -body {
    set text [dict get [characterise::ramp_substitutions [characterise::ramp_plan]] @RAMP_SOURCES@]
    lindex [split $text \n] 0
} -result {Vref_1 ref_1 0 dc 0.6125 pwl(0 0.6125 1e-07 0.6125 4e-07 0.9875 5e-07 0.9875 8e-07 0.6125)}

# An output that follows twice the reference late by delay, so that its lag where it
# passes 1.6 V is the slope times the delay
proc ramp_table {path plan delays_up delays_down {skip {}}} {
    set rise [dict get $plan rise]
    set fall [dict get $plan fall]
    set times {}
    for {set k 0} {$k <= 1000} {incr k} {
        lappend times [expr {$k * 1e-9 * [dict get $plan stop] / 1e-6}]
    }
    set columns [dict create time $times]
    set header time
    set index 0
    foreach ramp [dict get $plan ramps] up $delays_up down $delays_down {
        incr index
        dict with ramp {}
        set corners [list $rise $low [expr {$rise + $duration}] $high $fall $high [expr {$fall + $duration}] $low]
        set reference [lmap time $times {expr {[ramp_at $corners $time] / 2.0}}]
        set output [lmap time $times {
            expr {$time < $fall ? [ramp_at $corners [expr {$time - $up}]]
                : [ramp_at $corners [expr {$time - $down}]]}
        }]
        if {"vout_$index" ne $skip} {
            dict set columns vout_$index $output
            append header " vout_$index"
        }
        dict set columns ref_$index $reference
        append header " ref_$index"
    }
    set channel [open $path w]
    puts $channel $header
    set names [lrange $header 0 end]
    for {set k 0} {$k < [llength $times]} {incr k} {
        puts $channel [join [lmap name $names {format %.9e [lindex [dict get $columns $name] $k]}]]
    }
    close $channel
    return $path
}

test ramp-lag-1 {a rising output 10 ns late on a 10 V/us ramp lags by 100 mV} -body {
    set times {}
    set reference {}
    set output {}
    for {set k 0} {$k <= 400} {incr k} {
        set time [expr {$k * 1e-9}]
        lappend times $time
        lappend reference [expr {0.4 + max(0.0, $time - 100e-9) * 5e6}]
        lappend output [expr {0.8 + max(0.0, $time - 110e-9) * 10e6}]
    }
    format %.4f [characterise::ramp_lag $times $reference $output 100e-9 400e-9 1]
} -result 0.1000

test ramp-lag-2 {a falling output 5 ns late on a 20 V/us ramp lags by 100 mV, read as a fall only} -body {
    set times {}
    set reference {}
    set output {}
    for {set k 0} {$k <= 400} {incr k} {
        set time [expr {$k * 1e-9}]
        lappend times $time
        lappend reference [expr {max(0.4, 1.2 - max(0.0, $time - 100e-9) * 10e6)}]
        lappend output [expr {max(0.8, 2.4 - max(0.0, $time - 105e-9) * 20e6)}]
    }
    list [format %.4f [characterise::ramp_lag $times $reference $output 100e-9 400e-9 -1]] \
        [catch {characterise::ramp_lag $times $reference $output 100e-9 400e-9 1} message] $message
} -result {0.1000 1 {the output is already at 2.4000 V when the ramp starts}}

test ramp-lags-1 {lags of every copy in both directions, known answers} -setup {
    set plan [characterise::ramp_plan]
    set path [ramp_table [file join [temporaryDirectory] ramps.dat] $plan \
        {12e-9 13e-9 14e-9 15e-9 16e-9} {10e-9 9e-9 8e-9 7e-9 6e-9}]
} -body {
    set lags [characterise::ramp_lags $path $plan ramps.spice]
    dict map {direction values} $lags {lmap value $values {format %.1f [expr {$value * 1e3}]}}
} -cleanup {
    file delete $path
} -result {up {30.0 65.0 140.0 225.0 400.0} down {25.0 45.0 80.0 105.0 150.0}}

test ramp-lags-2 {a lag that shrinks as the slope grows fails} -setup {
    set plan [characterise::ramp_plan]
    set path [ramp_table [file join [temporaryDirectory] ramps.dat] $plan \
        {12e-9 13e-9 14e-9 15e-9 16e-9} {10e-9 9e-9 8e-9 3e-9 2e-9}]
} -body {
    characterise::ramp_lags $path $plan ramps.spice
} -cleanup {
    file delete $path
} -returnCodes error -result {ramps.spice: down ramp at 15 V/us lags by 45.0 mV, no more than the slower ramp's 80.0 mV}

test ramp-lags-3 {an output ahead of its target fails} -setup {
    set plan [characterise::ramp_plan]
    set path [ramp_table [file join [temporaryDirectory] ramps.dat] $plan \
        {-2e-9 13e-9 14e-9 15e-9 16e-9} {10e-9 9e-9 8e-9 7e-9 6e-9}]
} -body {
    characterise::ramp_lags $path $plan ramps.spice
} -cleanup {
    file delete $path
} -returnCodes error -result {ramps.spice: up ramp at 2.5 V/us lags by -5.0 mV}

test ramp-lags-4 {an output that never gets to 1.6 V fails} -setup {
    set plan [characterise::ramp_plan]
    set path [ramp_table [file join [temporaryDirectory] ramps.dat] $plan \
        {12e-9 13e-9 14e-9 15e-9 16e-9} {10e-9 9e-9 8e-9 7e-9 300e-9}]
} -body {
    characterise::ramp_lags $path $plan ramps.spice
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {ramps.spice: down ramp at 25 V/us: the output never passes 1.60 V falling*}

test ramp-lags-5 {a table without a copy's output fails} -setup {
    set plan [characterise::ramp_plan]
    set path [ramp_table [file join [temporaryDirectory] ramps.dat] $plan \
        {12e-9 13e-9 14e-9 15e-9 16e-9} {10e-9 9e-9 8e-9 7e-9 6e-9} vout_3]
} -body {
    characterise::ramp_lags $path $plan ramps.spice
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*has no column vout_3*}

test ramp-lags-6 {a garbled table fails} -body {
    characterise::ramp_lags [file join $cases ramps_garbled.dat] [characterise::ramp_plan] ramps.spice
} -returnCodes error -match glob -result {*non-numeric field 'nan'*}

test ramp-lags-7 {a missing table fails} -body {
    characterise::ramp_lags [file join $cases no_such_ramps.dat] [characterise::ramp_plan] ramps.spice
} -returnCodes error -match glob -result {cannot read data file*}

# STEADY RAMP
set rate_per_lag [expr {2 * acos(-1) * 18e6 * 0.7}]

test steady-1 {with no booster and a far slew the lag is the pole pair's, slope / (2 pi f0 q)} -body {
    format %.3f [expr {[characterise::steady_lag 10e6 1e12 0.0 0.1 $rate_per_lag 0.01] * 1e3}]
} -result 126.313

test steady-2 {inside the dead zone the booster adds nothing, beyond it the gain} -body {
    set inside [characterise::booster 0.02 60e6 0.07 0.01]
    set beyond [characterise::booster 0.27 60e6 0.07 0.01]
    list [expr {$inside < 0.02e6}] [format %.3f [expr {$beyond * 1e-6}]]
} -result {1 12.000}

test steady-3 {twice the gain adds twice the slope} -body {
    format %.3f [expr {[characterise::booster 0.27 120e6 0.07 0.01] / [characterise::booster 0.27 60e6 0.07 0.01]}]
} -result 2.000

test steady-4 {the inverse of the steady slope} -body {
    set lag [characterise::steady_lag 12e6 8e6 60e6 0.07 $rate_per_lag 0.01]
    format %.4f [expr {[characterise::steady_slope $lag 8e6 60e6 0.07 $rate_per_lag 0.01] * 1e-6}]
} -result 12.0000

test steady-5 {the output impedance's drop comes off the lag, about 1 ns at 53 nH into 50 ohm} -body {
    list [format %.3f [expr {[characterise::stage_lag 0.100 10e6 53e-9 0.05] * 1e3}]] \
        [catch {characterise::stage_lag 0.005 10e6 53e-9 0.05}]
} -result {89.350 1}

# FIT
proc synthetic_lags {slopes main gain dead} {
    lmap slope $slopes {
        characterise::steady_lag $slope $main $gain $dead $::rate_per_lag 0.01
    }
}

# Each value within 5% of its own
proc within {values expected} {
    lmap value $values reference $expected {expr {abs($value - $reference) <= 0.05 * abs($reference)}}
}

set slopes {2.5e6 5e6 10e6 15e6 25e6}

test fit-1 {a rise's main slew, booster gain and dead zone are found again} -body {
    set lags [synthetic_lags $slopes 8e6 60e6 0.07]
    set fit [characterise::fit_direction $slopes $lags 50e6 $rate_per_lag]
    list [match_near {8e6 0.4e6} [dict get $fit main]] [match_near {60e6 3e6} [dict get $fit gain]] \
        [match_near {0.07 0.0035} [dict get $fit dead]] [expr {[dict get $fit misfit] < 1e-3}]
} -result {1 1 1 1}

test fit-2 {a main path that saturates early and a wide dead zone} -body {
    set lags [synthetic_lags $slopes 4e6 30e6 0.12]
    set fit [characterise::fit_direction $slopes $lags 35e6 $rate_per_lag]
    list [match_near {4e6 0.2e6} [dict get $fit main]] [match_near {30e6 1.5e6} [dict get $fit gain]] \
        [match_near {0.12 0.005} [dict get $fit dead]] [expr {[dict get $fit misfit] < 1e-3}]
} -result {1 1 1 1}

test fit-3 {the main path stays slower than the full step} -body {
    set lags [synthetic_lags $slopes 40e6 20e6 0.05]
    expr {[dict get [characterise::fit_direction $slopes $lags 20e6 $rate_per_lag] main] < 20e6}
} -result 1

test fit-4 {rise and fall swapped read swapped, both orders} -body {
    set rise [synthetic_lags $slopes 8e6 60e6 0.07]
    set fall [synthetic_lags $slopes 4e6 30e6 0.12]
    set plan [characterise::ramp_plan]
    set drop [expr {53e-9 / 50.0 + 0.05 * 100e-12}]
    set outer [lmap list [list $rise $fall] {
        lmap lag $list slope $slopes {expr {$lag + $slope * $drop}}
    }]
    set straight [characterise::ramp_parameters [dict create up [lindex $outer 0] down [lindex $outer 1]] \
        $plan 50e6 35e6 18e6 0.7 53e-9 0.05]
    set swapped [characterise::ramp_parameters [dict create up [lindex $outer 1] down [lindex $outer 0]] \
        $plan 35e6 50e6 18e6 0.7 53e-9 0.05]
    set names {main_slew_up main_slew_down dead_zone_up dead_zone_down}
    list [within [lmap name $names {dict get $straight $name}] {8e6 4e6 0.07 0.12}] \
        [within [lmap name $names {dict get $swapped $name}] {4e6 8e6 0.12 0.07}]
} -result {{1 1 1 1} {1 1 1 1}}

test fit-5 {the excess that the model shows on a ramp comes off the lag before the fit} -body {
    set lags [synthetic_lags $slopes 8e6 60e6 0.07]
    set plan [characterise::ramp_plan]
    set drop [expr {53e-9 / 50.0 + 0.05 * 100e-12}]
    set excess {0.0 0.0 0.001 0.004 0.02}
    set outer [lmap lag $lags slope $slopes more $excess {expr {$lag + $slope * $drop + $more}}]
    set fit [characterise::ramp_parameters [dict create up $outer down $outer] $plan 50e6 50e6 18e6 0.7 \
        53e-9 0.05 [dict create up $excess down $excess]]
    within [list [dict get $fit main_slew_up] [dict get $fit boost_gain_up] [dict get $fit dead_zone_up]] \
        {8e6 60e6 0.07}
} -result {1 1 1}

test fit-6 {two ramps cannot fit three parameters} -body {
    characterise::fit_direction {5e6 10e6} {0.05 0.1} 50e6 $rate_per_lag
} -returnCodes error -match glob -result {a fit of three parameters needs at least three ramps*}

test fit-7 {a garbled lag fails} -body {
    characterise::fit_direction {5e6 10e6 20e6} {0.05 nan 0.2} 50e6 $rate_per_lag
} -returnCodes error -result {no ramp fit with a value of 'nan'}

test fit-8 {a full step below 1.1 V/us has no fit} -body {
    characterise::fit_direction {5e6 10e6 20e6} {0.05 0.1 0.2} 1e6 $rate_per_lag
} -returnCodes error -match glob -result {no ramp fit below a full step*}

test print-1 {the slope parameters print in V/us, 1/us and mV beside the large deck's checks} -setup {
    set path [write_steps [file join [temporaryDirectory] large_steps.dat]]
    set ::env(SIGNOFF_VDD) 3.3
} -body {
    set parameters [dict merge {window 0.0128 delay 3.4e-8 sense_gain 0.334 gain 2 f0 2e7 q 0.6
        r_out 0.05 l_eff 5.3e-8 ron_p 0.83 ron_n 0.57 i_quiescent 0.0036 i_class_ab 0.0018
        class_ab_check 0 e_switch 1.1e-9 i_static_high 5.1e-4 i_static_low 5.2e-4
        main_slew_up 8e6 main_slew_down 15e6 boost_gain_up 6e7 boost_gain_down 1e8 dead_zone_up 0.07
        dead_zone_down 0.05 boost_knee 0.01
        ramp_misfit_up 0.002 ramp_misfit_down 0.003} \
        [characterise::large_parameters [deck_figures large_deck_good.log] $path]]
    characterise::print_parameters $parameters
} -cleanup {
    file delete $path
} -match glob -output {*param_main_slew_up_v_per_us = 8
param_main_slew_down_v_per_us = 15
param_boost_gain_up_per_us = 60
param_boost_gain_down_per_us = 100
param_dead_zone_up_mv = 70
param_dead_zone_down_mv = 50
param_boost_knee_mv = 10
param_ramp_misfit_up_pct = 0.2
param_ramp_misfit_down_pct = 0.3
*slew_large_up_v_per_us = 30
*current_coil_up_ma_per_us = 6000
current_coil_down_ma_per_us = 9000
*}

# MODEL CARD
test card-1 {every parameter reaches the card} -body {
    set parameters {gain 2 f0 2e7 q 0.6 main_slew_up 8e6 main_slew_down 1.5e7 boost_gain_up 6e7
        boost_gain_down 1e8 dead_zone_up 0.07 dead_zone_down 0.05 boost_knee 0.01
        headroom_p 0.12 headroom_n 0.07
        r_out 0.05 l_eff 5.3e-8 window 0.0128 sense_gain 0.334 delay 3.4e-8 ron_p 0.83 ron_n 0.57
        i_quiescent 0.0036 i_class_ab 0.0018 e_switch 1.1e-9 i_static_high 5.1e-4 i_static_low 5.2e-4}
    set card [characterise::model_card $parameters]
    list [regexp -all {\+ [a-z_0-9]+=} $card] [regexp {sense_gain=0.334\M} $card] [regexp {inductance=1e-05} $card] \
        [regexp {i_static_low=0.00052\M} $card] [regexp {dead_zone_down=0.05\M} $card] \
        [regexp {\+ slew_up=|current_slew} $card]
} -result {24 1 1 1 1 0}

test card-2 {a missing parameter fails} -body {
    characterise::model_card {gain 2}
} -returnCodes error -match glob -result {*}

# SHARED CHARACTERISATION
# A stand-in for the characterisation counts its calls, so the tests see which bench
# ran it. The run folders mimic SPEC/BENCH/CORNER.
proc shared_setup {} {
    set base [file join $::root build tests characterise shared_[clock microseconds]]
    set ::shared_base $base
    foreach bench {model agreement} {
        file mkdir [file join $base spec $bench tt]
    }
    set header [file join $base header.spice]
    set netlist [file join $base cells.spice]
    set channel [open $header w]; puts $channel "* tt\n.temp 27\n.param vdd=3.3"; close $channel
    set channel [open $netlist w]; puts $channel "* The cells of bench model\n.subckt a x\n.ends"; close $channel
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_CORNER) tt
    set ::shared_calls 0
    return $base
}

proc shared_restore {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        unset -nocomplain ::env($name)
    }
    catch {rename characterise::blocks {}}
    rename characterise::blocks_real characterise::blocks
    file delete -force $::shared_base
    set characterise::poll_ms 5000
    set characterise::poll_count 480
}

proc shared_stub {body} {
    rename characterise::blocks characterise::blocks_real
    proc characterise::blocks {folder} $body
    set characterise::poll_ms 1
    set characterise::poll_count 5
}

test shared-1 {the second bench reads the first bench's parameters without characterising} -setup {
    set base [shared_setup]
    shared_stub {incr ::shared_calls; return [dict create window 0.0128 ramp_lags {{2.5e6 1e-8} {5e6 2e-8}}]}
} -body {
    set first [characterise::shared_blocks [file join $base spec model tt]]
    set second [characterise::shared_blocks [file join $base spec agreement tt]]
    list $::shared_calls [expr {$first eq $second}] [dict get $second window] \
        [lindex [dict get $second ramp_lags] 1 1]
} -cleanup {
    shared_restore
} -output {*} -match glob -result {1 1 0.0128 2e-8}

test shared-2 {a netlist that differs beyond its comment lines is characterised again} -setup {
    set base [shared_setup]
    shared_stub {incr ::shared_calls; return [dict create window $::shared_calls]}
} -body {
    set first [characterise::shared_blocks [file join $base spec model tt]]
    set channel [open $::env(SIGNOFF_NETLIST) w]
    puts $channel "* The cells of bench agreement\n.subckt a x\n.ends"
    close $channel
    set same [characterise::shared_blocks [file join $base spec agreement tt]]
    set channel [open $::env(SIGNOFF_NETLIST) w]
    puts $channel "* The cells of bench agreement\n.subckt a y\n.ends"
    close $channel
    set other [characterise::shared_blocks [file join $base spec agreement tt]]
    list $::shared_calls [dict get $first window] [dict get $same window] [dict get $other window]
} -cleanup {
    shared_restore
} -output {*} -match glob -result {2 1 1 2}

test shared-3 {another corner is characterised again} -setup {
    set base [shared_setup]
    shared_stub {incr ::shared_calls; return [dict create window $::shared_calls]}
} -body {
    characterise::shared_blocks [file join $base spec model tt]
    set ::env(SIGNOFF_CORNER) fast
    characterise::shared_blocks [file join $base spec agreement tt]
    set ::shared_calls
} -cleanup {
    shared_restore
} -output {*} -match glob -result 2

test shared-4 {a failed characterisation fails the bench that reads it too} -setup {
    set base [shared_setup]
    shared_stub {incr ::shared_calls; error "comparator: window 0 mV"}
} -body {
    catch {characterise::shared_blocks [file join $base spec model tt]} first
    catch {characterise::shared_blocks [file join $base spec agreement tt]} second
    list $::shared_calls $first $second
} -cleanup {
    shared_restore
} -output {*} -match glob -result {1 {comparator: window 0 mV} {*failed: comparator: window 0 mV}}

test shared-5 {a claim whose process has ended without parameters fails} -setup {
    set base [shared_setup]
    shared_stub {incr ::shared_calls; return {window 1}}
} -body {
    set shared [file join $base spec shared characterisation [characterise::shared_key [characterise::characterisation_sources]]]
    file mkdir $shared
    set channel [open [file join $shared claim] w]; puts $channel 999999999; close $channel
    list [catch {characterise::shared_blocks [file join $base spec agreement tt]} message] \
        $::shared_calls $message
} -cleanup {
    shared_restore
} -match glob -result {1 0 {*process 999999999 ended without a result}}

test shared-6 {a live claim that never leaves parameters fails after its count of looks} -setup {
    set base [shared_setup]
    shared_stub {incr ::shared_calls; return {window 1}}
} -body {
    set shared [file join $base spec shared characterisation [characterise::shared_key [characterise::characterisation_sources]]]
    file mkdir $shared
    set channel [open [file join $shared claim] w]; puts $channel [pid]; close $channel
    list [catch {characterise::shared_blocks [file join $base spec agreement tt]} message] \
        $::shared_calls $message
} -cleanup {
    shared_restore
} -match glob -result {1 0 {*no result after 5 looks}}

test shared-7 {a missing netlist fails} -setup {
    set base [shared_setup]
    shared_stub {incr ::shared_calls; return {window 1}}
} -body {
    set ::env(SIGNOFF_NETLIST) [file join $base none.spice]
    list [catch {characterise::shared_blocks [file join $base spec model tt]} message] \
        $::shared_calls $message
} -cleanup {
    shared_restore
} -match glob -result {1 0 {cannot read *none.spice}}

# A two-resistor deck that prints one figure, run as a shared deck by two benches
proc shared_deck {base text} {
    set path [file join $base divider.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

set divider_deck "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet vb = v(b)\necho \"vb = \$&vb\"\n.endc\n.end"

test shared-8 {a shared deck runs once and both benches read its figures} -setup {
    set base [shared_setup]
    rename characterise::blocks characterise::blocks_real
    set characterise::poll_ms 100
    set characterise::poll_count 300
} -body {
    set deck [shared_deck $base $divider_deck]
    set first [characterise::shared_deck_start [file join $base spec tracking tt] divider $deck]
    set second [characterise::shared_deck_start [file join $base spec agreement tt] divider $deck]
    set read [characterise::shared_deck_finish $second {vb}]
    set made [characterise::shared_deck_finish $first {vb}]
    list [expr {[lindex $first 1] ne ""}] [lindex $second 1] [expr {[lindex $first 0] eq [lindex $second 0]}] \
        [format %.4f [dict get $read vb]] [format %.4f [dict get $made vb]] \
        [llength [glob -directory [file join $base spec shared divider] *]]
} -cleanup {
    shared_restore
} -output {*} -match glob -result {1 {} 1 0.7500 0.7500 1}

test shared-9 {a shared deck that ngspice rejects fails both benches} -setup {
    set base [shared_setup]
    rename characterise::blocks characterise::blocks_real
    set characterise::poll_ms 100
    set characterise::poll_count 300
} -body {
    set deck [shared_deck $base "broken\nV1 a 0 1\nR1 a b nonsense_value\n.control\nop\n.endc\n.end"]
    set first [characterise::shared_deck_start [file join $base spec tracking tt] broken $deck]
    set second [characterise::shared_deck_start [file join $base spec agreement tt] broken $deck]
    list [catch {characterise::shared_deck_finish $second {}} a] [catch {characterise::shared_deck_finish $first {}} b] \
        [string match {ngspice failed on divider.spice: exit status 1*} $a] \
        [string match {ngspice failed on divider.spice: exit status 1*} $b]
} -cleanup {
    shared_restore
} -output {*} -match glob -result {1 1 1 1}

test shared-10 {a shared deck that prints no required figure fails} -setup {
    set base [shared_setup]
    rename characterise::blocks characterise::blocks_real
    set characterise::poll_ms 100
    set characterise::poll_count 300
} -body {
    set deck [shared_deck $base $divider_deck]
    set job [characterise::shared_deck_start [file join $base spec tracking tt] divider $deck]
    list [catch {characterise::shared_deck_finish $job {va}} message] $message
} -cleanup {
    shared_restore
} -output {*} -match glob -result {1 {divider.spice printed no va, see *run.log}}

cleanupTests
