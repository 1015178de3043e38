#!/usr/bin/env tclsh
# usage: tclsh scripts/figures.tcl BENCH [FOLDER]
# Prints the figures of one bench from the waveforms that its deck wrote.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]

namespace eval figures {
    # shares of the span, as the decks name their files
    variable function_shares {0 0.25 0.5 0.75 1}
    variable linearity_shares {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}
    variable span 0.5
    # the counter's gate: gate_cycles of the reference clock in the cosim wrapper
    variable gate_cycles 100
    variable printed {}
    variable netlist [file join [file dirname [file dirname [file normalize [info script]]]] ip vfc.spice]
}

# the bottom of the input span, from the top level netlist
proc figures::vin_min {{path ""}} {
    if {$path eq ""} {
        set path $figures::netlist
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s+vin_min\s*=\s*([0-9.eE+-]+)\s*$} $text -> value]} {
        error "$path sets no vin_min"
    }
    return $value
}

proc figures::load {folder name} {
    return [measure::read_wrdata [file join $folder $name.data]]
}

proc figures::fout {waveform} {
    return [list [measure::column $waveform time] [measure::column $waveform v(fout)]]
}

proc figures::say {name value} {
    variable printed
    dict set printed $name $value
    puts [format "%s = %.6g" $name $value]
}

# frequency of a point, or zero where fout does not oscillate rail to rail
proc figures::point {folder name vdd} {
    lassign [fout [load $folder $name]] times values
    set from [expr {[lindex $times end] / 2.0}]
    set swings [measure::rail_to_rail $times $values $vdd $from]
    if {[catch {measure::frequency $times $values $vdd} frequency]} {
        set frequency 0.0
        set swings 0
    }
    return [list $frequency $swings]
}

proc figures::frequency {folder name vdd} {
    lassign [fout [load $folder $name]] times values
    return [measure::frequency $times $values $vdd]
}

proc figures::function {folder vdd} {
    variable function_shares
    set good 0
    foreach range {fast slow} {
        set points {}
        foreach share $function_shares {
            set point [point $folder ${range}_$share $vdd]
            lappend points $point
            say ${range}_[expr {round(100 * $share)}]_mhz [expr {[lindex $point 0] / 1e6}]
        }
        incr good [measure::good_points $points]
    }
    say good_points $good
}

proc figures::fullscale {folder vdd} {
    set waveform [load $folder fast_1]
    lassign [fout $waveform] times values
    set current [measure::column $waveform i(vdd)]
    say fout_mhz [expr {[measure::frequency $times $values $vdd] / 1e6}]
    say duty_pct [measure::duty_pct $times $values $vdd]
    say power_mw [expr {[measure::power $times $values $current $vdd] * 1e3}]
}

proc figures::gain {folder vdd} {
    foreach range {fast slow} {
        set low [frequency $folder ${range}_0.1 $vdd]
        set high [frequency $folder ${range}_0.9 $vdd]
        set slope($range) [measure::slope 0.1 $low 0.9 $high]
    }
    if {$slope(slow) <= 0} {
        error "the slow range does not rise with input"
    }
    say ratio [expr {$slope(fast) / $slope(slow)}]
}

proc figures::linearity {folder vdd} {
    variable linearity_shares
    variable span
    foreach range {fast slow} {
        set frequencies [lmap share $linearity_shares {frequency $folder ${range}_$share $vdd}]
        set full [frequency $folder ${range}_1 $vdd]
        say ${range}_error_pct [measure::line_error_pct $linearity_shares $frequencies $full]
        if {$range eq "fast"} {
            set line_overdrive [expr {-$span * [measure::zero_input $linearity_shares $frequencies]}]
        }
    }

    # the line's intercept moves below the pair's threshold where the delay
    # bends the top down, so the pair's own vgs - vth bounds the figure too
    set pair [measure::column [load $folder pair] pair_overdrive]
    if {[llength $pair] != 1} {
        error "pair.data holds [llength $pair] values, not one"
    }
    say line_overdrive_mv [expr {1e3 * $line_overdrive}]
    say pair_overdrive_mv [expr {1e3 * [lindex $pair 0]}]
    say overdrive_mv [expr {1e3 * min($line_overdrive, [lindex $pair 0])}]
}

# the one rise of en through half the supply
proc figures::enable_rise {waveform vdd} {
    set times [measure::column $waveform time]
    set enable [measure::crossings $times [measure::column $waveform v(en)] [expr {$vdd / 2.0}] rise]
    if {[llength $enable] != 1} {
        error "en rises [llength $enable] times, not once"
    }
    return [lindex $enable 0]
}

proc figures::startup {folder vdd} {
    set waveform [load $folder startup]
    lassign [fout $waveform] times values
    set enable [enable_rise $waveform $vdd]

    # the run must start from the clamped state
    set low_until [lindex [measure::crossings $times [measure::column $waveform v(en)] [expr {0.01 * $vdd}] rise] 0]
    set run [measure::peak $times [measure::column $waveform v(xdut.run)] 0 $low_until]
    if {$run > 0.1 * $vdd} {
        error "run reaches [format %.3g $run] V before en rises, so the core does not start clamped"
    }
    say start_ns [expr {1e9 * [measure::startup $times $values $vdd $enable]}]

    # supply current with en low, over the 10 ns before en starts to rise
    set current [measure::column $waveform i(vdd)]
    say standby_ua [expr {-1e6 * [measure::mean $times $current [expr {$low_until - 10e-9}] $low_until]}]
}

# start-up from en after the supply ramp, with no initial condition
proc figures::powerup {folder vdd} {
    set waveform [load $folder powerup]
    lassign [fout $waveform] times values
    say start_ns [expr {1e9 * [measure::startup $times $values $vdd [enable_rise $waveform $vdd]]}]
}

proc figures::cosim {folder vdd} {
    variable gate_cycles
    set waveform [load $folder cosim]
    lassign [fout $waveform] times values
    set clock [measure::frequency $times [measure::column $waveform v(clk)] $vdd]
    set gate [expr {$gate_cycles / $clock}]

    # count and done are the bridged counter outputs, read once done is high
    set done [measure::column $waveform v(done)]
    set index [lsearch -exact [lmap level $done {expr {$level > $vdd / 2.0}}] 1]
    if {$index < 0} {
        error "done never rises"
    }
    set index [expr {min($index + 1, [llength $done] - 1)}]
    set count 0
    for {set bit 0} {$bit < 16} {incr bit} {
        set level [lindex [measure::column $waveform v(count$bit)] $index]
        if {$level > $vdd / 2.0} {
            incr count [expr {1 << $bit}]
        }
    }

    set frequency [measure::frequency $times $values $vdd 40]
    say count $count
    say fout_mhz [expr {$frequency / 1e6}]
    say count_error [measure::count_error $count $frequency $gate]
}

proc figures::tempco {folder vdd} {
    foreach temperature {-40 27 125} {
        set frequency($temperature) [frequency $folder mid_$temperature $vdd]
    }
    set values [lsort -real [list $frequency(-40) $frequency(27) $frequency(125)]]
    set spread [expr {[lindex $values end] - [lindex $values 0]}]
    say ppm_per_c [expr {1e6 * $spread / $frequency(27) / 165.0}]
}

# fast range from the top of the span to vdd in steps of a tenth of the span, as the deck
# writes them; a step where fout stops counts as 0 MHz
proc figures::overrange {folder vdd} {
    variable span
    set top [expr {[vin_min] + $span}]
    set steps [expr {int(floor(($vdd + 1e-3 - $top) / (0.1 * $span))) + 1}]
    if {$steps < 2} {
        error "vdd $vdd leaves no input above the span"
    }

    set frequencies {}
    set stopped 0
    for {set step 0} {$step < $steps} {incr step} {
        lassign [point $folder over_$step $vdd] frequency swings
        if {!$swings || $frequency <= 0} {
            set frequency 0.0
            incr stopped
        }
        lappend frequencies $frequency
    }

    set full [lindex $frequencies 0]
    if {$full <= 0} {
        error "fout stops at the top of the span"
    }
    set sorted [lsort -real $frequencies]
    say fullscale_mhz [expr {$full / 1e6}]
    say lowest_pct [expr {100.0 * [lindex $sorted 0] / $full}]
    say highest_mhz [expr {[lindex $sorted end] / 1e6}]
    say stopped_steps $stopped
}

# times between successive crossings of half the supply, each as start, end and the level
# held, high or low; with open set, the stretches before the first and after the last
# crossing count too
proc figures::pulses {times values vdd {open 0}} {
    set level [expr {$vdd / 2.0}]
    set edges {}
    foreach direction {rise fall} {
        foreach time [measure::crossings $times $values $level $direction] {
            lappend edges [list $time $direction]
        }
    }
    set edges [lsort -real -index 0 $edges]
    set result {}
    if {$open && [llength $edges] > 0} {
        set held [expr {[lindex $edges 0 1] eq "rise" ? "low" : "high"}]
        lappend result [list [lindex $times 0] [lindex $edges 0 0] $held]
    }
    foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        lappend result [list [lindex $edge 0] [lindex $next 0] [expr {[lindex $edge 1] eq "rise" ? "high" : "low"}]]
    }
    if {$open && [llength $edges] > 0} {
        set held [expr {[lindex $edges end 1] eq "rise" ? "high" : "low"}]
        lappend result [list [lindex $edges end 0] [lindex $times end] $held]
    }
    return $result
}

proc figures::running_period {folder vdd} {
    lassign [fout [load $folder running]] times values
    return [expr {1.0 / [measure::frequency $times $values $vdd]}]
}

proc figures::enable {folder vdd} {
    set period [running_period $folder $vdd]
    set shortest ""
    set stop 0.0
    foreach phase {0 1 2 3 4 5 6 7} {
        set waveform [load $folder phase_$phase]
        lassign [fout $waveform] times values
        set enable [measure::column $waveform v(en)]
        set falls [measure::crossings $times $enable [expr {$vdd / 2.0}] fall]
        set rises [measure::crossings $times $enable [expr {$vdd / 2.0}] rise]
        if {[llength $falls] != 1 || [llength $rises] != 2} {
            error "en falls [llength $falls] and rises [llength $rises] times in phase $phase, not once and twice"
        }
        set disabled [lindex $falls 0]
        set enabled [lindex $rises 1]

        # run must fall while en is low
        set run [measure::column $waveform v(xdut.run)]
        set lowest [expr {-[measure::peak $times [lmap level $run {expr {-$level}}] $disabled $enabled]}]
        if {$lowest > 0.1 * $vdd} {
            error "run stays at [format %.3g $lowest] V or more while en is low in phase $phase"
        }

        # every high and low time from the first rise on, but for the low time that holds the
        # re-enable; the converter must run again after it
        set falls_before [lmap edge [measure::crossings $times $values [expr {$vdd / 2.0}] fall] {
            expr {$edge < $enabled ? $edge : [continue]}
        }]
        set restarts [lmap edge [measure::crossings $times $values [expr {$vdd / 2.0}] rise] {
            expr {$edge > $enabled ? $edge : [continue]}
        }]
        if {[llength $restarts] < 4} {
            error "fout rises [llength $restarts] times after en rises again in phase $phase"
        }
        foreach pulse [pulses $times $values $vdd] {
            lassign $pulse start end held
            if {$start < $enabled && $end > $enabled} {
                continue
            }
            set width [expr {$end - $start}]
            if {$shortest eq "" || $width < $shortest} {
                set shortest $width
            }
        }
        set stop [expr {max($stop, [lindex $falls_before end] - $disabled)}]
    }
    say shortest_pulse_ns [expr {1e9 * $shortest}]
    say stop_ns [expr {1e9 * $stop}]
    say period_ns [expr {1e9 * $period}]
    say pulse_ratio [expr {$shortest / $period}]
}

proc figures::enable_stalled {folder vdd} {
    set period [running_period $folder $vdd]
    set waveform [load $folder stalled]
    lassign [fout $waveform] times values
    set run [measure::column $waveform v(xdut.run)]
    if {[lindex $values 0] < $vdd / 2.0 || [lindex $run 0] < $vdd / 2.0} {
        error "the stalled run starts with fout at [format %.3g [lindex $values 0]] V and run at [format %.3g [lindex $run 0]] V, not both high"
    }
    set shortest ""
    foreach pulse [pulses $times $values $vdd 1] {
        lassign $pulse start end
        if {$shortest eq "" || $end - $start < $shortest} {
            set shortest [expr {$end - $start}]
        }
    }
    if {$shortest eq ""} {
        error "fout never falls in the stalled run"
    }
    # en is low from the start, so the timeout is the time to its first expiry
    set timeout [lindex [measure::crossings $times [measure::column $waveform v(xdut.xoutput.expired)] [expr {$vdd / 2.0}] rise] 0]
    if {$timeout eq ""} {
        error "the timeout never expires in the stalled run"
    }
    set run_fall [lindex [measure::crossings $times $run [expr {$vdd / 2.0}] fall] 0]
    if {$run_fall eq ""} {
        set run_fall [lindex $times end]
    }
    say stalled_fout_high [expr {[lindex $values end] > $vdd / 2.0}]
    say stalled_run_high [expr {[lindex $run end] > $vdd / 2.0}]
    say stalled_shortest_pulse_ns [expr {1e9 * $shortest}]
    say stalled_pulse_ratio [expr {$shortest / $period}]
    say period_ns [expr {1e9 * $period}]
    say timeout_ns [expr {1e9 * $timeout}]
    say run_fall_ns [expr {1e9 * $run_fall}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/figures.tcl BENCH \[FOLDER\]"
        exit 2
    }
    set bench [lindex $argv 0]
    if {$bench ni {function fullscale gain linearity startup powerup cosim tempco overrange enable enable_stalled}} {
        puts stderr "no figures for bench $bench"
        exit 2
    }
    if {[llength $argv] == 2} {
        set folder [lindex $argv 1]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "SIGNOFF_DIR is not set and no folder was given"
        exit 2
    }
    if {![info exists env(SIGNOFF_VDD)]} {
        puts stderr "SIGNOFF_VDD is not set"
        exit 2
    }
    if {[catch {figures::$bench $folder $env(SIGNOFF_VDD)} message]} {
        puts stderr "figures of $bench: $message"
        exit 1
    }
}
