package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts jitter.tcl]
set cases [file join $root tests cases noise]

# white density from 0 to 10 thz on a linear grid
proc white {density step count} {
    set frequencies {}
    set densities {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$i * $step}]
        lappend densities $density
    }
    return [list $frequencies $densities]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# averaging window

test jitter-window-white {white noise averaged over t has a variance of S^2 / 2t} -body {
    lassign [white 1e-12 1e8 100000] frequencies densities
    near [jitter::window_rms $frequencies $densities 1e-9] [expr {1e-12 * sqrt(1.0 / 2e-9)}] 0.02
} -result 1

test jitter-window-longer {four times the half period halves the averaged noise} -body {
    lassign [white 1e-12 1e8 100000] frequencies densities
    set short [jitter::window_rms $frequencies $densities 1e-9]
    set long [jitter::window_rms $frequencies $densities 4e-9]
    near [expr {$short / $long}] 2.0 0.02
} -result 1

test jitter-window-lengths {a spectrum with fewer densities than frequencies fails} -body {
    jitter::window_rms {1 2 3} {1e-12 1e-12} 1e-9
} -returnCodes error -match glob -result {3 frequencies against 2 densities}

test jitter-window-order {frequencies that do not rise fail} -body {
    jitter::window_rms {1e3 1e5 1e4} {1e-12 1e-12 1e-12} 1e-9
} -returnCodes error -match glob -result {frequencies do not rise*}

test jitter-window-period {a half period of zero fails} -body {
    jitter::window_rms {1e3 1e4} {1e-12 1e-12} 0
} -returnCodes error -match glob -result {half period must be positive*}

# period of fout

test jitter-period-known {1 ps from each source in every half period is 2.83 ps a period} -body {
    near [jitter::period_rms 1e-9 10e-6 10e-9 100e-6 100e-15] [expr {2.0 * sqrt(2.0) * 1e-12}] 1e-6
} -result 1

test jitter-period-both {3 ps from either source and 1 ps from the other give the same period jitter} -body {
    set current_first [jitter::period_rms 1e-9 10e-6 30e-9 100e-6 100e-15]
    set threshold_first [jitter::period_rms 1e-9 10e-6 10e-9 300e-6 100e-15]
    list [near $current_first [expr {2.0 * sqrt(10.0) * 1e-12}] 1e-6] \
        [near $threshold_first [expr {2.0 * sqrt(10.0) * 1e-12}] 1e-6]
} -result {1 1}

test jitter-period-current {no sink current fails} -body {
    jitter::period_rms 1e-9 0 10e-9 100e-6 100e-15
} -returnCodes error -match glob -result {current must be positive*}

# run log

test jitter-report-good {a noise run of known figures gives its jitter table} -body {
    jitter::report [file join $cases good] 40 160
} -output {*bottom*10.00*40.00*25.000*2.000*top*50.00*160.00*6.250*0.400*} -match glob

test jitter-report-garbled {a figure that is not a number fails} -body {
    jitter::report [file join $cases garbled] 40 160
} -returnCodes error -match glob -result {*threshold_rms_uv_0 = 'nan' is not a number}

test jitter-report-missing {a run without the threshold noise of the top fails} -body {
    jitter::report [file join $cases missing] 40 160
} -returnCodes error -match glob -output * -result {the noise bench printed no threshold_rms_uv_1}

test jitter-report-no-log {a folder without a run log fails} -body {
    jitter::report [file join $cases absent] 40 160
} -returnCodes error -match glob -result {no log*}

test jitter-report-fout {a point without a frequency fails} -body {
    jitter::report [file join $cases good] 0 160
} -returnCodes error -match glob -output * -result {fout of point 0 is '0'*}

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
tcltest::cleanupTests
puts "jitter: $passed passed, $failed failed"
