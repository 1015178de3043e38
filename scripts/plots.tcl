#!/usr/bin/env tclsh
# usage: tclsh scripts/plots.tcl RUN_FOLDER OUTPUT_PNG
# Plots fout against vin on both ranges at every corner, from the function and
# linearity runs of a signoff run (RUN_FOLDER is build/signoff/vfc/spec).

set here [file dirname [file normalize [info script]]]
source [file join $here figures.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plots.tcl RUN_FOLDER OUTPUT_PNG"
    exit 2
}
lassign $argv runs output

set vin_min [figures::vin_min]

set corners {tt 1.8 ss_cold 1.62 ss_hot 1.62 ff_cold 1.98 ff_hot 1.62}
set work [file join [file dirname $output] plots.work]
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
set output '$output'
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

exec gnuplot $script
file delete -force $work
puts "wrote $output"
