source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

# CASES
# Step time, sign of the output step, settling time, level span, span before the step,
# and the booster side that must conduct from the step to the end of the level span
# (none on the 12.7 V/us fall, where the push conducts at some corners only). The
# 12.7 V/us ramps end 63 ns after their steps and the 25 V/us fall 40 ns after its step.
# Just before the fast step the push is still settling from its turn-on, so that case's
# initial level is taken over 4 ns only.
namespace eval booster_post {
    variable cases {
        rise      {step 2.563e-6 sign 1  settle 48e-9 span 15e-9 before 20e-9 side pull}
        fall      {step 3.363e-6 sign -1 settle 48e-9 span 15e-9 before 20e-9 side none}
        fast_fall {step 4.824e-6 sign -1 settle 28e-9 span 10e-9 before 4e-9  side push}
    }
    variable conducting 10e-6

    # At the slow corners with the coil's 32 mA the fast fall crosses over during its level
    # span, with the first stage fully steered, and its step has reached only 15 to 16 mV
    # there. Half the step still fails.
    variable step_range {12e-3 25e-3}
    variable fail_pct 100.0
}

proc booster_post::least {times values t1 t2} {
    set negated [lmap value $values {expr {-$value}}]
    return [expr {-[measure::peak $times $negated $t1 $t2]}]
}

# One case's figures. A case that claims a conducting booster reads the failing
# overshoot when its side carries less than the threshold anywhere in the window.
proc booster_post::judge_case {times difference pull push setting} {
    variable conducting
    variable step_range
    variable fail_pct
    dict with setting {}
    set settled [expr {$step + $settle}]
    set end [expr {$settled + $span}]
    set result [measure::small_step_overshoot $times $difference $step $settled $end -before $before]

    set height [dict get $result step]
    lassign $step_range low high
    if {$sign * $height < $low || $sign * $height > $high} {
        error [format "step at %.4g s is %.4g V, expected %s%.4g to %.4g V" \
            $step $height [expr {$sign > 0 ? "" : "-"}] $low $high]
    }

    set figures [dict create step_mv [expr {$height * 1e3}] \
        pull_ua [expr {[measure::value_at $times $pull $step] * 1e6}] \
        push_ua [expr {[measure::value_at $times $push $step] * 1e6}]]
    set overshoot [dict get $result overshoot_pct]
    if {$side ne "none"} {
        set least [least $times [set $side] $step $end]
        dict set figures least_ua [expr {$least * 1e6}]
        if {$least < $conducting} {
            set overshoot $fail_pct
        }
    }
    dict set figures overshoot_pct $overshoot
    return $figures
}

proc booster_post::evaluate {data} {
    variable cases
    foreach name {time difference boost_up boost_down} {
        set $name [dict get $data $name]
    }
    set figures {}
    foreach {name setting} $cases {
        dict set figures $name [judge_case $time $difference $boost_up $boost_down $setting]
    }
    return $figures
}

proc booster_post::report {figures} {
    variable cases
    set worst 0.0
    foreach {name setting} $cases {
        set case [dict get $figures $name]
        set worst [expr {max($worst, [dict get $case overshoot_pct])}]
        puts [format "overshoot_%s_pct = %.3f" $name [dict get $case overshoot_pct]]
        puts [format "step_%s_mv = %.3f" $name [dict get $case step_mv]]
        puts [format "pull_%s_ua = %.2f" $name [dict get $case pull_ua]]
        puts [format "push_%s_ua = %.2f" $name [dict get $case push_ua]]
        if {[dict exists $case least_ua]} {
            puts [format "%s_%s_least_ua = %.2f" [dict get $setting side] $name [dict get $case least_ua]]
        }
    }
    puts [format "overshoot_pct = %.3f" $worst]

    # Names read by the datasheet
    puts [format "boost_up_ua = %.2f" [dict get $figures rise pull_ua]]
    puts [format "boost_down_ua = %.2f" [dict get $figures fall push_ua]]
}

proc booster_post::main {arguments} {
    set options [measure::parse_options $arguments {-data {}}]
    set path [dict get $options -data]
    if {$path eq ""} {
        set path [file join $::env(SIGNOFF_DIR) booster.dat]
    }
    report [evaluate [measure::read_data $path {difference boost_up boost_down}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {booster_post::main $argv} message]} {
        puts stderr "booster_post: $message"
        exit 1
    }
}
