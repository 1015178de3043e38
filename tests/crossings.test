package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts crossings.tcl]
set cases [file join $root tests cases crossings]
tcltest::configure -tmpdir [file join [pwd] build tests]
file mkdir [tcltest::temporaryDirectory]

proc check_named {name} {
    foreach check $crossings::checks {
        if {[dict get $check check] eq $name} {
            return $check
        }
    }
    error "no check $name"
}

proc case_run {bench corner} {
    global cases
    return [crossings::read_run [file join $cases runs $bench $corner]]
}

# a run with the given figures and a deck of the given lines
proc synthetic_run {figures {deck ""} {vdd 1.8}} {
    set printed [dict create]
    dict for {name value} $figures {
        dict set printed $name [list $value]
    }
    return [dict create figures $printed vdd $vdd conditions "tt, $vdd V, 27 C" deck $deck]
}

# configuration

test corners-order {corners come in the order of the configuration, and a top-level name is not one} -body {
    crossings::corners [file join $cases crossings.toml]
} -result {slow_cold fast_hot}

test corners-none {a configuration without corners fails} -body {
    crossings::corners [file join $cases runs bias slow_cold run.sp]
} -returnCodes error -match glob -result {*defines no corner}

test corners-missing {a missing configuration fails} -body {
    crossings::corners [file join $cases no_such.toml]
} -returnCodes error -match glob -result {no configuration*}

# reading runs

test read-known {figures, supply and conditions are read from a run} -body {
    set run [case_run bias slow_cold]
    list [crossings::figure $run overdrive_mv] [dict get $run vdd] [dict get $run conditions]
} -result {300 1.62 {ss, 1.62 V, -40 C}}

test read-no-log {a folder without a log is no run} -body {
    crossings::read_run [file join $cases no_log]
} -returnCodes error -result {no run}

test read-no-folder {a missing folder is no run} -body {
    crossings::read_run [file join $cases runs output fast_hot]
} -returnCodes error -result {no run}

test read-garbled {a figure that is no number fails} -body {
    crossings::read_run [file join $cases garbled]
} -returnCodes error -result {overdrive_mv = nan is not a number}

test read-no-supply {a deck without its supply fails} -body {
    crossings::read_run [file join $cases no_supply]
} -returnCodes error -result {the deck sets no supply}

test read-error {a run whose log holds an error line failed} -body {
    case_run swing fast_hot
} -returnCodes error -result {run failed: error: no settled oscillation at 8 uA}

test figure-twice {a figure printed twice fails} -body {
    crossings::figure [crossings::read_run [file join $cases twice]] overdrive_mv
} -returnCodes error -result {overdrive_mv is printed 2 times}

test figure-missing {a figure that was not printed fails} -body {
    crossings::figure [case_run bias slow_cold] gain_ratio
} -returnCodes error -result {no figure gain_ratio}

# worst values

test worst-min {the least value is the worst against a lower limit, in either order} -body {
    list [crossings::worst min {0.2 0.035 0.15}] [crossings::worst min {0.15 0.035 0.2}]
} -result {0.035 0.035}

test worst-max {the greatest value is the worst against an upper limit, in either order} -body {
    list [crossings::worst max {0.75 1.99}] [crossings::worst max {1.99 0.75}]
} -result {1.99 1.99}

test worst-window-low {the value nearest the lower edge of a window, in either order} -body {
    list [crossings::worst window {52.5 46} 45 55] [crossings::worst window {46 52.5} 45 55]
} -result {46 46}

test worst-window-high {the value nearest the upper edge of a window, in either order} -body {
    list [crossings::worst window {47 54} 45 55] [crossings::worst window {54 47} 45 55]
} -result {54 54}

test worst-window-outside {a value outside the window is worse than any inside} -body {
    list [crossings::worst window {0.97 1.062} 0.95 1.05] [crossings::worst window {1.062 0.94} 0.95 1.05]
} -result {1.062 1.062}

test worst-empty {no values fail} -body {
    crossings::worst min {}
} -returnCodes error -result {no value to judge}

# checks

test judge-expanded {the lowest source point over the deck's currents} -body {
    crossings::judge [check_named "lowest source point, every Is"] [case_run swing slow_cold]
} -result {0.035 0}

test judge-share-of-vdd {levels are in percent of the run's supply} -body {
    set run [case_run output slow_cold]
    list [crossings::judge [check_named "high level, every case"] $run] \
        [crossings::judge [check_named "low level, every case"] $run]
} -result {{92.6 1} {5.0 1}}

test judge-divider {a divide by two reads 0.5 and one that divides by four does not} -body {
    set check [check_named "fout over the core rate, every case"]
    set deck "set label = fast_large"
    list [crossings::judge $check [synthetic_run {fast_large_core_mhz 350 fast_large_fout_mhz 175} $deck]] \
        [crossings::judge $check [synthetic_run {fast_large_core_mhz 350 fast_large_fout_mhz 87.5} $deck]] \
        [crossings::judge $check [synthetic_run {fast_large_core_mhz 175 fast_large_fout_mhz 350} $deck]]
} -result {{0.500 1} {0.250 0} {2.000 0}}

test judge-window-edges {a duty cycle of 44.9% misses and one of 55.0% is met} -body {
    set check [check_named "duty cycle, every case"]
    set deck "set label = slow_large"
    list [crossings::judge $check [synthetic_run {slow_large_duty_pct 44.9} $deck]] \
        [crossings::judge $check [synthetic_run {slow_large_duty_pct 55.0} $deck]]
} -result {{44.9 0} {55.0 1}}

test judge-sign {a negative pair margin misses} -body {
    crossings::judge [check_named "pair Vds above its overdrive, top of the span"] [synthetic_run {pair_vds_over_vov_mv -3.2}]
} -result {-3 0}

test judge-stopped-point {a current whose frequency is missing counts as stopped} -body {
    set deck "set points = ( 3 5 8 )"
    crossings::judge [check_named "Is points that oscillate, fast range"] \
        [synthetic_run {core_mhz_is3 40 core_mhz_is8 100} $deck]
} -result {{2 of 3} 0}

test judge-zero-frequency {a current that prints a frequency of zero counts as stopped} -body {
    set deck "set points = ( 3 5 )"
    crossings::judge [check_named "Is points that oscillate, fast range"] \
        [synthetic_run {core_mhz_is3 40 core_mhz_is5 0} $deck]
} -result {{1 of 2} 0}

test judge-missing-figure {a check whose figure is missing fails} -body {
    set deck "set points = ( 3 5 )"
    crossings::judge [check_named "lowest source point, every Is"] [synthetic_run {source_low_v_is3 0.2} $deck]
} -returnCodes error -result {no figure source_low_v_is5}

test judge-no-keys {a deck that names no currents fails} -body {
    crossings::judge [check_named "lowest source point, every Is"] [synthetic_run {source_low_v_is3 0.2} "* no sweep"]
} -returnCodes error -match glob -result {the deck gives no keys*}

# the table

test table-case {every corner is judged, and a failed or missing run misses its checks} -body {
    set output [file join [tcltest::temporaryDirectory] crossings_table.rst]
    set missed [crossings::write_table [file join $cases crossings.toml] [file join $cases runs] $output]
    set channel [open $output]
    set text [read $channel]
    close $channel
    list $missed [lindex [split $text \n] 0] \
        [regexp {pair overdrive at vin_min\n\s+- at least 100 mV\n\s+- 300\n\s+- 80\n\s+- missed at fast_hot} $text] \
        [regexp {duty cycle, every case\n\s+- 45 to 55%\n\s+- 46.0\n\s+- no run\n\s+- missed at fast_hot} $text] \
        [regexp {Is points that oscillate, fast range\n\s+- every point\n\s+- 3 of 3\n\s+- run failed} $text] \
        [regexp {\- swing at fast_hot: run failed: error: no settled oscillation at 8 uA} $text]
} -result {12 {.. generated by scripts/crossings.tcl from the runs of make crossings; edit the script, not this file} 1 1 1 1}

test table-no-runs {a run folder with nothing in it misses every check} -body {
    set empty [file join [tcltest::temporaryDirectory] no_runs]
    file mkdir $empty
    crossings::write_table [file join $cases crossings.toml] $empty [file join [tcltest::temporaryDirectory] empty_table.rst]
} -result [llength $crossings::checks]

foreach name {crossings_table.rst empty_table.rst no_runs} {
    file delete -force [file join [tcltest::temporaryDirectory] $name]
}
set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
tcltest::cleanupTests
puts "crossings: $passed passed, $failed failed"
