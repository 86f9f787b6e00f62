source [file join [file dirname [info script]] lib measure.tcl]

proc main {arguments} {
    set options [measure::parse_options $arguments {-start 2.5e-6 -powerup 2e-6 -target 1.6
        -tolerance 0.03 -data {} -clock_period 20e-9 -window_cycles 250 -output_delay 1.5e-9}]
    set start [dict get $options -start]
    set target [dict get $options -target]
    set path [dict get $options -data]
    if {$path eq ""} {
        set path [file join $::env(SIGNOFF_DIR) switching.dat]
    }

    set data [measure::read_data $path {time vlx il vdd vout lx pvdd pgnd vss pgate ngate pdrive ndrive
        count count_done}]
    dict with data {}

    set stop [lindex $time end]
    if {$stop - $start < 5e-6} {
        error "window from $start s to $stop s is shorter than 5 us"
    }
    set threshold [expr {[measure::time_mean $time $vdd $start $stop] / 2}]
    set edges [measure::rising_edges $time $vlx $threshold $start $stop]
    set frequency [measure::edge_frequency $edges]

    # REGULATION
    # The frequency only counts at the output that the row names.
    set vout_mean [measure::time_mean $time $vout $start $stop]
    if {abs($vout_mean - $target) > [dict get $options -tolerance]} {
        set frequency 0.0
    }

    # A window without one whole cycle has no ripple, so it prints -1 mA to fail.
    set ripple -1e-3
    if {[llength $edges] >= 2} {
        set ripple [measure::ripple $time $il $edges]
    }

    lassign [measure::switch_stress $data] vds vgs vgd

    # A window without a rising LX edge has no cycle, so the three times are left out
    # and fail any row that reads them.
    set above {}
    try {
        set above [measure::stress_above $data $start $stop]
    } trap {MEASURE NO_EDGE} {message} {
        puts stderr "switching_post: $message"
    }
    set overshoot [expr {[measure::peak $time $vout [lindex $time 0] [dict get $options -powerup]] - $target}]
    set bounce [measure::peak_magnitude $time $vss $start $stop]

    # EDGE COUNTER
    # A window that cannot be read leaves a count of -1 and an error of 1000 edges.
    set counter [dict create count -1 lx_edges -1 error 1000]
    if {[catch {measure::counter_agreement $time $vlx $threshold $count $count_done \
            [dict get $options -clock_period] [dict get $options -window_cycles] \
            [dict get $options -output_delay] $start} result]} {
        puts stderr "switching_post: $result"
    } else {
        set counter $result
    }

    puts [format "fsw_mhz = %.4f" [expr {$frequency * 1e-6}]]
    puts [format "vout_v = %.4f" $vout_mean]
    puts [format "ripple_ma = %.3f" [expr {$ripple * 1e3}]]
    puts "edges = [llength $edges]"
    puts [format "stress_v = %.4f" [expr {max($vds, $vgs, $vgd)}]]
    puts [format "stress_vds_v = %.4f" $vds]
    puts [format "stress_vgs_v = %.4f" $vgs]
    puts [format "stress_vgd_v = %.4f" $vgd]
    if {$above ne ""} {
        foreach {kind label} {drain_source vds gate_source vgs gate_drain vgd} {
            puts [format "stress_%s_above_ns = %.3f" $label [expr {[dict get $above $kind] * 1e9}]]
        }
    }
    puts [format "vss_bounce_mv = %.3f" [expr {$bounce * 1e3}]]
    puts [format "powerup_overshoot_mv = %.2f" [expr {$overshoot * 1e3}]]
    puts "count = [dict get $counter count]"
    puts "lx_edges_in_count_window = [dict get $counter lx_edges]"
    puts "count_error_edges = [dict get $counter error]"
}

if {[catch {main $argv} message]} {
    puts stderr "switching_post: $message"
    exit 1
}
