#!/usr/bin/env tclsh
# usage: tclsh scripts/jitter.tcl NOISE_FOLDER FOUT_BOTTOM_MHZ FOUT_TOP_MHZ
# Estimates the period jitter of fout from the noise bench, at the bottom and the
# top of the fast range, for the measured fout of each point.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]

namespace eval jitter {}

proc jitter::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the noise bench printed no $name"
    }
    return [dict get $figures $name]
}

# rms of a noise current averaged over one half period: the spectral density seen
# through the window |sin(pi f t) / (pi f t)|, integrated by trapezoids
proc jitter::window_rms {frequencies densities half_period} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "[llength $frequencies] frequencies against [llength $densities] densities"
    }
    if {$half_period <= 0} {
        error "half period must be positive, not $half_period"
    }
    set pi [expr {acos(-1.0)}]
    set total 0.0
    set last_f ""
    foreach f $frequencies density $densities {
        set x [expr {$pi * $f * $half_period}]
        set window [expr {$x == 0.0 ? 1.0 : sin($x) / $x}]
        set power [expr {($density * $window) ** 2}]
        if {$last_f ne ""} {
            if {$f <= $last_f} {
                error "frequencies do not rise at $f"
            }
            set total [expr {$total + 0.5 * ($power + $last_power) * ($f - $last_f)}]
        }
        set last_f $f
        set last_power $power
    }
    return [expr {sqrt($total)}]
}

# rms period jitter of fout, four half periods of the core. In each half period the
# averaged current noise moves the whole half period in proportion, and the threshold
# noise moves its end by the time the source ramp takes to cross it (slope Is / C).
proc jitter::period_rms {half_period current current_rms threshold_rms capacitance} {
    foreach {name value} [list current $current capacitance $capacitance] {
        if {$value <= 0} {
            error "$name must be positive, not $value"
        }
    }
    set from_current [expr {$half_period * $current_rms / $current}]
    set from_threshold [expr {$threshold_rms * $capacitance / $current}]
    return [expr {2.0 * hypot($from_current, $from_threshold)}]
}

proc jitter::report {folder fout_bottom_mhz fout_top_mhz} {
    set figures [measure::read_figures [file join $folder run.log]]
    set capacitance [expr {1e-15 * [figure $figures fast_ff]}]
    puts [format "%-8s %10s %10s %12s %12s %12s" point is_ua fout_mhz period_ns jitter_ps jitter_ppm]
    foreach point {0 1} fout_mhz [list $fout_bottom_mhz $fout_top_mhz] {
        if {![string is double -strict $fout_mhz] || $fout_mhz <= 0} {
            error "fout of point $point is '$fout_mhz', not a positive number"
        }
        set spectrum [measure::read_wrdata [file join $folder current_noise_$point]]
        set half_period [expr {0.25e-6 / $fout_mhz}]
        set current_rms [window_rms [measure::column $spectrum frequency] \
            [measure::column $spectrum onoise_spectrum] $half_period]
        set current [expr {1e-6 * [figure $figures is_ua_$point]}]
        set threshold_rms [expr {1e-6 * [figure $figures threshold_rms_uv_$point]}]
        set jitter [period_rms $half_period $current $current_rms $threshold_rms $capacitance]
        set period [expr {4.0 * $half_period}]
        puts [format "%-8s %10.2f %10.2f %12.3f %12.3f %12.0f" [expr {$point ? "top" : "bottom"}] \
            [expr {1e6 * $current}] $fout_mhz [expr {1e9 * $period}] [expr {1e12 * $jitter}] \
            [expr {1e6 * $jitter / $period}]]
    }
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/jitter.tcl NOISE_FOLDER FOUT_BOTTOM_MHZ FOUT_TOP_MHZ"
        exit 2
    }
    jitter::report {*}$argv
}
