source [file join [file dirname [info script]] lib characterise.tcl]
source [file join [file dirname [info script]] lib envelope.tcl]

# ENVELOPES
# The envelope holds its mean for 2 us while the model settles, runs three periods,
# and the error is taken over the last two.
set envelope_hold 2e-6
set envelope_periods 3
set five_bandwidth 5e6
set five_step 1e-9

proc write_envelope {folder bandwidth step} {
    file mkdir $folder
    set path [file join $folder envelope.txt]
    envelope::write_pwl $path $bandwidth $step $::envelope_periods $::envelope_hold
    return $path
}

proc model_span {bandwidth} {
    set period [envelope::period $bandwidth]
    return [list [expr {$::envelope_hold + $period}] \
        [expr {$::envelope_hold + $::envelope_periods * $period}]]
}

# Error of a table's vout against its own vref over [t1, t2]. A record that stops
# short of t2 fails here rather than in the delay search.
proc table_error {path t1 t2} {
    set data [measure::read_data $path {vout vref}]
    set times [dict get $data time]
    if {[lindex $times end] < $t2 - 1e-12} {
        return -code error [format "%s ends at %.4g s, before the end of its window at %.4g s" \
            $path [lindex $times end] $t2]
    }
    return [envelope::error $times [dict get $data vout] $times [dict get $data vref] \
        -t1 $t1 -t2 $t2]
}

# The model on the envelope file already written into its folder
proc envelope_error {folder parameters osdi bandwidth step} {
    lassign [model_span $bandwidth] t1 stop
    characterise::run_model [file join $characterise::root bench model envelope.spice] $folder \
        $parameters $osdi [list @STEP@ $step @STOP@ $stop]
    return [table_error [file join $folder envelope.dat] $t1 $stop]
}

# TRANSISTORS ON THE 5 MHZ ENVELOPE
# The transistors run the hold and two periods only, because three periods cost 8.5
# CPU-minutes at tt. Their error is taken over both periods, since the power-up has
# settled before the envelope starts. Their file steps every 2 ns, the tracking deck's
# step limit, which the envelope's 2.5 MHz tones do not need finer.
set transistor_periods 2
set transistor_step 2e-9

proc transistor_span {} {
    set period [envelope::period $::five_bandwidth]
    return [list $::envelope_hold [expr {$::envelope_hold + $::transistor_periods * $period}]]
}

proc start_transistors {folder} {
    lassign [transistor_span] t1 stop
    file mkdir $folder
    set envelope [file join $folder envelope.txt]
    envelope::write_pwl $envelope $::five_bandwidth $::transistor_step $::transistor_periods \
        $::envelope_hold
    return [characterise::start_deck \
        [file join $characterise::root bench model envelope_transistors.spice] $folder {} \
        [list @ENVELOPE@ $envelope @STEP@ $::transistor_step @STOP@ $stop]]
}

proc transistor_error {job t1 t2} {
    characterise::finish_deck $job {transistor_run}
    return [table_error [file join [lindex $job 2] envelope.dat] $t1 $t2]
}

# Kills a deck that is no longer wanted. The shell execs ngspice, so the pipe's
# process is ngspice itself.
proc stop_deck {job} {
    set channel [lindex $job 0]
    catch {exec kill {*}[pid $channel]}
    catch {close $channel}
}

# Transistors less model in points, positive when the transistors are worse
proc envelope_gap {transistors model} {
    foreach value [list $transistors $model] {
        if {![string is double -strict $value] || !($value >= 0 && $value < Inf)} {
            return -code error "no envelope gap between transistors at $transistors%\
                and model at $model%"
        }
    }
    return [expr {$transistors - $model}]
}

# MODEL RUNS
proc model_figures {folder five_folder} {
    set parameters [characterise::shared_blocks $folder]
    characterise::print_parameters $parameters
    set osdi [characterise::compile_model [file join $folder model]]

    # RAMPS AND STEPS
    set ramps [characterise::model_ramps [file join $folder ramps_model] $parameters $osdi]
    characterise::print_ramps [dict get $parameters ramp_lags] $ramps

    # STAGE LOSS AND SWITCHING RATE
    characterise::power_check [file join $folder power_check] $parameters $osdi
    set rate [characterise::run_model [file join $characterise::root bench model rate.spice] \
        [file join $folder rate] $parameters $osdi]
    characterise::required_figures $rate {model_fsw_dc_mhz model_fsw_sine_mhz} rate.spice
    dict with rate {}
    if {$model_fsw_dc_mhz <= 0 || $model_fsw_sine_mhz <= 0} {
        error "switching rate of $model_fsw_dc_mhz MHz at 1.6 V and $model_fsw_sine_mhz MHz on the sine"
    }
    puts [format "model_fsw_dc_mhz = %.4f" $model_fsw_dc_mhz]
    puts [format "model_fsw_sine_mhz = %.4f" $model_fsw_sine_mhz]

    # ENVELOPES
    set ten_folder [file join $folder envelope_10mhz]
    write_envelope $ten_folder 10e6 0.5e-9
    set five [envelope_error $five_folder $parameters $osdi $::five_bandwidth $::five_step]
    set ten [envelope_error $ten_folder $parameters $osdi 10e6 0.5e-9]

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
    return $five
}

proc main {} {
    set folder $::env(SIGNOFF_DIR)

    # The transistor run starts first, so it runs beside the characterisation.
    set five_folder [file join $folder envelope_5mhz]
    write_envelope $five_folder $::five_bandwidth $::five_step
    set job [start_transistors [file join $folder envelope_transistors]]
    if {[catch {model_figures $folder $five_folder} model]} {
        stop_deck $job
        return -code error $model
    }

    # TRANSISTORS AGAINST MODEL
    lassign [transistor_span] t1 t2
    set transistors [transistor_error $job $t1 $t2]
    if {[list $t1 $t2] ne [model_span $::five_bandwidth]} {
        set model [table_error [file join $five_folder envelope.dat] $t1 $t2]
        puts [format "envelope_error_model_span_pct = %.4f" [dict get $model error_pct]]
    }
    set gap [envelope_gap [dict get $transistors error_pct] [dict get $model error_pct]]
    puts [format "envelope_error_transistors_pct = %.4f" [dict get $transistors error_pct]]
    puts [format "envelope_delay_transistors_ns = %.2f" [expr {[dict get $transistors delay_s] * 1e9}]]
    puts [format "envelope_gap_pp = %.4f" $gap]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
