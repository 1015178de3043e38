package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
tcltest::configure -tmpdir [file join [pwd] build tests]
file mkdir [tcltest::temporaryDirectory]

proc scratch_file {name text} {
    set path [file join [tcltest::temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# an extracted core in miniature: two sinks (one listed source first), a mirror diode, the
# pair and a multivibrator device on sink_a
set core_text {* extracted
.subckt vfc_core vdd vss vg run slow drain_a drain_b
X0 sink_a xpair_ndrain vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
X1 vss xpair_ndrain sink_b vss sky130_fd_pr__nfet_01v8 w=10 l=1
X2 xpair_ndrain xpair_ndrain vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
X3 xpair_pdrain vg vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=4
X4 drain_a drain_b sink_a sink_a sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
C0 sink_a vss 1f
.ends vfc_core
}

# netlists

test probe-meters {the sinks' and the pair's drains move to the meters, nothing else does} -body {
    set text [model::probe_core $core_text]
    list [regexp -line {^X0 meter_a xpair_ndrain vss vss } $text] \
        [regexp -line {^X1 vss xpair_ndrain meter_b vss } $text] \
        [regexp -line {^X2 xpair_ndrain xpair_ndrain vss vss } $text] \
        [regexp -line {^X3 meter_pair vg vss vss } $text] \
        [regexp -line {^X4 drain_a drain_b sink_a sink_a } $text] \
        [regexp -line {^C0 sink_a vss 1f$} $text] \
        [regexp -line {^\.subckt vfc_core_probe vdd vss vg run slow drain_a drain_b sink_a sink_b meter_a meter_b xpair_pdrain meter_pair$} $text] \
        [regexp -line {^\.ends vfc_core_probe$} $text]
} -result {1 1 1 1 1 1 1 1}

test probe-no-sink {a core whose sink_b has no sink device fails} -body {
    model::probe_core [string map {"X1 vss xpair_ndrain sink_b" "X1 vss xpair_ndrain other"} $core_text]
} -returnCodes error -result {no device of the sink b found in vfc_core}

test probe-no-pair {a core with no pair device on vg fails} -body {
    model::probe_core [string map {"X3 xpair_pdrain vg" "X3 xpair_pdrain vx"} $core_text]
} -returnCodes error -result {no device of the pair found in vfc_core}

test probe-no-core {a netlist without vfc_core fails} -body {
    model::probe_core [string map {vfc_core vfc_other} $core_text]
} -returnCodes error -result {the netlist holds no vfc_core subcircuit}

test probe-ports {a core with other ports fails} -body {
    model::probe_core [string map {"drain_a drain_b\n" "drain_b drain_a\n"} $core_text]
} -returnCodes error -match glob -result {vfc_core has the ports*}

test fixture-cells {the fixture keeps the top level and drops the cells the netlist holds} -body {
    set netlist ".subckt vfc_shifter vdd vss vin vg\n.ends\n.subckt vfc_output vdd vss drain_a drain_b en run fout\n.ends\n"
    set text [model::fixture [file join $root benches fixture.spice] $netlist]
    list [regexp -line {^\.subckt vfc vdd} $text] [regexp -line {^\.include} $text] \
        [regexp -line {^\.subckt vfc_shifter} $text] [regexp -line {^\.param vin_min} $text] \
        [regexp {\$ROOT} $text]
} -result {1 0 0 1 0}

# printed figures

test figures-good {name = number lines are read, other lines skipped} -body {
    set path [scratch_file good.log "Circuit: x\nfast_0_hz = 3.5e+07\n  slow_0_hz=2e6\nno figure here\n"]
    measure::read_figures $path
} -result {fast_0_hz 3.5e+07 slow_0_hz 2e6}

test figures-garbled {a value that is no number fails} -body {
    measure::read_figures [scratch_file garbled.log "fast_0_hz = 3.5e+0x7\n"]
} -returnCodes error -match glob -result {*is not a number}

test figures-nan {a nan value fails} -body {
    measure::read_figures [scratch_file nan.log "fast_0_hz = nan\n"]
} -returnCodes error -match glob -result {*is not a number}

test figures-twice {a name printed twice fails} -body {
    measure::read_figures [scratch_file twice.log "fast_0_hz = 1\nfast_0_hz = 2\n"]
} -returnCodes error -match glob -result {*printed twice}

test figures-missing {a missing log fails} -body {
    measure::read_figures [file join [tcltest::temporaryDirectory] no_such.log]
} -returnCodes error -match glob -result {no log*}

# fits

test shifter-known {a shifter with gain 0.98 and offset 0.7 V is read back} -body {
    set vins {0.1 0.2 0.3 0.4 0.5}
    lassign [model::fit_shifter $vins [lmap v $vins {expr {0.98 * $v + 0.7}}]] gain offset
    format "%.4f %.4f" $gain $offset
} -result {0.9800 0.7000}

test shifter-falling {a vg that falls with vin fails} -body {
    set vins {0.1 0.2 0.3}
    model::fit_shifter $vins [lmap v $vins {expr {0.7 - $v}}]
} -returnCodes error -match glob -result {vg falls as vin rises*}

set law_vgs {0.85 0.95 1.05 1.15 1.25 1.35}
test square-known {a square law of 60 uA/V2 above 0.45 V is read back, not twice or half} -body {
    lassign [model::fit_square_law $law_vgs [lmap vg $law_vgs {expr {60e-6 * ($vg - 0.45) ** 2}}]] beta vth
    format "%.3f %.4f" [expr {1e6 * $beta}] $vth
} -result {60.000 0.4500}

test square-error {a current that leaves the square law at the top is not fitted onto it} -body {
    # the top two points held at the third's current, as a pair in triode would
    set currents [lmap vg $law_vgs {expr {60e-6 * (min($vg, 1.15) - 0.45) ** 2}}]
    lassign [model::fit_square_law $law_vgs $currents] beta vth
    expr {[model::fit_error_pct $law_vgs $currents $beta $vth] > 5}
} -result 1

test square-fit-error-known {the fit error is the worst distance in percent of the last current} -body {
    format %.3f [model::fit_error_pct {1.0 2.0} {1.1 4.0} 1.0 0.0]
} -result 2.500

test square-few {two points are too few for a square law} -body {
    model::fit_square_law {0.9 1.0} {1e-5 2e-5}
} -returnCodes error -match glob -result {a square law needs three points*}

test square-negative {a negative pair current fails} -body {
    model::fit_square_law {0.9 1.0 1.1} {1e-5 -2e-5 3e-5}
} -returnCodes error -match glob -result {*is not positive}

test square-falling {a pair current that falls as vg rises fails} -body {
    model::fit_square_law {0.9 1.0 1.1} {3e-5 2e-5 1e-5}
} -returnCodes error -match glob -result {*falls as vg rises}

test median-odd-even {the median of an odd and of an even count, in any order} -body {
    list [model::median {3 1 2}] [model::median {4 1 3 2}]
} -result {2 2.5}

test median-empty {no values fail} -body {
    model::median {}
} -returnCodes error -result {no values for a median}

test ratio-known {sinks at 1.1 times the pair read 1.1} -body {
    format %.4f [model::fit_ratio {1e-5 2e-5 4e-5} {1.1e-5 2.2e-5 4.4e-5}]
} -result 1.1000

test ratio-lengths {unequal lists fail} -body {
    model::fit_ratio {1e-5 2e-5} {1e-5}
} -returnCodes error -match glob -result {2 pair currents against 1 sink currents}

# a core run in miniature: 10 ns periods, the capacitor a triangle from -0.1 to 0.1 V that
# falls over the second half of each period, 20 uA in each sink and 18 uA in the pair
proc core_wave {{periods 10}} {
    set columns [dict create time {} v(drain_a) {} v(drain_b) {} v(sink_a) {} v(sink_b) {} \
        i(vmeter_a) {} i(vmeter_b) {} i(vmeter_pair) {}]
    for {set k 0} {$k <= $periods * 100} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set phase [expr {fmod($k, 100) / 100.0}]
        set cap [expr {$phase < 0.5 ? -0.1 + 0.4 * $phase : 0.1 - 0.4 * ($phase - 0.5)}]
        set drain [expr {$phase < 0.5 ? 0.2 : -0.2}]
        if {$k % 100 == 0} {
            set drain 0.0
        }
        dict lappend columns time $t
        dict lappend columns v(drain_a) [expr {1.2 + $drain / 2}]
        dict lappend columns v(drain_b) [expr {1.2 - $drain / 2}]
        dict lappend columns v(sink_a) [expr {0.5 + $cap / 2}]
        dict lappend columns v(sink_b) [expr {0.5 - $cap / 2}]
        dict lappend columns i(vmeter_a) 20e-6
        dict lappend columns i(vmeter_b) 20e-6
        dict lappend columns i(vmeter_pair) 18e-6
    }
    return $columns
}

test core-point-known {period, currents, swing and capacitance of a known run} -body {
    set point [model::core_point [core_wave]]
    format "%.3f %.2f %.2f %.4f %.1f" [expr {1e9 * [dict get $point period]}] [expr {1e6 * [dict get $point is]}] \
        [expr {1e6 * [dict get $point pair]}] [dict get $point swing] [expr {1e15 * [dict get $point capacitance]}]
} -result {10.000 20.00 18.00 0.2000 500.0}

test core-point-sinks {the sink current is the mean of two unequal sinks, whichever is higher} -body {
    set wave [core_wave]
    dict set wave i(vmeter_a) [lmap value [dict get $wave i(vmeter_a)] {expr {30e-6}}]
    set first [dict get [model::core_point $wave] is]
    set wave [core_wave]
    dict set wave i(vmeter_b) [lmap value [dict get $wave i(vmeter_b)] {expr {30e-6}}]
    format "%.2f %.2f" [expr {1e6 * $first}] [expr {1e6 * [dict get [model::core_point $wave] is]}]
} -result {25.00 25.00}

test core-point-stopped {a core that makes too few periods fails} -body {
    model::core_point [core_wave 3]
} -returnCodes error -match glob -result {the core gave * rising crossings, fewer than*}

test core-point-column {a run without the pair's meter fails} -body {
    model::core_point [dict remove [core_wave] i(vmeter_pair)]
} -returnCodes error -match glob -result {waveform has no column i(vmeter_pair)*}

test delay-known {a 10 ns period less a 3 ns ramp of 300 fF over 0.2 V at 20 uA leaves 2 ns} -body {
    format %.3f [expr {1e9 * [model::delay 10e-9 300e-15 0.2 20e-6]}]
} -result 2.000

test delay-zero-current {a zero sink current fails} -body {
    model::delay 10e-9 300e-15 0.2 0.0
} -returnCodes error -match glob -result {*must be positive}

# samples of 100 ps + 3 ps * sqrt(1 A) / sqrt(is), as 0.1 + 3 / sqrt(is / 1 uA) ns
set delay_currents {4e-6 9e-6 16e-6 25e-6 64e-6}
set delay_samples [lmap is $delay_currents {expr {100e-12 + 3e-15 / sqrt($is)}}]

test delay-fit-known {a known fixed part and regeneration time are read back} -body {
    lassign [model::fit_delay $delay_currents $delay_samples] a b
    format "%.3f %.4f" [expr {1e12 * $a}] [expr {1e15 * $b}]
} -result {100.000 3.0000}

test delay-fit-weighted {weights do not move a fit that is exact} -body {
    lassign [model::fit_delay $delay_currents $delay_samples {1 0.5 4 0 2}] a b
    format "%.3f %.4f" [expr {1e12 * $a}] [expr {1e15 * $b}]
} -result {100.000 3.0000}

test delay-fit-weight-picks {a zero weight leaves its sample out of the fit} -body {
    set samples [lreplace $delay_samples 0 0 5e-9]
    lassign [model::fit_delay $delay_currents $samples {0 1 1 1 1}] a b
    format "%.3f %.4f" [expr {1e12 * $a}] [expr {1e15 * $b}]
} -result {100.000 3.0000}

test delay-fit-one {one sample is too few for a delay fit} -body {
    model::fit_delay {4e-6} {1e-9}
} -returnCodes error -result {a delay fit needs two points, not 1}

test delay-fit-same {two samples at one current fail} -body {
    model::fit_delay {4e-6 4e-6} {1e-9 2e-9}
} -returnCodes error -result {the delay fit needs two different currents}

test delay-fit-zero-current {a sample at zero current fails} -body {
    model::fit_delay {0.0 4e-6} {1e-9 2e-9}
} -returnCodes error -match glob -result {*is not positive}

test delay-fit-lengths {unequal lists fail} -body {
    model::fit_delay {4e-6 9e-6} {1e-9}
} -returnCodes error -match glob -result {2 currents against 1 delays*}

test delay-residuals-known {rms and largest residual, and the largest share of a half period and where it is} -body {
    # +20 ps on a 1 ns half period and -10 ps on a 0.25 ns one, the rest on the law
    set samples [lmap value $delay_samples offset {0 20e-12 -10e-12 0 0} {expr {$value + $offset}}]
    lassign [model::delay_residuals $delay_currents $samples {1e-9 1e-9 0.25e-9 1e-9 1e-9} 100e-12 3e-15] rms worst pct index
    format "%.3f %.3f %.3f %d" [expr {1e12 * $rms}] [expr {1e12 * $worst}] $pct $index
} -result {10.000 20.000 4.000 2}

# comparison

test error-known {the worst of three points in percent of the transistors' last point} -body {
    format %.3f [model::error_pct {10 21 40} {10 20 40}]
} -result 2.500

test error-worst-last {a worse point after a better one is picked} -body {
    format %.3f [model::error_pct {10.2 20 40.8} {10 20 40}]
} -result 2.000

test error-worst-first {a worse point before a better one is picked} -body {
    format %.3f [model::error_pct {10.8 20 40.2} {10 20 40}]
} -result 2.000

test error-sign {a model below the transistors counts as much as one above} -body {
    list [format %.3f [model::error_pct {10 19 40} {10 20 40}]] [format %.3f [model::error_pct {10 21 40} {10 20 40}]]
} -result {2.500 2.500}

test error-lengths {unequal point counts fail} -body {
    model::error_pct {10 20} {10 20 40}
} -returnCodes error -match glob -result {2 model points against 3 transistor points}

test error-full-zero {a transistor full scale of zero fails} -body {
    model::error_pct {1 2} {0 0}
} -returnCodes error -match glob -result {*is not positive}

test error-garbled {a point that is no number fails} -body {
    model::error_pct {1 x 3} {1 2 3}
} -returnCodes error -match glob -result {*is no pair of numbers}

test error-empty {no points fail} -body {
    model::error_pct {} {}
} -returnCodes error -match glob -result {0 model points against 0 transistor points}

test converter-stopped {a converter whose fout stops reads 0 Hz} -body {
    set folder [file join [tcltest::temporaryDirectory] converter]
    file mkdir $folder
    set channel [open [file join $folder flat.data] w]
    puts $channel "time v(fout)\n0 0\n1e-9 0\n2e-9 0"
    close $channel
    model::converter_frequency $folder flat 1.8
} -result 0.0

test converter-garbled {a garbled converter waveform fails rather than reading 0 Hz} -body {
    set folder [file join [tcltest::temporaryDirectory] converter]
    set channel [open [file join $folder garbled.data] w]
    puts $channel "time v(fout)\n0 0\n1e-9 x"
    close $channel
    model::converter_frequency $folder garbled 1.8
} -returnCodes error -match glob -result {*is not a number}

test converter-missing {a missing converter waveform fails} -body {
    model::converter_frequency [file join [tcltest::temporaryDirectory] converter] no_such 1.8
} -returnCodes error -match glob -result {no waveform file*}

# running the simulators

proc fake_run {folder deck log code} {
    set channel [open [file join $folder $deck.log] w]
    puts -nonewline $channel $log
    close $channel
    return [list [open |[list sh -c "exit $code"] r] $deck]
}

test finish-timestep {a run that stops on its timestep names it, not only its exit status} -body {
    set folder [file join [tcltest::temporaryDirectory] finish]
    file mkdir $folder
    model::finish $folder [fake_run $folder stopped \
        "Reference value :  1.0e-10\rReference value :  1.1e-10doAnalyses: TRAN:  Timestep too small; time = 1.1e-10\ntran simulation(s) aborted\n" 1]
} -returnCodes error -result {ngspice stopped.sp: Timestep too small; time = 1.1e-10 (see stopped.log)}

test finish-status {a run that fails with a clean log still fails} -body {
    set folder [file join [tcltest::temporaryDirectory] finish]
    model::finish $folder [fake_run $folder crashed "Circuit: x\n" 1]
} -returnCodes error -match glob -result {ngspice crashed.sp failed: *}

test finish-error-line {an error line in the log of a run that exits cleanly fails} -body {
    set folder [file join [tcltest::temporaryDirectory] finish]
    model::finish $folder [fake_run $folder wrong "Circuit: x\nError: no such vector v(y)\n" 0]
} -returnCodes error -result {ngspice wrong.sp: Error: no such vector v(y) (see wrong.log)}

test finish-no-log {a run that exits cleanly but leaves no log fails} -body {
    set folder [file join [tcltest::temporaryDirectory] finish]
    file delete [file join $folder silent.log]
    model::finish $folder [list [open |[list sh -c "exit 0"] r] silent]
} -returnCodes error -match glob -result {ngspice silent.sp left no log*}

test finish-clean {a clean run passes} -body {
    set folder [file join [tcltest::temporaryDirectory] finish]
    model::finish $folder [fake_run $folder clean "Circuit: x\nNo. of Data Rows : 10\n" 0]
} -result {}

# parameter file and the model itself

set scalars [dict create shift_gain 1 shift_offset 0.5 pair_beta 1e-4 pair_vth 0.45 mirror_ratio 2 \
    c_fast 2e-13 c_slow 2e-12 delay_a_fast 1e-10 delay_b_fast 1.1313708e-12 delay_a_slow 3e-10 delay_b_slow 5.656854e-13]

test parameters-missing {a parameter file without delay_b_slow is not written} -body {
    model::write_parameters [file join [tcltest::temporaryDirectory] p.txt] \
        [dict remove $scalars delay_b_slow] {{4e-6 0.2 0.2} {40e-6 0.2 0.2}}
} -returnCodes error -result {no value for delay_b_slow}

test parameters-row {a table point with two values is not written} -body {
    model::write_parameters [file join [tcltest::temporaryDirectory] p.txt] $scalars {{4e-6 0.2}}
} -returnCodes error -match glob -result {a table point needs 3 values*}

tcltest::testConstraint icarus [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]

# vg = vin + 0.5, 100 uA/V2 above 0.45 V, ratio 2, 200 fF and 2 pF and a swing of 0.2 V: at
# vin = 0.15 V is = 8 uA, so the ramps are 5 and 50 ns. The delays are 0.1 + 0.4 ns fast and
# 0.3 + 0.2 ns slow, so the half periods are 5.5 and 50.5 ns and fout is a quarter of their inverse.
test model-known {the model's fout at the bottom of both ranges follows its equations} -constraints icarus -body {
    set folder [file join [tcltest::temporaryDirectory] model_known]
    file mkdir $folder
    set parameters [file join $folder p.txt]
    model::write_parameters $parameters $scalars {{4e-6 0.2 0.2} {40e-6 0.2 0.2}}
    set result [model::run_model $folder $parameters 0.15]
    format "%.4f %.5f" [expr {[lindex [dict get $result fast] 0] / 1e6}] [expr {[lindex [dict get $result slow] 0] / 1e6}]
} -result {45.4545 4.95050}

test model-rises {the model's fout rises over the span on both ranges} -constraints icarus -body {
    set folder [file join [tcltest::temporaryDirectory] model_known]
    set result [model::run_model $folder [file join $folder p.txt] 0.15]
    set rising 1
    foreach range {fast slow} {
        set points [dict get $result $range]
        foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
            if {$high <= $low} {set rising 0}
        }
    }
    set rising
} -result 1

test model-enable {fout ends its high time after en falls, stays low, and starts low after the clamp} -constraints icarus -body {
    set folder [file join [tcltest::temporaryDirectory] model_known]
    set vvp [file join $folder enable.vvp]
    exec iverilog -g2012 -o $vvp [file join $root rtl vfc_model.sv] [file join $root tests cases model enable_tb.sv] 2>@1
    set output [exec vvp -n $vvp +vfc_model_params=[file join $folder p.txt] 2>@1]
    if {![regexp -line {^failures = (\d+)$} $output -> failures]} {
        error "no failure count: $output"
    }
    if {$failures} {
        error $output
    }
    set failures
} -result 0

test model-garbled {a garbled parameter file stops the model} -constraints icarus -body {
    set folder [file join [tcltest::temporaryDirectory] model_known]
    set parameters [scratch_file garbled_params.txt "shift_gain 1\npair_beta x\n"]
    model::run_model $folder $parameters 0.15
} -returnCodes error -match glob -result {the model run failed*}

file delete -force [file join [tcltest::temporaryDirectory] model_known] [file join [tcltest::temporaryDirectory] converter] \
    [file join [tcltest::temporaryDirectory] finish]
foreach name {good.log garbled.log nan.log twice.log p.txt garbled_params.txt} {
    file delete -force [file join [tcltest::temporaryDirectory] $name]
}
set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
tcltest::cleanupTests
puts "model: $passed passed, $failed failed"
