#!/usr/bin/env tclsh
# usage: tclsh scripts/transfer.tcl RUN_FOLDER VDD
# Prints the transfer table of a function bench run: input against fout on each range.

set here [file dirname [file normalize [info script]]]
source [file join $here figures.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/transfer.tcl RUN_FOLDER VDD"
    exit 2
}
lassign $argv folder vdd

set vin_min [figures::vin_min]

puts [format "%-10s %-10s %-14s %-14s" "share" "vin (V)" "fast (MHz)" "slow (MHz)"]
foreach share $figures::function_shares {
    set row {}
    foreach range {fast slow} {
        lassign [figures::point $folder ${range}_$share $vdd] frequency swings
        lappend row [expr {$swings ? [format %.3f [expr {$frequency / 1e6}]] : "stopped"}]
    }
    puts [format "%-10s %-10.3f %-14s %-14s" "[expr {round(100 * $share)}]%" \
        [expr {$vin_min + $figures::span * $share}] {*}$row]
}
