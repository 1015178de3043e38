#!/usr/bin/env tclsh
# Runs every tests/*.test file in its own interpreter and totals the results.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach path [lsort [glob -directory $here *.test]] {
    set name [file rootname [file tail $path]]
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp -line {^\S+: (\d+) passed, (\d+) failed$} $output -> file_passed file_failed]} {
        puts "$name: no result line, counted as one failure"
        incr failed
        continue
    }
    incr passed $file_passed
    incr failed $file_failed
    if {$status && $file_failed == 0} {
        puts "$name: exited with an error, counted as one failure"
        incr failed
    }
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
