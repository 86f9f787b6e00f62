source [file join [file dirname [info script]] lib measure.tcl]

proc main {arguments} {
    set options [measure::parse_options $arguments {-t1 5e-6 -t2 9e-6 -start 2e-6 -target 1.6
        -inductance 10e-6 -capacitance 100e-12 -coil_resistance 0.25 -gain 2.0 -data {}}]
    set t1 [dict get $options -t1]
    set t2 [dict get $options -t2]
    set path [dict get $options -data]
    if {$path eq ""} {
        set path [file join $::env(SIGNOFF_DIR) tracking.dat]
    }

    set data [measure::read_data $path {time vout vref il iload psupply lx pvdd pgnd vss pgate ngate pdrive ndrive
        vdd_chip vddlv_chip ivdd_pin ivddlv_pin imp imn isp isn iclp icln}]
    dict with data {}

    lassign [measure::tracking_error $time $vout $vref $t1 $t2 [dict get $options -gain]] rms delay
    set efficiency [measure::efficiency $time $vout $iload $psupply $il $t1 $t2 \
        [dict get $options -inductance] [dict get $options -capacitance]]
    lassign [measure::shares $time $vout $il $iload $t1 $t2] current_share power_share
    lassign [measure::switch_stress $data] vds vgs vgd

    # A window without a rising LX edge has no cycle, so the three times are left out
    # and fail any row that reads them.
    set above {}
    try {
        set above [measure::stress_above $data $t1 $t2]
    } trap {MEASURE NO_EDGE} {message} {
        puts stderr "tracking_post: $message"
    }

    # POWER-UP AND BOUNCE
    # The reference holds its mean until the start, so the target is a constant there.
    set overshoot [expr {[measure::peak $time $vout [lindex $time 0] [dict get $options -start]]
                         - [dict get $options -target]}]
    set bounce [measure::peak_magnitude $time $vss $t1 $t2]

    set loss [measure::loss_split $data $t1 $t2 [dict get $options -inductance] \
        [dict get $options -capacitance] [dict get $options -coil_resistance]]
    set linear [measure::linear_split $data $t1 $t2]

    puts [format "error_mv = %.4f" [expr {$rms * 1e3}]]
    puts [format "efficiency_pct = %.3f" [expr {$efficiency * 100}]]
    puts [format "buck_share_pct = %.3f" [expr {$current_share * 100}]]
    puts [format "buck_power_share_pct = %.3f" [expr {$power_share * 100}]]
    puts [format "delay_ns = %.3f" [expr {$delay * 1e9}]]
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

    # LOSS SPLIT
    foreach name {drawn load total source sink quiescent clamp_reverse clamp_forward switch coil rest} {
        set label [expr {$name in {drawn load} ? "${name}_mw" : "loss_${name}_mw"}]
        puts [format "%s = %.3f" $label [expr {[dict get $loss $name] * 1e3}]]
    }
    foreach name {swing ripple through} {
        puts [format "lin_%s_mw = %.3f" $name [expr {[dict get $linear $name] * 1e3}]]
    }
    puts [format "lin_through_ma = %.4f" [expr {[dict get $linear through_current] * 1e3}]]
    set crossover [dict get $linear crossover_current]
    puts [format "lin_crossover_ma = %.4f" [expr {$crossover < 0 ? -1.0 : $crossover * 1e3}]]
    puts [format "lin_crossings = %d" [dict get $linear crossings]]
}

if {[catch {main $argv} message]} {
    puts stderr "tracking_post: $message"
    exit 1
}
