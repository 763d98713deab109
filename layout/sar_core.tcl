# sar_core layout: both arrays mirrored about the comparator's axis, switches at their TOP exits, buffers and the self-timed loop in kit rows

source layout/common.tcl
read_schematic cells/sar_core.spice

foreach cell {sar_cdac sar_bootstrap sar_comparator sar_latch} {
    gds read build/layout/$cell.gds
}
foreach cell {sar_cdac sar_bootstrap sar_comparator sar_latch} {
    set bounds($cell) [cell_box $cell]
    read_pins $cell
}
set kit_cells {
    buf_1 buf_2 buf_4 or2_1 mux2_1 mux2_4 dlxtn_1 nand2_1 nand2b_1 o21a_1 or3b_1 a21o_1
    dlygate4sd3_1 tapvpwrvgnd_1 fill_1 fill_2 fill_4 fill_8
}
foreach name $kit_cells {
    load sky130_fd_sc_hd__$name
}

load sar_core
snap internal
set controls {10 9 8 7 6 5 4 3 2 1 0}

# Floorplan
# The arrays sit side by side with their drivers down, so every CTRL enters from the bottom
# edge and the two TOP exits face the switches and the comparator above. The N array is the
# P array mirrored, so the two sides see the same wiring.
set site 0.46
set row_height 2.72
set gap 4.0
lassign $bounds(sar_cdac) array_left array_bottom array_right array_top
set array_width [expr {$array_right - $array_left}]
set half_width [expr {$gap / 2.0 + $array_width + 4.4}]
set left [expr {-$half_width}]
set right $half_width
set bottom -3.5
set array_y [expr {6.5 - $array_bottom}]
set array_x(P) [expr {-$gap / 2.0 - $array_right}]
set array_x(N) [expr {$gap / 2.0 + $array_right}]
set trunk 3.0

place sar_cdac XDACP $array_x(P) $array_y
place sar_cdac XDACN $array_x(N) $array_y 1

# Kit rows
# Cells sit on a 0.46 um site grid from the row's left end, and every free site is filled,
# so the wells and rails run unbroken. A tap sits beside every buffer.
set kit_width {
    buf_1 3 buf_2 4 buf_4 6 or2_1 5 mux2_1 9 mux2_4 12 dlxtn_1 12 nand2_1 3 nand2b_1 5
    o21a_1 6 or3b_1 7 a21o_1 6 dlygate4sd3_1 8 tapvpwrvgnd_1 1
}
proc row_place {row name instance column} {
    global row_x row_y used site
    global kit_width
    set width [dict get $kit_width $name]
    for {set index $column} {$index < $column + $width} {incr index} {
        if {[info exists used($row,$index)]} {
            error "sar_core.tcl: site $index of row $row is taken twice"
        }
        set used($row,$index) 1
    }
    place sky130_fd_sc_hd__$name $instance [expr {$row_x($row) + $column * $site}] $row_y($row)
}

proc row_fill {row columns} {
    global row_x row_y used site
    set column 0
    set count 0
    while {$column < $columns} {
        if {[info exists used($row,$column)]} {
            incr column
            continue
        }
        foreach width {8 4 2 1} {
            set free 1
            for {set index $column} {$index < $column + $width} {incr index} {
                if {$index >= $columns || [info exists used($row,$index)]} {
                    set free 0
                }
            }
            if {$free} {
                break
            }
        }
        place sky130_fd_sc_hd__fill_$width FILL_${row}_$count [expr {$row_x($row) + $column * $site}] $row_y($row)
        incr count
        incr column $width
    }
}

proc row_column {row x} {
    global row_x site
    return [expr {int(round(($x - $row_x($row)) / $site))}]
}

# A kit cell's li pin up to metal2
proc kit_pin {instance x y {to metal2}} {
    global placed
    lassign [dict get $placed $instance] cell origin_x origin_y
    set px [expr {$origin_x + $x}]
    set py [expr {$origin_y + $y}]
    stack $px $py li $to
    return [list $px $py]
}

# Control buffers
# Each buf_1 sits under its array's CTRL pin. Its input comes up from the bottom edge on
# metal2, its output jogs on metal2 over to the pin.
set row_x(bottom) $left
set row_y(bottom) 0.0
set columns(bottom) [expr {int(round(($right - $left) / $site))}]
set jog_y 4.6
foreach side {P N} {
    foreach k $controls {
        lassign [centre [pin XDAC$side CTRL$k]] ctrl_x ctrl_y
        set column [row_column bottom [expr {$ctrl_x - 1.14}]]
        row_place bottom buf_1 XBCTRL$side$k $column
        row_place bottom tapvpwrvgnd_1 TAP_CTRL$side$k [expr {$column - 1}]
        lassign [kit_pin XBCTRL$side$k 0.23 1.19] in_x in_y
        wire metal2 $in_x $bottom $in_x $in_y
        rect metal2 [expr {$in_x - 0.15}] $bottom [expr {$in_x + 0.15}] [expr {$bottom + 0.5}]
        label CTRL$side$k c metal2
        port make
        lassign [kit_pin XBCTRL$side$k 1.14 1.87] out_x out_y
        wire metal2 $out_x $out_y $out_x $jog_y
        wire metal2 $out_x $jog_y $ctrl_x $jog_y
        wire metal2 $ctrl_x $jog_y $ctrl_x $ctrl_y
    }
}
row_fill bottom $columns(bottom)

# Supplies below the arrays
# VSS and VREF run on metal4 straps over the arrays' own metal3 rails, joined by a via3 every
# 10 um. The bottom row's rails reach the trunks at the core's edges, VSS on the left and VDD
# on the right.
lassign [pin XDACP VSS] - vss_low - vss_high
lassign [pin XDACP VREF] - vref_low - vref_high
foreach {net low high} [list VSS $vss_low $vss_high VREF $vref_low $vref_high] {
    set strap_y($net) [expr {($low + $high) / 2.0}]
    rect metal4 $left $low [expr {$right - $trunk - 1.0}] $high
    foreach side {P N} {
        set sign [expr {$side eq "P" ? -1 : 1}]
        for {set x [expr {$gap / 2.0 + 4.0}]} {$x < $gap / 2.0 + $array_width - 6.0} {set x [expr {$x + 10.0}]} {
            stack [expr {$sign * $x}] $strap_y($net) metal3 metal4
        }
    }
}

# Top plates
# Each array's TOP rises on metal4 from its exit to its switch, and a 1 um channel runs from
# the exit to the comparator's input riser, over a metal3 VSS plane that joins both arrays'
# rings. VSS lines on metal4 run along the channels, so no switching net comes within Magic's
# coupling halo of TOP unshielded.
set array_top [expr {$array_y + $array_top}]
set channel_y [expr {$array_top + 2.3}]
set plane_low [expr {$array_top - 1.5}]
set plane_high [expr {$channel_y + 2.5}]
rect metal3 $left $plane_low [expr {$right - $trunk - 1.0}] $plane_high

lassign $bounds(sar_comparator) - comparator_bottom - comparator_top
set comparator_y [expr {$channel_y + 5.5 - $comparator_bottom}]
place sar_comparator XCMP 0 $comparator_y

lassign $bounds(sar_bootstrap) - switch_bottom - switch_top
lassign [centre [dict get $pins sar_bootstrap VTOP]] switch_vtop_x
set switch_y [expr {$channel_y + 10.0 - $switch_bottom}]
foreach side {P N} input {INP INN} {
    lassign [centre [pin XDAC$side TOP]] exit_x
    if {$side eq "P"} {
        place sar_bootstrap XS$side [expr {$exit_x + $switch_vtop_x}] $switch_y 1
    } else {
        place sar_bootstrap XS$side [expr {$exit_x - $switch_vtop_x}] $switch_y
    }
    lassign [pin XS$side VTOP] - - - vtop_high
    wire metal4 $exit_x [expr {$array_top - 0.5}] $exit_x $vtop_high 1.0
    lassign [pin XCMP $input] x1 - x2 input_high
    set input_x [expr {($x1 + $x2) / 2.0}]
    wire metal4 $exit_x $channel_y $input_x $channel_y 1.0
    wire metal4 $input_x $channel_y $input_x $input_high [expr {$x2 - $x1}]
    rect metal4 $exit_x [expr {$channel_y - 0.5}] $input_x [expr {$channel_y + 0.5}]
    label TOP$side c metal4

    set shield_y [expr {$channel_y + 1.6}]
    set shield_start [expr {$exit_x + ($side eq "P" ? 1.8 : -1.8)}]
    set shield_end [expr {$input_x + ($side eq "P" ? -2.0 : 2.0)}]
    wire metal4 $shield_start $shield_y $shield_end $shield_y 0.6
    for {set x [expr {min($shield_start, $shield_end)}]} {$x <= max($shield_start, $shield_end)} {set x [expr {$x + 10.0}]} {
        stack $x $shield_y metal3 metal4
    }
}
lassign [pin XCMP VSS] x1 - x2 vss_high
rect metal3 $x1 $plane_high $x2 $vss_high

# Latch above the comparator
# Its inputs come in on metal1 from outside the cell. Each comparator output also climbs to
# the done gate above, from the same point on both sides, and turns to metal2 once it is past
# the latch's Q track (2.66 um up the latch).
set latch_y [expr {$comparator_y + $comparator_top + 3.0}]
place sar_latch XLATCH 0 $latch_y
set output_y [expr {$latch_y + 3.215}]
foreach input {S_N R_N} output {OUTN OUTP} sign {-1 1} {
    lassign [centre [pin XLATCH $input]] pad_x pad_y
    lassign [centre [pin XCMP $output]] out_x
    lassign [pin XCMP $output] - - - out_high
    set via_x [expr {$sign * 2.3}]
    set via_y [expr {$pad_y - 0.5}]
    wire metal3 $out_x $out_high $out_x $via_y
    wire metal3 $out_x $via_y $via_x $via_y
    stack $via_x $via_y metal1 metal3
    wire metal1 $via_x $via_y $via_x $pad_y 0.26
    wire metal1 $via_x $pad_y $pad_x $pad_y 0.26
    wire metal3 $via_x $via_y $via_x $output_y
    stack $via_x $output_y metal2 metal3
    set output_x($output) $via_x
}

# Top row
# One row over the latch holds the clock, sample and output buffers at the centre and the
# self-timed loop to their right. XDONE straddles the axis, so OUTP and OUTN reach it on wires
# of the same length. The replica and timer devices hang below the loop's cells.
set row_cells {
    tapvpwrvgnd_1 TAP_TOP0 fill 1 buf_1 XBMODE or2_1 XBCLK mux2_4 XCLKSEL
    tapvpwrvgnd_1 TAP_TOP1 buf_4 XBSAMPLE tapvpwrvgnd_1 TAP_TOP2 dlxtn_1 XHOLD buf_2 XBCOMP
    tapvpwrvgnd_1 TAP_TOP3 nand2_1 XDONE tapvpwrvgnd_1 TAP_TOP4 fill 4
    o21a_1 XSET or3b_1 XKEEP a21o_1 XGO dlygate4sd3_1 XGOLATE tapvpwrvgnd_1 TAP_TOP5
    dlygate4sd3_1 XSTROBED buf_2 XBSTROBE tapvpwrvgnd_1 TAP_TOP6 mux2_1 XREADY
    tapvpwrvgnd_1 TAP_TOP7 buf_1 XDETA nand2_1 XCHARGEA buf_1 XDETB nand2b_1 XCHARGEB
    tapvpwrvgnd_1 TAP_TOP8 buf_1 XBSTEP buf_1 XBLOOP tapvpwrvgnd_1 TAP_TOP9 fill 6
    tapvpwrvgnd_1 TAP_TOP10 fill 2 buf_1 XDETT nand2_1 XFIRE tapvpwrvgnd_1 TAP_TOP11
}
set column 0
foreach {name instance} $row_cells {
    if {$name eq "fill"} {
        incr column $instance
        continue
    }
    set row_column($instance) $column
    incr column [dict get $kit_width $name]
}
set columns(top) $column
set row_x(top) [expr {-0.68 - $row_column(XDONE) * $site}]
# The two replica MIMs hang below the row, so the row never comes lower than their stack needs
# above the TOP channels, whatever the comparator's height.
set row_y(top) [expr {max($latch_y + 4.68 + 5.0, $channel_y + 8.5 + 2 * [param XCRA l] + 15.0)}]
foreach {name instance} $row_cells {
    if {$name ne "fill"} {
        row_place top $name $instance $row_column($instance)
    }
}
row_fill top $columns(top)
proc tap_x {instance} {
    global row_x row_column site
    return [expr {$row_x(top) + ($row_column($instance) + 0.5) * $site}]
}

set vss_strap_y [expr {$row_y(top) - 2.6}]
set vdd_strap_y [expr {$row_y(top) + $row_height + 2.6}]
set bus_y [expr {$row_y(top) + $row_height + 1.0}]
set top [expr {$vdd_strap_y + 2.0}]

proc top_pin {name x y} {
    global top
    stack $x $y li metal3
    wire metal3 $x $y $x $top
    rect metal3 [expr {$x - 0.15}] [expr {$top - 0.5}] [expr {$x + 0.15}] $top
    label $name c metal3
    port make
}
foreach {name instance x y} {
    SELF_TIMED XBMODE 0.23 1.19 CLK XBCLK 1.145 1.19 SAMPLE XBSAMPLE 0.235 1.19
    COMP XBCOMP 1.145 1.87 STROBE XBSTROBE 1.145 1.87 STEP XBSTEP 0.23 1.19 LOOP XBLOOP 0.23 1.19
} {
    top_pin $name [lindex [kit_pin $instance $x $y li] 0] [expr {$row_y(top) + $y}]
}

# A metal1 jumper inside the row between two pins
proc jumper {from from_x from_y to to_x to_y} {
    lassign [kit_pin $from $from_x $from_y metal1] x1 y1
    lassign [kit_pin $to $to_x $to_y metal1] x2 y2
    wire metal1 $x1 $y1 $x2 $y1 0.23
    wire metal1 $x2 $y1 $x2 $y2 0.23
}
jumper XBCLK 2.02 1.45 XCLKSEL 1.615 1.45
jumper XHOLD 5.305 2.0 XBCOMP 0.23 1.19
jumper XSTROBED 3.4 1.9 XBSTROBE 0.23 1.19

# Q's cross track in the latch is drawn out to the left on metal2 at its own height (2.66 um),
# clear of QB's track below it, and climbs on metal2 straight to the hold latch's input.
lassign [kit_pin XHOLD 1.6 1.05] in_x in_y
lassign [pin XLATCH Q] q_left
set decision_y [expr {$latch_y + 2.66}]
wire metal2 $in_x $decision_y $in_x $in_y 0.2
rect metal2 [expr {$in_x - 0.1}] [expr {$decision_y - 0.13}] [expr {$q_left + 0.115}] [expr {$decision_y + 0.13}]
label DECISION c metal2

lassign [kit_pin XBSAMPLE 1.615 0.85] sample_x sample_y
wire metal2 $sample_x $sample_y $sample_x $bus_y
lassign [kit_pin XBCLK 0.32 0.95] gate_x gate_y
wire metal2 $gate_x $gate_y $gate_x $bus_y
foreach side {P N} {
    lassign [centre [pin XS$side SAMPLE]] pin_x pin_y
    set drop_x [expr {$pin_x + ($side eq "P" ? 2.0 : -2.0)}]
    stack $drop_x $bus_y metal2 metal3
    wire metal3 $drop_x $bus_y $drop_x $pin_y
    stack $drop_x $pin_y metal2 metal3
    wire metal2 $drop_x $pin_y $pin_x $pin_y 0.26
    set bus_end($side) $drop_x
}
wire metal2 $bus_end(P) $bus_y $bus_end(N) $bus_y

lassign [kit_pin XCLKSEL 5.315 1.19 metal3] clock_x clock_y
lassign [centre [pin XCMP CLK]] pin_x pin_y
set side_x [expr {[lindex [pin XCMP CLK] 0] - 3.0}]
set turn_y [expr {$latch_y - 1.0}]
wire metal3 $clock_x $clock_y $clock_x $turn_y
wire metal3 $clock_x $turn_y $side_x $turn_y
stack $side_x $turn_y metal2 metal3
wire metal2 $side_x $turn_y $side_x $pin_y
stack $side_x $pin_y metal2 metal3
wire metal3 $side_x $pin_y $pin_x $pin_y
label CLK_CMP c metal3

# Loop channel
# Pins reach the channel under the row on metal2 stubs, 0.14 um wide so that a stub passes
# a neighbour's via at 0.4 um. Each net runs along its own track, on metal4 where it crosses
# the metal3 risers of the clock and the latch's VSS, on metal3 elsewhere.
set tracks {
    MODE_BUF {0 metal3} GO_LATE {0 metal4} OUTN {0 metal3} OUTP {0 metal3} GO {0 metal3}
    STEP_BUF {0 metal3} GO_KEEP {1 metal3} SETTLED_A {1 metal3}
    GO_SET {2 metal3} SETTLED_B {2 metal3} TIMEOUT {3 metal3} FIRE_N {4 metal4}
    LOOP_BUF {5 metal3} READY {6 metal3}
}
# Levels sit 0.75 um apart under the row, so that a metal4 track's 0.5 um metal3 pads keep
# 0.3 um from a via on the next level.
proc track_y {net} {
    global tracks row_y
    return [expr {$row_y(top) - 0.515 - 0.75 * [lindex [dict get $tracks $net] 0]}]
}
proc stub {net instance x y} {
    global stubs
    lassign [kit_pin $instance $x $y] px py
    wire metal2 $px $py $px [track_y $net] 0.14
    dict lappend stubs $net $px
}
set stubs {}
foreach {net instance x y} {
    MODE_BUF XBMODE 1.14 1.87 MODE_BUF XCLKSEL 3.04 1.16 FIRE_N XCLKSEL 2.2 1.16
    GO_LATE XHOLD 0.21 1.1 OUTN XDONE 0.26 1.19 OUTP XDONE 1.105 1.2
    GO_SET XSET 0.225 1.6 LOOP_BUF XSET 1.3 1.19 TIMEOUT XSET 2.05 1.6
    FIRE_N XKEEP 0.3 1.2 GO_KEEP XKEEP 2.95 1.9
    GO XGO 0.225 1.6 GO_SET XGO 1.25 1.17 GO XGO 1.9 1.17 GO_KEEP XGO 2.515 1.16
    GO XGOLATE 0.43 1.3 GO_LATE XGOLATE 3.4 1.9 GO_LATE XSTROBED 0.43 1.3
    READY XREADY 0.2 1.9 SETTLED_A XREADY 1.7 1.1 SETTLED_B XREADY 2.13 0.6 STEP_BUF XREADY 3.2 1.535
    SETTLED_A XDETA 1.14 1.87 STEP_BUF XCHARGEA 0.26 1.19 LOOP_BUF XCHARGEA 1.105 1.2
    SETTLED_B XDETB 1.14 1.87 STEP_BUF XCHARGEB 0.265 1.195 LOOP_BUF XCHARGEB 0.85 1.195
    STEP_BUF XBSTEP 1.14 1.87 LOOP_BUF XBLOOP 1.14 1.87
    TIMEOUT XDETT 1.14 1.87 LOOP_BUF XFIRE 0.26 1.19 FIRE_N XFIRE 0.7 1.9 READY XFIRE 1.105 1.2
} {
    stub $net $instance $x $y
}

# DONE crosses over the row on metal3, so that no wire of its own runs beside OUTP or OUTN
# in the channel.
set done_y [expr {$row_y(top) + $row_height + 0.68}]
set xs {}
foreach {instance x y} {XDONE 0.7 1.9 XSET 2.56 1.2 XKEEP 2.0 1.16} {
    lassign [kit_pin $instance $x $y metal3] px py
    wire metal3 $px $py $px $done_y
    lappend xs $px
}
wire metal3 [tcl::mathfunc::min {*}$xs] $done_y [tcl::mathfunc::max {*}$xs] $done_y
label DONE c metal3

# The or3b's B input lies just under the supply rail, so its contact gets a narrow metal1
# strap down to a via clear of the rail.
lassign [kit_pin XKEEP 1.2 2.225 li] b_x b_y
set via_y [expr {$row_y(top) + 1.75}]
rect mcon [expr {$b_x - 0.085}] [expr {$b_y - 0.085}] [expr {$b_x + 0.085}] [expr {$b_y + 0.085}]
rect metal1 [expr {$b_x - 0.145}] [expr {$via_y - 0.16}] [expr {$b_x + 0.145}] [expr {$b_y + 0.115}]
via1 $b_x $via_y
wire metal2 $b_x $via_y $b_x [track_y TIMEOUT] 0.14
dict lappend stubs TIMEOUT $b_x

# OUTN and OUTP come up on metal2 from beside the latch.
foreach net {OUTN OUTP} {
    wire metal2 $output_x($net) $output_y $output_x($net) [track_y $net] 0.14
    dict lappend stubs $net $output_x($net)
}

# Nets on one level keep 0.7 um apart, and a metal3 track keeps clear of the metal3 pads
# that a metal4 track's vias leave on its level.
set spans {}
dict for {net xs} $stubs {
    lassign [dict get $tracks $net] level layer
    lappend spans [list $net $level $layer [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $xs]
}
foreach a $spans {
    foreach b $spans {
        lassign $a net level layer x1 x2
        lassign $b other other_level other_layer o1 o2 other_xs
        if {$net eq $other || $level != $other_level} {
            continue
        }
        if {$layer eq $other_layer} {
            if {$x1 < $o2 + 0.7 && $o1 < $x2 + 0.7} {
                error "sar_core.tcl: tracks of $net and $other overlap"
            }
        } elseif {$layer eq "metal3"} {
            foreach x $other_xs {
                if {$x > $x1 - 0.7 && $x < $x2 + 0.7} {
                    error "sar_core.tcl: a via of $other lands on the track of $net"
                }
            }
        }
    }
}

dict for {net xs} $stubs {
    set y [track_y $net]
    set layer [lindex [dict get $tracks $net] 1]
    foreach x $xs {
        stack $x $y metal2 $layer
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    wire $layer $x1 $y $x2 $y
    if {$net in {OUTN OUTP GO GO_LATE READY FIRE_N TIMEOUT STEP_BUF}} {
        set x [expr {($x1 + $x2) / 2.0}]
        box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
        label $net c $layer
    }
}

# Inputs on metal4 from each switch straight up to the top edge
foreach side {P N} name {VINP VINN} {
    lassign [pin XS$side VIN] x1 - x2 y2
    rect metal4 $x1 $y2 $x2 $top
    rect metal4 $x1 [expr {$top - 0.5}] $x2 $top
    label $name c metal4
    port make
}

# Supplies above the arrays
# Two metal5 straps cross the core, VSS from the left trunk and VDD from the right one, each
# stopping short of the other trunk. Everything above the arrays takes its supply from them on
# metal3 risers.
rect metal5 $left $vss_strap_y [expr {$right - $trunk - 2.0}] [expr {$vss_strap_y + 1.6}]
rect metal5 [expr {$left + $trunk + 2.0}] $vdd_strap_y $right [expr {$vdd_strap_y + 1.6}]
set vss_strap_y [expr {$vss_strap_y + 0.8}]
set vdd_strap_y [expr {$vdd_strap_y + 0.8}]
rect metal5 $left $bottom [expr {$left + $trunk}] $top
rect metal5 [expr {$right - $trunk}] $bottom $right $top

proc riser {x y net} {
    global vss_strap_y vdd_strap_y
    set strap [expr {$net eq "VSS" ? $vss_strap_y : $vdd_strap_y}]
    wire metal3 $x $y $x $strap 0.6
    stack $x $strap metal3 metal5
}
foreach side {P N} {
    foreach net {VSS VDD} {
        lassign [centre [pin XS$side $net]] x y
        riser $x $y $net
    }
}
# The comparator's VDD leaves its top edge to the left, over the clock's metal2 descent, and
# rises outside the row.
lassign [centre [pin XCMP VDD]] x y
set vdd_x [expr {$row_x(top) - 2.0}]
set vdd_y [expr {[lindex [pin XCMP VDD] 3] + 0.6}]
wire metal3 $x $y $x $vdd_y 0.6
wire metal3 $x $vdd_y $vdd_x $vdd_y 0.6
riser $vdd_x $vdd_y VDD

# latch supplies
# VSS goes out to the left on metal1 and up to the strap. VDD climbs on metal2 over a tap to
# the row's rail, because a metal3 riser there would cut the loop's tracks.
lassign [pin XLATCH VSS] x1 y1 x2 y2
rect metal1 -6.4 $y1 $x1 $y2
stack -6.0 [expr {($y1 + $y2) / 2.0}] metal1 metal3
riser -6.0 [expr {($y1 + $y2) / 2.0}] VSS
lassign [pin XLATCH VDD] x1 y1 x2 y2
set x [tap_x TAP_TOP4]
set y [expr {($y1 + $y2) / 2.0}]
set rail_y [expr {$row_y(top) + $row_height}]
stack $x $y metal1 metal2
wire metal2 $x $y $x $rail_y 0.14
stack $x $rail_y metal1 metal2

# row rails down and up to the straps at the end taps
foreach instance {TAP_TOP0 TAP_TOP10} {
    set x [tap_x $instance]
    stack $x $row_y(top) metal1 metal2
    wire metal2 $x $row_y(top) $x $vss_strap_y
    stack $x $vss_strap_y metal2 metal5
    stack $x [expr {$row_y(top) + $row_height}] metal1 metal3
    riser $x [expr {$row_y(top) + $row_height}] VDD
}

# Replicas and timer
# Each is one driver column under its detector: the PMOS on VREF in its own n-well, the NMOS
# below it, the drains on metal2 from the detector's input down to a MIM under the column, and
# the gate brought down beside the column from its nand. The replicas' MIMs are stacked under
# their columns, at least 8 um from the comparator, and both replicas land in the gap between
# them, so the two nodes carry the same wiring. The timer's MIM sits over the N switch.
# VREF comes up the right edge under the VDD trunk and runs along the PMOS rings' tops.
proc generated {instance {options {}}} {
    set model [model $instance]
    if {[string match *cap_mim* $model]} {
        set cell [magic::gencell_makecell sky130::$model w [param $instance w] l [param $instance l]]
    } else {
        set cell [magic::gencell_makecell sky130::$model w [param $instance w] l [param $instance l] nf 1 {*}$options]
    }
    box 0 0 0 0
    set probe [getcell $cell child 0 0 parent 0um 0um]
    select cell $probe
    set local [selection_box]
    delete
    return [list $cell {*}$local]
}

proc put {instance cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $instance
}

# A MIM by one edge of its metal3 plate and its capm's top edge; returns the plate
proc mim {instance side edge capm_top} {
    lassign [generated $instance] cell x1 y1 x2 y2
    set x [expr {$side eq "left" ? $edge - $x1 : $edge - $x2}]
    set y [expr {$capm_top + 0.2 - $y2}]
    put $instance $cell $x $y
    return [lmap value [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]] {grid $value}]
}

set vref_y [expr {$row_y(top) - 5.865}]
set spine_x [tap_x TAP_TOP10]

# With one gate contact, the generator moves the channel off the ring's centre, away from it.
set shift_p [grid [expr {(0.32 + 0.035) / 2.0}]]
set shift_n [grid [expr {(0.275 + 0.035) / 2.0}]]
foreach {name pmos nmos detector nand gate_x gate_y} {
    A XMPRA XMNRA XDETA XCHARGEA 0.7 1.9
    B XMPRB XMNRB XDETB XCHARGEB 1.985 1.19
    T XMPT XMNT XDETT XFIRE 0.7 1.9
} {
    lassign [generated $pmos {topc 0 viagt 100}] p_cell - - p_x p_y
    lassign [generated $nmos {botc 0 viagb 100}] n_cell - - n_x n_y
    set p_drain [expr {[param $pmos l] / 2.0 + 0.145}]
    set n_drain [expr {[param $nmos l] / 2.0 + 0.145}]
    lassign [kit_pin $detector 0.23 1.19] drain_x detector_y
    set x [expr {$drain_x + $p_drain}]
    set ring_p [expr {$p_y - 0.265}]
    set ring_n [expr {$n_y - 0.21}]
    set pmos_y [expr {$vref_y - $ring_p}]
    set nmos_y [expr {$pmos_y - $p_y - 0.6 - $n_y}]
    put $pmos $p_cell $x $pmos_y
    put $nmos $n_cell $x $nmos_y
    set driver($name) [list $x $pmos_y $nmos_y $p_x $n_x $ring_n]

    set p_channel [expr {$pmos_y + $shift_p}]
    set n_channel [expr {$nmos_y - $shift_n}]

    # sources straight out to the rings, the PMOS ring's top to VREF
    wire metal1 [expr {$x + $p_drain}] $p_channel [expr {$x + $p_drain}] $vref_y 0.23
    wire metal1 [expr {$x + $n_drain}] $n_channel [expr {$x + $n_drain}] [expr {$nmos_y - $ring_n}] 0.23
    stack [expr {$x + 0.45}] $vref_y metal1 metal4

    # gates joined between the two devices, fed from the right
    set gate_top [expr {$n_channel + [param $nmos w] / 2.0 + 0.275}]
    set gate_bottom [expr {$p_channel - [param $pmos w] / 2.0 - 0.32}]
    set middle [expr {($pmos_y - $ring_p + $nmos_y + $ring_n) / 2.0}]
    wire metal1 $x $gate_top $x $gate_bottom 0.23
    # FIRE_N's stub already reaches its track, and the timer's gate carries on from there.
    if {$nand eq "XFIRE"} {
        set feed_x [lindex [kit_pin $nand $gate_x $gate_y li] 0]
        set feed_y [track_y FIRE_N]
    } else {
        lassign [kit_pin $nand $gate_x $gate_y] feed_x feed_y
    }
    wire metal1 $x $middle $feed_x $middle 0.23
    via1 $feed_x $middle
    wire metal2 $feed_x $feed_y $feed_x $middle 0.14

    # drains, on down to the MIM
    via1 [expr {$x - $p_drain}] $p_channel
    via1 [expr {$x - $n_drain}] $n_channel
    set d1 [expr {min($x - $p_drain, $x - $n_drain) - 0.15}]
    set d2 [expr {max($x - $p_drain, $x - $n_drain) + 0.15}]
    rect metal2 $d1 [expr {$n_channel - 0.16}] $d2 [expr {$p_channel + 0.16}]
    wire metal2 $drain_x $detector_y $drain_x $p_channel 0.14
    set landing($name) [list $drain_x [expr {$nmos_y - $n_y - 0.35}]]
}

# one n-well for the two replica PMOS
lassign $driver(A) x_a pmos_y - p_x
lassign $driver(B) x_b
rect nwell [expr {$x_a - $p_x}] [expr {$pmos_y - $p_y}] [expr {$x_b + $p_x}] [expr {$pmos_y + $p_y}]

# replica MIMs, their top plates reached on metal4 from landings 1.6 um from either capm
set plate(A) [mim XCRA right [expr {$spine_x - 1.0}] [expr {[lindex $landing(A) 1] - 0.25}]]
lassign $plate(A) - capm_bottom
set capm_bottom [expr {$capm_bottom + 0.2}]
foreach name {A B} {
    set landing($name) [list [lindex $landing($name) 0] [expr {$capm_bottom - 1.6}]]
}
set plate(B) [mim XCRB right [expr {$spine_x - 1.0}] [expr {$capm_bottom - 3.2}]]
if {[lindex $plate(A) 0] < 23.5 || [lindex $plate(B) 1] < $channel_y + 8.5} {
    error "sar_core.tcl: the replica MIMs no longer fit beside the comparator"
}

# timer MIM over the N switch, clear of its VSS riser and under the VREF line
lassign [centre [pin XSN VSS]] riser_x
set plate(T) [mim XCT left [expr {$riser_x + 0.3 + 1.5}] [expr {$vref_y - 1.0}]]
lassign $plate(T) x1 y1 x2 y2
rect metal3 $riser_x [expr {($y1 + $y2) / 2.0 - 0.5}] [expr {$x1 + 0.1}] [expr {($y1 + $y2) / 2.0 + 0.5}]

foreach name {A B T} net {REPLICA_A REPLICA_B TIMER} {
    lassign $landing($name) x y
    lassign $plate($name) x1 y1 x2 y2
    wire metal2 $x [lindex $driver($name) 2] $x $y 0.14
    stack $x $y metal2 metal4
    switch $name {
        A {wire metal4 $x $y $x [expr {$y1 + 0.6}] 0.5}
        B {wire metal4 $x $y $x [expr {$y2 - 0.6}] 0.5}
        T {wire metal4 $x $y [expr {$x1 + 1.0}] $y 0.5}
    }
    label $net c metal4
}
foreach name {A B} {
    lassign $plate($name) x1 y1 x2 y2
    rect metal3 $x2 [expr {($y1 + $y2) / 2.0 - 0.5}] $spine_x [expr {($y1 + $y2) / 2.0 + 0.5}]
}

# VSS spine from the row's end tap down past both replica MIMs, and the NMOS rings' bottoms
lassign $plate(B) - spine_bottom
set spine_y [expr {$vref_y - 0.8}]
wire metal2 $spine_x $vss_strap_y $spine_x $spine_y
stack $spine_x $spine_y metal2 metal3
wire metal3 $spine_x $spine_y $spine_x [expr {$spine_bottom + 1.0}] 0.6
foreach name {A B T} {
    lassign $driver($name) x - nmos_y - n_x ring_n
    set ring_y [expr {$nmos_y - $ring_n}]
    set end [expr {$x < $spine_x ? $x - $n_x + 0.21 : $x + $n_x - 0.21}]
    wire metal1 $end $ring_y $spine_x $ring_y 0.23
    stack $spine_x $ring_y metal1 metal3
}

# VREF up the right edge, along the top of the columns, under the VINN riser on metal3
set vref_x [expr {$right - 1.5}]
rect metal4 [expr {$right - $trunk - 1.0}] $vref_low [expr {$vref_x + 0.4}] $vref_high
wire metal4 $vref_x $strap_y(VREF) $vref_x $vref_y 0.8
lassign [pin XSN VIN] x1 - x2
set hop_left [expr {$x1 - 1.5}]
set hop_right [expr {$x2 + 1.5}]
wire metal4 $vref_x $vref_y $hop_right $vref_y 0.6
stack $hop_right $vref_y metal3 metal4
wire metal3 $hop_right $vref_y $hop_left $vref_y 0.6
stack $hop_left $vref_y metal3 metal4
wire metal4 $hop_left $vref_y [expr {[lindex $driver(A) 0] + 0.45}] $vref_y 0.6

# The bottom row's rails, the VSS strap under the arrays and the plane under the channels
# reach the trunks.
set trunk_x(VSS) [expr {$left + 1.5}]
set trunk_x(VDD) [expr {$right - 1.5}]
stack $trunk_x(VSS) 0.0 metal1 metal5
stack $trunk_x(VSS) $strap_y(VSS) metal4 metal5
stack $trunk_x(VSS) $channel_y metal3 metal5
stack $trunk_x(VDD) $row_height metal1 metal5

# Supply pins: VSS and VDD on their trunks at the top edge, VREF at the left edge
rect metal5 $left [expr {$top - 1.0}] [expr {$left + $trunk}] $top
label VSS c metal5
port make
rect metal5 [expr {$right - $trunk}] [expr {$top - 1.0}] $right $top
label VDD c metal5
port make
rect metal4 $left $vref_low [expr {$left + 0.5}] $vref_high
label VREF c metal4
port make

# ports in the schematic's order
set order {VDD VSS VREF VINP VINN CLK SAMPLE}
foreach side {P N} {
    foreach k $controls {
        lappend order CTRL$side$k
    }
}
lappend order COMP SELF_TIMED LOOP STEP STROBE
foreach name $order index [lsearch -all $order *] {
    port $name index [expr {$index + 1}]
}

select top cell
set bounds(core) [selection_box]
puts [format "sar_core: %.2f um x %.2f um" [expr {[lindex $bounds(core) 2] - [lindex $bounds(core) 0]}] [expr {[lindex $bounds(core) 3] - [lindex $bounds(core) 1]}]]
gds write build/layout/sar_core.gds
lef write build/layout/sar_core.lef -hide
quit -noprompt
