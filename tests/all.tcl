set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach test_file [lsort [glob -directory $here *.test]] {
    set log [file join [pwd] build tests [file rootname [file tail $test_file]].log]
    file mkdir [file dirname $log]
    set code [catch {exec tclsh $test_file >& $log} message]
    set text [read [set channel [open $log]]][close $channel]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total pass skip fail]} {
        puts "[file tail $test_file]: no tcltest summary, counted as a failure"
        puts $text
        incr failed
        continue
    }
    puts "[file tail $test_file]: $pass passed, $fail failed, $skip skipped"
    if {$skip > 0} {
        puts $text
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    if {$fail > 0 || $code} {
        puts $text
        if {$fail == 0} {
            incr failed
        }
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
