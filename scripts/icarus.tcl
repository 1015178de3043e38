#!/usr/bin/env tclsh
# usage: tclsh scripts/icarus.tcl NAME FIGURE SOURCE... [--folder FOLDER]
# Compiles a self-checking Icarus bench, runs it and passes on its log. A bench that cannot be
# compiled, stops with an error or ends without one line "FIGURE = count" fails.

namespace eval icarus {}

# the count that a bench prints once as its summary
proc icarus::summary {text figure} {
    set found [regexp -all -inline -line "^\\s*$figure\\s*=\\s*(\\S*)\\s*$" $text]
    set values [lmap {line value} $found {set value}]
    if {[llength $values] == 0} {
        error "the bench ended without its summary line '$figure = count'"
    }
    if {[llength $values] > 1} {
        error "the bench printed $figure [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is digit -strict $value]} {
        error "$figure is '$value', not a count"
    }
    return [scan $value %d]
}

# compile into the folder, run, and return the log with the summary's count
proc icarus::run {folder name figure sources} {
    foreach source $sources {
        if {![file readable $source]} {
            error "no source file $source"
        }
    }
    file mkdir $folder
    set program [file join $folder $name.vvp]
    file delete $program
    if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set status [catch {exec vvp -n $program 2>@1} log options]
    set channel [open [file join $folder $name.log] w]
    puts $channel $log
    close $channel
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "vvp could not run: $log"
        }
        error "vvp stopped with exit code [lindex $code 2]"
    }
    return [list $log [summary $log $figure]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    if {[set at [lsearch -exact $argv --folder]] >= 0} {
        set folder [lindex $argv $at+1]
        set argv [lreplace $argv $at $at+1]
    }
    if {[llength $argv] < 3 || $folder eq ""} {
        puts stderr "usage: tclsh scripts/icarus.tcl NAME FIGURE SOURCE... \[--folder FOLDER\] (or SIGNOFF_DIR set)"
        exit 2
    }
    lassign $argv name figure
    if {[catch {icarus::run $folder $name $figure [lrange $argv 2 end]} result]} {
        if {[file exists [file join $folder $name.log]]} {
            set channel [open [file join $folder $name.log]]
            puts [read -nonewline $channel]
            close $channel
        }
        puts stderr "$name: $result"
        exit 1
    }
    puts [lindex $result 0]
}
