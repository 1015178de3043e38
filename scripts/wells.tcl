#!/usr/bin/env tclsh
# usage: tclsh scripts/wells.tcl, as the wells bench of signoff, which sets SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD
# Prints the current and the largest forward bias of the loads' well, with the converter
# running at full scale and with en held low.

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

namespace eval wells {
    variable well load_well
    variable meter vwell_meter
    variable metered load_well_metered
    # tran step and length: full scale on the fast range, then en held low
    variable running_tran {20p 200n}
    variable clamped_tran {100p 100n}
    # the clamped run is read over its second half, long after the well has settled
    variable clamped_from 50e-9
    # whole periods of fout over which the running well is measured
    variable periods 4
}

# netlists

# lines of a netlist, with continuation lines joined to the line they continue
proc wells::lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string match {+*} $line] && [llength $result] > 0} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# The netlist with the bulk of every MOS device on load_well moved to a net of its own, which
# a zero-volt meter joins to load_well in each subcircuit that holds such a device. Returns the
# text and a dict from each of those subcircuits to its devices and the nets of their drains
# and sources, the p+ junctions into the well. Fails where no device is on load_well.
proc wells::rewrite {text} {
    variable well
    variable meter
    variable metered
    foreach name [list $meter $metered] {
        if {[regexp -nocase "\\m$name\\M" $text]} {
            error "the netlist already uses the name $name"
        }
    }

    set result {}
    set sites [dict create]
    set cell ""
    foreach line [lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set cell [string tolower [lindex $fields 1]]
        } elseif {$first eq ".ends"} {
            if {[dict exists $sites $cell]} {
                lappend result "$meter $metered $well 0"
            }
            set cell ""
        } elseif {[regexp {^[xm]} $first] && [llength $fields] >= 6
                && [string tolower [lindex $fields 4]] eq $well
                && [string match -nocase {*fet*} [lindex $fields 5]]} {
            if {$cell eq ""} {
                error "device [lindex $fields 0] on $well lies outside every subcircuit"
            }
            dict update sites $cell site {
                dict lappend site devices [lindex $fields 0]
                foreach net [list [lindex $fields 1] [lindex $fields 3]] {
                    set net [string tolower $net]
                    if {![dict exists $site nets] || $net ni [dict get $site nets]} {
                        dict lappend site nets $net
                    }
                }
            }
            lset fields 4 $metered
            set line [join $fields " "]
        }
        lappend result $line
    }
    if {[dict size $sites] == 0} {
        error "no device has its bulk on $well"
    }
    return [list [join $result \n] $sites]
}

# The subcircuits of a deck, each with its ports and its instances of other cells; the
# instances of the top level stand under the empty name. An instance is its name, its nodes
# and its cell.
proc wells::cells {text} {
    set cells [dict create "" [dict create ports {} instances {}]]
    set cell ""
    foreach line [lines $text] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $fields 0]
        if {$first eq ".subckt"} {
            set cell [lindex $fields 1]
            set ports {}
            foreach field [lrange $fields 2 end] {
                if {$field eq "params:" || [string match *=* $field]} {
                    break
                }
                lappend ports $field
            }
            dict set cells $cell [dict create ports $ports instances {}]
        } elseif {$first eq ".ends"} {
            set cell ""
        } elseif {[string match x* $first]} {
            set nodes [lmap field [lrange $fields 1 end] {
                expr {$field eq "params:" || [string match *=* $field] ? [break] : $field}
            }]
            dict update cells $cell entry {
                dict lappend entry instances [list $first [lrange $nodes 0 end-1] [lindex $nodes end]]
            }
        }
    }
    return $cells
}

# every instance of target under the top level, each as the list of instances from the top down
proc wells::paths {cells target {within ""}} {
    set result {}
    foreach instance [dict get $cells $within instances] {
        lassign $instance name nodes cell
        if {![dict exists $cells $cell]} {
            continue
        }
        set ports [dict get $cells $cell ports]
        if {[llength $nodes] != [llength $ports]} {
            error "$name has [llength $nodes] nodes, but $cell has [llength $ports] ports"
        }
        if {$cell eq $target} {
            lappend result [list $instance]
        } else {
            foreach path [paths $cells $target $cell] {
                lappend result [linsert $path 0 $instance]
            }
        }
    }
    return $result
}

# ngspice's name of a net of the last instance of a path: a port is followed up to the net it
# is joined to, and a net of a cell's own takes the names of the instances down to it
proc wells::vector {cells path net} {
    for {set level [expr {[llength $path] - 1}]} {$level >= 0} {incr level -1} {
        lassign [lindex $path $level] name nodes cell
        set index [lsearch -exact [dict get $cells $cell ports] $net]
        if {$index < 0} {
            return [join [concat [lmap instance [lrange $path 0 $level] {lindex $instance 0}] [list $net]] .]
        }
        set net [lindex $nodes $index]
    }
    return $net
}

# The vectors to save from a deck that holds the rewritten netlist: the current of every
# meter, and every junction as the voltage of its p+ net and of its well. Fails where a
# rewritten subcircuit is never instantiated under the top level.
proc wells::probes {deck sites} {
    variable well
    variable meter
    set cells [cells $deck]
    set meters {}
    set junctions {}
    dict for {cell site} $sites {
        set paths [paths $cells $cell]
        if {[llength $paths] == 0} {
            error "$cell holds the devices on $well but is never instantiated under the top level"
        }
        foreach path $paths {
            lappend meters "i(v.[join [lmap instance $path {lindex $instance 0}] .].$meter)"
            set well_vector "v([vector $cells $path $well])"
            foreach net [dict get $site nets] {
                set junction [list "v([vector $cells $path $net])" $well_vector]
                if {$junction ni $junctions} {
                    lappend junctions $junction
                }
            }
        }
    }
    return [dict create meters $meters junctions $junctions]
}

# deck

proc wells::deck {cells_path fixture probes} {
    variable running_tran
    variable clamped_tran
    set vectors [concat v(fout) [dict get $probes meters] {*}[dict get $probes junctions]]
    set vectors [lsort -unique $vectors]
    append deck [model::deck_head "wells bench: the loads' well, running and clamped" $cells_path]
    append deck $fixture \n
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append deck "save [join $vectors " "]\n"
    append deck "alterparam share = 1\nalterparam range_slow = 0\nreset\n"
    append deck "tran [join $running_tran " "]\nwrdata running.data [join $vectors " "]\n"
    # en rises long after the run ends
    append deck "alterparam enable_at = 1\nreset\n"
    append deck "tran [join $clamped_tran " "]\nwrdata clamped.data [join $vectors " "]\n"
    append deck ".endc\n.end\n"
    return $deck
}

# measurement

# mean well current, the sum of the meters, over a window; positive into the well from the
# junctions
proc wells::current {waveform meters from to} {
    if {[llength $meters] == 0} {
        error "no well meter to read"
    }
    set times [measure::column $waveform time]
    set total 0.0
    foreach meter $meters {
        set total [expr {$total + [measure::mean $times [measure::column $waveform $meter] $from $to]}]
    }
    return $total
}

# largest forward bias of any junction over a window, p+ net less well
proc wells::forward {waveform junctions from to} {
    if {[llength $junctions] == 0} {
        error "no junction to read"
    }
    set times [measure::column $waveform time]
    set peaks {}
    foreach junction $junctions {
        lassign $junction anode well
        set bias [lmap a [measure::column $waveform $anode] b [measure::column $waveform $well] {expr {$a - $b}}]
        lappend peaks [measure::peak $times $bias $from $to]
    }
    return [tcl::mathfunc::max {*}$peaks]
}

# The four figures from running.data and clamped.data in folder: the running well over the
# last whole periods of fout, the clamped one over the end of its run.
proc wells::figures {folder vdd probes} {
    variable periods
    variable clamped_from
    set meters [dict get $probes meters]
    set junctions [dict get $probes junctions]

    set running [measure::read_wrdata [file join $folder running.data]]
    set times [measure::column $running time]
    lassign [measure::last_periods $times [measure::column $running v(fout)] $vdd $periods] first last
    measure::still_running $times $last [expr {($last - $first) / $periods}]
    dict set result well_ua [expr {1e6 * [current $running $meters $first $last]}]
    dict set result forward_mv [expr {1e3 * [forward $running $junctions $first $last]}]

    set clamped [measure::read_wrdata [file join $folder clamped.data]]
    set end [lindex [measure::column $clamped time] end]
    dict set result well_clamped_ua [expr {1e6 * [current $clamped $meters $clamped_from $end]}]
    dict set result forward_clamped_mv [expr {1e3 * [forward $clamped $junctions $clamped_from $end]}]
    return $result
}

proc wells::main {} {
    global env
    lassign [model::environment] folder vdd

    lassign [rewrite [measure::read_text $env(SIGNOFF_NETLIST) netlist]] netlist sites
    dict for {cell site} $sites {
        puts "$cell: [join [dict get $site devices] " "] on the metered well, junctions on [join [dict get $site nets] " "]"
    }
    set cells_path [file join $folder wells_cells.spice]
    model::write $cells_path $netlist
    set fixture [model::fixture [file join $model::root benches fixture.spice] $netlist]
    set probes [probes "$fixture\n$netlist" $sites]

    model::write [file join $folder wells.sp] [deck $cells_path $fixture $probes]
    model::finish $folder [model::start $folder wells]
    dict for {name value} [figures $folder $vdd $probes] {
        model::say $name $value
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wells::main} message]} {
        puts stderr "wells bench: $message"
        exit 1
    }
}
