package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root bench counter_sim.tcl]
set rtl [file join $root rtl edge_counter.sv]
source $script

proc run_bench {args} {
    global script root
    set folder [file join $root build tests counter_sim]
    file delete -force $folder
    file mkdir $folder
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh $script {*}$args 2>@1} output]
    return [list $code $output]
}

proc case {name} {
    global here
    return [file join $here cases $name]
}

# LOG READING
test log-clean {a clean log reads zero and zero} -body {
    counter_sim::read_log "test reset: failures so far 0\nfailures = 0\nunknown_outputs = 0\n"
} -result {failures 0 unknown_outputs 0}

test log-failures {failures and unknowns are read as printed} -body {
    counter_sim::read_log "FAIL bounds: window 2\nfailures = 12\nunknown_outputs = 3\n"
} -result {failures 12 unknown_outputs 3}

test log-progress-lines {progress lines that mention failures are not the count} -body {
    counter_sim::read_log "test train_1_mhz: failures so far 7\nunknown_outputs = 0\nfailures = 2\n"
} -result {failures 2 unknown_outputs 0}

test log-missing-unknowns {a log without the unknown count fails} -body {
    counter_sim::read_log "failures = 0\n"
} -returnCodes error -match glob -result {*unknown_outputs*}

test log-empty {an empty log fails} -body {
    counter_sim::read_log ""
} -returnCodes error -match glob -result {*failures*}

test log-garbled {a count that is not a number fails} -body {
    counter_sim::read_log "failures = x\nunknown_outputs = 0\n"
} -returnCodes error -match glob -result {*not a count*}

test log-negative {a negative count fails} -body {
    counter_sim::read_log "failures = -1\nunknown_outputs = 0\n"
} -returnCodes error -match glob -result {*not a count*}

test log-twice {a count printed twice fails} -body {
    counter_sim::read_log "failures = 0\nfailures = 4\nunknown_outputs = 0\n"
} -returnCodes error -match glob -result {*2 times*}

# WHOLE SCRIPT
test bench-failing {a bench that reports failures prints them and exits 0} -body {
    run_bench $rtl [case counter_failing.sv]
} -result {0 {FAIL bounds: window 2 LO 5 HI 200 gave IN_RANGE 1
failures = 3
unknown_outputs = 1}}

test bench-silent {a bench that ends without its counts fails with no figure} -body {
    lassign [run_bench $rtl [case counter_silent.sv]] code output
    list $code [regexp -line {^(failures|unknown_outputs) =} $output]
} -result {1 0}

test bench-compile-error {a compile error fails with no figure} -body {
    lassign [run_bench $rtl [case counter_broken.sv]] code output
    list $code [regexp -line {^(failures|unknown_outputs) =} $output]
} -result {1 0}

test bench-missing-source {a missing source file fails with no figure} -body {
    lassign [run_bench $rtl [case counter_absent.sv]] code output
    list $code [regexp -line {^(failures|unknown_outputs) =} $output]
} -result {1 0}

cleanupTests
