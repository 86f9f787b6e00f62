source [file join [file dirname [info script]] lib measure.tcl]

proc main {arguments} {
    set options [measure::parse_options $arguments {-start 3e-6 -data {}}]
    set start [dict get $options -start]
    set path [dict get $options -data]
    if {$path eq ""} {
        set path [file join $::env(SIGNOFF_DIR) switching.dat]
    }

    set data [measure::read_data $path {time vlx il vdd}]
    dict with data {}

    set stop [lindex $time end]
    if {$stop - $start < 5e-6} {
        error "window from $start s to $stop s is shorter than 5 us"
    }
    set threshold [expr {[measure::time_mean $time $vdd $start $stop] / 2}]
    set edges [measure::rising_edges $time $vlx $threshold $start $stop]
    set frequency [measure::edge_frequency $edges]

    # A window without one whole cycle has no ripple, so it prints -1 mA to fail.
    set ripple -1e-3
    if {[llength $edges] >= 2} {
        set ripple [measure::ripple $time $il $edges]
    }

    puts [format "fsw_mhz = %.4f" [expr {$frequency * 1e-6}]]
    puts [format "ripple_ma = %.3f" [expr {$ripple * 1e3}]]
    puts "edges = [llength $edges]"
}

if {[catch {main $argv} message]} {
    puts stderr "switching_post: $message"
    exit 1
}
