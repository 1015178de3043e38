package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wells.tcl]
set cases [file join $root tests cases wells]
tcltest::configure -tmpdir [file join [pwd] build tests]
file mkdir [tcltest::temporaryDirectory]

proc case {name} {
    return [measure::read_text [file join $::cases $name.spice] "test netlist"]
}

proc scratch {} {
    global scratch_count
    incr scratch_count
    set folder [file join [tcltest::temporaryDirectory] wells$scratch_count]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# the converter's top level, cut down to the core
set top {
.subckt vfc vdd vss vin en slow fout
xcore vdd vss vg run slow drain_a drain_b vfc_core
.ends
xdut vdd 0 vin en slow fout vfc
}

# rewrite

test rewrite-flat {on the extracted core the loads and the clamp move to the meter, nothing else does} -body {
    lassign [wells::rewrite [case flat]] text sites
    list [regexp -line {^X0 vdd drain_a drain_a load_well_metered sky130_fd_pr__pfet_01v8 ad=0.33 } $text] \
        [regexp -line {^X1 drain_b drain_b vdd load_well_metered sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15$} $text] \
        [regexp -line {^X2 drain_b run vdd load_well_metered } $text] \
        [regexp -line {^X5 sink_a run sink_b vdd } $text] \
        [regexp -line {^X6 vdd load_well vss } $text] \
        [regexp -line {^C0 drain_a load_well 1.2e-15$} $text] \
        [regexp {\nvwell_meter load_well_metered load_well 0\n\.ends vfc_core} $text] \
        [dict keys $sites] [dict get $sites vfc_core devices] [dict get $sites vfc_core nets]
} -result {1 1 1 1 1 1 1 vfc_core {X0 X1 X2} {vdd drain_a drain_b}}

test rewrite-hierarchical {on the schematic only the multivibrator is rewritten} -body {
    lassign [wells::rewrite [case hierarchical]] text sites
    list [regexp -line {^xload_a drain_a drain_a vdd load_well_metered } $text] \
        [regexp -line {^xload_b drain_b drain_b vdd load_well_metered } $text] \
        [regexp -line {^xclamp drain_b run vdd load_well_metered } $text] \
        [regexp -line {^xshort sink_a run sink_b vdd } $text] \
        [regexp -line {^xtop vdd load_well vss } $text] \
        [regexp -line {^xmultivibrator vdd vss sink_a sink_b slow run load_well drain_a drain_b vfc_multivibrator$} $text] \
        [regexp -all -line {^vwell_meter } $text] \
        [regexp {xshort[^\n]*\nvwell_meter load_well_metered load_well 0\n\.ends} $text] \
        [dict keys $sites] [dict get $sites vfc_multivibrator nets]
} -result {1 1 1 1 1 1 1 1 vfc_multivibrator {drain_a vdd drain_b}}

test rewrite-none {a core whose loads sit on vdd has no device on load_well and fails} -body {
    wells::rewrite [case none]
} -returnCodes error -result {no device has its bulk on load_well}

test rewrite-name-taken {a netlist that already uses the meter's net fails} -body {
    wells::rewrite [string map {"C0 drain_a load_well" "C0 drain_a load_well_metered"} [case flat]]
} -returnCodes error -result {the netlist already uses the name load_well_metered}

test rewrite-top-level {a device on load_well outside every subcircuit fails} -body {
    wells::rewrite "X0 vdd drain_a drain_a load_well sky130_fd_pr__pfet_01v8 w=2 l=0.15\n"
} -returnCodes error -match glob -result {device X0 on load_well lies outside every subcircuit}

# vectors

test probes-hierarchical {the schematic's meter and junctions are named down the hierarchy} -body {
    lassign [wells::rewrite [case hierarchical]] text sites
    wells::probes "$text\n$top" $sites
} -result {meters i(v.xdut.xcore.xmultivibrator.vwell_meter) junctions {{v(xdut.drain_a) v(xdut.xcore.load_well)} {v(vdd) v(xdut.xcore.load_well)} {v(xdut.drain_b) v(xdut.xcore.load_well)}}}

test probes-flat {the extracted core's meter sits in vfc_core and its well is its own net} -body {
    lassign [wells::rewrite [case flat]] text sites
    wells::probes "$text\n$top" $sites
} -result {meters i(v.xdut.xcore.vwell_meter) junctions {{v(vdd) v(xdut.xcore.load_well)} {v(xdut.drain_a) v(xdut.xcore.load_well)} {v(xdut.drain_b) v(xdut.xcore.load_well)}}}

test probes-fixture {the converter's own fixture reaches the multivibrator through xdut and xcore} -body {
    lassign [wells::rewrite [case hierarchical]] text sites
    set fixture [model::fixture [file join $root benches fixture.spice] $text]
    dict get [wells::probes "$fixture\n$text" $sites] meters
} -result {i(v.xdut.xcore.xmultivibrator.vwell_meter)}

test probes-not-instantiated {a rewritten subcircuit that nothing instantiates fails} -body {
    lassign [wells::rewrite [case flat]] text sites
    wells::probes "$text\nvsupply vdd 0 1.8\n" $sites
} -returnCodes error -match glob -result {vfc_core holds the devices on load_well but is never instantiated*}

test probes-ports {an instance with fewer nodes than its cell's ports fails} -body {
    lassign [wells::rewrite [case flat]] text sites
    wells::probes "$text\nxcore vdd 0 vg run slow drain_a vfc_core\n" $sites
} -returnCodes error -result {xcore has 6 nodes, but vfc_core has 7 ports}

# the rewrite in ngspice: stand-in devices whose junctions are 100 kohm resistors from drain
# and source to bulk, and a well bias of 10 kohm to ground. Three junctions at 1.8 V, one at
# 1.0 V and two at 1.2 V hold the well at 0.55 V, so 55 uA flows out of the well and the
# largest forward bias is 1.25 V.
set stand_ins {
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
rsource s b 100k
rdrain d b 100k
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
rchannel d s 1meg
.ends
.subckt sky130_fd_pr__res_high_po_0p35 a b substrate l=1
rbias b substrate 10k
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 a b w=1 l=1
cplate a b 1p
.ends
}

tcltest::testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc run_stand_in {name} {
    global stand_ins
    lassign [wells::rewrite [case $name]] text sites
    set circuit "$stand_ins\n$text\n"
    append circuit "vsupply vdd 0 1.8\nvdrain_a drain_a 0 1.0\nvdrain_b drain_b 0 1.2\n"
    append circuit "vgate vg 0 0.5\nvrun run 0 0\nvslow slow 0 0\n"
    append circuit "xcore vdd 0 vg run slow drain_a drain_b vfc_core\n"
    set probes [wells::probes $circuit $sites]
    set vectors [concat [dict get $probes meters] {*}[dict get $probes junctions]]
    set folder [scratch]
    model::write [file join $folder stand_in.sp] "stand-in wells\n$circuit\n.control\nset wr_singlescale\nset wr_vecnames\ntran 0.1n 2n\nwrdata stand_in.data [join [lsort -unique $vectors] " "]\n.endc\n.end\n"
    set current_folder [pwd]
    cd $folder
    catch {model::finish $folder [model::start $folder stand_in]} message options
    cd $current_folder
    if {[dict get $options -code]} {
        return -options $options $message
    }
    set waveform [measure::read_wrdata [file join $folder stand_in.data]]
    list [format %.2f [expr {1e6 * [wells::current $waveform [dict get $probes meters] 1e-9 2e-9]}]] \
        [format %.1f [expr {1e3 * [wells::forward $waveform [dict get $probes junctions] 1e-9 2e-9]}]]
}

test ngspice-hierarchical {the schematic's meter reads the well current out of the well, positive} -constraints ngspice -body {
    run_stand_in hierarchical
} -result {55.00 1250.0}

test ngspice-flat {the extracted core's meter reads the same} -constraints ngspice -body {
    run_stand_in flat
} -result {55.00 1250.0}

# measurement on known signals

# 100 MHz fout with 20 ps edges from 0 to 60 ns, and a current that is high while fout is
# high and low while it is low
proc running_wave {high low {stop 60e-9}} {
    set period 10e-9
    set columns [dict create time {} v(fout) {} i(meter) {}]
    for {set k 0} {$k * $period < $stop} {incr k} {
        set start [expr {$k * $period}]
        foreach time [list $start [expr {$start + 20e-12}] [expr {$start + $period / 2}] [expr {$start + $period / 2 + 20e-12}]] \
                fout {0.0 1.8 1.8 0.0} current [list $low $high $high $low] {
            dict lappend columns time $time
            dict lappend columns v(fout) $fout
            dict lappend columns i(meter) $current
        }
    }
    return $columns
}

test current-periods {3 uA for half of each period and -1 uA for the other half average 1 uA} -body {
    set wave [running_wave 3e-6 -1e-6]
    lassign [measure::last_periods [dict get $wave time] [dict get $wave v(fout)] 1.8 4] first last
    format %.4f [expr {1e6 * [wells::current $wave i(meter) $first $last]}]
} -result 1.0000

test current-sign {a current out of the junctions reads negative, so a swapped meter shows} -body {
    set wave [running_wave -3e-6 1e-6]
    format %.4f [expr {1e6 * [wells::current $wave i(meter) 10e-9 50e-9]}]
} -result -1.0000

test current-sum {two meters add} -body {
    set wave [running_wave 3e-6 -1e-6]
    dict set wave i(other) [lmap time [dict get $wave time] {expr {0.5e-6}}]
    format %.4f [expr {1e6 * [wells::current $wave {i(meter) i(other)} 10e-9 50e-9]}]
} -result 1.5000

test current-none {no meter fails} -body {
    wells::current [running_wave 1e-6 1e-6] {} 10e-9 50e-9
} -returnCodes error -result {no well meter to read}

# two junctions against a well at 1.3 V that dips to 1.2 V at 30 ns; drain_a peaks at 1.5 V
# at 30 ns and vdd is 1.62 V, so vdd is 0.32 V forward and drain_a 0.30 V, except for a
# start-up spike of drain_a to 1.9 V at 2 ns, before the window
proc junction_wave {} {
    set columns [dict create time {} v(vdd) {} v(drain_a) {} v(well) {}]
    for {set k 0} {$k <= 600} {incr k} {
        set time [expr {$k * 0.1e-9}]
        set drain [expr {$k == 20 ? 1.9 : 1.5 - 0.01 * abs($k - 300)}]
        set well [expr {$k == 300 ? 1.2 : 1.3}]
        dict lappend columns time $time
        dict lappend columns v(vdd) 1.62
        dict lappend columns v(drain_a) $drain
        dict lappend columns v(well) $well
    }
    return $columns
}

test forward-worst-second {the larger forward bias is picked when it comes second} -body {
    format %.1f [expr {1e3 * [wells::forward [junction_wave] {{v(vdd) v(well)} {v(drain_a) v(well)}} 10e-9 50e-9]}]
} -result 420.0

test forward-worst-first {the larger forward bias is picked when it comes first} -body {
    format %.1f [expr {1e3 * [wells::forward [junction_wave] {{v(drain_a) v(well)} {v(vdd) v(well)}} 10e-9 50e-9]}]
} -result 420.0

test forward-unequal {with the well held, vdd's 0.32 V outweighs drain_a's 0.20 V in either order} -body {
    set wave [junction_wave]
    dict set wave v(well) [lmap time [dict get $wave time] {expr {1.3}}]
    list [format %.1f [expr {1e3 * [wells::forward $wave {{v(vdd) v(well)} {v(drain_a) v(well)}} 10e-9 50e-9]}]] \
        [format %.1f [expr {1e3 * [wells::forward $wave {{v(drain_a) v(well)} {v(vdd) v(well)}} 10e-9 50e-9]}]]
} -result {320.0 320.0}

test forward-window {a spike before the window does not count} -body {
    format %.1f [expr {1e3 * [wells::forward [junction_wave] {{v(drain_a) v(well)}} 10e-9 50e-9]}]
} -result 300.0

test forward-missing {a junction whose net was not saved fails} -body {
    wells::forward [junction_wave] {{v(drain_b) v(well)}} 10e-9 50e-9
} -returnCodes error -match glob -result {waveform has no column v(drain_b)*}

# the four figures from the two runs' files

proc write_wave {folder name columns} {
    set channel [open [file join $folder $name.data] w]
    puts $channel [join [dict keys $columns] " "]
    set lists [dict values $columns]
    for {set i 0} {$i < [llength [lindex $lists 0]]} {incr i} {
        puts $channel [join [lmap list $lists {lindex $list $i}] " "]
    }
    close $channel
}

# running: 1 uA over whole periods, vdd 0.35 V over the well; clamped: 5 uA while the well
# settles until 40 ns, then 0.02 uA, and drain_b at vdd 0.18 V over the well
proc write_runs {folder} {
    set running [running_wave 3e-6 -1e-6]
    dict set running v(vdd) [lmap time [dict get $running time] {expr {1.62}}]
    dict set running v(well) [lmap time [dict get $running time] {expr {1.27}}]
    write_wave $folder running $running
    set clamped [dict create time {} v(fout) {} i(meter) {} v(vdd) {} v(well) {}]
    for {set k 0} {$k <= 100} {incr k} {
        dict lappend clamped time [expr {$k * 1e-9}]
        dict lappend clamped v(fout) 0.0
        dict lappend clamped i(meter) [expr {$k <= 40 ? 5e-6 : 0.02e-6}]
        dict lappend clamped v(vdd) 1.62
        dict lappend clamped v(well) [expr {$k <= 40 ? 1.2 : 1.44}]
    }
    write_wave $folder clamped $clamped
}

set probes [dict create meters i(meter) junctions {{v(vdd) v(well)}}]

test figures-known {the four figures of known runs} -body {
    set folder [scratch]
    write_runs $folder
    dict map {name value} [wells::figures $folder 1.8 $probes] {format %.4f $value}
} -result {well_ua 1.0000 forward_mv 350.0000 well_clamped_ua 0.0200 forward_clamped_mv 180.0000}

test figures-stopped {a running output that makes too few periods fails} -body {
    set folder [scratch]
    write_runs $folder
    set running [running_wave 3e-6 -1e-6 30e-9]
    dict set running v(vdd) [lmap time [dict get $running time] {expr {1.62}}]
    dict set running v(well) [lmap time [dict get $running time] {expr {1.27}}]
    write_wave $folder running $running
    wells::figures $folder 1.8 $probes
} -returnCodes error -match glob -result {3 rising edges, fewer than the 5 needed}

test figures-died {a running output that stops before the end fails} -body {
    set folder [scratch]
    write_runs $folder
    set running [running_wave 3e-6 -1e-6]
    dict lappend running time 200e-9
    dict lappend running v(fout) 0.0
    dict lappend running i(meter) -1e-6
    dict set running v(vdd) [lmap time [dict get $running time] {expr {1.62}}]
    dict set running v(well) [lmap time [dict get $running time] {expr {1.27}}]
    write_wave $folder running $running
    wells::figures $folder 1.8 $probes
} -returnCodes error -match glob -result {the output stopped after*}

test figures-missing {a missing clamped run fails} -body {
    set folder [scratch]
    write_runs $folder
    file delete [file join $folder clamped.data]
    wells::figures $folder 1.8 $probes
} -returnCodes error -match glob -result {no waveform file*clamped.data}

test figures-garbled {a garbled running run fails} -body {
    set folder [scratch]
    write_runs $folder
    set channel [open [file join $folder running.data] a]
    puts $channel "6.1e-08 1.8 x 1.62 1.27"
    close $channel
    wells::figures $folder 1.8 $probes
} -returnCodes error -match glob -result {*'x' is not a number}

test figures-short {a clamped run that ends before its window fails} -body {
    set folder [scratch]
    write_runs $folder
    write_wave $folder clamped [dict create time {0 40e-9} v(fout) {0 0} i(meter) {0 0} v(vdd) {1.62 1.62} v(well) {1.4 1.4}]
    wells::figures $folder 1.8 $probes
} -returnCodes error -match glob -result {the window from*is empty}

file delete -force {*}[glob -nocomplain -directory [tcltest::temporaryDirectory] wells*]
set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
tcltest::cleanupTests
puts "wells: $passed passed, $failed failed"
