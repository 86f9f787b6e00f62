# Reads the logs that the Makefile writes around a `signoff sim` command.
namespace eval run_log {}

# LOG FILE
# The Makefile writes "command: ..." first and "exit: N" last. A log without both was
# cut short, so it is refused rather than read as a run that printed nothing.
proc run_log::read {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel

    if {![regexp {^command: (.+)$} [lindex $lines 0] -> command]} {
        error "$path: the first line names no command"
    }
    if {![regexp {^exit: (\d+)$} [lindex $lines end] -> code]} {
        error "$path: the log does not end with the command's exit code"
    }
    return [dict create path $path command $command exit $code lines [lrange $lines 1 end-1]]
}

# COMMAND
# The bench, corners and --at sweeps of a `signoff sim` command line
proc run_log::command_points {command} {
    set words [split [regsub -all {\s+} [string trim $command] " "] " "]
    set start [lsearch -exact $words sim]
    if {$start < 0 || [llength $words] < $start + 3} {
        error "not a signoff sim command: $command"
    }
    set bench [lindex $words $start+2]
    set corners {}
    set sweeps {}
    for {set index [expr {$start + 3}]} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        switch -- $word {
            --corner {
                set corners [split [lindex $words [incr index]] ,]
            }
            --at {
                set setting [lindex $words [incr index]]
                if {![regexp {^(\w+)=(.+)$} $setting -> name values]} {
                    error "cannot read --at $setting"
                }
                lappend sweeps $name [split $values ,]
            }
        }
    }
    if {[llength $corners] == 0} {
        error "the command names no corner: $command"
    }

    # Every combination, in the order signoff prints them
    set points {}
    foreach corner $corners {
        set settings [list [list $corner {}]]
        foreach {name values} $sweeps {
            set next {}
            foreach partial $settings {
                foreach value $values {
                    lassign $partial label at
                    lappend next [list "$label $name=$value" [concat $at [list $name $value]]]
                }
            }
            set settings $next
        }
        foreach partial $settings {
            lassign $partial label at
            lappend points [dict create label $label corner $corner at $at]
        }
    }
    return [dict create bench $bench points $points]
}

# RUN LINES
# signoff prints "BENCH LABEL: name=value, ..." for a run that gave figures and
# "BENCH LABEL: <reason>; see <log>" for one that failed. A run voided by Icarus's
# time reversal is told apart from other failures.
proc run_log::outcome {lines bench label} {
    set prefix "$bench $label: "
    set matches {}
    foreach line $lines {
        if {[string first $prefix $line] == 0} {
            lappend matches [string range $line [string length $prefix] end]
        }
    }
    if {[llength $matches] == 0} {
        return [dict create status missing text "no line for this run in the log"]
    }
    if {[llength $matches] > 1} {
        error "more than one line for $bench $label"
    }
    set text [lindex $matches 0]

    set figures {}
    set figure_pattern {^([A-Za-z_]\w*)=(\S+)$}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![regexp $figure_pattern $item -> name value]} {
            set figures {}
            break
        }
        dict set figures $name $value
    }
    if {[dict size $figures] > 0} {
        return [dict create status ok text $text figures $figures]
    }
    if {[string match -nocase {*time reversal*Icarus*} $text]} {
        return [dict create status voided text $text]
    }
    return [dict create status failed text $text]
}

# A figure as a number, or an error naming what is missing
proc run_log::figure {outcome name} {
    if {[dict get $outcome status] ne "ok"} {
        error "the run has no figures"
    }
    set figures [dict get $outcome figures]
    if {![dict exists $figures $name]} {
        error "the run printed no $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "$name is $value"
    }
    return $value
}

# Lines that name the bench or one of its rows
proc run_log::bench_lines {lines bench} {
    return [lsearch -all -inline -regexp $lines "^($bench |row )"]
}
