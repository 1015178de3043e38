package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]
set cases [file join $root tests cases]
tcltest::configure -tmpdir [file join [pwd] build tests]
file mkdir [tcltest::temporaryDirectory]

# synthetic waveforms

# square wave from 0 to vdd with 20 ps edges, as breakpoints; high for duty of each period
proc square {frequency duty stop {vdd 1.8}} {
    set period [expr {1.0 / $frequency}]
    set times {}
    set values {}
    for {set k 0} {$k * $period < $stop} {incr k} {
        set start [expr {$k * $period}]
        lappend times $start [expr {$start + 20e-12}] \
            [expr {$start + $duty * $period}] [expr {$start + $duty * $period + 20e-12}]
        lappend values 0.0 $vdd $vdd 0.0
    }
    return [list $times $values]
}

proc write_wave {folder name columns} {
    set channel [open [file join $folder $name.data] w]
    puts $channel [join [dict keys $columns] " "]
    set lists [dict values $columns]
    for {set i 0} {$i < [llength [lindex $lists 0]]} {incr i} {
        puts $channel [join [lmap list $lists {lindex $list $i}] " "]
    }
    close $channel
}

proc write_square {folder name frequency {duty 0.5} {stop 60e-9}} {
    lassign [square $frequency $duty $stop] times values
    write_wave $folder $name [dict create time $times v(fout) $values]
}

proc scratch {} {
    global scratch_count
    incr scratch_count
    set folder [file join [tcltest::temporaryDirectory] scratch$scratch_count]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# file reading

test read-good {a wrdata file reads into named columns} -body {
    set columns [measure::read_wrdata [file join $cases wrdata_good.data]]
    list [dict keys $columns] [expr {[lindex [dict get $columns v(fout)] 2] == 1.8}]
} -result {{time v(fout) i(vdd)} 1}

test read-missing {a missing file fails} -body {
    measure::read_wrdata [file join $cases no_such.data]
} -returnCodes error -match glob -result {no waveform file*}

test read-garbled {a field that is no number fails} -body {
    measure::read_wrdata [file join $cases wrdata_garbled.data]
} -returnCodes error -match glob -result {*is not a number}

test read-short {a line with a missing field fails} -body {
    measure::read_wrdata [file join $cases wrdata_short.data]
} -returnCodes error -match glob -result {*has 2 fields, not 3}

test read-empty {an empty file fails} -body {
    measure::read_wrdata [file join $cases wrdata_empty.data]
} -returnCodes error -match glob -result {*holds no waveform}

test column-missing {a column that is not there fails} -body {
    measure::column [dict create time {0 1}] v(fout)
} -returnCodes error -match glob -result {waveform has no column v(fout)*}

test vin-min-read {vin_min is read from a top level netlist} -body {
    figures::vin_min [file join $cases top_vin_min.spice]
} -result 0.25

test vin-min-missing {a netlist without vin_min fails} -body {
    figures::vin_min [file join $cases top_no_vin_min.spice]
} -returnCodes error -match glob -result {*sets no vin_min}

# edges, frequency, duty

test crossings-rise-fall {rising and falling crossings are told apart} -body {
    set times {0 1 2 3 4}
    set values {0 2 0 2 0}
    list [measure::crossings $times $values 1 rise] [measure::crossings $times $values 1 fall]
} -result {{0.5 2.5} {1.5 3.5}}

test frequency-known {a 100 MHz square reads 100 MHz} -body {
    lassign [square 100e6 0.5 60e-9] times values
    format %.4f [expr {[measure::frequency $times $values 1.8] / 1e6}]
} -result 100.0000

test frequency-double {a 200 MHz square does not read 100 MHz} -body {
    lassign [square 200e6 0.5 60e-9] times values
    format %.4f [expr {[measure::frequency $times $values 1.8] / 1e6}]
} -result 200.0000

test frequency-stopped {a flat output fails} -body {
    measure::frequency {0 1e-9 2e-9} {0 0 0} 1.8
} -returnCodes error -match glob -result {0 rising edges*}

test frequency-died {an output that stops after some periods has no frequency} -body {
    lassign [square 100e6 0.5 60e-9] times values
    lappend times 200e-9
    lappend values 0.0
    measure::frequency $times $values 1.8
} -returnCodes error -match glob -result {the output stopped after*}

test duty-low {a 30% high square reads 30%} -body {
    lassign [square 100e6 0.3 60e-9] times values
    format %.2f [measure::duty_pct $times $values 1.8]
} -result 30.00

test duty-high {a 70% high square reads 70%, so a swapped edge shows} -body {
    lassign [square 100e6 0.7 60e-9] times values
    format %.2f [measure::duty_pct $times $values 1.8]
} -result 70.00

test rail-full {a full swing is rail to rail} -body {
    lassign [square 100e6 0.5 60e-9] times values
    measure::rail_to_rail $times $values 1.8
} -result 1

test rail-partial {a swing from 0.3 to 1.5 V is not} -body {
    lassign [square 100e6 0.5 60e-9 1.2] times values
    measure::rail_to_rail $times [lmap value $values {expr {$value + 0.3}}] 1.8
} -result 0

test power-known {1 mA drawn from 1.8 V is 1.8 mW} -body {
    lassign [square 100e6 0.5 60e-9] times values
    set current [lmap time $times {expr {-1e-3}}]
    format %.4f [expr {1e3 * [measure::power $times $values $current 1.8]}]
} -result 1.8000

test power-sign {current into the supply reads as negative power} -body {
    lassign [square 100e6 0.5 60e-9] times values
    set current [lmap time $times {expr {1e-3}}]
    format %.4f [expr {1e3 * [measure::power $times $values $current 1.8]}]
} -result -1.8000

# start-up: two long periods of 20 ns, then 10 ns periods, enable at 5 ns
proc startup_wave {} {
    set times {}
    set values {}
    set edges {10e-9 30e-9 50e-9 60e-9 70e-9 80e-9 90e-9 100e-9 110e-9}
    foreach edge $edges {
        lappend times [expr {$edge - 1e-12}] [expr {$edge + 1e-12}] [expr {$edge + 4e-9}] [expr {$edge + 4.002e-9}]
        lappend values 0 1.8 1.8 0
    }
    return [list $times $values]
}

test mean-known {the mean of a ramp from 0 to 2 over its second half is 1.5} -body {
    format %.4f [measure::mean {0 1 2} {0 1 2} 1 2]
} -result 1.5000

test mean-inside {a window inside one step interpolates both ends} -body {
    format %.4f [measure::mean {0 4} {0 4} 1 3]
} -result 2.0000

test mean-outside {a window past the waveform fails} -body {
    measure::mean {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {the waveform does not cover*}

test last-periods-known {the last four periods of a 100 MHz square run from its rising edges} -body {
    lassign [square 100e6 0.5 60e-9] times values
    lmap time [measure::last_periods $times $values 1.8] {format %.2f [expr {1e9 * $time}]}
} -result {10.01 50.01}

test peak-inside {a peak between samples of the window is found} -body {
    measure::peak {0 1 2 3 4} {0 1 3 1 0} 0.5 3.5
} -result 3.0

test peak-ends {a window that cuts a ramp takes the interpolated end} -body {
    format %.2f [measure::peak {0 4} {0 4} 1 2.5]
} -result 2.50

test peak-before {a peak before the window is left out} -body {
    measure::peak {0 1 2 3 4} {5 1 2 1 0} 1 4
} -result 2.0

test peak-outside {a window past the waveform fails} -body {
    measure::peak {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {the waveform does not cover*}

test startup-known {start is the first edge of a settled period} -body {
    lassign [startup_wave] times values
    format %.3f [expr {1e9 * [measure::startup $times $values 1.8 5e-9]}]
} -result 45.000

test startup-unsettled {an output whose periods alternate never settles and fails} -body {
    set times {}
    set values {}
    set edge 10e-9
    foreach period {10 20 10 20 10 20 10 20 10} {
        set edge [expr {$edge + $period * 1e-9}]
        lappend times [expr {$edge - 1e-12}] [expr {$edge + 1e-12}] [expr {$edge + 2e-9}] [expr {$edge + 2.002e-9}]
        lappend values 0 1.8 1.8 0
    }
    measure::startup $times $values 1.8 5e-9
} -returnCodes error -match glob -result {no period settles*}

test startup-died {an output that starts and then stops fails} -body {
    lassign [startup_wave] times values
    lappend times 300e-9
    lappend values 0
    measure::startup $times $values 1.8 5e-9
} -returnCodes error -match glob -result {the output stopped after*}

# lines

test fit-exact {a straight line fits exactly} -body {
    lassign [measure::fit_line {0 1 2 3} {1 3 5 7}] slope intercept
    format "%.6f %.6f" $slope $intercept
} -result {2.000000 1.000000}

test fit-sign {a falling line has a negative slope} -body {
    lassign [measure::fit_line {0 1 2 3} {7 5 3 1}] slope intercept
    format "%.6f %.6f" $slope $intercept
} -result {-2.000000 7.000000}

test fit-short {one point fails} -body {
    measure::fit_line {1} {2}
} -returnCodes error -result {a line needs two points, not 1}

test fit-mismatched {unequal lists fail} -body {
    measure::fit_line {1 2 3} {2 3}
} -returnCodes error -result {3 inputs against 2 outputs}

test line-error-known {one point 1 off a line of five, full scale 100} -body {
    # the least-squares line is 10 x + 0.2, so the middle point lies 0.8 above it
    format %.4f [measure::line_error_pct {0 1 2 3 4} {0 10 21 30 40} 100]
} -result 0.8000

test line-error-below {a point 1 below the line reads the same as one above} -body {
    format %.4f [measure::line_error_pct {0 1 2 3 4} {0 10 19 30 40} 100]
} -result 0.8000

test zero-input-known {the line y = 2 x - 1 crosses zero at 0.5} -body {
    format %.4f [measure::zero_input {1 2 3} {1 3 5}]
} -result 0.5000

test slope-order {the slope keeps its sign whichever point comes first} -body {
    list [measure::slope 0.1 1 0.9 9] [measure::slope 0.9 9 0.1 1] [measure::slope 0.1 9 0.9 1]
} -result {10.0 10.0 -10.0}

test good-rising {five rising points that swing are all good} -body {
    measure::good_points {{1 1} {2 1} {3 1} {4 1} {5 1}}
} -result 5

test good-falling {falling points are not good after the first} -body {
    measure::good_points {{5 1} {4 1} {3 1} {2 1} {1 1}}
} -result 1

test good-no-swing {a point that does not swing is not good} -body {
    measure::good_points {{1 1} {2 0} {3 1}}
} -result 2

test count-error-both {the error is absolute whichever side the count lies} -body {
    list [measure::count_error 225 112e6 2e-6] [measure::count_error 223 112e6 2e-6]
} -result {1.0 1.0}

test count-error-gate {a gate of zero fails} -body {
    measure::count_error 225 112e6 0
} -returnCodes error -result {gate and frequency must be positive}

# bench figures from synthetic folders

test figures-gain-known {slopes of 10 to 1 give a ratio of 10} -body {
    set folder [scratch]
    write_square $folder fast_0.1 40e6 0.5 150e-9
    write_square $folder fast_0.9 200e6
    write_square $folder slow_0.1 4e6 0.5 1.5e-6
    write_square $folder slow_0.9 20e6 0.5 1.5e-6
    figures::gain $folder 1.8
} -output "ratio = 10\n"

test figures-gain-swapped {a slow range that falls with input fails} -body {
    set folder [scratch]
    write_square $folder fast_0.1 40e6 0.5 150e-9
    write_square $folder fast_0.9 200e6
    write_square $folder slow_0.1 20e6 0.5 1.5e-6
    write_square $folder slow_0.9 4e6 0.5 1.5e-6
    figures::gain $folder 1.8
} -returnCodes error -result {the slow range does not rise with input}

proc linear_folder {overdrive pair} {
    # f = 300 MHz per volt of overdrive above the line's zero
    set folder [scratch]
    foreach share {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1} {
        set frequency [expr {300e6 * ($overdrive + 0.5 * $share)}]
        write_square $folder fast_$share $frequency 0.5 80e-9
        write_square $folder slow_$share [expr {$frequency / 10}] 0.5 800e-9
    }
    write_wave $folder pair [dict create a 0.2 pair_overdrive $pair]
    return $folder
}

test figures-linearity-line {a straight transfer has no error and the line's overdrive} -body {
    set figures::printed {}
    figures::linearity [linear_folder 0.2 0.25] 1.8
    dict map {name value} $figures::printed {format %.3f $value}
} -output {*} -match glob -result {fast_error_pct 0.000 slow_error_pct 0.000 line_overdrive_mv 200.000 pair_overdrive_mv 250.000 overdrive_mv 200.000}

test figures-linearity-bent {a transfer that bends down by 3% of full scale reads more than 1%} -body {
    set folder [linear_folder 0.2 0.25]
    foreach share {0.8 0.9} {
        write_square $folder fast_$share [expr {0.97 * 300e6 * (0.2 + 0.5 * $share)}] 0.5 80e-9
    }
    set figures::printed {}
    figures::linearity $folder 1.8
    expr {[dict get $figures::printed fast_error_pct] > 1 && [dict get $figures::printed slow_error_pct] < 1e-6}
} -output {*} -match glob -result 1

test figures-linearity-pair {the pair's own overdrive bounds the figure when lower} -body {
    figures::linearity [linear_folder 0.2 0.08] 1.8
} -match glob -output {*overdrive_mv = 80
}

test figures-linearity-no-pair {a missing pair operating point fails} -body {
    set folder [linear_folder 0.2 0.25]
    file delete [file join $folder pair.data]
    figures::linearity $folder 1.8
} -returnCodes error -match glob -result {no waveform file*pair.data}

test figures-function-known {ten rising points that swing are ten good points} -body {
    set folder [scratch]
    foreach share {0 0.25 0.5 0.75 1} {
        write_square $folder fast_$share [expr {100e6 + 100e6 * $share}] 0.5 80e-9
        write_square $folder slow_$share [expr {10e6 + 10e6 * $share}] 0.5 800e-9
    }
    figures::function $folder 1.8
} -match glob -output {*good_points = 10
}

test figures-function-stopped {a stopped point is not good and does not fail the bench, and the point after it still rises above it} -body {
    set folder [scratch]
    foreach share {0 0.25 0.5 0.75 1} {
        write_square $folder fast_$share [expr {100e6 + 100e6 * $share}] 0.5 80e-9
        write_square $folder slow_$share [expr {10e6 + 10e6 * $share}] 0.5 800e-9
    }
    write_wave $folder fast_0.5 [dict create time {0 1e-9 80e-9} v(fout) {0 0 0}]
    figures::function $folder 1.8
} -match glob -output {*good_points = 9
}

proc tempco_folder {cold hot} {
    set folder [scratch]
    write_square $folder mid_-40 $cold 0.5 80e-9
    write_square $folder mid_27 100e6 0.5 80e-9
    write_square $folder mid_125 $hot 0.5 80e-9
    return $folder
}

test figures-tempco-both {a spread of 1.65% over 165 C is 100 ppm/C, whichever end is higher} -body {
    list [figures::tempco [tempco_folder 101.65e6 100e6] 1.8] [figures::tempco [tempco_folder 100e6 101.65e6] 1.8]
} -output "ppm_per_c = 100\nppm_per_c = 100\n" -result {{} {}}

test figures-fullscale-missing {a missing full-scale waveform fails} -body {
    figures::fullscale [scratch] 1.8
} -returnCodes error -match glob -result {no waveform file*fast_1.data}

for {set i 1} {$i <= $scratch_count} {incr i} {
    file delete -force [file join [tcltest::temporaryDirectory] scratch$i]
}
set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
tcltest::cleanupTests
puts "measure: $passed passed, $failed failed"
