source [file join [file dirname [info script]] lib characterise.tcl]
source [file join [file dirname [info script]] lib envelope.tcl]

# The envelope holds its mean for 2 us while the model settles, runs three periods,
# and the error is taken over the last two.
proc envelope_error {folder parameters osdi bandwidth step} {
    set hold 2e-6
    set periods 3
    set period [envelope::period $bandwidth]
    set stop [expr {$hold + $periods * $period}]
    file mkdir $folder
    envelope::write_pwl [file join $folder envelope.txt] $bandwidth $step $periods $hold
    characterise::run_model [file join $characterise::root bench model envelope.spice] $folder \
        $parameters $osdi [list @STEP@ $step @STOP@ $stop]
    set data [measure::read_data [file join $folder envelope.dat] {vout vref}]
    set times [dict get $data time]
    return [envelope::error $times [dict get $data vout] $times [dict get $data vref] \
        -t1 [expr {$hold + $period}] -t2 $stop]
}

proc main {} {
    set folder $::env(SIGNOFF_DIR)
    set parameters [characterise::blocks $folder]
    characterise::print_parameters $parameters
    set osdi [characterise::compile_model [file join $folder model]]

    # ENVELOPES
    set five [envelope_error [file join $folder envelope_5mhz] $parameters $osdi 5e6 1e-9]
    set ten [envelope_error [file join $folder envelope_10mhz] $parameters $osdi 10e6 0.5e-9]

    # 1 MHZ SINE
    characterise::run_model [file join $characterise::root bench model sine.spice] \
        [file join $folder sine] $parameters $osdi
    set data [measure::read_data [file join $folder sine sine.dat] {vout vref il iload psupply}]
    dict with data {}
    set efficiency [measure::efficiency $time $vout $iload $psupply $il 5e-6 9e-6 10e-6 100e-12]
    lassign [measure::tracking_error $time $vout $vref 5e-6 9e-6] rms delay

    puts [format "envelope_error_pct = %.4f" [dict get $five error_pct]]
    puts [format "envelope_delay_ns = %.2f" [expr {[dict get $five delay_s] * 1e9}]]
    puts [format "envelope_error_10mhz_pct = %.4f" [dict get $ten error_pct]]
    puts [format "envelope_delay_10mhz_ns = %.2f" [expr {[dict get $ten delay_s] * 1e9}]]
    puts [format "efficiency_pct = %.3f" [expr {$efficiency * 100}]]
    puts [format "error_mv = %.4f" [expr {$rms * 1e3}]]
}

if {[catch {main} message]} {
    puts stderr "model: $message"
    exit 1
}
