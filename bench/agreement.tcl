source [file join [file dirname [info script]] lib characterise.tcl]

set window_start 5e-6
set window_stop 9e-6

# SWITCHING RATE
# The model's mean rate over the window is the number of cycles whose switching
# energy it draws there, over the window's length. The transistors' rate is taken the
# same way, rising LX edges over the window's length, rather than from the edge
# spacing, which leaves out the ends of the window.
proc transistor_rate {path threshold t1 t2} {
    set data [measure::read_data $path {lx}]
    measure::check_window [dict get $data time] $t1 $t2
    set edges [measure::rising_edges [dict get $data time] [dict get $data lx] $threshold $t1 $t2]
    set count [llength $edges]
    if {$count == 0} {
        return -code error "no rising LX edge through $threshold V from $t1 to $t2 s in $path"
    }
    return [dict create edges $count rate_hz [expr {$count / ($t2 - $t1)}]]
}

# Model less transistors
proc rate_difference {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            return -code error "no rate difference between the model at $model and the\
                transistors at $transistors"
        }
    }
    return [expr {$model - $transistors}]
}

proc model_figures {folder} {
    set root $characterise::root
    set parameters [characterise::shared_blocks $folder]
    set osdi [characterise::compile_model [file join $folder model]]

    characterise::run_model [file join $root bench model sine.spice] \
        [file join $folder sine] $parameters $osdi
    set data [measure::read_data [file join $folder sine sine.dat] {vout vref il iload psupply}]
    set efficiency [dict with data {
        measure::efficiency $time $vout $iload $psupply $il $::window_start $::window_stop \
            10e-6 100e-12
    }]

    # The rate deck averages over the same window.
    set rate [characterise::run_model [file join $root bench model rate.spice] \
        [file join $folder rate] $parameters $osdi]
    characterise::required_figures $rate {model_fsw_sine_mhz} rate.spice
    return [dict create efficiency $efficiency rate_hz [expr {[dict get $rate model_fsw_sine_mhz] * 1e6}] \
        e_switch [dict get $parameters e_switch]]
}

proc main {} {
    set folder $::env(SIGNOFF_DIR)
    set root $characterise::root

    # The transistor run starts first and runs beside the characterisation. It is the
    # tracking bench's own run at this corner, made by whichever of the two benches asks
    # first.
    set tracking_job [characterise::shared_deck_start $folder tracking \
        [file join $root bench tracking.spice]]

    # MODEL
    if {[catch {model_figures $folder} model]} {
        catch {characterise::shared_deck_finish $tracking_job {}}
        return -code error $model
    }

    # TRANSISTORS
    # The tracking bench's own deck and efficiency measure
    characterise::shared_deck_finish $tracking_job {}
    set table [file join [lindex $tracking_job 0] tracking.dat]
    set data [measure::read_data $table {vout vref il iload psupply}]
    set transistors [dict with data {
        measure::efficiency $time $vout $iload $psupply $il $::window_start $::window_stop \
            10e-6 100e-12
    }]
    set switching [transistor_rate $table [expr {$::env(SIGNOFF_VDD) / 2.0}] \
        $::window_start $::window_stop]
    set difference [rate_difference [dict get $model rate_hz] [dict get $switching rate_hz]]

    set efficiency [dict get $model efficiency]
    puts [format "model_efficiency_pct = %.3f" [expr {$efficiency * 100}]]
    puts [format "transistor_efficiency_pct = %.3f" [expr {$transistors * 100}]]
    puts [format "efficiency_gap_pp = %.3f" [expr {abs($efficiency - $transistors) * 100}]]
    puts [format "lx_edges = %d" [dict get $switching edges]]
    puts [format "transistor_fsw_mhz = %.4f" [expr {[dict get $switching rate_hz] * 1e-6}]]
    puts [format "model_fsw_mhz = %.4f" [expr {[dict get $model rate_hz] * 1e-6}]]
    puts [format "fsw_difference_mhz = %.4f" [expr {$difference * 1e-6}]]
    puts [format "fsw_gap_mhz = %.4f" [expr {abs($difference) * 1e-6}]]
    puts [format "param_switch_energy_nj = %.5g" [expr {[dict get $model e_switch] * 1e9}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main} message]} {
        puts stderr "agreement: $message"
        exit 1
    }
}
