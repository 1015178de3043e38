package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts icarus.tcl]
set cases [file join $root tests cases icarus]
tcltest::configure -tmpdir [file join [pwd] build tests]
file mkdir [tcltest::temporaryDirectory]
set folder [file join [tcltest::temporaryDirectory] icarus]

# summary line

test summary-known {the count of the summary line is read} -body {
    icarus::summary "ok   one case\nfailures = 12\n" failures
} -result 12

test summary-zero {a zero count reads as zero, not as a missing line} -body {
    icarus::summary "miss one case\nfailures = 0\n" failures
} -result 0

test summary-other-name {a line of another figure is not the summary} -body {
    icarus::summary "unknown_failures = 4\nfailures = 2\n" failures
} -result 2

test summary-missing {a log without the summary fails} -body {
    icarus::summary "ok   one case\n" failures
} -returnCodes error -match glob -result {*without its summary line*}

test summary-garbled {a summary that is no count fails} -body {
    icarus::summary "failures = x\n" failures
} -returnCodes error -match glob -result {*not a count}

test summary-negative {a negative summary is no count} -body {
    icarus::summary "failures = -1\n" failures
} -returnCodes error -match glob -result {*not a count}

test summary-twice {a summary printed twice fails} -body {
    icarus::summary "failures = 0\nfailures = 3\n" failures
} -returnCodes error -match glob -result {*printed failures 2 times}

# compile and run

test run-known {a bench that prints its summary runs, and its log is kept} -body {
    lassign [icarus::run $folder summary failures [list [file join $cases summary.sv]]] log value
    list $value [file exists [file join $folder summary.log]]
} -result {3 1}

test run-no-summary {a bench that ends without its summary fails} -body {
    icarus::run $folder no_summary failures [list [file join $cases no_summary.sv]]
} -returnCodes error -match glob -result {*without its summary line*}

test run-fatal {a bench that stops with an error fails, even after its summary} -body {
    icarus::run $folder fatal failures [list [file join $cases fatal.sv]]
} -returnCodes error -match glob -result {vvp stopped with exit code 1}

test run-broken {a bench that does not compile fails} -body {
    icarus::run $folder broken failures [list [file join $cases broken.sv]]
} -returnCodes error -match glob -result {iverilog failed*}

test run-missing {a missing source fails} -body {
    icarus::run $folder missing failures [list [file join $cases no_such.sv]]
} -returnCodes error -match glob -result {no source file*}

file delete -force $folder
set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
tcltest::cleanupTests
puts "icarus: $passed passed, $failed failed"
