package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root bench booster_post.tcl]
source $script
set work [file join [pwd] build tests booster_work]
file mkdir $work

customMatch near match_near
proc match_near {expected actual} {
    lassign $expected value tolerance
    return [expr {abs($actual - $value) <= $tolerance}]
}

# SIGNALS
# The steps of the bench at 2.563, 3.363 and 4.824 us. Each is a second-order response
# of natural frequency 100 MHz, whose overshoot is exp(-pi z / sqrt(1 - z^2)): 37.23% at
# z = 0.3, 16.30% at z = 0.5 and 4.60% at z = 0.7. Samples are 0.1 ns apart near the
# steps and 5 ns apart elsewhere.
set step_times {2.563e-6 3.363e-6 4.824e-6}

proc time_grid {} {
    set times {}
    set time 2.4e-6
    while {$time < 4.95e-6} {
        lappend times $time
        set dense 0
        foreach step $::step_times {
            if {$time > $step - 30e-9 && $time < $step + 80e-9} {
                set dense 1
            }
        }
        set time [expr {$time + ($dense ? 0.1e-9 : 5e-9)}]
    }
    return $times
}

proc response {t zeta} {
    if {$t <= 0} {
        return 0.0
    }
    set omega [expr {2 * acos(-1) * 100e6}]
    set damped [expr {$omega * sqrt(1 - $zeta * $zeta)}]
    return [expr {1 - exp(-$zeta * $omega * $t)
        * (cos($damped * $t) + $zeta / sqrt(1 - $zeta * $zeta) * sin($damped * $t))}]
}

# Step heights in volts, one for each step. The difference rises back to the first
# step's height at 4.5 us, as the bench's reference does before the fast fall.
proc difference_column {times zetas heights} {
    lassign $::step_times rise fall fast
    lassign $zetas z_rise z_fall z_fast
    lassign $heights h_rise h_fall h_fast
    lmap time $times {
        if {$time < 4.5e-6} {
            expr {$h_rise * [response [expr {$time - $rise}] $z_rise]
                + $h_fall * [response [expr {$time - $fall}] $z_fall]}
        } else {
            expr {$h_rise + $h_fall + 20e-3 * [response [expr {$time - 4.5e-6}] 0.7]
                + $h_fast * [response [expr {$time - $fast}] $z_fast]}
        }
    }
}

# Current that holds level from t1 to t2 and 0.2 uA elsewhere
proc current_column {times t1 t2 level} {
    lmap time $times {expr {$time >= $t1 && $time <= $t2 ? $level : 0.2e-6}}
}

# Pull 80 uA over the rise, push 5 uA over the slow fall and 50 uA over the fast one
proc bench_data {args} {
    set options [dict merge {-zetas {0.3 0.5 0.7} -heights {20e-3 -20e-3 -20e-3}
        -pull 80e-6 -push_fall 5e-6 -push_fast 50e-6 -push_fast_end 4.9e-6} $args]
    set times [time_grid]
    set pull [current_column $times 2.53e-6 2.64e-6 [dict get $options -pull]]
    set push [lmap slow [current_column $times 3.33e-6 3.44e-6 [dict get $options -push_fall]] \
        fast [current_column $times 4.81e-6 [dict get $options -push_fast_end] [dict get $options -push_fast]] \
        {expr {max($slow, $fast)}}]
    dict create time $times \
        difference [difference_column $times [dict get $options -zetas] [dict get $options -heights]] \
        boost_up $pull boost_down $push
}

proc write_data {path data {names {time difference boost_up boost_down}}} {
    set handle [open $path w]
    puts $handle [join $names "  "]
    set columns [lmap name $names {dict get $data $name}]
    set count [llength [lindex $columns 0]]
    for {set row 0} {$row < $count} {incr row} {
        puts $handle [join [lmap column $columns {format %.9e [lindex $column $row]}] "  "]
    }
    close $handle
    return $path
}

proc run_post {path} {
    set status 0
    try {
        set output [exec [info nameofexecutable] $::script -data $path 2>@1]
    } trap CHILDSTATUS {message} {
        set output $message
        set status 1
    }
    return [list $status $output]
}

proc figures {output} {
    set result {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

proc case_figure {data name key} {
    dict get [booster_post::evaluate $data] $name $key
}

# KNOWN ANSWERS
test overshoot-rise {a rise at z = 0.3 reads 37.23%} -body {
    case_figure [bench_data] rise overshoot_pct
} -match near -result {37.227 0.1}

test overshoot-fall {the slow fall at z = 0.5 reads 16.30%} -body {
    case_figure [bench_data] fall overshoot_pct
} -match near -result {16.303 0.1}

test overshoot-fast-fall {the fast fall at z = 0.7 reads 4.60%} -body {
    case_figure [bench_data] fast_fall overshoot_pct
} -match near -result {4.599 0.1}

test step-heights {steps keep their sign and height} -body {
    set figures [booster_post::evaluate [bench_data -heights {20e-3 -18e-3 -16e-3}]]
    lmap name {rise fall fast_fall} {format %.2f [dict get $figures $name step_mv]}
} -result {20.00 -18.00 -16.00}

test currents-at-step {pull and push are read at each step} -body {
    set figures [booster_post::evaluate [bench_data]]
    lmap name {rise fall fast_fall} {
        list [format %.1f [dict get $figures $name pull_ua]] [format %.1f [dict get $figures $name push_ua]]
    }
} -result {{80.0 0.2} {0.2 5.0} {0.2 50.0}}

# WORST CASE
test worst-rise {the worst is the rise when it rings most} -body {
    lassign [run_post [write_data [file join $work rise.dat] [bench_data -zetas {0.3 0.5 0.7}]]] status output
    list $status [format %.1f [dict get [figures $output] overshoot_pct]]
} -result {0 37.2}

test worst-fast-fall {the worst is the fast fall when it rings most} -body {
    lassign [run_post [write_data [file join $work fast.dat] [bench_data -zetas {0.7 0.5 0.3}]]] status output
    list $status [format %.1f [dict get [figures $output] overshoot_pct]] \
        [format %.1f [dict get [figures $output] overshoot_rise_pct]]
} -result {0 37.3 4.6}

test worst-slow-fall {the slow fall counts too, with its push nearly off} -body {
    lassign [run_post [write_data [file join $work slow.dat] [bench_data -zetas {0.7 0.3 0.5} -push_fall 1e-6]]] status output
    dict get [figures $output] overshoot_pct
} -match near -result {37.227 0.1}

# CONDUCTING CHECK
test push-off {a fast fall with the push off fails} -body {
    set figures [figures [lindex [run_post [write_data [file join $work push_off.dat] \
        [bench_data -zetas {0.5 0.5 0.7} -push_fast 1e-6]]] 1]]
    list [dict get $figures overshoot_fast_fall_pct] [dict get $figures overshoot_pct] \
        [dict get $figures push_fast_fall_least_ua]
} -result {100.000 100.000 1.00}

test push-turns-off {a push that stops before the level span ends fails} -body {
    case_figure [bench_data -push_fast_end 4.85e-6] fast_fall overshoot_pct
} -result 100.0

test push-just-on {a push just above 10 uA passes} -body {
    case_figure [bench_data -push_fast 10.5e-6] fast_fall overshoot_pct
} -match near -result {4.599 0.1}

test pull-off {a rise with the pull off fails} -body {
    case_figure [bench_data -pull 5e-6] rise overshoot_pct
} -result 100.0

test pull-on-push-off {a strong pull does not stand in for the push} -body {
    case_figure [bench_data -pull 200e-6 -push_fast 0.0] fast_fall overshoot_pct
} -result 100.0

# STEP CHECK
test swapped-edge {a fast fall that steps up fails} -body {
    booster_post::evaluate [bench_data -heights {20e-3 -20e-3 20e-3}]
} -returnCodes error -match glob -result {step at 4.824e-06 s is*expected -0.012*}

test double-step {a step of twice the height fails} -body {
    booster_post::evaluate [bench_data -heights {40e-3 -20e-3 -20e-3}]
} -returnCodes error -match glob -result {step at 2.563e-06 s is*}

test half-step {a step of half the height fails} -body {
    booster_post::evaluate [bench_data -heights {20e-3 -20e-3 -10e-3}]
} -returnCodes error -match glob -result {step at 4.824e-06 s is*}

test slow-step {a fast fall that has reached 13 mV still reads its overshoot} -body {
    case_figure [bench_data -heights {20e-3 -20e-3 -13e-3}] fast_fall overshoot_pct
} -match near -result {4.599 0.1}

# INPUTS
test missing-file {a missing data file fails and prints no figure} -body {
    lassign [run_post [file join $work none.dat]] status output
    list $status [figures $output]
} -result {1 {}}

test missing-column {data without the push column fails} -body {
    lassign [run_post [write_data [file join $work no_push.dat] [bench_data] {time difference boost_up}]] status output
    list $status [figures $output]
} -result {1 {}}

test garbled {a garbled row fails} -body {
    set path [write_data [file join $work garbled.dat] [bench_data]]
    set handle [open $path a]
    puts $handle "4.96e-6  1.0e-3  nan(x)  2.0e-6"
    close $handle
    lassign [run_post $path] status output
    list $status [figures $output]
} -result {1 {}}

test short-run {a run that stops before the fast fall's level span fails} -body {
    set data [bench_data]
    set keep 0
    foreach time [dict get $data time] {
        if {$time < 4.85e-6} {
            incr keep
        }
    }
    dict for {name column} $data {
        dict set data $name [lrange $column 0 [expr {$keep - 1}]]
    }
    lassign [run_post [write_data [file join $work short.dat] $data]] status output
    list $status [figures $output]
} -result {1 {}}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
