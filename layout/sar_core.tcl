# sar_core layout: both arrays mirrored about the comparator's axis, switches at their TOP exits, buffers in kit rows

source layout/common.tcl

foreach cell {sar_cdac sar_bootstrap sar_comparator sar_latch} {
    gds read build/layout/$cell.gds
}
foreach cell {sar_cdac sar_bootstrap sar_comparator sar_latch} {
    set bounds($cell) [cell_box $cell]
    read_pins $cell
}
set kit_cells {buf_1 buf_2 buf_4 or2_4 tapvpwrvgnd_1 fill_1 fill_2 fill_4 fill_8}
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
proc row_place {row name instance column} {
    global row_x row_y used site
    set width [dict get {buf_1 3 buf_2 4 buf_4 6 or2_4 7 tapvpwrvgnd_1 1} $name]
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
# Its inputs come in on metal1 from outside the cell.
set latch_y [expr {$comparator_y + $comparator_top + 3.0}]
place sar_latch XLATCH 0 $latch_y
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
}

# Clock, sample and output buffers
# A short row over the latch. SAMPLE_BUF runs above it on metal2 to both switches and the
# clock gate, CLK_CMP goes down the comparator's left side to its clock pin, and the row's
# inputs and output reach the top edge on metal3.
set row_x(top) -20.24
set row_y(top) [expr {$latch_y + 4.68 + 5.0}]
set columns(top) 88
row_place top tapvpwrvgnd_1 TAP_TOP0 0
row_place top or2_4 XBCLK 20
row_place top tapvpwrvgnd_1 TAP_TOP1 27
row_place top buf_4 XBSAMPLE 28
row_place top tapvpwrvgnd_1 TAP_TOP2 34
row_place top buf_2 XBCOMP 37
row_place top tapvpwrvgnd_1 TAP_TOP3 41
row_place top tapvpwrvgnd_1 TAP_TOP4 87
row_fill top $columns(top)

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
top_pin CLK [expr {[lindex [kit_pin XBCLK 1.155 1.19 li] 0]}] [expr {$row_y(top) + 1.19}]
top_pin SAMPLE [expr {[lindex [kit_pin XBSAMPLE 0.235 1.19 li] 0]}] [expr {$row_y(top) + 1.19}]
top_pin COMP [expr {[lindex [kit_pin XBCOMP 1.145 1.87 li] 0]}] [expr {$row_y(top) + 1.87}]

# Q's cross track in the latch is drawn out to the left on metal2 at its own height (2.66 um),
# clear of QB's track below it, and climbs on metal3 straight to the output buffer's input.
lassign [kit_pin XBCOMP 0.23 1.19 metal3] in_x in_y
lassign [pin XLATCH Q] q_left
set decision_y [expr {$latch_y + 2.66}]
rect metal2 $in_x [expr {$decision_y - 0.13}] [expr {$q_left + 0.115}] [expr {$decision_y + 0.13}]
stack $in_x $decision_y metal2 metal3
wire metal3 $in_x $decision_y $in_x $in_y

lassign [kit_pin XBSAMPLE 1.615 0.85] sample_x sample_y
wire metal2 $sample_x $sample_y $sample_x $bus_y
lassign [kit_pin XBCLK 0.235 0.85] gate_x gate_y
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

lassign [kit_pin XBCLK 2.995 1.53 metal3] clock_x clock_y
lassign [centre [pin XCMP CLK]] pin_x pin_y
set side_x [expr {[lindex [pin XCMP CLK] 0] - 3.0}]
set turn_y [expr {$latch_y - 1.0}]
wire metal3 $clock_x $clock_y $clock_x $turn_y
wire metal3 $clock_x $turn_y $side_x $turn_y
stack $side_x $turn_y metal2 metal3
wire metal2 $side_x $turn_y $side_x $pin_y
stack $side_x $pin_y metal2 metal3
wire metal3 $side_x $pin_y $pin_x $pin_y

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

# latch supplies on metal1 out to the left, VSS below VDD
lassign [pin XLATCH VSS] x1 y1 x2 y2
rect metal1 -6.4 $y1 $x1 $y2
stack -6.0 [expr {($y1 + $y2) / 2.0}] metal1 metal3
riser -6.0 [expr {($y1 + $y2) / 2.0}] VSS
lassign [pin XLATCH VDD] x1 y1 x2 y2
rect metal1 $x2 $y1 5.0 $y2
stack 4.6 [expr {($y1 + $y2) / 2.0}] metal1 metal3
riser 4.6 [expr {($y1 + $y2) / 2.0}] VDD

# row rails down and up to the straps
foreach x [list [expr {$row_x(top) + 1.0}] [expr {$row_x(top) + $columns(top) * $site - 1.0}]] {
    stack $x $row_y(top) metal1 metal2
    wire metal2 $x $row_y(top) $x $vss_strap_y
    stack $x $vss_strap_y metal2 metal5
    stack $x [expr {$row_y(top) + $row_height}] metal1 metal3
    riser $x [expr {$row_y(top) + $row_height}] VDD
}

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
lappend order COMP
foreach name $order index [lsearch -all $order *] {
    port $name index [expr {$index + 1}]
}

select top cell
set bounds(core) [selection_box]
puts [format "sar_core: %.2f um x %.2f um" [expr {[lindex $bounds(core) 2] - [lindex $bounds(core) 0]}] [expr {[lindex $bounds(core) 3] - [lindex $bounds(core) 1]}]]
gds write build/layout/sar_core.gds
lef write build/layout/sar_core.lef -hide
quit -noprompt
