set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set platform ihp-sg13g2
set design edge_counter
set results [file join $work results $platform $design base]
set logs [file join $work logs $platform $design base]
set lib_dir [file join $env(FLOW_HOME) platforms $platform lib]
set corners [dict create \
    slow [file join $lib_dir sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $lib_dir sg13g2_stdcell_fast_1p32V_m40C.lib]]
set derate_pct 5.0

proc fail {message} {
    puts stderr "counter flow: $message"
    exit 1
}

# Tail of a log for the failure message
proc log_tail {path {lines 30}} {
    if {[catch {open $path} channel]} {
        return ""
    }
    set text [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $text end-[expr {$lines - 1}] end] \n]
}

# A figure printed as "name = number" by the STA session, or a failure
proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
        fail "no figure $name in the STA output"
    }
    return $value
}

# STA SESSION
# Run inside openroad with COUNTER_STA_CORNER set. One corner is loaded at a time.
if {[info exists env(COUNTER_STA_CORNER)]} {
    set corner $env(COUNTER_STA_CORNER)
    read_liberty [dict get $corners $corner]
    read_db [file join $results 6_final.odb]
    read_sdc [file join $results 6_final.sdc]
    read_spef [file join $results 6_final.spef]
    set_propagated_clock [all_clocks]

    # The slack must move with the derate, or it was not applied.
    set_timing_derate -early 1.0
    set_timing_derate -late 1.0
    set bare_setup [sta::worst_slack -max]
    set factor [expr {$derate_pct / 100.0}]
    set_timing_derate -early [expr {1.0 - $factor}]
    set_timing_derate -late [expr {1.0 + $factor}]
    set setup [sta::worst_slack -max]
    set hold [sta::worst_slack -min]
    foreach value [list $bare_setup $setup $hold] {
        if {abs($value) > 1e3} {
            fail "no constrained path at the $corner corner"
        }
    }
    if {$setup >= $bare_setup} {
        fail "the derate did not move the setup slack at the $corner corner"
    }
    report_checks -path_delay max -digits 3
    report_checks -path_delay min -digits 3
    puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
    puts [format "hold_slack_%s_ns = %.3f" $corner $hold]
    exit 0
}

# FLOW
# Every run starts from an empty folder, so no result outlives a change of RTL or settings.
file delete -force $work
file mkdir $work
set flow_log [file join $work flow.log]
set make_command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work PROJECT_ROOT=$root]
if {[catch {exec {*}$make_command >& $flow_log}]} {
    fail "the OpenROAD flow failed, see $flow_log\n[log_tail $flow_log]"
}

# ROUTING
set route_metrics [file join $logs 5_2_route.json]
if {[catch {open $route_metrics} channel]} {
    fail "no detailed-routing metrics in $route_metrics"
}
set text [read $channel]
close $channel
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $text -> violations]} {
    fail "no DRC count in $route_metrics"
}

# STA AT EACH CORNER
set output ""
foreach corner [dict keys $corners] {
    set sta_log [file join $work sta_$corner.log]
    set env(COUNTER_STA_CORNER) $corner
    if {[catch {exec openroad -no_init -no_splash -exit [info script] >& $sta_log}]} {
        fail "STA at the $corner corner failed, see $sta_log\n[log_tail $sta_log]"
    }
    append output [read [set channel [open $sta_log]]][close $channel]
}
unset env(COUNTER_STA_CORNER)

foreach corner [dict keys $corners] {
    foreach check {setup hold} {
        set name ${check}_slack_${corner}_ns
        puts "$name = [figure $output $name]"
    }
}
puts [format "derate_pct = %.1f" $derate_pct]
puts "route_violations = $violations"
