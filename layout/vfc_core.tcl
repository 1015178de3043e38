# device sizes as in the schematic, w over all nf fingers
set pair_unit {w 0.75 l 4}
set pair_row {dummy a b b a dummy}
set pmirror {w 60 l 1 nf 4}
set pmirror_row {diode out out diode}
set nmirror {w 60 l 1 nf 6}
set nmirror_row {a b diode b diode a diode a b}
set driver {w 40 l 0.15 nf 8}
set load {w 16 l 0.15 nf 8 odd bottom even top}
set switch {w 20 l 0.15 nf 4 odd middle even bottom}
set clamp {w 2 l 0.15 nf 1}
set short {w 4 l 0.15 nf 1}
set aid_unit {w 1.5 l 0.15}
set aid_row {a a b b b b a a}
set tail_unit {w 1 l 1}
set tail_row {tail tail tail diode diode tail tail tail}
set bias_resistor {l 260 w 0.35 segments 17}
set top_diode {w 2 l 1 nf 1}
set top_resistor {l 40 w 0.35}
set bias_finger {w 15 l 0.15}
set bias_row {inject inject reference inject inject}
set well_top {l 18 w 0.35}
set well_bottom {l 18 w 0.35}
set well_sink {l 30 w 0.35}

# timing capacitors in equal square units
set mim_unit 5.3
set fast_units 4
set fast_rows 2
set slow_units 41
set slow_rows 7

# load well decoupling, one column of units
set decap_unit 5.3
set decap_units 4

# the extraction counts m4 over a mim as m4 to m3 coupling on top of the mim itself, so each
# unit's top plate contact is kept narrow
set mim_contact 0.5
set mim_pitch [expr {$mim_unit + 3.06}]

# room on the axis between the drivers' deep n-wells for the regeneration aid
set aid_width 16

# space between rows
set gap 2

# geometry in um
proc on_grid {value} {
    expr {round($value * 200) / 200.0}
}

proc um {value} {
    format %.3fum [on_grid $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc square {x y size} {
    set x [on_grid $x]
    set y [on_grid $y]
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

# via1 with its metals reaching sideways (h) or up and down (v)
proc via1 {x y {reach h}} {
    lassign [expr {$reach eq "h" ? {0.18 0.13} : {0.13 0.18}}] dx dy
    foreach layer {m1 m2} {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    square $x $y 0.26
    paint via1
}

proc via2 {x y {reach h}} {
    lassign [expr {$reach eq "h" ? {0.185 0.14} : {0.14 0.185}}] dx dy
    rect m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    square $x $y 0.33
    paint m3
    square $x $y 0.28
    paint via2
}

proc via3 {x y} {
    square $x $y 0.32
    sky130::via3_draw
}

# m2 to m4, with enough m3 between for its least area
proc via23 {x y} {
    via2 $x $y v
    via3 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
}

proc mcon {x y} {
    square $x $y 0.17
    sky130::mcon_draw
}

proc pin {net layer x y} {
    square $x $y 0.1
    label $net c $layer
}

# a cell from one of the kit's generators, made once for each size
proc generated {model params} {
    set cell [string map {. p - m + p} [join [list $model {*}$params] _]]
    if {[cellname list exists $cell] eq 0} {
        load $cell -silent
        box values 0 0 0 0
        sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
        load vfc_core -silent
    }
    return $cell
}

proc place {cell x y {flip 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$flip} {
        getcell $cell h child 0 0
    } else {
        getcell $cell child 0 0
    }
}

# a transistor and where its generator puts the strips, gate contacts and guard ring. odd and
# even in the size keep the first metal of those strips to one contact at the top, bottom or
# middle, or to a share of the strip from its top or bottom, which takes most of the coupling
# between neighbouring strips away.
proc mos {name model size} {
    global geometry
    set nf [dict get $size nf]
    set l [dict get $size l]
    set w [expr {[dict get $size w] / double($nf)}]
    set half [expr {ceil(((($nf == 1) ? $l : max($l, 0.185)) / 2.0 + 0.29) * 200 - 1e-6) / 200.0}]
    set pitch [expr {2 * $half - 0.29}]
    set pfet [string match *pfet* $model]
    set poly [expr {$pfet ? 0.32 : 0.275}]
    set params [list w $w l $l nf $nf]
    set contacts {}
    foreach {parity option} {even viadrn odd viasrc} {
        if {[dict exists $size $parity]} {
            lassign [dict get $size $parity] place share
            lappend params $option [dict get {top - bottom + middle ""} $place][expr {$share eq "" ? 1 : $share}]
            dict set contacts $parity [dict get [dict create top [expr {$w / 2.0 - 0.23}] bottom [expr {0.23 - $w / 2.0}] middle 0] $place]
        }
    }
    dict set geometry $name [dict create cell [generated $model $params] contacts $contacts nf $nf w $w pitch $pitch \
        pad [expr {$w / 2.0 + $poly}] padw [expr {max(0.29, $l - 0.04)}] alternate [expr {$nf > 1 && $l < 0.26}] \
        ringx [expr {(($nf - 1) * $pitch + 2 * $half + 0.85) / 2.0}] ringy [expr {($w + 2 * $poly + 1.02) / 2.0}] \
        well [expr {$pfet ? 0.265 : 0.21}] lane [expr {$w < 1 ? $w / 2.0 - 0.13 : $w / 4.0}] \
        reach [expr {$w < 1 ? "h" : "v"}]]
}

proc put {name x y {flip 0}} {
    global geometry
    dict set geometry $name x $x
    dict set geometry $name y $y
    dict set geometry $name side [expr {$flip ? -1 : 1}]
    place [geo $name cell] $x $y $flip
}

proc geo {name key} {
    global geometry
    dict get $geometry $name $key
}

# height above the centre of the one contact on the strips of a parity
proc contact {name parity} {
    dict get [geo $name contacts] $parity
}

proc strip {name k} {
    expr {[geo $name x] + [geo $name side] * ($k - [geo $name nf] / 2.0) * [geo $name pitch]}
}

proc finger {name i} {
    expr {[geo $name x] + [geo $name side] * ($i - ([geo $name nf] - 1) / 2.0) * [geo $name pitch]}
}

proc edge {name side} {
    switch $side {
        left {expr {[geo $name x] - [geo $name ringx]}}
        right {expr {[geo $name x] + [geo $name ringx]}}
        bottom {expr {[geo $name y] - [geo $name ringy]}}
        top {expr {[geo $name y] + [geo $name ringy]}}
    }
}

# half the height over the guard ring, its implant and its well
proc reach {name} {
    expr {[geo $name ringy] + [geo $name well]}
}

proc pady {name side} {
    expr {[geo $name y] + ($side eq "top" ? 1 : -1) * [geo $name pad]}
}

proc seq {from to {step 1}} {
    set found {}
    for {set i $from} {$i <= $to} {incr i $step} {
        lappend found $i
    }
    return $found
}

# an m1 bar over one side's gate contacts, out to the x values given. a lone contact of a short
# gate is under the least m1 area, so every bar is at least 0.4 long.
proc gates {name side fingers args} {
    set xs $args
    set half [expr {[geo $name padw] / 2.0}]
    foreach i $fingers {
        if {![geo $name alternate] || ($i % 2 == 1) == ($side eq "top")} {
            lappend xs [expr {[finger $name $i] - $half}] [expr {[finger $name $i] + $half}]
        }
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    set more [expr {max(0, 0.4 - ($high - $low)) / 2.0}]
    hwire m1 [expr {$low - $more}] [expr {$high + $more}] [pady $name $side] 0.23
}

# both gate bars of a short-channel device, joined by m1 at x
proc gate_join {name x} {
    set all [seq 0 [expr {[geo $name nf] - 1}]]
    gates $name top $all $x
    gates $name bottom $all $x
    vwire m1 $x [pady $name bottom] [pady $name top] 0.3
}

# an m2 bus across the device at dy from its centre, with a via1 on each strip listed
proc bus {name dy strips args} {
    set y [expr {[geo $name y] + $dy}]
    set xs $args
    foreach k $strips {
        via1 [strip $name $k] $y [geo $name reach]
        lappend xs [strip $name $k]
    }
    hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.26
    return $y
}

# a tie from a guard ring's li to m2, at a point on one of its sides
proc tie {name side at} {
    if {$side in {left right}} {
        set x [edge $name $side]
        set y $at
    } else {
        set x $at
        set y [edge $name $side]
    }
    mcon $x $y
    via1 $x $y [expr {$side in {left right} ? "h" : "v"}]
}

# the drain strips of the units of a mirror row, each unit two fingers about its drain
proc drains {row letter} {
    set found {}
    foreach u [lsearch -all $row $letter] {
        lappend found [expr {2 * $u + 1}]
    }
    return $found
}

# the strips of one parity whose neighbouring fingers all carry the letter
proc strips_between {row letter parity} {
    set found {}
    foreach k [seq $parity [llength $row] 2] {
        if {[lsort -unique [lrange $row [expr {$k - 1}] $k]] eq [list $letter]} {
            lappend found $k
        }
    }
    return $found
}

proc row_size {unit row} {
    dict create w [expr {[dict get $unit w] * [llength $row]}] l [dict get $unit l] nf [llength $row]
}

proc mirror_size {size row letters} {
    foreach letter $letters {
        if {2 * [llength [lsearch -all $row $letter]] != [dict get $size nf]} {
            error "the row $row gives $letter [llength [lsearch -all $row $letter]] units of two fingers, not nf/2"
        }
    }
    set scale [llength $letters]
    dict create w [expr {[dict get $size w] * $scale}] l [dict get $size l] nf [expr {[dict get $size nf] * $scale}]
}

# a capacitor array on the axis, its first net on the top plates of the even columns and on the
# strap below, its second net on the odd columns' top plates and the strap above
proc capacitor {units rows bottom left right} {
    global mim_unit mim_contact mim_pitch
    set cover [format %.3g [expr {100.0 * $mim_contact / ($mim_unit - 0.4)}]]
    set cell [generated sky130_fd_pr__cap_mim_m3_1 [list w $mim_unit l $mim_unit ccov $cover]]
    # the generator centres the bottom plate with its contact column, so the plate sits 0.73 left of the cell
    set height [expr {$mim_unit + 0.4}]
    set rise [expr {$height + 1.2}]
    set columns [expr {int(ceil($units / double($rows)))}]
    set low [expr {$bottom - 1.0}]
    set high [expr {$bottom + ($rows - 1) * $rise + $height + 1.0}]
    set firsts [list $left]
    set seconds [list $right]
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {($c - ($columns - 1) / 2.0) * $mim_pitch}]
        set count [expr {min($rows, $units - $c * $rows)}]
        for {set j 0} {$j < $count} {incr j} {
            place $cell $x [expr {$bottom + $height / 2.0 + $j * $rise}]
        }
        set plate [expr {$x - 0.73}]
        set contact [expr {$x + $mim_unit / 2.0 + 0.67}]
        set first_unit [expr {$bottom + $height / 2.0}]
        set last_unit [expr {$first_unit + ($count - 1) * $rise}]
        if {$c % 2 == 0} {
            vwire m4 $plate $low $last_unit $mim_contact
            vwire m4 $contact $first_unit $high 0.48
            lappend firsts $plate
            lappend seconds $contact
        } else {
            vwire m4 $contact $low $last_unit 0.48
            vwire m4 $plate $first_unit $high $mim_contact
            lappend firsts $contact
            lappend seconds $plate
        }
    }
    hwire m4 [tcl::mathfunc::min {*}$firsts] [tcl::mathfunc::max {*}$firsts] $low 0.8
    hwire m4 [tcl::mathfunc::min {*}$seconds] [tcl::mathfunc::max {*}$seconds] $high 0.8
    via3 $left $low
    via3 $right $high
    return [list $low $high]
}

drc off
load vfc_core -silent

if {[dict get $pair_unit w] < 0.66} {
    error "the pair's strips are too short for two buses across them"
}
mos pair sky130_fd_pr__nfet_01v8 [dict create w [expr {[dict get $pair_unit w] * [llength $pair_row]}] \
    l [dict get $pair_unit l] nf [llength $pair_row]]
mos pmirror sky130_fd_pr__pfet_01v8_lvt [mirror_size $pmirror $pmirror_row {diode out}]
mos nmirror sky130_fd_pr__nfet_01v8 [dict merge [mirror_size $nmirror $nmirror_row {a b diode}] {odd {top 35} even bottom}]
mos driver_a sky130_fd_pr__nfet_01v8_lvt [dict merge $driver {odd top even bottom}]
mos driver_b sky130_fd_pr__nfet_01v8_lvt [dict merge $driver {odd bottom even top}]
mos load_a sky130_fd_pr__pfet_01v8 $load
mos load_b sky130_fd_pr__pfet_01v8 $load
mos switch_a sky130_fd_pr__nfet_01v8_lvt $switch
mos switch_b sky130_fd_pr__nfet_01v8_lvt $switch
mos clamp sky130_fd_pr__pfet_01v8 $clamp
mos short sky130_fd_pr__pfet_01v8 $short
mos aid sky130_fd_pr__nfet_01v8_lvt [row_size $aid_unit $aid_row]
mos tail sky130_fd_pr__nfet_01v8 [row_size $tail_unit $tail_row]
mos top_diode sky130_fd_pr__pfet_01v8 $top_diode
mos reference sky130_fd_pr__pfet_01v8 [dict create w [expr {2 * [dict get $bias_finger w] * [llength $bias_row]}] \
    l [dict get $bias_finger l] nf [expr {2 * [llength $bias_row]}]]

# three buses cross the aid's short strips, which leaves room only for vias reaching sideways
dict set geometry aid reach h

# columns from the axis out, the drivers, loads and switches at xd. the n-well ring of a deep
# n-well reaches 1.03 inside its edge and 0.4 outside, and the p-well keeps 0.5 off the ring.
set isolation [expr {[geo driver_a ringx] + 0.585}]
set xd [expr {$aid_width / 2.0 + $isolation + 1.43}]
set x_gate [expr {$xd - [geo driver_a ringx] - 0.6}]
set x_drain [expr {$xd + max([geo driver_a ringx], [geo load_a ringx]) + 1.1}]
set x_sink [expr {max($xd + $isolation + 2.43, $x_drain + 1.5)}]
set slow_columns [expr {int(ceil($slow_units / double($slow_rows)))}]
set x_slow [expr {max($x_sink + 1.5, $slow_columns / 2.0 * $mim_pitch + 0.4)}]
set x_vdd [expr {$x_slow + 1.5}]
set x_ring [expr {$x_vdd + 1.5}]
set x_pdrain [expr {-[geo pmirror pitch] / 2.0}]
set x_ndrain [expr {[geo pmirror pitch] / 2.0}]
set x_en -1.5

# rows, from the bottom
set y_pair 0
set y_pmirror [expr {$y_pair + [reach pair] + $gap + [reach pmirror]}]
set y_nmirror [expr {$y_pmirror + [reach pmirror] + $gap + [reach nmirror]}]
set dnwell [expr {[geo driver_a ringy] + 0.585 + 1.03}]
set y_driver [expr {$y_nmirror + [reach nmirror] + $gap + $dnwell + 0.4}]
# the loads' well is on load_well, not on the deep n-wells' vdd, so nwell.7 keeps it 4.5 clear
set y_load [expr {$y_driver + $dnwell + 4.5 + [reach load_a]}]
set load_reach [expr {max([reach load_a], [reach clamp])}]
set switch_reach [expr {max([reach switch_a], [reach short])}]
set y_switch [expr {$y_load + $load_reach + $gap + $switch_reach}]
set y_fast [expr {$y_switch + $switch_reach + $gap + 1.125}]

# square-law pair, an abba row with a dummy at each end
put pair 0 $y_pair
set nf [geo pair nf]
set lane [geo pair lane]
set drain 0
foreach k [seq 0 $nf] {
    set left [expr {$k == 0 ? "dummy" : [lindex $pair_row [expr {$k - 1}]]}]
    set right [expr {$k == $nf ? "dummy" : [lindex $pair_row $k]}]
    if {"dummy" ni [list $left $right] && $drain} {
        lappend pair_drains $k
        set drain 0
    } else {
        lappend pair_sources $k
        set drain 1
    }
}
set y_vss [bus pair -$lane $pair_sources -$x_ring $x_ring]
set vss_ties [list $y_vss]
set y_pdrain [bus pair $lane $pair_drains $x_pdrain]
tie pair left $y_vss
tie pair right $y_vss
gates pair top [lsearch -all -not $pair_row dummy]
set first [lsearch -not $pair_row dummy]
via1 [finger pair $first] [pady pair top]
hwire m2 [expr {-$x_ring + 0.5}] [finger pair $first] [pady pair top] 0.26
pin vg m2 [expr {-$x_ring + 0.8}] [pady pair top]
pin vss m2 [expr {-$x_ring + 0.8}] $y_vss
foreach i [lsearch -all $pair_row dummy] {
    via1 [finger pair $i] [pady pair bottom]
    vwire m2 [finger pair $i] [pady pair bottom] $y_vss 0.26
}

# pmos mirror, the diode's and the output's units interleaved
put pmirror 0 $y_pmirror
set nf [geo pmirror nf]
set lane [expr {0.3 * [geo pmirror w]}]
set y_vdd [bus pmirror -$lane [seq 0 $nf 2] -$x_vdd $x_vdd]
set y_vdd_low $y_vdd
set y_out [bus pmirror 0 [drains $pmirror_row out] $x_ndrain]
set y_diode [bus pmirror $lane [drains $pmirror_row diode] $x_pdrain]
foreach side {left right} x [list -$x_vdd $x_vdd] {
    tie pmirror $side $y_vdd
    via2 $x $y_vdd
}
gates pmirror top [seq 0 [expr {$nf - 1}]]
set x [strip pmirror [lindex [drains $pmirror_row diode] 0]]
via1 $x [pady pmirror top]
vwire m2 $x $y_diode [pady pmirror top] 0.26
via2 $x_pdrain $y_pdrain
via2 $x_pdrain $y_diode
vwire m3 $x_pdrain $y_pdrain $y_diode

# nmos mirror, the diode's units between the sinks'
put nmirror 0 $y_nmirror
set nf [geo nmirror nf]
set top [contact nmirror odd]
set y_vss [bus nmirror [contact nmirror even] [seq 0 $nf 2] -$x_ring $x_ring]
lappend vss_ties $y_vss
set y_sink(a) [bus nmirror [expr {$top - 1.2}] [drains $nmirror_row a] -$x_sink]
set y_diode [bus nmirror [expr {$top - 0.6}] [drains $nmirror_row diode] $x_ndrain]
set y_sink(b) [bus nmirror $top [drains $nmirror_row b] $x_sink]
tie nmirror left $y_vss
tie nmirror right $y_vss
gates nmirror top [seq 0 [expr {$nf - 1}]]
vwire m1 [strip nmirror [lindex [drains $nmirror_row diode] 0]] $y_diode [pady nmirror top] 0.23
via2 $x_ndrain $y_out
via2 $x_ndrain $y_diode
vwire m3 $x_ndrain $y_out $y_diode
via2 -$x_sink $y_sink(a)
via2 $x_sink $y_sink(b)

# drivers, each in its own p-well in deep n-well with the body on its source. driver a's drains
# are contacted at the top and driver b's at the bottom, so that the two cross-coupling wires
# cross the axis 4.5 apart with the regeneration aid and a vss shield between them.
put driver_a -$xd $y_driver
put driver_b $xd $y_driver 1
foreach side {a b} sign {-1 1} {
    set name driver_$side
    set outer [expr {$sign < 0 ? "left" : "right"}]
    set nf [geo $name nf]
    set y [bus $name [contact $name even] [seq 0 $nf 2] [expr {$sign * $x_sink}]]
    tie $name $outer $y
    via2 [expr {$sign * $x_sink}] $y
    set y_drain($side) [bus $name [contact $name odd] [seq 1 $nf 2] [expr {$sign * $x_drain}] [expr {-$sign * $x_gate}]]
    via2 [expr {$sign * $x_drain}] $y_drain($side)
    gate_join $name [expr {$sign * $x_gate}]
    via1 [expr {-$sign * $x_gate}] $y_drain($side)
    box values [um [expr {[geo $name x] - $isolation - 1.03}]] [um [expr {$y_driver - $dnwell}]] \
        [um [expr {[geo $name x] + $isolation + 1.03}]] [um [expr {$y_driver + $dnwell}]]
    sky130::deep_nwell_draw
    set x [expr {$sign * ($xd + $isolation + 1.06)}]
    set y [expr {$y_driver - 0.3}]
    mcon $x $y
    via1 $x $y
    hwire m2 $x [expr {$sign * $x_vdd}] $y 0.26
    via2 [expr {$sign * $x_vdd}] $y
}

# regeneration aid on the axis between the drain wires, the cross-coupled pair over its tail and
# bias diode. the rings are joined in li down to the nmos mirror's, which is tied to vss.
set y_tail [expr {$y_nmirror + [geo nmirror ringy] + 1.0 + [geo tail ringy]}]
set y_aid $y_driver
put tail 0 $y_tail
put aid 0 $y_aid
if {[edge aid bottom] - $y_drain(b) < 0.6 || $y_drain(a) - [pady aid top] < 0.6} {
    error "the aid pair runs into the drain wires"
}
foreach sign {-1 1} {
    set x [expr {$sign * ([geo tail ringx] - 1.0)}]
    rect li [expr {$x - 0.085}] [edge nmirror top] [expr {$x + 0.085}] [edge tail bottom]
    set x [expr {$sign * ([geo aid ringx] - 0.3)}]
    rect li [expr {$x - 0.085}] [edge tail top] [expr {$x + 0.085}] [edge aid bottom]
}

# tail and diode, one row of common gate and source
set nf [geo tail nf]
set lane [geo tail lane]
set y [bus tail -$lane [seq 1 $nf 2] [edge tail left] [edge tail right]]
tie tail left $y
tie tail right $y
set y_aid_tail [bus tail $lane [strips_between $tail_row tail 0]]
vwire m1 [strip tail [strips_between $tail_row diode 0]] $y_tail [pady tail top] 0.23

# pair, its source bus between the drain buses and down to the tail by m3 on the axis
set nf [geo aid nf]
set lane 0.42
set x_cross [expr {[geo aid ringx] + 0.6}]
set y [bus aid 0 [seq 0 $nf 2]]
via2 0 $y
via2 0 $y_aid_tail
vwire m3 0 $y_aid_tail $y
set y_aid_drain(a) [bus aid $lane [strips_between $aid_row a 1]]
set y_aid_drain(b) [bus aid -$lane [strips_between $aid_row b 1] $x_cross]

# b's gates and a's drains from drain_a above, the top bar by m1 and the rest by m3
set b_fingers [lsearch -all $aid_row b]
set top [lmap i $b_fingers {expr {$i % 2 ? [finger aid $i] : [continue]}}]
set x_top [expr {([tcl::mathfunc::min {*}$top] + [tcl::mathfunc::max {*}$top]) / 2.0}]
set x_up [expr {[tcl::mathfunc::min {*}[lmap i $b_fingers {finger aid $i}]] - 0.13}]
gates aid top $b_fingers
gates aid bottom $b_fingers $x_up
vwire m1 $x_top [pady aid top] $y_drain(a) 0.3
via1 $x_top $y_drain(a)
via1 $x_up [pady aid bottom]
vwire m3 $x_up [pady aid bottom] $y_drain(a) 0.3
foreach y [list [pady aid bottom] $y_aid_drain(a) $y_drain(a)] {
    via2 $x_up $y
}

# a's gates and b's drains from drain_b below, each a contact on its own bar and out in m2
# to the m3 on its side of the ring
foreach i [lsearch -all $aid_row a] {
    set side [expr {$i % 2 ? "top" : "bottom"}]
    set x [expr {[finger aid $i] < 0 ? -$x_cross : $x_cross}]
    gates aid $side [list $i]
    via1 [finger aid $i] [pady aid $side]
    hwire m2 [finger aid $i] $x [pady aid $side] 0.26
    via2 $x [pady aid $side]
}
foreach x [list -$x_cross $x_cross] {
    vwire m3 $x $y_drain(b) [pady aid top]
    via2 $x $y_drain(b)
}
via2 $x_cross $y_aid_drain(b)

# vss shield between the drain wires, from the drivers' gate wires to the aid's ring
foreach side {left right} sign {-1 1} {
    hwire m2 [expr {$sign * ($x_gate - 0.45)}] [edge aid $side] $y_driver 0.26
    tie aid $side $y_driver
}

# aid bias resistor, one snake beside the pmos mirror with its far end on vdd and its near end
# taken up to the diode in m3. magic extracts the snake at 4.16 less than its segments add up to
# and 0.13 more for each bend, so the segments are drawn long enough to extract at l.
set segments [dict get $bias_resistor segments]
set width [dict get $bias_resistor w]
set segment [on_grid [expr {([dict get $bias_resistor l] + 4.16 - 0.13 * ($segments - 1)) / $segments}]]
set cell [generated sky130_fd_pr__res_high_po_0p35 [list l $segment w $width nx $segments snake 1]]
set end_x [expr {($segments - 1) * ($width + 0.48) / 2.0}]
set end_y [expr {$segment / 2.0 - 1.08}]
set ring_x [expr {$end_x + $width / 2.0 + 0.565}]
set ring_y [expr {$segment / 2.0 + 0.565}]
set x_res [expr {[edge pmirror right] + 1.8 + $ring_x}]
set y_res $y_pmirror
place $cell $x_res $y_res 1
set x [expr {$x_res + $end_x}]
set y [expr {$y_res - $end_y}]
mcon $x $y
via1 $x $y v
vwire m2 $x $y $y_vdd_low 0.26
set x_bias [expr {$x_res - $end_x}]
set y [expr {$y_res + $end_y}]
mcon $x_bias $y
via1 $x_bias $y v
via2 $x_bias $y v
vwire m3 $x_bias $y [pady tail top]
gates tail top [seq 0 [expr {[geo tail nf] - 1}]] $x_bias
via1 $x_bias [pady tail top]
via2 $x_bias [pady tail top]
set y [expr {$y_res - $ring_y}]
mcon $x_res $y
via1 $x_res $y v
vwire m2 $x_res [lindex $vss_ties 0] $y 0.26

# loads mirrored over the drivers, the enable clamp between them, all in one n-well on load_well
put load_a -$xd $y_load
put load_b $xd $y_load 1
put clamp 0 $y_load
foreach side {a b} sign {-1 1} {
    set name load_$side
    set nf [geo $name nf]
    set x_diode [expr {$sign * ($xd - [geo $name ringx] - 0.6)}]
    set y [bus $name [contact $name even] [seq 0 $nf 2] [expr {$sign * $x_vdd}] {*}[expr {$side eq "a" ? [strip clamp 0] : ""}]]
    set y_vdd_load($side) $y
    via2 [expr {$sign * $x_vdd}] $y
    set y [bus $name [contact $name odd] [seq 1 $nf 2] [expr {$sign * $x_drain}] $x_diode {*}[expr {$side eq "b" ? [strip clamp 1] : ""}]]
    set y_drain_load($side) $y
    gate_join $name $x_diode
    via1 $x_diode $y
    via2 [expr {$sign * $x_drain}] $y
    vwire m3 [expr {$sign * $x_drain}] $y_drain($side) $y
    pin drain_$side m3 [expr {$sign * $x_drain}] [expr {($y_drain($side) + $y) / 2.0}]
}
via1 [strip clamp 0] $y_vdd_load(a) v
via1 [strip clamp 1] $y_drain_load(b) v
gates clamp top {0} $x_en
gates clamp bottom {0}
via1 $x_en [pady clamp top]
via2 $x_en [pady clamp top]
vwire m3 -$x_vdd $y_vdd_low $y_vdd_load(a)
vwire m3 $x_vdd $y_vdd_low $y_vdd_load(b)
pin vdd m3 -$x_vdd $y_pmirror

# the loads' well, tied along the top of the rings at both ends and at the clamp
set well [geo load_a well]
set reach [expr {max([reach load_a], [reach clamp])}]
rect nwell [expr {[edge load_a left] - $well}] [expr {$y_load - $reach}] [expr {[edge load_b right] + $well}] [expr {$y_load + $reach}]
set y_load_well [edge load_a top]
set x_load_well [expr {[edge load_b right] - 0.5}]
tie load_a top [expr {[edge load_a left] + 0.5}]
tie clamp top 0
tie load_b top $x_load_well

# load well bias beside the pmos mirror. the reference diode and the injection mirror share one
# row, the mirror's vdd bus and its well. the reference's drains and gates meet at x_diode and
# reach the lower leg and the sink resistor along y_reference.
set nf [geo reference nf]
set lane [expr {0.3 * [geo reference w]}]
set x_reference [expr {[edge pmirror left] - [geo pmirror well] - [geo reference well] - [geo reference ringx]}]
set y_bias [expr {$y_vdd_low + $lane}]
put reference $x_reference $y_bias
bus reference -$lane [seq 0 $nf 2]
set x_diode [expr {[edge reference left] - 0.6}]
set y [bus reference $lane [drains $bias_row reference] $x_diode]
gate_join reference $x_diode
via1 $x_diode $y
tie reference left $y_vdd_low
set x_inject [expr {$x_diode - 0.8}]
bus reference 0 [drains $bias_row inject] $x_inject
via2 $x_inject $y_bias

# lower leg, straight like the upper one, its lower end on the reference
set length [dict get $well_bottom l]
set width [dict get $well_bottom w]
set x_low [expr {$x_inject - 1.5}]
set y_reference [expr {[pady reference bottom] + 0.2}]
set x_decap [expr {-$x_vdd + 0.2 + $decap_unit / 2.0 + 0.93}]
set x_plate [expr {$x_decap - 0.73}]
set x_link [expr {$x_decap + $decap_unit / 2.0 + 1.55}]
if {$x_low - $width / 2.0 - 1.0 < $x_link + 0.5} {
    error "the bias row and the lower leg run into the decoupling column"
}
set y [expr {$y_reference + $length / 2.0 + 1.0}]
place [generated sky130_fd_pr__res_high_po_0p35 [list l $length w $width nx 1]] $x_low $y
hwire m1 $x_diode $x_low $y_reference 0.3
via1 $x_low $y_reference v
set y_low_top [expr {$y + $length / 2.0 + 1.0}]
via1 $x_low $y_low_top v

# upper leg, its far end on the vdd bus, under a column of decoupling units whose bottom
# plates meet the vdd wire at -x_vdd. it and the sink resistor are straight, so that both
# extract at their drawn length.
set length [dict get $well_top l]
set width [dict get $well_top w]
set y [expr {$y_vdd_low + $length / 2.0 + 1.0}]
place [generated sky130_fd_pr__res_high_po_0p35 [list l $length w $width nx 1]] $x_decap $y
via1 $x_decap $y_vdd_low v
set y_link [expr {$y + $length / 2.0 + 1.0}]
via1 $x_decap $y_link v
set y_ring [expr {$y + $length / 2.0 + 2.645}]
mcon $x_decap $y_ring
hwire m1 -$x_ring $x_decap $y_ring 0.3
mcon -$x_ring $y_ring

# load_well joins the legs and the injection mirror at y_link, which falls between two rows
# of units, and runs up to the loads in m4
vwire m2 $x_low $y_low_top $y_link 0.26
hwire m2 $x_decap $x_inject $y_link 0.26
vwire m3 $x_inject $y_bias $y_link
via2 $x_inject $y_link
set cell [generated sky130_fd_pr__cap_mim_m3_1 [list w $decap_unit l $decap_unit ccov [format %.3g [expr {100.0 * $mim_contact / ($decap_unit - 0.4)}]]]]
set height [expr {$decap_unit + 0.4}]
set y_decap [expr {$y_link + 0.6 - ($decap_units / 2) * ($height + 1.2)}]
for {set j 0} {$j < $decap_units} {incr j} {
    place $cell $x_decap [expr {$y_decap + $height / 2.0 + $j * ($height + 1.2)}]
}
via23 $x_link $y_link
hwire m4 $x_plate $x_link $y_link 0.4
vwire m4 $x_plate [expr {$y_decap + $height / 2.0}] $y_load_well $mim_contact
via23 $x_plate $y_load_well
hwire m2 $x_plate $x_load_well $y_load_well 0.26

# sink resistor outside the upper leg, reference at its lower end and vss at its upper end
set length [dict get $well_sink l]
set width [dict get $well_sink w]
set x [expr {$x_decap - 3.1}]
set y [expr {$y_reference + $length / 2.0 + 1.0}]
place [generated sky130_fd_pr__res_high_po_0p35 [list l $length w $width nx 1]] $x $y
via1 $x $y_reference v
hwire m2 $x $x_low $y_reference 0.26
set y [expr {$y + $length / 2.0 + 1.0}]
hwire m1 -$x_ring $x $y 0.3
foreach x [list -$x_ring [expr {$x - $width / 2.0 - 0.565}]] {
    mcon $x $y
}

# second aid bias branch, a p diode beside load b into a straight resistor beside the snake.
# magic extracts a straight resistor at its drawn length, while no snake on the 5 nm grid
# extracts at exactly 40.
set length [dict get $top_resistor l]
set width [dict get $top_resistor w]
set x_branch [expr {[edge load_b right] + [geo load_b well] + 1.27 + [geo top_diode well] + [geo top_diode ringx]}]
put top_diode $x_branch $y_load
via1 [strip top_diode 0] $y_vdd_load(b) v
tie top_diode right $y_vdd_load(b)
set x_branch_res [expr {$x_res + $ring_x + 1.2 + $width / 2.0 + 0.565}]
gates top_diode top {0} $x_branch_res
vwire m1 [strip top_diode 1] $y_load [pady top_diode top] 0.23
set y_branch_res [expr {[pady top_diode top] - $length / 2.0 - 1.0}]
place [generated sky130_fd_pr__res_high_po_0p35 [list l $length w $width nx 1]] $x_branch_res $y_branch_res
set y [expr {$y_branch_res - $length / 2.0 - 1.0}]
via1 $x_branch_res $y v
via2 $x_branch_res $y v
set y_join [expr {([edge pmirror top] + [edge nmirror bottom]) / 2.0}]
vwire m3 $x_branch_res $y $y_join
via2 $x_branch_res $y_join
hwire m2 $x_bias $x_branch_res $y_join 0.26
via2 $x_bias $y_join
set x [expr {$x_branch_res - $width / 2.0 - 0.565}]
mcon $x [lindex $vss_ties 1]
via1 $x [lindex $vss_ties 1]

# range switches to c_slow, the capacitor short between them
put switch_a -$xd $y_switch
put switch_b $xd $y_switch 1
put short 0 $y_switch
foreach side {a b} sign {-1 1} {
    set name switch_$side
    set lane [geo $name lane]
    set outer [expr {$sign < 0 ? "left" : "right"}]
    set nf [geo $name nf]
    set y [bus $name [contact $name odd] [seq 1 $nf 2] [expr {$sign * $x_sink}] [strip short [expr {$side eq "a" ? 0 : 1}]]]
    via1 [strip short [expr {$side eq "a" ? 0 : 1}]] $y v
    via2 [expr {$sign * $x_sink}] $y
    set y_slow($side) [bus $name [contact $name even] [seq 0 $nf 2] [expr {$sign * $x_slow}]]
    via2 [expr {$sign * $x_slow}] $y_slow($side)
    set x_join($side) [expr {$sign * ($xd - [geo $name ringx] - 0.6)}]
    gate_join $name $x_join($side)
    via1 $x_join($side) [expr {$y_switch - $lane}]
    tie $name $outer [expr {$y_switch + $lane}]
    hwire m2 [edge $name $outer] [expr {$sign * $x_ring}] [expr {$y_switch + $lane}] 0.26
}
lappend vss_ties [expr {$y_switch + [geo switch_a lane]}]
hwire m2 $x_join(a) $x_join(b) [expr {$y_switch - [geo switch_a lane]}] 0.26
pin slow m2 0 [expr {$y_switch - [geo switch_a lane]}]
gates short top {0} $x_en
gates short bottom {0}
via1 $x_en [pady short top]
via2 $x_en [pady short top]
vwire m3 $x_en [pady clamp top] [pady short top]
pin run m3 $x_en [expr {([pady clamp top] + [pady short top]) / 2.0}]

# the short's vdd well, tied from the clamp's source across the loads' well
set x [strip clamp 0]
tie short bottom $x
via2 $x [edge short bottom] v
via2 $x $y_vdd_load(a) v
vwire m3 $x $y_vdd_load(a) [edge short bottom] 0.3

# c_fast from sink_a to sink_b, and c_slow above it from slow_a to slow_b
lassign [capacitor $fast_units $fast_rows $y_fast -$x_sink $x_sink] low high
vwire m3 -$x_sink $y_sink(a) $low
vwire m3 $x_sink $y_sink(b) $high
lassign [capacitor $slow_units $slow_rows [expr {$high + 3.0}] -$x_slow $x_slow] low high
vwire m3 -$x_slow $y_slow(a) $low
vwire m3 $x_slow $y_slow(b) $high

# substrate guard ring on vss
set y_bottom [expr {$y_pair - [reach pair] - 1.2}]
set y_top [expr {$high + 1.5}]
box values [um -$x_ring] [um $y_bottom] [um $x_ring] [um $y_top]
sky130::subconn_guard_draw
foreach y $vss_ties {
    foreach x [list -$x_ring $x_ring] {
        mcon $x $y
        via1 $x $y
    }
}

select top cell
gds write vfc_core
quit -noprompt
