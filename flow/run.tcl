#!/usr/bin/env tclsh
# usage: tclsh flow/run.tcl [WORK_FOLDER], by default $SIGNOFF_DIR

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {$argc == 1} {
    set work [lindex $argv 0]
} elseif {$argc == 0 && [info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    fail "usage: tclsh flow/run.tcl WORK_FOLDER"
}
set work [file normalize $work]

foreach tool {make yosys openroad sta klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}

# every run starts from an empty work folder
set orfs [file join $work orfs]
file delete -force $orfs
file mkdir $orfs [file join $orfs home]
cd $orfs

# The flow's tools keep settings under HOME, so they get one of their own.
set env(HOME) [file join $orfs home]
if {![info exists env(NUM_CORES)]} {
    set env(NUM_CORES) 2
}
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    PROJECT_ROOT=$root WORK_HOME=$orfs NUM_CORES=$env(NUM_CORES)]

# corner libraries as the flow sees them
set liberty {}
foreach corner {slow fast} {
    set name [string toupper $corner]_LIB_FILES
    if {[catch {exec {*}$make print-$name 2>@1} output]
        || ![regexp -line "^$name: (\\S+\\.lib)\$" $output -> path]} {
        fail "no single Liberty file for the $corner corner: $output"
    }
    if {![file exists $path]} {
        fail "$path is missing"
    }
    dict set liberty $corner $path
}

# stock flow
set log [file join $work flow.log]
puts "flow: running the stock flow, log in $log"
if {[catch {exec {*}$make finish >& $log}]} {
    fail "the stock flow failed, see $log"
}

set results [file join $orfs results sky130hd vfc_counter base]
set logs [file join $orfs logs sky130hd vfc_counter base]
foreach file {6_final.odb 6_final.gds 6_final.v 6_final.spef} {
    if {![file exists [file join $results $file]]} {
        fail "the flow left no $file"
    }
}

# routing and antenna violations
if {[catch {
    set route [measure::read_text [file join $logs 5_2_route.log] report]
    set violations [expr {[flowreport::route_violations $route] + [flowreport::antenna_violations $route]}]
} message]} {
    fail $message
}

# one corner at a time, on the routed netlist with its parasitics
set env(COUNTER_NETLIST) [file join $results 6_final.v]
set env(COUNTER_SPEF) [file join $results 6_final.spef]
set env(COUNTER_SDC) [file join $root flow vfc_counter.sdc]
set slack {}
foreach corner {slow fast} {
    set env(COUNTER_LIBERTY) [dict get $liberty $corner]
    set report [file join $work sta_$corner.log]
    if {[catch {exec sta -no_init -no_splash -exit [file join $root flow sta.tcl] >& $report}]} {
        fail "OpenSTA failed at the $corner corner, see $report"
    }
    if {[catch {
        set text [measure::read_text $report report]
        dict set slack setup $corner [flowreport::worst_slack $text max]
        dict set slack hold $corner [flowreport::worst_slack $text min]
    } message]} {
        fail "$corner corner: $message"
    }
}

puts "violations = $violations"
foreach corner {slow fast} {
    foreach check {setup hold} {
        puts "${check}_slack_${corner}_ns = [dict get $slack $check $corner]"
    }
}
