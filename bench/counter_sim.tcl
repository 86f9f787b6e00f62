namespace eval counter_sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources [list [file join $root rtl edge_counter.sv] \
        [file join $root tests counter edge_counter_tb.sv]]
    variable figures {failures unknown_outputs}
}

# Each figure exactly once, as a whole number
proc counter_sim::read_log {text} {
    variable figures
    set result [dict create]
    foreach name $figures {
        set lines [regexp -all -inline -line "^$name = (\\S*)\\s*$" $text]
        if {[llength $lines] != 2} {
            error "the log gives $name [expr {[llength $lines] / 2}] times, not once"
        }
        set value [lindex $lines 1]
        if {![string is digit -strict $value]} {
            error "$name reads '$value', not a count"
        }
        dict set result $name [scan $value %d]
    }
    return $result
}

proc counter_sim::run {folder sources} {
    set image [file join $folder edge_counter_tb.vvp]
    set log [file join $folder edge_counter_tb.log]
    file delete $image $log
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources >& [file join $folder compile.log]}]} {
        error "compile failed:\n[read [set channel [open [file join $folder compile.log]]]][close $channel]"
    }
    if {[catch {exec vvp -n $image >& $log}]} {
        error "the simulation failed, see $log"
    }
    set text [read [set channel [open $log]]]
    close $channel
    return $text
}

proc counter_sim::main {arguments} {
    variable sources
    variable root
    if {[llength $arguments] > 0} {
        set sources $arguments
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build counter]
    }
    file mkdir $folder
    set text [run $folder $sources]
    foreach line [split $text \n] {
        if {[string match "FAIL *" $line]} {
            puts $line
        }
    }
    dict for {name value} [read_log $text] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {counter_sim::main $argv} message]} {
        puts stderr "counter_sim: $message"
        exit 1
    }
}
