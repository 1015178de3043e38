#!/usr/bin/env tclsh
# usage: tclsh scripts/crossings.tcl CONFIG RUN_FOLDER OUTPUT_RST
# Judges the block benches of a crossings run and writes the results table.

package require Tcl 8.6

namespace eval crossings {
    # checks, with the % of a figure name expanded by each key
    variable checks {
        {bench bias check "shifter gain over the span" figure shifter_gain
            kind window low 0.95 high 1.05 format %.3f}
        {bench bias check "pair overdrive at vin_min" figure overdrive_mv
            kind min low 100 unit mV format %.0f}
        {bench bias check "pair Vds above its overdrive, top of the span" figure pair_vds_over_vov_mv
            kind min low 100 unit mV format %.0f}
        {bench bias check "pair Vds above Vdsat, top of the span" figure pair_vds_margin_mv
            kind min low 0 unit mV format %.0f}
        {bench bias check "shifter source Vsd, top of the span" figure source_vsd_mv
            kind min low 150 unit mV format %.0f}
        {bench bias check "shifter source Vsd above Vdsat, top of the span" figure source_vsd_margin_mv
            kind min low 0 unit mV format %.0f}
        {bench bias check "shifter bias, bottom and top of the span" figure shifter_bias_%_ua
            keys {list bottom top} kind max high 2 unit uA format %.2f}
        {bench swing check "Is points that oscillate, fast range" figure core_mhz_is%
            keys {deck {set points = \(([^)]*)\)}} kind all}
        {bench swing check "Is points that oscillate, slow range" figure slow_mhz_is%
            keys {deck {^\s*foreach ua ([0-9. ]+)$}} kind all}
        {bench swing check "lowest source point, every Is" figure source_low_v_is%
            keys {deck {set points = \(([^)]*)\)}} kind min low 0.10 unit V format %.3f}
        {bench swing check "drain common mode, every Is" figure drain_mid_v_is%
            keys {deck {set points = \(([^)]*)\)}} kind window low 0.65 high 1.25 unit V format %.2f}
        {bench output check "high level, every case" figure %_high_v over vdd scale 100
            keys {deck {^\s*set label = (\S+)$}} kind min low 90 unit "% of vdd" format %.1f}
        {bench output check "low level, every case" figure %_low_v over vdd scale 100
            keys {deck {^\s*set label = (\S+)$}} kind max high 10 unit "% of vdd" format %.1f}
        {bench output check "duty cycle, every case" figure %_duty_pct
            keys {deck {^\s*set label = (\S+)$}} kind window low 45 high 55 unit % format %.1f}
        {bench output check "fout over the core rate, every case" figure %_fout_mhz over %_core_mhz
            keys {deck {^\s*set label = (\S+)$}} kind window low 0.495 high 0.505 format %.3f}
        {bench output check "fout edges while en is low, every case" figure %_disabled_edges
            keys {deck {^\s*set label = (\S+)$}} kind max high 0 unit edges}
    }
    variable defaults {keys {} over "" scale 1 low "" high "" unit "" format %.3g}
}

# configuration

# corner names of a configuration, in its order
proc crossings::corners {path} {
    if {![file exists $path]} {
        error "no configuration $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set names {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
            set inside 0
        }
    }
    if {[llength $names] == 0} {
        error "$path defines no corner"
    }
    return $names
}

proc crossings::benches {} {
    variable checks
    set names {}
    foreach check $checks {
        set bench [dict get $check bench]
        if {$bench ni $names} {
            lappend names $bench
        }
    }
    return $names
}

# runs

# Reads one run folder: its figures, supply, conditions and deck, or fails.
proc crossings::read_run {folder} {
    set log [file join $folder run.log]
    set deck [file join $folder run.sp]
    if {![file exists $log] || ![file exists $deck]} {
        error "no run"
    }
    set channel [open $deck]
    set deck_text [read $channel]
    close $channel
    if {![regexp -line {^\.param vdd=(\S+)$} $deck_text -> vdd] || ![string is double -strict $vdd]} {
        error "the deck sets no supply"
    }
    if {![regexp -line {^\* run at (.+)$} $deck_text -> conditions]} {
        error "the deck names no corner"
    }

    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel
    set figures [dict create]
    set errors {}
    foreach line $lines {
        if {[regexp -nocase {^error} $line]} {
            lappend errors [string trim $line]
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$name = $value is not a number"
            }
            dict lappend figures $name $value
        }
    }
    # a failed measure comes before the deck's own message, which says more
    if {[llength $errors] > 0} {
        error "run failed: [lindex $errors end]"
    }
    if {[dict size $figures] == 0} {
        error "the run printed no figure"
    }
    return [dict create figures $figures vdd $vdd conditions $conditions deck $deck_text]
}

# One printed value of a figure; a figure printed twice is ambiguous and fails.
proc crossings::figure {run name} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "$name is printed [llength $values] times"
    }
    return [lindex $values 0]
}

# The keys that a check expands in its figure names.
proc crossings::keys {check run} {
    set source [dict get $check keys]
    if {$source eq ""} {
        return {""}
    }
    lassign $source how what
    if {$how eq "list"} {
        return [lrange $source 1 end]
    }
    set matches [regexp -all -line -inline $what [dict get $run deck]]
    set keys {}
    foreach {whole group} $matches {
        lappend keys {*}$group
    }
    if {[llength $keys] == 0} {
        error "the deck gives no keys for [dict get $check figure]"
    }
    return $keys
}

# Values of a check at one run, one for each key.
proc crossings::values {check run} {
    set values {}
    foreach key [keys $check $run] {
        set value [figure $run [string map [list % $key] [dict get $check figure]]]
        set over [dict get $check over]
        if {$over eq "vdd"} {
            set value [expr {double($value) / [dict get $run vdd]}]
        } elseif {$over ne ""} {
            set divisor [figure $run [string map [list % $key] $over]]
            if {$divisor == 0} {
                error "[string map [list % $key] $over] is zero"
            }
            set value [expr {double($value) / $divisor}]
        }
        lappend values [expr {[dict get $check scale] * $value}]
    }
    return $values
}

# judging

# The value nearest to failing: the least for a lower limit, the greatest for
# an upper one, and the one nearest an edge for a window.
proc crossings::worst {kind values {low ""} {high ""}} {
    if {[llength $values] == 0} {
        error "no value to judge"
    }
    set worst [lindex $values 0]
    foreach value $values {
        switch -- $kind {
            min {set worse [expr {$value < $worst}]}
            max {set worse [expr {$value > $worst}]}
            window {
                set worse [expr {min($value - $low, $high - $value) < min($worst - $low, $high - $worst)}]
            }
            default {error "no worst for kind $kind"}
        }
        if {$worse} {
            set worst $value
        }
    }
    return $worst
}

proc crossings::passes {kind value low high} {
    switch -- $kind {
        min {return [expr {$value >= $low}]}
        max {return [expr {$value <= $high}]}
        window {return [expr {$value >= $low && $value <= $high}]}
    }
    error "no limit of kind $kind"
}

# Judges a check at one run: the text of its cell and whether it is met.
# A point that stopped prints no frequency, so kind all counts a missing figure as stopped.
proc crossings::judge {check run} {
    variable defaults
    set check [dict merge $defaults $check]
    set kind [dict get $check kind]
    if {$kind eq "all"} {
        set keys [keys $check $run]
        set running 0
        foreach key $keys {
            set name [string map [list % $key] [dict get $check figure]]
            if {![catch {figure $run $name} value] && $value > 0} {
                incr running
            }
        }
        return [list "$running of [llength $keys]" [expr {$running == [llength $keys]}]]
    }
    set low [dict get $check low]
    set high [dict get $check high]
    set worst [worst $kind [values $check $run] $low $high]
    return [list [format [dict get $check format] $worst] [passes $kind $worst $low $high]]
}

proc crossings::limit {check} {
    variable defaults
    set check [dict merge $defaults $check]
    set unit [dict get $check unit]
    set suffix [expr {$unit eq "" || [string match %* $unit] ? $unit : " $unit"}]
    switch -- [dict get $check kind] {
        min {return "at least [dict get $check low]$suffix"}
        max {return "at most [dict get $check high]$suffix"}
        window {return "[dict get $check low] to [dict get $check high]$suffix"}
        all {return "every point"}
    }
}

# table

proc crossings::list_row {cells} {
    set text "   * - [lindex $cells 0]\n"
    foreach cell [lrange $cells 1 end] {
        append text "     - $cell\n"
    }
    return $text
}

# Judges every check at every corner and writes the table; returns the number
# of checks missed, where a missing or failed run misses every check it holds.
proc crossings::write_table {config runs output} {
    variable checks
    set corners [corners $config]

    foreach bench [benches] {
        foreach corner $corners {
            if {[catch {read_run [file join $runs $bench $corner]} run]} {
                set failed($bench,$corner) $run
            } else {
                set run_of($bench,$corner) $run
            }
        }
    }

    set text ".. generated by scripts/crossings.tcl from the runs of make crossings; edit the script, not this file\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n"
    append text [list_row {Corner Conditions}]
    foreach corner $corners {
        set conditions "no run"
        foreach bench [benches] {
            if {[info exists run_of($bench,$corner)]} {
                set conditions [dict get $run_of($bench,$corner) conditions]
                break
            }
        }
        append text [list_row [list $corner $conditions]]
    }

    append text "\n.. list-table::\n   :header-rows: 1\n\n"
    append text [list_row [list Bench Check Limit {*}$corners Status]]
    set missed 0
    set notes {}
    foreach check $checks {
        set bench [dict get $check bench]
        set cells [list $bench [dict get $check check] [limit $check]]
        set misses {}
        foreach corner $corners {
            if {[info exists failed($bench,$corner)]} {
                set cell [expr {$failed($bench,$corner) eq "no run" ? "no run" : "run failed"}]
                set met 0
            } elseif {[catch {judge $check $run_of($bench,$corner)} result]} {
                set cell "not judged"
                set met 0
                lappend notes "$bench at $corner, [dict get $check check]: $result"
            } else {
                lassign $result cell met
            }
            lappend cells $cell
            if {!$met} {
                lappend misses $corner
            }
        }
        if {[llength $misses] == 0} {
            lappend cells met
        } else {
            lappend cells "missed at [join $misses {, }]"
            incr missed
        }
        append text [list_row $cells]
    }

    foreach bench [benches] {
        foreach corner $corners {
            if {[info exists failed($bench,$corner)]} {
                lappend notes "$bench at $corner: $failed($bench,$corner)"
            }
        }
    }
    if {[llength $notes] > 0} {
        append text "\nRuns and figures that could not be judged:\n\n"
        foreach note $notes {
            append text "- $note\n"
        }
    }

    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    return $missed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/crossings.tcl CONFIG RUN_FOLDER OUTPUT_RST"
        exit 2
    }
    if {[catch {crossings::write_table {*}$argv} missed]} {
        puts stderr "crossings: $missed"
        exit 1
    }
    puts "crossings: [lindex $argv 2] written, $missed checks missed"
    exit [expr {$missed > 0}]
}
