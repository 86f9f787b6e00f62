source [file join [file dirname [info script]] lib characterise.tcl]

proc main {} {
    set folder $::env(SIGNOFF_DIR)
    set root $characterise::root

    # The transistor run starts first and runs beside the characterisation.
    set tracking_job [characterise::start_deck [file join $root bench tracking.spice] \
        [file join $folder tracking]]

    # MODEL
    if {[catch {characterise::blocks $folder} parameters]} {
        catch {characterise::finish_deck $tracking_job {}}
        return -code error $parameters
    }
    set osdi [characterise::compile_model [file join $folder model]]
    characterise::run_model [file join $root bench model sine.spice] \
        [file join $folder sine] $parameters $osdi
    set data [measure::read_data [file join $folder sine sine.dat] {vout vref il iload psupply}]
    set model [dict with data {
        measure::efficiency $time $vout $iload $psupply $il 5e-6 9e-6 10e-6 100e-12
    }]

    # TRANSISTORS
    # The tracking bench's own deck and efficiency measure
    characterise::finish_deck $tracking_job {}
    set data [measure::read_data [file join $folder tracking tracking.dat] {vout vref il iload psupply}]
    set transistors [dict with data {
        measure::efficiency $time $vout $iload $psupply $il 5e-6 9e-6 10e-6 100e-12
    }]

    puts [format "model_efficiency_pct = %.3f" [expr {$model * 100}]]
    puts [format "transistor_efficiency_pct = %.3f" [expr {$transistors * 100}]]
    puts [format "efficiency_gap_pp = %.3f" [expr {abs($model - $transistors) * 100}]]
}

if {[catch {main} message]} {
    puts stderr "agreement: $message"
    exit 1
}
