package require Tcl 8.6
package provide vfc_measure 1.0

namespace eval measure {
    namespace export *
}

# files

# the whole text of a file, or an error that names what was missing
proc measure::read_text {path what} {
    if {![file exists $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# waveform files

# Reads a file written by ngspice's wrdata with wr_singlescale and wr_vecnames
# set, and returns a dict from each column name to its list of values.
proc measure::read_wrdata {path} {
    set text [read_text $path "waveform file"]

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "$path holds no waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "$path has no column names"
    }
    foreach name $names {
        dict set columns $name {}
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $number has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "$path line $number: '$field' is not a number"
            }
            dict lappend columns $name $field
        }
    }
    return $columns
}

# printed figures

# The "name = number" lines of a simulator's or the model's log, as a dict; fails on a name
# given twice, or a value that is no number.
proc measure::read_figures {path} {
    set text [read_text $path log]
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path: $name = '$value' is not a number"
            }
            if {[dict exists $figures $name]} {
                error "$path: $name is printed twice"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Returns the named column of a waveform dict, or fails.
proc measure::column {columns name} {
    if {![dict exists $columns $name]} {
        error "waveform has no column $name (has [dict keys $columns])"
    }
    return [dict get $columns $name]
}

# edges and periods

# Crossing times of a level, linearly interpolated; direction is rise or fall.
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$previous_value < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous_value > $level && $value <= $level}]
        }
        if {$crossed} {
            set share [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend result [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Fails when the last edge lies more than two periods before the end of the record.
proc measure::still_running {times last_edge period} {
    if {[lindex $times end] - $last_edge > 2 * $period} {
        error "the output stopped after [format %.4g $last_edge] s"
    }
}

# Frequency over the last count whole periods, from rising edges at half of
# vdd. An output whose last edge lies more than two periods before the end of
# the record has stopped, and has no frequency.
proc measure::frequency {times values vdd {count 4}} {
    set edges [crossings $times $values [expr {$vdd / 2.0}] rise]
    if {[llength $edges] < $count + 1} {
        error "[llength $edges] rising edges, fewer than the [expr {$count + 1}] needed"
    }
    set last [lrange $edges end-$count end]
    set period [expr {([lindex $last end] - [lindex $last 0]) / double($count)}]
    still_running $times [lindex $last end] $period
    return [expr {1.0 / $period}]
}

# Share of time high, in percent, over the last count whole periods.
proc measure::duty_pct {times values vdd {count 4}} {
    set level [expr {$vdd / 2.0}]
    set rises [crossings $times $values $level rise]
    set falls [crossings $times $values $level fall]
    if {[llength $rises] < $count + 1} {
        error "[llength $rises] rising edges, fewer than the [expr {$count + 1}] needed"
    }
    set rises [lrange $rises end-$count end]
    set first [lindex $rises 0]
    set last [lindex $rises end]
    set high 0.0
    foreach rise [lrange $rises 0 end-1] {
        set fall ""
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        if {$fall eq "" || $fall > $last} {
            error "no falling edge after the rising edge at $rise"
        }
        set high [expr {$high + min($fall, $last) - $rise}]
    }
    return [expr {100.0 * $high / ($last - $first)}]
}

# True when the waveform passes below 10% and above 90% of vdd after the start time.
proc measure::rail_to_rail {times values vdd {from 0.0}} {
    set low 1e9
    set high -1e9
    foreach time $times value $values {
        if {$time < $from} {
            continue
        }
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    return [expr {$low < 0.1 * $vdd && $high > 0.9 * $vdd}]
}

# Mean of a supply current over the last count whole periods of the output,
# times the supply, in watts; current is the ngspice branch current (negative
# when the source delivers).
proc measure::power {times values current vdd {count 4}} {
    lassign [last_periods $times $values $vdd $count] first last
    return [expr {-$vdd * [mean $times $current $first $last]}]
}

# Start and end of the last count whole periods of the output, from rising
# edges at half of vdd.
proc measure::last_periods {times values vdd {count 4}} {
    set edges [crossings $times $values [expr {$vdd / 2.0}] rise]
    if {[llength $edges] < $count + 1} {
        error "[llength $edges] rising edges, fewer than the [expr {$count + 1}] needed"
    }
    return [list [lindex $edges end-$count] [lindex $edges end]]
}

# Mean of a current between two times, by the trapezoid rule.
proc measure::mean {times values from to} {
    if {$to <= $from} {
        error "the window from $from to $to is empty"
    }
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error "the waveform does not cover $from to $to"
    }
    set sum 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set start [expr {max($previous_time, $from)}]
            set stop [expr {min($time, $to)}]
            set share_start [expr {($start - $previous_time) / double($time - $previous_time)}]
            set share_stop [expr {($stop - $previous_time) / double($time - $previous_time)}]
            set value_start [expr {$previous_value + $share_start * ($value - $previous_value)}]
            set value_stop [expr {$previous_value + $share_stop * ($value - $previous_value)}]
            set sum [expr {$sum + 0.5 * ($value_start + $value_stop) * ($stop - $start)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$sum / ($to - $from)}]
}

# Largest value between two times, with both ends interpolated.
proc measure::peak {times values from to} {
    if {$to <= $from} {
        error "the window from $from to $to is empty"
    }
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error "the waveform does not cover $from to $to"
    }
    set result ""
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time >= $from && $previous_time <= $to && $time > $previous_time} {
            foreach edge [list [expr {max($previous_time, $from)}] [expr {min($time, $to)}]] {
                set share [expr {($edge - $previous_time) / double($time - $previous_time)}]
                set level [expr {$previous_value + $share * ($value - $previous_value)}]
                if {$result eq "" || $level > $result} {
                    set result $level
                }
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Time from the enable edge to the first rising edge that starts a period
# within tolerance of the settled period, which is the mean of the last count.
proc measure::startup {times values vdd enable_time {tolerance 0.1} {count 4}} {
    set edges [crossings $times $values [expr {$vdd / 2.0}] rise]
    set edges [lmap edge $edges {expr {$edge > $enable_time ? $edge : [continue]}}]
    if {[llength $edges] < $count + 2} {
        error "[llength $edges] rising edges after enable, fewer than the [expr {$count + 2}] needed"
    }
    set settled [expr {([lindex $edges end] - [lindex $edges end-$count]) / double($count)}]
    still_running $times [lindex $edges end] $settled
    foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        if {abs(($next - $edge) - $settled) <= $tolerance * $settled} {
            return [expr {$edge - $enable_time}]
        }
    }
    error "no period settles within [expr {100 * $tolerance}]%"
}

# straight lines

# Least-squares line through the points; returns slope and intercept.
proc measure::fit_line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "$count inputs against [llength $ys] outputs"
    }
    if {$count < 2} {
        error "a line needs two points, not $count"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "every input is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Largest distance of a point from the best-fit line, in percent of full.
proc measure::line_error_pct {xs ys full} {
    lassign [fit_line $xs $ys] slope intercept
    if {$full <= 0} {
        error "full scale must be positive, not $full"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - ($slope * $x + $intercept)))}]
    }
    return [expr {100.0 * $worst / $full}]
}

# Input at which the best-fit line reaches zero output.
proc measure::zero_input {xs ys} {
    lassign [fit_line $xs $ys] slope intercept
    if {$slope == 0.0} {
        error "the line is flat"
    }
    return [expr {-$intercept / $slope}]
}

# Slope between two points of a range.
proc measure::slope {x_low y_low x_high y_high} {
    if {$x_high == $x_low} {
        error "the two inputs are equal"
    }
    return [expr {($y_high - $y_low) / double($x_high - $x_low)}]
}

# Points of a transfer table that oscillate rail to rail and rise above the
# point before; each point is a frequency and a rail-to-rail flag, in input order.
proc measure::good_points {points} {
    set good 0
    set previous 0.0
    foreach point $points {
        lassign $point frequency swings
        if {$swings && $frequency > $previous} {
            incr good
        }
        set previous $frequency
    }
    return $good
}

# Counter error against the count that the measured frequency predicts.
proc measure::count_error {count frequency gate} {
    if {$gate <= 0 || $frequency <= 0} {
        error "gate and frequency must be positive"
    }
    return [expr {abs($count - $frequency * $gate)}]
}
