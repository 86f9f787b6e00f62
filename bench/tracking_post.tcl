source [file join [file dirname [info script]] lib measure.tcl]

proc main {arguments} {
    set options [measure::parse_options $arguments {-t1 4e-6 -t2 8e-6 -inductance 10e-6 -capacitance 100e-12 -gain 2.0 -data {}}]
    set t1 [dict get $options -t1]
    set t2 [dict get $options -t2]
    set path [dict get $options -data]
    if {$path eq ""} {
        set path [file join $::env(SIGNOFF_DIR) tracking.dat]
    }

    set data [measure::read_data $path {time vout vref il iload psupply}]
    dict with data {}

    lassign [measure::tracking_error $time $vout $vref $t1 $t2 [dict get $options -gain]] rms delay
    set efficiency [measure::efficiency $time $vout $iload $psupply $il $t1 $t2 \
        [dict get $options -inductance] [dict get $options -capacitance]]
    lassign [measure::shares $time $vout $il $iload $t1 $t2] current_share power_share

    puts [format "error_mv = %.4f" [expr {$rms * 1e3}]]
    puts [format "efficiency_pct = %.3f" [expr {$efficiency * 100}]]
    puts [format "buck_share_pct = %.3f" [expr {$current_share * 100}]]
    puts [format "buck_power_share_pct = %.3f" [expr {$power_share * 100}]]
    puts [format "delay_ns = %.3f" [expr {$delay * 1e9}]]
}

if {[catch {main $argv} message]} {
    puts stderr "tracking_post: $message"
    exit 1
}
