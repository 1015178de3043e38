#!/usr/bin/env tclsh
# usage: tclsh scripts/plots.tcl RUN_FOLDER BEHAVIOUR_FOLDER OUTPUT_FOLDER
# Draws the datasheet's curves from the function, linearity and startup runs of a
# whole signoff run (RUN_FOLDER is build/signoff/vfc/spec): transfer.png,
# linearity.png and startup.png; and overrange.png from the overrange runs of the
# project's own configuration (BEHAVIOUR_FOLDER is build/signoff/behaviour/spec).

set here [file dirname [file normalize [info script]]]
source [file join $here figures.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/plots.tcl RUN_FOLDER BEHAVIOUR_FOLDER OUTPUT_FOLDER"
    exit 2
}
lassign $argv runs behaviour outputs

set vin_min [figures::vin_min]

set corners {tt 1.8 ss_cold 1.62 ss_hot 1.62 ff_cold 1.98 ff_hot 1.62}
set work [file join $outputs plots.work]
file mkdir $work

# one table for each corner and range: vin, fout in MHz
foreach {corner vdd} $corners {
    foreach range {fast slow} {
        set rows {}
        set sources [list [list [file join $runs function $corner] {0 0.25 0.5 0.75 1}] \
            [list [file join $runs linearity $corner] $figures::linearity_shares]]
        foreach source $sources {
            lassign $source folder shares
            foreach share $shares {
                lassign [figures::point $folder ${range}_$share $vdd] frequency swings
                if {$swings} {
                    lappend rows [list [expr {$vin_min + $figures::span * $share}] [expr {$frequency / 1e6}]]
                }
            }
        }
        set channel [open [file join $work $corner.$range.dat] w]
        foreach row [lsort -real -index 0 $rows] {
            puts $channel [join $row " "]
        }
        close $channel
    }
}

set script [file join $work transfer.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 900,380 font ',10' noenhanced
set output '[file join $outputs transfer.png]'
set multiplot layout 1,2
set grid
set key left top
set xlabel 'vin (V)'"
foreach {range title} {fast "Fast range" slow "Slow range"} {
    puts $channel "set title '$title'
set ylabel 'fout (MHz)'"
    set plots {}
    foreach {corner vdd} $corners {
        lappend plots "'$work/$corner.$range.dat' using 1:2 with linespoints title '$corner'"
    }
    puts $channel "plot [join $plots {, }]"
}
puts $channel "unset multiplot"
close $channel

# deviation from each range's best-fit line over 10 to 90% of the span
foreach {corner vdd} $corners {
    set folder [file join $runs linearity $corner]
    foreach range {fast slow} {
        set shares $figures::linearity_shares
        set frequencies [lmap share $shares {figures::frequency $folder ${range}_$share $vdd}]
        set full [figures::frequency $folder ${range}_1 $vdd]
        lassign [measure::fit_line $shares $frequencies] slope intercept
        set channel [open [file join $work $corner.$range.error.dat] w]
        foreach share $shares frequency $frequencies {
            puts $channel [format "%.4f %.4f" [expr {$vin_min + $figures::span * $share}] \
                [expr {100.0 * ($frequency - $slope * $share - $intercept) / $full}]]
        }
        close $channel
    }
}

set channel [open $script a]
puts $channel "set output '[file join $outputs linearity.png]'
set multiplot layout 1,2
set xlabel 'vin (V)'
set ylabel 'error (% of full scale)'"
foreach {range title} {fast "Fast range" slow "Slow range"} {
    puts $channel "set title '$title'"
    set plots {}
    foreach {corner vdd} $corners {
        lappend plots "'$work/$corner.$range.error.dat' using 1:2 with linespoints title '$corner'"
    }
    puts $channel "plot [join $plots {, }]"
}
puts $channel "unset multiplot"

# fout after en rises at vin_min, a trace for each corner lifted by 2 V
set index 0
foreach {corner vdd} $corners {
    set waveform [figures::load [file join $runs startup $corner] startup]
    set times [measure::column $waveform time]
    set enable [measure::crossings $times [measure::column $waveform v(en)] [expr {$vdd / 2.0}] rise]
    if {[llength $enable] != 1} {
        error "en rises [llength $enable] times at $corner, not once"
    }
    set channel_data [open [file join $work $corner.startup.dat] w]
    foreach time $times value [measure::column $waveform v(fout)] {
        set from_enable [expr {1e9 * ($time - [lindex $enable 0])}]
        if {$from_enable >= -20 && $from_enable <= 300} {
            puts $channel_data [format "%.4f %.4f" $from_enable [expr {$value + 2.0 * $index}]]
        }
    }
    close $channel_data
    incr index
}
puts $channel "set output '[file join $outputs startup.png]'
set size 1,1
set title 'fout after en rises, vin_min, fast range'
set xlabel 'time from en at vdd/2 (ns)'
set ylabel 'fout (V), each corner lifted by 2 V'
set key outside right
unset yrange"
set plots {}
foreach {corner vdd} $corners {
    lappend plots "'$work/$corner.startup.dat' using 1:2 with lines title '$corner'"
}
puts $channel "plot [join $plots {, }]"

# fast range from the top of the span to vdd, every step of the sweep
foreach {corner vdd} $corners {
    set folder [file join $behaviour overrange $corner]
    set steps [lsort -integer [lmap path [glob -directory $folder over_*.data] {
        regsub {^over_(\d+)\.data$} [file tail $path] {\1}
    }]]
    if {[llength $steps] < 2 || [lindex $steps end] != [llength $steps] - 1} {
        error "the over-range sweep at $corner holds steps $steps"
    }
    set channel_data [open [file join $work $corner.overrange.dat] w]
    foreach step $steps {
        lassign [figures::point $folder over_$step $vdd] frequency swings
        if {!$swings} {
            set frequency 0.0
        }
        puts $channel_data [format "%.4f %.4f" [expr {$vin_min + $figures::span * (1 + 0.1 * $step)}] [expr {$frequency / 1e6}]]
    }
    close $channel_data
}
puts $channel "set output '[file join $outputs overrange.png]'
set title 'fout above the span, fast range'
set xlabel 'vin (V)'
set ylabel 'fout (MHz)'
set key outside right"
set plots {}
foreach {corner vdd} $corners {
    lappend plots "'$work/$corner.overrange.dat' using 1:2 with linespoints title '$corner'"
}
puts $channel "plot [join $plots {, }]"
close $channel

exec gnuplot $script
file delete -force $work
puts "wrote transfer.png, linearity.png, startup.png and overrange.png in $outputs"
