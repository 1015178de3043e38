package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

namespace eval flowreport {}

# the value on the last line that matches, as a whole number
proc flowreport::last_count {text pattern what} {
    set counts {}
    foreach {line count} [regexp -all -line -inline $pattern $text] {
        lappend counts [string trimright $count .]
    }
    if {![llength $counts]} {
        error "no $what found"
    }
    set count [lindex $counts end]
    if {![string is digit -strict $count]} {
        error "$what '$count' is not a count"
    }
    return [scan $count %d]
}

# detailed routing log: violations left by the last iteration
proc flowreport::route_violations {text} {
    if {![regexp -line {DRT-0198\] Complete detail routing} $text]} {
        error "detailed routing did not complete"
    }
    last_count $text {DRT-0199\]\s+Number of violations = (\S+)$} "routing violation count"
}

# check_antennas after the last repair
proc flowreport::antenna_violations {text} {
    last_count $text {ANT-0002\] Found (\S+) net violations} "antenna violation count"
}

# report_worst_slack of one side (max for setup, min for hold)
proc flowreport::worst_slack {text side} {
    set values [regexp -all -line -inline "^worst slack $side (\\S+)\$" $text]
    if {[llength $values] != 2} {
        error "expected one worst $side slack, found [expr {[llength $values] / 2}]"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
        error "worst $side slack '$value' is not a number"
    }
    return $value
}
