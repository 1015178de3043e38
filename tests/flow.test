package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]
set cases [file join $root tests cases flow]

proc case {name} {
    measure::read_text [file join $::cases $name] report
}

# routing log

test route-clean {the last iteration's count is taken, after a larger one} -body {
    flowreport::route_violations [case route_clean.log]
} -result 0

test route-dirty {the last iteration's count is taken, after a smaller one} -body {
    flowreport::route_violations [case route_dirty.log]
} -result 3

test route-unfinished {a log without the end of detailed routing fails} -body {
    flowreport::route_violations [case route_unfinished.log]
} -returnCodes error -result {detailed routing did not complete}

test route-garbled {a count that is no number fails} -body {
    flowreport::route_violations [case route_garbled.log]
} -returnCodes error -match glob -result {*'many' is not a count}

test route-missing {a missing log fails} -body {
    case no_such.log
} -returnCodes error -match glob -result {no report *no_such.log}

test route-empty {an empty log fails} -body {
    flowreport::route_violations ""
} -returnCodes error -result {detailed routing did not complete}

# antenna check

test antenna-clean {a clean check gives zero} -body {
    flowreport::antenna_violations [case route_clean.log]
} -result 0

test antenna-later {the last check is taken, after a clean one} -body {
    flowreport::antenna_violations [case route_dirty.log]
} -result 2

test antenna-repaired {the last check is taken, after a failing one} -body {
    flowreport::antenna_violations [case route_repaired.log]
} -result 0

test antenna-missing {a log without the check fails} -body {
    flowreport::antenna_violations [case route_no_antenna.log]
} -returnCodes error -result {no antenna violation count found}

# worst slack

test slack-setup {setup slack is the max side, smaller than hold} -body {
    flowreport::worst_slack [case sta_slow.log] max
} -result 0.0180

test slack-hold {hold slack is the min side, larger than setup} -body {
    flowreport::worst_slack [case sta_slow.log] min
} -result 0.2155

test slack-reversed {either side is found when hold comes first and is the smaller} -body {
    set text [case sta_reversed.log]
    list [flowreport::worst_slack $text max] [flowreport::worst_slack $text min]
} -result {1.9152 0.0978}

test slack-negative {a negative slack keeps its sign} -body {
    set text [case sta_negative.log]
    list [flowreport::worst_slack $text max] [flowreport::worst_slack $text min]
} -result {-0.4210 -0.0375}

test slack-no-hold {a report without hold slack fails} -body {
    flowreport::worst_slack [case sta_no_hold.log] min
} -returnCodes error -result {expected one worst min slack, found 0}

test slack-infinite {an unconstrained side fails} -body {
    flowreport::worst_slack [case sta_infinite.log] max
} -returnCodes error -result {worst max slack 'INF' is not a number}

test slack-twice {two reports of one side fail} -body {
    flowreport::worst_slack [case sta_twice.log] max
} -returnCodes error -result {expected one worst max slack, found 2}

test slack-garbled {a slack that is no number fails} -body {
    flowreport::worst_slack [case sta_garbled.log] min
} -returnCodes error -result {worst min slack '0.21.55' is not a number}

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
tcltest::cleanupTests
puts "flow: $passed passed, $failed failed"
