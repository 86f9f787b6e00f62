package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root doc coil_sweep.tcl]
rename main coil_sweep_main
source [file join $root doc crossed.tcl]
rename main crossed_main

set scratch [file join $root build tests run_logs]
file mkdir $scratch

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# LOG FILE

test log-read {command, exit code and the lines between} -body {
    set log [run_log::read [file join $cases coils_tt.log]]
    list [dict get $log command] [dict get $log exit] [llength [dict get $log lines]]
} -result {{signoff sim signoff/leotrack.toml switching --corner tt --at coil=6.8u,15u -j 2 --out build/coils/tt} 1 5}

test log-cut-short {a log without its exit line fails} -body {
    run_log::read [file join $cases coils_cut.log]
} -returnCodes error -match glob -result {*does not end with the command's exit code}

test log-no-command {a log without its command line fails} -body {
    run_log::read [file join $cases coils_no_command.log]
} -returnCodes error -match glob -result {*names no command}

test log-missing {a missing log fails} -body {
    run_log::read [file join $cases no_such.log]
} -returnCodes error -match glob -result {cannot read *}

# COMMAND

test command-sweep {each corner with each coil, corners outermost} -body {
    set parsed [run_log::command_points "signoff sim x.toml switching --corner tt,fast --at coil=6.8u,15u -j 2"]
    list [dict get $parsed bench] [lmap point [dict get $parsed points] {dict get $point label}] \
        [dict get [lindex [dict get $parsed points] 3] at coil]
} -result {switching {{tt coil=6.8u} {tt coil=15u} {fast coil=6.8u} {fast coil=15u}} 15u}

test command-plain {corners alone give bare labels} -body {
    set parsed [run_log::command_points "signoff sim x.toml power --corner slow,tt --samples 0"]
    lmap point [dict get $parsed points] {dict get $point label}
} -result {slow tt}

test command-no-corner {a command without corners fails} -body {
    run_log::command_points "signoff sim x.toml power -j 3"
} -returnCodes error -match glob -result {the command names no corner*}

test command-not-sim {a command that is not signoff sim fails} -body {
    run_log::command_points "signoff run x.toml"
} -returnCodes error -match glob -result {not a signoff sim command*}

# RUN LINES

test outcome-figures {a run with figures} -body {
    set lines [dict get [run_log::read [file join $cases coils_tt.log]] lines]
    set outcome [run_log::outcome $lines switching "tt coil=15u"]
    list [dict get $outcome status] [run_log::figure $outcome fsw_mhz] [run_log::figure $outcome count]
} -result {ok 1.1042 6}

test outcome-void {the time reversal is a void, not a crash} -body {
    set lines [dict get [run_log::read [file join $cases coils_tt.log]] lines]
    dict get [run_log::outcome $lines switching "tt coil=6.8u"] status
} -result voided

test outcome-crash {another ngspice error is a failure} -body {
    set lines [dict get [run_log::read [file join $cases coils_locked.log]] lines]
    dict get [run_log::outcome $lines switching slow_cold] status
} -result failed

test outcome-missing {a run with no line is missing} -body {
    set lines [dict get [run_log::read [file join $cases coils_tt.log]] lines]
    dict get [run_log::outcome $lines switching "tt coil=10u"] status
} -result missing

test outcome-prefix {slow does not take the line of slow_cold} -body {
    set lines {{switching slow_cold: fsw_mhz=1.2}}
    dict get [run_log::outcome $lines switching slow] status
} -result missing

test outcome-twice {two lines for one run fail} -body {
    run_log::outcome {{power tt: a=1} {power tt: a=2}} power tt
} -returnCodes error -match glob -result {more than one line*}

test figure-absent {a figure the run did not print fails} -body {
    run_log::figure [dict create status ok figures {fsw_mhz 1.2}] count
} -returnCodes error -result {the run printed no count}

test figure-none {a figure printed as none fails} -body {
    run_log::figure [dict create status ok figures {count none}] count
} -returnCodes error -result {count is none}

# COIL SWEEP

test row-ok {a run whose count matches} -body {
    run_row [dict create status ok figures {fsw_mhz 1.671 count 8 lx_edges_in_count_window 8 count_error_edges 0}]
} -result {1.671 8 8 0 ok}

test row-count-low {one edge missed by the counter} -body {
    run_row [dict create status ok figures {fsw_mhz 1.4 count 7 lx_edges_in_count_window 8 count_error_edges 1}]
} -result {1.4 7 8 1 {count wrong}}

test row-count-high {one edge too many, the error's other sign} -body {
    run_row [dict create status ok figures {fsw_mhz 1.4 count 9 lx_edges_in_count_window 8 count_error_edges -1}]
} -result {1.4 9 8 -1 {count wrong}}

test row-unread {an unread window is not a match} -body {
    lindex [run_row [dict create status ok figures {fsw_mhz 1.98 count -1 lx_edges_in_count_window -1 count_error_edges 1000}]] end
} -result {count unread}

test row-voided {a voided run has no figures} -body {
    run_row [dict create status voided text x]
} -result {- - - - voided}

test coil-sweep-record {every run of the logs in the record, with its coil} -body {
    set output [file join $scratch coil_sweep.rst]
    coil_sweep_main [list -output $output [file join $cases coils_tt.log] [file join $cases coils_locked.log]]
    set text [read_text $output]
    list [regexp {6\.8u +tt +- +- +- +- +voided} $text] [regexp {15u +tt +1\.1042 +6 +6 +0 +ok} $text] \
        [regexp {10u +slow +1\.4102 +7 +8 +1 +count wrong} $text] [regexp {10u +slow_cold +- .* failed} $text] \
        [regexp {time reversal} $text] [regexp {exited with code 1} $text]
} -result {1 1 1 1 1 1}

test coil-sweep-cut {a log cut short stops the record} -body {
    coil_sweep_main [list -output [file join $scratch cut.rst] [file join $cases coils_cut.log]]
} -returnCodes error -match glob -result {*exit code}

test coil-sweep-other-bench {a log of another bench stops the record} -body {
    coil_sweep_main [list -output [file join $scratch other.rst] [file join $cases crossed_power.log]]
} -returnCodes error -match glob -result {*runs power, not switching}

# CROSSED CORNERS

test crossed-record {corners described, a corner with no line named} -body {
    set output [file join $scratch crossed.rst]
    crossed_main [list -corners fast_hot_low,hot_high,slow_cold_high -output $output [file join $cases crossed_power.log]]
    set text [read_text $output]
    list [regexp {``hot_high``: tt, 3.6 V, 85 C, typical} $text] \
        [regexp {``slow_cold_high``: ss, 3.6 V, -40 C, wcs} $text] \
        [regexp {did not run corner ``slow_cold_high``} $text] \
        [regexp {``hot_high``: printed no line} $text] \
        [regexp {    power fast_hot_low: ron_p_ohm=0.8636} $text]
} -result {1 1 1 1 1}

test crossed-unknown-corner {a corner that the configuration lacks fails} -body {
    crossed_main [list -corners nokit_corner -output [file join $scratch unknown.rst] [file join $cases crossed_power.log]]
} -returnCodes error -result {corner nokit_corner is not in corners/crossed.toml}

test crossed-no-corners {the corner list is required} -body {
    crossed_main [list [file join $cases crossed_power.log]]
} -returnCodes error -match glob -result {usage:*}

cleanupTests
