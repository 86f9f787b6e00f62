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

# SWITCHING CHARGE
test energy-1 {loss less static and conduction, for each cycle} -body {
    format %.4f [expr {[characterise::switch_energy 4e-3 1e-3 2.5e-3 1.0 0.6 2e6] * 1e9}]
} -result {0.5000}

test energy-2 {a loss below its parts reads zero} -body {
    characterise::switch_energy 1e-3 1e-3 2.5e-3 1.0 0.6 2e6
} -result 0.0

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

# MODEL CARD
test card-1 {every parameter reaches the card} -body {
    set parameters {gain 2 f0 2e7 q 0.6 slew_up 3e7 slew_down 2.5e7 headroom_p 0.12 headroom_n 0.07
        r_out 0.05 l_eff 5.3e-8 window 0.0128 sense_gain 0.334 delay 3.4e-8 ron_p 0.83 ron_n 0.57
        i_quiescent 0.0036 i_class_ab 0.0018 e_switch 1.1e-9}
    set card [characterise::model_card $parameters]
    list [regexp -all {\+ [a-z_0-9]+=} $card] [regexp {sense_gain=0.334\M} $card] [regexp {inductance=1e-05} $card]
} -result {17 1 1}

test card-2 {a missing parameter fails} -body {
    characterise::model_card {gain 2}
} -returnCodes error -match glob -result {*}

cleanupTests
