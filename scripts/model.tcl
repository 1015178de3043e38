#!/usr/bin/env tclsh
# usage: tclsh scripts/model.tcl, as the model bench of signoff, which sets SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD
# Fits rtl/vfc_model.sv to the blocks at one corner and prints its error against the transistors.

set here [file dirname [file normalize [info script]]]
source [file join $here figures.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the five inputs of the comparison, as shares of the span above vin_min
    variable shares {0 0.25 0.5 0.75 1}
    # the vg grid of the core runs, as shares of the span: ten points from a little under
    # the bottom to a little over the top, none of them at an input of the comparison
    variable grid_shares {-0.04 0.0822 0.2044 0.3267 0.4489 0.5711 0.6933 0.8156 0.9378 1.06}
    # the grid points that the pair's square law is fitted on, from vin_min to 70% of the span
    variable law_shares {0 0.7}
    variable span 0.5
    # tran step and length of the runs: core alone and whole converter, on each range
    variable core_tran {fast {20p 300n} slow {200p 3u}}
    variable converter_tran {fast {50p 400n} slow {100p 4u}}
    # whole periods over which a core run is measured
    variable core_periods 4
}

# netlists

# The vfc_core subcircuit of an extracted netlist, as vfc_core_probe with zero-volt meters in
# the drains of the two sinks (meter_a, meter_b) and of the pair (meter_pair), and the nets
# sink_a, sink_b and the pair's drain as ports. Sinks are the nfet_01v8 devices whose gate is
# the nmos mirror's diode net and that touch sink_a or sink_b; the pair's are the nfet_01v8
# devices whose gate is vg. Fails where any of them is missing.
proc model::probe_core {text {mirror xpair_ndrain} {pair_drain xpair_pdrain}} {
    if {![regexp -line -indices {^\.subckt\s+vfc_core\s+(.*)$} $text -> ports_at]} {
        error "the netlist holds no vfc_core subcircuit"
    }
    set start [lindex $ports_at 0]
    set ports [string range $text {*}$ports_at]
    set body_start [expr {[string first \n $text $start] + 1}]
    set end [string first "\n.ends" $text $body_start]
    if {$end < 0} {
        error "vfc_core has no .ends"
    }
    set body [string range $text $body_start $end]
    if {[string trim $ports] ne "vdd vss vg run slow drain_a drain_b"} {
        error "vfc_core has the ports '[string trim $ports]', not vdd vss vg run slow drain_a drain_b"
    }

    set count [dict create sink_a 0 sink_b 0 pair 0]
    set lines {}
    foreach line [split $body \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase {x*} [lindex $fields 0]] && [llength $fields] >= 6
                && [lindex $fields 5] eq "sky130_fd_pr__nfet_01v8"} {
            lassign $fields name drain gate source
            if {$gate eq $mirror} {
                foreach net {sink_a sink_b} {
                    if {$drain eq $net || $source eq $net} {
                        set meter [string map {sink meter} $net]
                        if {$drain eq $net} {lset fields 1 $meter}
                        if {$source eq $net} {lset fields 3 $meter}
                        dict incr count $net
                    }
                }
            } elseif {$gate eq "vg" && ($drain eq $pair_drain || $source eq $pair_drain)} {
                if {$drain eq $pair_drain} {lset fields 1 meter_pair}
                if {$source eq $pair_drain} {lset fields 3 meter_pair}
                dict incr count pair
            }
            set line [join $fields " "]
        }
        lappend lines $line
    }
    dict for {part number} $count {
        if {$number == 0} {
            error "no device of the [string map {_ " "} $part] found in vfc_core"
        }
    }
    set result ".subckt vfc_core_probe vdd vss vg run slow drain_a drain_b sink_a sink_b meter_a meter_b $pair_drain meter_pair\n"
    append result [join $lines \n]
    append result ".ends vfc_core_probe\n"
    return $result
}

# Names of the subcircuits that a netlist defines.
proc model::subcircuits {text} {
    return [lmap {- name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $text] {set name}]
}

# The fixture with its own copies of the cells that the netlist holds left out, with $ROOT
# resolved; the top level ip/vfc.spice stays, as its text, since it defines no cell.
proc model::fixture {path netlist_text} {
    variable root
    set cells [subcircuits $netlist_text]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> file]} {
            set file [string map [list \$ROOT $root] $file]
            set channel [open $file]
            set included [read $channel]
            close $channel
            set defined [subcircuits $included]
            if {[llength $defined] > 0 && [llength [lmap cell $defined {expr {$cell in $cells ? $cell : [continue]}}]] == [llength $defined]} {
                continue
            }
            append result "* from $file\n$included\n"
        } else {
            append result [string map [list \$ROOT $root] $line] \n
        }
    }
    return $result
}

# fits

# vg = gain * vin + offset, least squares
proc model::fit_shifter {vins vgs} {
    lassign [measure::fit_line $vins $vgs] gain offset
    if {$gain <= 0} {
        error "vg falls as vin rises (gain $gain)"
    }
    return [list $gain $offset]
}

# Sum of squared residuals of i = beta * max(vg - vth, 0)^2 with beta at its least-squares
# value for this vth; returns the sum and beta.
proc model::square_law_residual {vgs currents vth} {
    set su4 0.0
    set siu2 0.0
    foreach vg $vgs current $currents {
        set u [expr {max($vg - $vth, 0.0)}]
        set su4 [expr {$su4 + $u ** 4}]
        set siu2 [expr {$siu2 + $current * $u ** 2}]
    }
    if {$su4 == 0.0} {
        return [list Inf 0.0]
    }
    set beta [expr {$siu2 / $su4}]
    set sum 0.0
    foreach vg $vgs current $currents {
        set u [expr {max($vg - $vth, 0.0)}]
        set sum [expr {$sum + ($current - $beta * $u ** 2) ** 2}]
    }
    return [list $sum $beta]
}

# Least-squares square law i = beta * (vg - vth)^2 above vth through the points; returns beta
# and vth. vth is found by golden section about the straight line through sqrt(i), so a
# current that leaves the square law is not bent onto it.
proc model::fit_square_law {vgs currents} {
    if {[llength $vgs] != [llength $currents]} {
        error "[llength $vgs] gate voltages against [llength $currents] currents"
    }
    if {[llength $vgs] < 3} {
        error "a square law needs three points, not [llength $vgs]"
    }
    foreach current $currents {
        if {$current <= 0} {
            error "the pair current $current is not positive"
        }
    }
    lassign [measure::fit_line $vgs [lmap current $currents {expr {sqrt($current)}}]] slope intercept
    if {$slope <= 0} {
        error "the pair current falls as vg rises"
    }
    set guess [expr {-$intercept / $slope}]
    set low [expr {$guess - 0.3}]
    set high [expr {min($guess + 0.3, [tcl::mathfunc::min {*}$vgs])}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set step 0} {$step < 80} {incr step} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[lindex [square_law_residual $vgs $currents $a] 0] < [lindex [square_law_residual $vgs $currents $b] 0]} {
            set high $b
        } else {
            set low $a
        }
    }
    set vth [expr {($low + $high) / 2.0}]
    set beta [lindex [square_law_residual $vgs $currents $vth] 1]
    return [list $beta $vth]
}

# Largest distance of the currents from a square law, in percent of the last current.
proc model::fit_error_pct {vgs currents beta vth} {
    set worst 0.0
    foreach vg $vgs current $currents {
        set worst [expr {max($worst, abs($current - $beta * max($vg - $vth, 0.0) ** 2))}]
    }
    return [expr {100.0 * $worst / [lindex $currents end]}]
}

# Median of a list of numbers.
proc model::median {values} {
    if {[llength $values] == 0} {
        error "no values for a median"
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Mirror ratio of the sink current to the pair current, least squares through zero.
proc model::fit_ratio {pair_currents sink_currents} {
    if {[llength $pair_currents] != [llength $sink_currents] || [llength $pair_currents] == 0} {
        error "[llength $pair_currents] pair currents against [llength $sink_currents] sink currents"
    }
    set sxy 0.0
    set sxx 0.0
    foreach x $pair_currents y $sink_currents {
        set sxy [expr {$sxy + $x * $y}]
        set sxx [expr {$sxx + $x * $x}]
    }
    if {$sxx == 0.0} {
        error "every pair current is zero"
    }
    return [expr {$sxy / $sxx}]
}

# One run of the core driven at vg: from the waveform dict with time, v(drain_a), v(drain_b),
# v(sink_a), v(sink_b), i(vmeter_a), i(vmeter_b) and i(vmeter_pair), over the last count
# whole periods: the period, the sink current is (mean of the two), the pair current, the
# capacitor's swing over a half period (its peak to peak) and the capacitance that the middle
# half of a falling ramp gives at that sink current.
proc model::core_point {waveform {count 4}} {
    set times [measure::column $waveform time]
    set drain [lmap a [measure::column $waveform v(drain_a)] b [measure::column $waveform v(drain_b)] {expr {$a - $b}}]
    set cap [lmap a [measure::column $waveform v(sink_a)] b [measure::column $waveform v(sink_b)] {expr {$a - $b}}]
    set edges [measure::crossings $times $drain 0.0 rise]
    if {[llength $edges] < $count + 2} {
        error "the core gave [llength $edges] rising crossings, fewer than the [expr {$count + 2}] needed"
    }
    set first [lindex $edges end-$count]
    set last [lindex $edges end]
    set period [expr {($last - $first) / double($count)}]
    measure::still_running $times $last $period

    set sink_a [measure::mean $times [measure::column $waveform i(vmeter_a)] $first $last]
    set sink_b [measure::mean $times [measure::column $waveform i(vmeter_b)] $first $last]
    set pair [measure::mean $times [measure::column $waveform i(vmeter_pair)] $first $last]
    set is [expr {($sink_a + $sink_b) / 2.0}]
    if {$is <= 0} {
        error "the sink current $is is not positive"
    }

    set high -1e9
    set low 1e9
    foreach time $times value $cap {
        if {$time >= $first && $time <= $last} {
            set high [expr {max($high, $value)}]
            set low [expr {min($low, $value)}]
        }
    }
    set swing [expr {$high - $low}]
    set upper [expr {$low + 0.75 * $swing}]
    set lower [expr {$low + 0.25 * $swing}]
    set t_upper [lmap t [measure::crossings $times $cap $upper fall] {expr {$t >= $first ? $t : [continue]}}]
    set t_lower [lmap t [measure::crossings $times $cap $lower fall] {expr {$t > [lindex $t_upper 0] ? $t : [continue]}}]
    if {[llength $t_upper] == 0 || [llength $t_lower] == 0} {
        error "no falling ramp of the capacitor in the last periods"
    }
    set capacitance [expr {$is * ([lindex $t_lower 0] - [lindex $t_upper 0]) / ($upper - $lower)}]
    return [dict create period $period is $is pair $pair swing $swing capacitance $capacitance]
}

# Switching delay of a half period: the half period less the ramp c * swing / is, at the
# sink current that the run measured.
proc model::delay {period capacitance swing is} {
    if {$is <= 0 || $period <= 0} {
        error "period and sink current must be positive"
    }
    return [expr {$period / 2.0 - $capacitance * $swing / $is}]
}

# Delay t = a + b / sqrt(is), weighted least squares over the samples; returns a and b.
proc model::fit_delay {currents delays {weights {}}} {
    set count [llength $currents]
    if {$weights eq ""} {
        set weights [lrepeat $count 1.0]
    }
    if {[llength $delays] != $count || [llength $weights] != $count} {
        error "$count currents against [llength $delays] delays and [llength $weights] weights"
    }
    if {$count < 2} {
        error "a delay fit needs two points, not $count"
    }
    set sw 0.0
    set sx 0.0
    set sy 0.0
    foreach current $currents delay $delays weight $weights {
        if {$current <= 0} {
            error "the sink current $current is not positive"
        }
        if {$weight < 0} {
            error "the weight $weight is negative"
        }
        set x [expr {1.0 / sqrt($current)}]
        set sw [expr {$sw + $weight}]
        set sx [expr {$sx + $weight * $x}]
        set sy [expr {$sy + $weight * $delay}]
    }
    if {$sw == 0.0} {
        error "every weight is zero"
    }
    set mean_x [expr {$sx / $sw}]
    set mean_y [expr {$sy / $sw}]
    set sxx 0.0
    set sxy 0.0
    foreach current $currents delay $delays weight $weights {
        set x [expr {1.0 / sqrt($current)}]
        set sxx [expr {$sxx + $weight * ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + $weight * ($x - $mean_x) * ($delay - $mean_y)}]
    }
    if {$sxx <= 1e-12 * $sw * $mean_x ** 2} {
        error "the delay fit needs two different currents"
    }
    set b [expr {$sxy / $sxx}]
    return [list [expr {$mean_y - $b * $mean_x}] $b]
}

# What the delay fit leaves: the rms and the largest residual in seconds, the largest in
# percent of its point's half period, and that point's index.
proc model::delay_residuals {currents delays halves a b} {
    set count [llength $currents]
    if {$count == 0 || [llength $delays] != $count || [llength $halves] != $count} {
        error "$count currents against [llength $delays] delays and [llength $halves] half periods"
    }
    set squares 0.0
    set worst 0.0
    set worst_pct 0.0
    set worst_index 0
    set index 0
    foreach current $currents delay $delays half $halves {
        set residual [expr {abs($delay - $a - $b / sqrt($current))}]
        set squares [expr {$squares + $residual ** 2}]
        set pct [expr {100.0 * $residual / $half}]
        if {$pct > $worst_pct} {
            set worst_pct $pct
            set worst_index $index
        }
        set worst [expr {max($worst, $residual)}]
        incr index
    }
    return [list [expr {sqrt($squares / $count)}] $worst $worst_pct $worst_index]
}

# comparison

# Largest |model - transistors| over the points, in percent of the transistors' full scale,
# which is the last point.
proc model::error_pct {model transistors} {
    if {[llength $model] != [llength $transistors] || [llength $model] == 0} {
        error "[llength $model] model points against [llength $transistors] transistor points"
    }
    set full [lindex $transistors end]
    if {![string is double -strict $full] || $full <= 0} {
        error "the transistors' full scale '$full' is not positive"
    }
    set worst 0.0
    foreach m $model t $transistors {
        if {![string is double -strict $m] || ![string is double -strict $t]} {
            error "'$m' against '$t' is no pair of numbers"
        }
        set worst [expr {max($worst, abs($m - $t))}]
    }
    return [expr {100.0 * $worst / $full}]
}

# parameter file of the model

proc model::write_parameters {path scalars table} {
    set channel [open $path w]
    foreach name {shift_gain shift_offset pair_beta pair_vth mirror_ratio c_fast c_slow
            delay_a_fast delay_b_fast delay_a_slow delay_b_slow} {
        if {![dict exists $scalars $name]} {
            close $channel
            error "no value for $name"
        }
        puts $channel [format "%s %.9g" $name [dict get $scalars $name]]
    }
    foreach row $table {
        if {[llength $row] != 3} {
            close $channel
            error "a table point needs 3 values, not [llength $row]"
        }
        puts $channel "point [join [lmap value $row {format %.9g $value}] " "]"
    }
    close $channel
}

# running the simulators

proc model::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Starts ngspice on a deck in the background, with its log beside it; model::finish waits.
proc model::start {folder deck} {
    set channel [open |[list ngspice -b -o [file join $folder $deck.log] [file join $folder $deck.sp] 2>@1] r]
    return [list $channel $deck]
}

proc model::finish {folder run} {
    lassign $run channel deck
    read $channel
    set failed [catch {close $channel} message]

    # the log names the cause where there is one, so it is read before the exit status
    set path [file join $folder $deck.log]
    if {![file exists $path]} {
        error "ngspice $deck.sp left no log [expr {$failed ? "and failed: $message" : ""}]"
    }
    set log [measure::read_text $path log]
    foreach pattern {{(?i)timestep too small.*$} {(?i)^\s*error\M.*$} {(?i)simulation\(s\) aborted.*$} {(?i)no such vector.*$}} {
        if {[regexp -line -- $pattern $log line]} {
            error "ngspice $deck.sp: [string trim $line] (see $deck.log)"
        }
    }
    if {$failed} {
        error "ngspice $deck.sp failed: $message (see $deck.log)"
    }
}

proc model::deck_head {title {netlist ""}} {
    global env
    if {$netlist eq ""} {
        set netlist $env(SIGNOFF_NETLIST)
    }
    return "$title\n.include $env(SIGNOFF_HEADER)\n.include $netlist\n"
}

# the shifter, vg against vin, through the fixture's 1 kohm
proc model::shifter_deck {vin_min} {
    set low [expr {$vin_min - 0.05}]
    set high [expr {$vin_min + 0.5501}]
    append deck [deck_head "model bench: shifter, vg against vin"]
    append deck "vsupply vdd 0 {vdd}\n"
    append deck "vsource source 0 $vin_min\nrsource source vin 1k\n"
    append deck "xshifter vdd 0 vin vg vfc_shifter\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "dc vsource $low $high 0.025\nwrdata shifter.data v(vin) v(vg)\n.endc\n.end\n"
    return $deck
}

# the core driven at its vg port, with the output stage as its drain load, at each vg on
# each range
proc model::core_deck {vgs range} {
    variable core_tran
    append deck [deck_head "model bench: pair, mirrors and multivibrator, driven at vg"]
    append deck ".include core_probe.spice\n"
    append deck ".param vg_level=0 range_slow=0\n"
    append deck "vsupply vdd 0 {vdd}\nvvg vg 0 {vg_level}\n"
    append deck "venable en_source 0 pwl(0 0 5n 0 6n {vdd})\nrenable en_source run 50\n"
    append deck "vslow slow_source 0 {vdd * range_slow}\nrslow slow_source slow 50\n"
    append deck "vmeter_a sink_a meter_a 0\nvmeter_b sink_b meter_b 0\nvmeter_pair pair_drain meter_pair 0\n"
    append deck "xcore vdd 0 vg run slow drain_a drain_b sink_a sink_b meter_a meter_b pair_drain meter_pair vfc_core_probe\n"
    append deck "xoutput vdd 0 drain_a drain_b run output_run fout vfc_output\ncload fout 0 100f\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "save v(drain_a) v(drain_b) v(sink_a) v(sink_b) i(vmeter_a) i(vmeter_b) i(vmeter_pair)\n"
    set slow [expr {$range eq "slow"}]
    lassign [dict get $core_tran $range] step stop
    set index 0
    foreach vg $vgs {
        append deck "alterparam vg_level = $vg\nalterparam range_slow = $slow\nreset\n"
        append deck "tran $step $stop\n"
        append deck "wrdata core_${range}_$index.data v(drain_a) v(drain_b) v(sink_a) v(sink_b) i(vmeter_a) i(vmeter_b) i(vmeter_pair)\n"
        incr index
    }
    append deck ".endc\n.end\n"
    return $deck
}

# the whole converter in the function bench's fixture, at the five inputs on each range
proc model::converter_deck {fixture range shares} {
    variable converter_tran
    append deck [deck_head "model bench: the whole converter on transistors"]
    append deck $fixture \n
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nsave v(fout)\n"
    set slow [expr {$range eq "slow"}]
    lassign [dict get $converter_tran $range] step stop
    foreach share $shares {
        append deck "alterparam share = $share\nalterparam range_slow = $slow\nreset\n"
        append deck "tran $step $stop\nwrdata ${range}_$share.data v(fout)\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# the model in Icarus at the five inputs on each range
proc model::run_model {folder parameters vin_min} {
    variable root
    variable shares
    set vvp [file join $folder model.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp [file join $root rtl vfc_model.sv] [file join $root benches model_tb.sv] 2>@1} message]} {
        error "iverilog: $message"
    }
    set log [file join $folder model.log]
    if {[catch {exec vvp -n $vvp +vfc_model_params=$parameters +vin_min=$vin_min +span=0.5 > $log 2>@1} message]} {
        error "the model run failed: $message (see model.log)"
    }
    set figures [measure::read_figures $log]
    set result {}
    foreach range {fast slow} {
        dict set result $range [lmap share $shares {
            set name ${range}_[expr {round(100 * $share)}]_hz
            if {![dict exists $figures $name]} {
                error "the model printed no $name"
            }
            dict get $figures $name
        }]
    }
    return $result
}

# fout of a converter run, or 0 where it stops or never makes the periods to measure; a
# missing or garbled waveform fails
proc model::converter_frequency {folder name vdd} {
    lassign [figures::fout [figures::load $folder $name]] times values
    if {[catch {measure::frequency $times $values $vdd} frequency]} {
        return 0.0
    }
    return $frequency
}

proc model::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

# The run folder and supply that signoff gives a command bench, with the folder made current;
# fails where signoff left any of its variables unset.
proc model::environment {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    cd $env(SIGNOFF_DIR)
    return [list $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)]
}

proc model::main {} {
    global env
    variable root
    lassign [environment] folder vdd
    set vin_min [figures::vin_min]
    set netlist [measure::read_text $env(SIGNOFF_NETLIST) netlist]

    # The transistors of the whole converter run beside the blocks, the fast range in one
    # run and each slow-range point in a run of its own, because those are the longest.
    # Where anything else fails, these runs are stopped rather than left behind.
    variable shares
    set fixture [fixture [file join $root benches fixture.spice] $netlist]
    set groups [list fast $shares]
    foreach share $shares {
        lappend groups slow $share
    }
    set converters {}
    set index 0
    foreach {range group} $groups {
        write [file join $folder converter_$index.sp] [converter_deck $fixture $range $group]
        lappend converters [start $folder converter_$index]
        incr index
    }
    if {[catch {fit_and_compare $folder $vdd $vin_min $netlist $converters} message options]} {
        foreach converter $converters {
            catch {exec kill {*}[pid [lindex $converter 0]]}
            catch {close [lindex $converter 0]}
        }
        return -options $options $message
    }
}

proc model::fit_and_compare {folder vdd vin_min netlist converters} {
    variable shares
    variable grid_shares
    variable law_shares
    variable span
    variable core_periods

    # shifter
    write [file join $folder shifter.sp] [shifter_deck $vin_min]
    finish $folder [start $folder shifter]
    set waveform [measure::read_wrdata [file join $folder shifter.data]]
    lassign [fit_shifter [measure::column $waveform v(vin)] [measure::column $waveform v(vg)]] gain offset
    say shift_gain $gain
    say shift_offset_mv [expr {1e3 * $offset}]

    # pair, mirrors and multivibrator over the grid
    set vgs [lmap share $grid_shares {expr {$gain * ($vin_min + $span * $share) + $offset}}]
    write [file join $folder core_probe.spice] [probe_core $netlist]
    set cores {}
    foreach range {fast slow} {
        write [file join $folder core_$range.sp] [core_deck $vgs $range]
        lappend cores [start $folder core_$range]
    }
    foreach core $cores {
        if {[catch {finish $folder $core} message options]} {
            foreach other $cores {
                catch {exec kill {*}[pid [lindex $other 0]]}
                catch {close [lindex $other 0]}
            }
            return -options $options $message
        }
    }
    foreach range {fast slow} {
        set index 0
        foreach vg $vgs {
            set point [core_point [measure::read_wrdata [file join $folder core_${range}_$index.data]] $core_periods]
            lappend points($range) $point
            incr index
        }
    }

    # The pair's square law, least squares on the pair current that each run measured, and the
    # mirror ratio, least squares on the slow range's runs, whose sinks stay in saturation (at
    # the ss_cold top the fast range's sinks end each ramp in triode and carry less). The law is
    # fitted from vin_min to 70% of the span and holds over the rest, because a pair short of
    # drain headroom leaves it at the top, and a fit through those points would follow it there
    # and hide it from the model error.
    set pair_currents [lmap point $points(fast) {dict get $point pair}]
    lassign $law_shares law_low law_high
    set law_vgs {}
    set law_currents {}
    foreach share $grid_shares vg $vgs current $pair_currents {
        if {$share >= $law_low && $share <= $law_high} {
            lappend law_vgs $vg
            lappend law_currents $current
        }
    }
    lassign [fit_square_law $law_vgs $law_currents] beta vth
    set ratio [fit_ratio $pair_currents [lmap point $points(slow) {dict get $point is}]]
    say pair_beta_ua_per_v2 [expr {1e6 * $beta}]
    say pair_vth_mv [expr {1e3 * $vth}]
    say pair_fit_error_pct [fit_error_pct $vgs $pair_currents $beta $vth]
    say mirror_ratio $ratio

    # One capacitance on each range, the median of the ramps' capacitances. The model's
    # current at a grid point is the ratio times the pair current that the run measured, so
    # a pair that leaves its square law shows against the fitted law. The sinks carry up to
    # 15% more than that at the bottom of the span and up to 8% less where they end a ramp in
    # triode, so each swing is scaled by the model's current over the sinks' own. The ramp
    # c * swing / is then keeps the sinks' ramp time, and the delay samples are taken at the
    # sinks' current.
    foreach range {fast slow} {
        set c($range) [median [lmap point $points($range) {dict get $point capacitance}]]
        say c_${range}_ff [expr {1e15 * $c($range)}]
    }
    set currents [lmap point $points(fast) {expr {$ratio * [dict get $point pair]}}]
    set table [lmap is $currents {list $is}]
    set report [open [file join $folder core_points.txt] w]
    puts $report "range vg_v period_s pair_a sink_a model_a swing_v delay_s"
    foreach range {fast slow} {
        set samples {}
        set halves {}
        set weights {}
        set row 0
        foreach point $points($range) vg $vgs is $currents {
            set sink [dict get $point is]
            set swing [dict get $point swing]
            set half [expr {[dict get $point period] / 2.0}]
            lappend samples [delay [dict get $point period] $c($range) $swing $sink]
            lappend halves $half
            lappend weights [expr {1.0 / $half ** 4}]
            lset table $row end+1 [expr {$swing * $is / $sink}]
            puts $report [format "%s %.6f %.6e %.6e %.6e %.6e %.6f %.6e" $range $vg \
                [dict get $point period] [dict get $point pair] $sink $is $swing [lindex $samples end]]
            incr row
        }

        # the delay fit, weighted by the inverse fourth power of the half period, so that
        # each sample counts by the frequency error it makes in a share of full scale
        lassign [fit_delay $currents $samples $weights] a($range) b($range)
        lassign [delay_residuals $currents $samples $halves $a($range) $b($range)] rms worst worst_pct worst_index
        say ${range}_delay_a_ps [expr {1e12 * $a($range)}]
        say ${range}_delay_b_ps_sqrt_ua [expr {1e12 * $b($range) / 1e-3}]
        say ${range}_delay_rms_ps [expr {1e12 * $rms}]
        say ${range}_delay_residual_ps [expr {1e12 * $worst}]
        say ${range}_delay_residual_pct $worst_pct
        say ${range}_delay_residual_ua [expr {1e6 * [lindex $currents $worst_index]}]
    }
    close $report
    set parameters [file join $folder model_parameters.txt]
    write_parameters $parameters [dict create shift_gain $gain shift_offset $offset pair_beta $beta \
        pair_vth $vth mirror_ratio $ratio c_fast $c(fast) c_slow $c(slow) \
        delay_a_fast $a(fast) delay_b_fast $b(fast) delay_a_slow $a(slow) delay_b_slow $b(slow)] $table

    # the model and the transistors at the five inputs
    set model [run_model $folder $parameters $vin_min]
    foreach converter $converters {
        finish $folder $converter
    }
    foreach range {fast slow} {
        # a point where the converter stops counts as 0 Hz, against which the model misses
        set transistors [lmap share $shares {converter_frequency $folder ${range}_$share $vdd}]
        foreach share $shares m [dict get $model $range] t $transistors {
            set label ${range}_[expr {round(100 * $share)}]
            say model_${label}_mhz [expr {$m / 1e6}]
            say spice_${label}_mhz [expr {$t / 1e6}]
        }
        say ${range}_error_pct [error_pct [dict get $model $range] $transistors]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}
