package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# A SPICE number with its scale suffix, in seconds
proc spice_seconds {word} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?$} $word -> mantissa suffix]} {
        error "cannot read the time $word"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# The step limit of the deck's .tran and the output delay of its d_cosim model
proc cosim_timing {text} {
    if {![regexp -line -nocase {^\.tran[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)} $text -> step stop start limit]} {
        error "the deck has no .tran with a step limit"
    }
    if {![regexp -line -nocase {^\.model[ \t]+\S+[ \t]+d_cosim[ \t].*\mdelay[ \t]*=[ \t]*(\S+)} $text -> delay]} {
        error "the deck has no d_cosim model with a delay"
    }
    return [list [spice_seconds $limit] [spice_seconds $delay]]
}

test seconds-suffix {suffixes scale by their own power} -body {
    lmap word {2n 0.5u 5e-9} {format %.3g [spice_seconds $word]}
} -result {2e-09 5e-07 5e-09}

test seconds-garbled {a word that is not a time fails} -body {
    spice_seconds 2x
} -returnCodes error -result {cannot read the time 2x}

test timing-order {limit and delay are not swapped} -body {
    lmap value [cosim_timing ".tran 0.5n 8u 0 2n\n.model c d_cosim simulation=\"ivlng\" delay=5n\n"] {
        format %.3g $value
    }
} -result {2e-09 5e-09}

test timing-short-delay {a delay under the step limit is caught by the comparison below} -body {
    lassign [cosim_timing ".tran 0.5n 8u 0 2n\n.model c d_cosim delay=1n\n"] limit delay
    expr {$delay > $limit}
} -result 0

test timing-missing-limit {a .tran without a step limit fails} -body {
    cosim_timing ".tran 0.5n 8u\n.model c d_cosim delay=5n\n"
} -returnCodes error -result {the deck has no .tran with a step limit}

test timing-missing-delay {a d_cosim without a delay fails} -body {
    cosim_timing ".tran 0.5n 8u 0 2n\n.model c d_cosim simulation=\"ivlng\"\n"
} -returnCodes error -result {the deck has no d_cosim model with a delay}

# d_cosim cuts the analog step back to a counter output only when that output lies more
# than its delay before the step's end, and a cut step that the solver shortens again
# leaves Icarus ahead of ngspice. A delay above the step limit means no step is ever cut.
test switching-delay-above-step-limit {the switching deck's counter delay exceeds its step limit} -body {
    set channel [open [file join $root bench switching.spice]]
    set text [read $channel]
    close $channel
    lassign [cosim_timing $text] limit delay
    expr {$delay > $limit}
} -result 1

cleanupTests
