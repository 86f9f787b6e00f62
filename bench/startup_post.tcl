source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

# SETTINGS
# A current counts as settled within 2% of its final value. A final current
# outside 10 to 30 uA means a bias that never started or ran away, whatever its
# settling, and the band is wide enough for the constant-gm current's spread over
# process, resistor and temperature corners.
namespace eval startup_post {
    variable settle_band 0.02
    variable design_current 20e-6
    variable current_band 0.5
    variable fail_settle_us 1000
    variable bias_columns {ib_amp ib_comp}
    variable required_columns {time v(vdd) ib_amp ib_comp i_start}
}

# DATA FILE
proc startup_post::read_table {path} {
    variable required_columns
    return [measure::read_data $path $required_columns]
}

# MEASURES
# The ramp ends where the supply first reaches its final value.
proc startup_post::ramp_end {times supply} {
    set final [lindex $supply end]
    foreach time $times value $supply {
        if {$value >= $final - 1e-6} {
            return $time
        }
    }
    return [lindex $times end]
}

# Seconds from the end of the ramp until the value stays within the band of its
# final value, 0 if it is there before the ramp ends. A value still moving at the
# end of the run gives about the whole simulated time after the ramp.
proc startup_post::settle_time {times values ramp_end} {
    variable settle_band
    set final [lindex $values end]
    set tolerance [expr {$settle_band * abs($final)}]
    set settled_at [lindex $times 0]
    for {set index [expr {[llength $values] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $tolerance} {
            set settled_at [lindex $times [expr {min($index + 1, [llength $times] - 1)}]]
            break
        }
    }
    return [expr {max(0.0, $settled_at - $ramp_end)}]
}

proc startup_post::in_band {current} {
    variable design_current
    variable current_band
    expr {abs($current - $design_current) <= $current_band * $design_current}
}

# Returns a dict of figures: the worst settling time of the bias currents, or
# the failing value if any final current is out of its band, and the start-up
# branch's final current.
proc startup_post::figures {columns} {
    variable bias_columns
    variable fail_settle_us
    set times [dict get $columns time]
    set end_of_ramp [ramp_end $times [dict get $columns v(vdd)]]

    set figures [dict create]
    set worst 0.0
    set all_in_band 1
    foreach name $bias_columns {
        set values [dict get $columns $name]
        set final [lindex $values end]
        dict set figures ${name}_ua [expr {$final * 1e6}]
        if {![in_band $final]} {
            set all_in_band 0
        }
        set worst [expr {max($worst, [settle_time $times $values $end_of_ramp])}]
    }
    if {$all_in_band} {
        dict set figures settle_us [expr {$worst * 1e6}]
    } else {
        dict set figures settle_us $fail_settle_us
    }
    dict set figures start_branch_ua [expr {[lindex [dict get $columns i_start] end] * 1e6}]
    return $figures
}

# MAIN
# The figures are the worse of the supply-ramp run and the run from zero current.
proc startup_post::combine {ramp_figures zero_figures} {
    set figures $ramp_figures
    if {[dict get $zero_figures settle_us] > [dict get $ramp_figures settle_us]} {
        dict set figures settle_us [dict get $zero_figures settle_us]
    }
    dict set figures start_branch_ua [expr {max([dict get $ramp_figures start_branch_ua], [dict get $zero_figures start_branch_ua])}]
    return $figures
}

proc startup_post::main {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "startup_post: SIGNOFF_DIR is not set"
        exit 1
    }
    set code [catch {
        set ramp_figures [figures [read_table [file join $env(SIGNOFF_DIR) startup.dat]]]
        set zero_figures [figures [read_table [file join $env(SIGNOFF_DIR) startup_zero.dat]]]
        combine $ramp_figures $zero_figures
    } result]
    if {$code} {
        puts stderr "startup_post: $result"
        exit 1
    }
    foreach name {settle_us start_branch_ua ib_amp_ua ib_comp_ua} {
        puts [format "%s = %.4g" $name [dict get $result $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    startup_post::main
}
