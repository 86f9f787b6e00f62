# The tracking bench: the tracking deck on the 1 MHz sine, and its post script on the
# deck's table. The deck's run at each corner is shared with the agreement bench, which
# runs the same deck on the same netlists (characterise::shared_deck_start), so whichever
# of the two benches asks first makes it. The table is linked into this bench's own
# folder, where the post script and the datasheet read it.
source [file join [file dirname [info script]] lib characterise.tcl]

proc main {} {
    set folder $::env(SIGNOFF_DIR)
    set root $characterise::root
    set job [characterise::shared_deck_start $folder tracking [file join $root bench tracking.spice]]
    characterise::shared_deck_finish $job {}

    set table [file join [lindex $job 0] tracking.dat]
    if {![file readable $table]} {
        return -code error "the tracking deck left no table in [lindex $job 0]"
    }
    set local [file join $folder tracking.dat]
    file delete $local
    if {[catch {file link -hard $local $table}]} {
        file copy $table $local
    }
    puts -nonewline [exec tclsh [file join $root bench tracking_post.tcl] -data $local 2>@ stderr]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main} message]} {
        puts stderr "tracking: $message"
        exit 1
    }
}
