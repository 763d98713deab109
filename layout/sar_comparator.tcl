# sar_comparator layout: ABBA input pair in the middle, integrating MIMs either side, latch above, tail and bias below

# schematic sizes and shared helpers
source layout/common.tcl
read_schematic cells/sar_comparator.spice

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Two nets swap tracks at x = 0, so that the left half of the cell mirrors the right. Net A
# steps on metal2 from its left track to its right one, and net B bridges over it on metal3.
# The caller draws the horizontal runs, up to x = 0 for A and to the returned offset for B.
# The crossing itself cannot be mirrored, so it is kept small and on the axis.
proc swap_tracks {y_left_a y_right_a} {
    set offset 0.5
    set y_middle [expr {($y_left_a + $y_right_a) / 2.0}]
    wire metal2 0 $y_left_a 0 $y_right_a 0.26
    via2 -$offset $y_right_a
    via2 $offset $y_left_a
    wire metal3 -$offset $y_right_a -$offset $y_middle 0.3
    wire metal3 -$offset $y_middle $offset $y_middle 0.3
    wire metal3 $offset $y_middle $offset $y_left_a 0.3
    return $offset
}

# substrate or well tap strip with its contacts up to metal1
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    set inset 0.12
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Middle of the widest gap between neighbouring tail wires on one side of the axis
proc tail_gap {tails side} {
    set distances [lsort -real [lmap x $tails {expr {$side * $x > 0 ? abs($x) : [continue]}}]]
    set widest 0.0
    set middle 0.0
    foreach near [lrange $distances 0 end-1] far [lrange $distances 1 end] {
        if {$far - $near > $widest} {
            set widest [expr {$far - $near}]
            set middle [expr {($near + $far) / 2.0}]
        }
    }
    return [expr {$side * $middle}]
}

# A port on a box of the given metal, labelled over its whole area
proc pin_rect {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc label_on {name x y {port 1}} {
    rect metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c metal1
    if {$port} {
        port make
    }
}

# Generator geometry for a single finger (sky130A.tcl, guard 0): contact columns sit
# gate_to_diffcont (0.145) from the gate edge, a poly contact sits 0.275 (nfet) or
# 0.32 (pfet) from the diffusion, and with a contact on one end only the device is
# centred on its poly, which moves the diffusion off the origin.
proc place {name cx cy contact {instance ""}} {
    global dev
    if {$instance eq ""} {
        set instance $name
    }
    set type [model $name]
    set w [param $name w]
    set l [param $name l]
    set nf [param $name nf 1]
    set finger [expr {double($w) / $nf}]
    set topc [expr {$contact eq "top"}]
    set botc [expr {$contact eq "bottom"}]
    set cell [magic::gencell_makecell sky130::$type w $finger l $l nf 1 guard 0 topc $topc botc $botc]
    getcell $cell child 0 0 parent [grid $cx]um [grid $cy]um
    identify $instance

    if {[string match *pfet* $type]} {
        set gap 0.32
    } else {
        set gap 0.275
    }
    set shift [grid_up [expr {($gap + 0.165 - 0.13) / 2.0}]]
    set offset 0.0
    if {$topc} {
        set offset [expr {-$shift}]
    } elseif {$botc} {
        set offset $shift
    }
    set bottom [expr {$cy + $offset - $finger / 2.0}]
    set top [expr {$cy + $offset + $finger / 2.0}]
    set column [expr {$l / 2.0 + 0.145}]
    if {$topc} {
        set pad [expr {$top + $gap}]
    } elseif {$botc} {
        set pad [expr {$bottom - $gap}]
    } else {
        set pad ""
    }
    dict set dev $instance [dict create x $cx l $l w $finger bottom $bottom top $top pad $pad \
        left [expr {$cx - $column}] right [expr {$cx + $column}] \
        half [expr {$l / 2.0 + 0.29}] padhalf [expr {max($l / 2.0 - 0.02, 0.145)}]]
    return [dict get $dev $instance]
}

proc get {instance key} {
    global dev
    return [dict get $dev $instance $key]
}

cellname rename (UNNAMED) sar_comparator
snap internal
box values 0 0 0 0

set shift_n [grid_up [expr {(0.275 + 0.165 - 0.13) / 2.0}]]
set shift_p [grid_up [expr {(0.32 + 0.165 - 0.13) / 2.0}]]

set width_pair [expr {double([param XINP w]) / [param XINP nf 1]}]
set length_pair [param XINP l]

# Input pair
# One row of single-finger devices, each on its own diffusion, so that the int_p and int_n
# drains get the same area and perimeter. A and B share no diffusion, and each drain faces
# the neighbouring finger of the other device.
set order {D A B B A D}
set device(A) XINP
set device(B) XINN
# dummies at the pair's size
set device(D) XINP
set pitch [expr {2.0 * ($length_pair / 2.0 + 0.29) + 0.27}]
set count [llength $order]
set y_pair [expr {$width_pair / 2.0}]
set fingers {}
for {set k 0} {$k < $count} {incr k} {
    set letter [lindex $order $k]
    set x [expr {($k - ($count - 1) / 2.0) * $pitch}]
    set instance [format "%s_%d" $device($letter) $k]
    if {$letter eq "D"} {
        set instance [format "XDUMMY_%d" $k]
    }
    place $device($letter) $x [expr {$y_pair - $shift_n}] bottom $instance
    lappend fingers [list $letter $instance $x]
}

set half_row [expr {(($count - 1) / 2.0) * $pitch + $length_pair / 2.0 + 0.29}]
set x_tap [expr {$half_row + 0.27 + 0.2 + 0.205}]

# nets of each finger's columns
set tails {}
set drains_p {}
set drains_n {}
for {set k 0} {$k < $count} {incr k} {
    lassign [lindex $fingers $k] letter instance x
    if {$letter eq "D"} {
        continue
    }
    set before [lindex [lindex $fingers [expr {$k - 1}]] 0]
    if {$before ne $letter && $before ne "D"} {
        set drain left
        set source right
    } else {
        set drain right
        set source left
    }
    lappend tails [get $instance $source]
    if {$letter eq "A"} {
        lappend drains_p [get $instance $drain]
    } else {
        lappend drains_n [get $instance $drain]
    }
}

# substrate taps either side of the row, VSS
foreach side {-1 1} {
    set xa [expr {$side * ($x_tap - 0.205)}]
    set xb [expr {$side * ($x_tap + 0.205)}]
    tap p $xa 0 $xb $width_pair
}

# dummies: gate and both columns to the tap
set y_pad [expr {-0.275}]
foreach finger $fingers {
    lassign $finger letter instance x
    if {$letter ne "D"} {
        continue
    }
    set side [expr {$x < 0 ? -1 : 1}]
    set edge [expr {$length_pair / 2.0 + 0.145 + 0.115}]
    rect metal1 [expr {$side * ($x_tap + 0.205)}] [expr {$y_pad - 0.115}] [expr {$x - $side * $edge}] 0.3
}

# Inputs: B gates joined at their pads, A gates one track lower so the two nets never cross
set b_gates {}
set a_gates {}
foreach finger $fingers {
    lassign $finger letter instance x
    if {$letter eq "A"} {
        lappend a_gates $x
    } elseif {$letter eq "B"} {
        lappend b_gates $x
    }
}
set pad_half [expr {max($length_pair / 2.0 - 0.02, 0.145)}]
set y_inn $y_pad
set y_inp [expr {$y_pad - 0.6}]
rect metal1 [expr {[tcl::mathfunc::min {*}$b_gates] - $pad_half}] [expr {$y_inn - 0.115}] \
    [expr {[tcl::mathfunc::max {*}$b_gates] + $pad_half}] [expr {$y_inn + 0.115}]
foreach x $a_gates {
    wire metal1 $x $y_pad $x $y_inp 0.23
}
wire metal1 [tcl::mathfunc::min {*}$a_gates] $y_inp [tcl::mathfunc::max {*}$a_gates] $y_inp 0.23

# Tail: each source column drops on metal2 over the input wiring to one bar
set y_tail_bar -2.0
foreach x $tails {
    via1 $x 0.3
    wire metal2 $x 0.3 $x $y_tail_bar 0.26
}
wire metal2 [tcl::mathfunc::min {*}$tails] $y_tail_bar [tcl::mathfunc::max {*}$tails] $y_tail_bar 0.26

# Drains: each net takes the upper track on its own side of the cell and the lower one on the
# other, and the two swap in the middle. The latch then sees int_p below its left half
# exactly as it sees int_n below its right half.
set y_track_low [expr {$width_pair + 0.55}]
set y_track_high [expr {$width_pair + 1.15}]
foreach x $drains_p {
    set y [expr {$x < 0 ? $y_track_high : $y_track_low}]
    rect metal1 [expr {$x - 0.115}] $width_pair [expr {$x + 0.115}] $y
    via1 $x $y
}
foreach x $drains_n {
    set y [expr {$x < 0 ? $y_track_low : $y_track_high}]
    rect metal1 [expr {$x - 0.115}] $width_pair [expr {$x + 0.115}] $y
    via1 $x $y
}
set x_drain_outer [tcl::mathfunc::max {*}$drains_p {*}$drains_n]
set x_bridge [swap_tracks $y_track_high $y_track_low]
wire metal2 0 $y_track_low $x_drain_outer $y_track_low 0.26
wire metal2 -$x_drain_outer $y_track_low -$x_bridge $y_track_low 0.26

# Latch
# Each half is an inverter column (latch PMOS over latch NMOS on one gate) with the output
# precharge inside it and the integration precharge outside it. Left half: int_p and OUTN.
set length_latch [param XLATNN l]
set column_latch [expr {$length_latch / 2.0 + 0.145}]
set step [expr {2.0 * ($length_latch / 2.0 + 0.29) + 0.27}]
set x_output_pre [expr {$step / 2.0 + 0.1}]
set x_latch [expr {$x_output_pre + $step}]
set x_int_pre [expr {$x_latch + $step}]
set x_riser [expr {$x_int_pre + $column_latch}]

set y_latch_n [expr {$y_track_high + 0.65}]
set width_latch_n [param XLATNN w]
set y_ga [expr {$y_latch_n + $width_latch_n + 0.45}]
set y_gb [expr {$y_ga + 0.5}]
set y_latch_p [expr {$y_gb + 0.6}]
set width_latch_p [param XLATPN w]
set top_p [expr {$y_latch_p + $width_latch_p}]

foreach side {-1 1} name {XLATNN XLATNP} {
    place $name [expr {$side * $x_latch}] [expr {$y_latch_n + $width_latch_n / 2.0}] none
}
foreach side {-1 1} name {XLATPN XLATPP} {
    place $name [expr {$side * $x_latch}] [expr {$y_latch_p + $width_latch_p / 2.0}] none
}
foreach side {-1 1} name {XPREON XPREOP} {
    set w [param $name w]
    place $name [expr {$side * $x_output_pre}] [expr {$top_p - $w / 2.0 + $shift_p}] top
}
foreach side {-1 1} name {XPREIP XPREIN} {
    set w [param $name w]
    place $name [expr {$side * $x_int_pre}] [expr {$top_p - $w / 2.0 + $shift_p}] top
}

# one well for the PMOS row, tapped at the top
set y_clk [get XPREON pad]
set y_vdd_bar [expr {$y_clk + 0.55}]
set y_clk_bar [expr {$y_vdd_bar + 0.5}]
set y_rail [expr {$y_clk_bar + 0.55}]
set well_edge [expr {$x_int_pre + $length_latch / 2.0 + 0.29 + 0.18}]
rect nwell -$well_edge [expr {$y_latch_p - 0.18}] $well_edge [expr {$y_rail + 0.5}]

# int_p and int_n: the riser outside each half feeds the latch NMOS source and the precharge drain
foreach side {-1 1} nmos {XLATNN XLATNP} pre {XPREIP XPREIN} {
    set x [expr {$side * $x_riser}]
    via1 $x $y_track_high
    rect metal1 [expr {$x - 0.115}] $y_track_high [expr {$x + 0.115}] [get $pre bottom]
    set source [expr {$side < 0 ? "left" : "right"}]
    set xs [get $nmos $source]
    rect metal1 [expr {min($x, $xs) - 0.115}] [expr {$y_latch_n - 0.3}] [expr {max($x, $xs) + 0.115}] [expr {$y_latch_n + 0.05}]
}
wire metal2 -$x_riser $y_track_high 0 $y_track_high 0.26
wire metal2 $x_bridge $y_track_high $x_riser $y_track_high 0.26

# outputs: NMOS and PMOS drains straight through, the output precharge drain joined below its diffusion
foreach side {-1 1} nmos {XLATNN XLATNP} pmos {XLATPN XLATPP} pre {XPREON XPREOP} {
    set inner [expr {$side < 0 ? "right" : "left"}]
    set outer [expr {$side < 0 ? "left" : "right"}]
    set x [get $nmos $inner]
    rect metal1 [expr {$x - 0.115}] [get $nmos top] [expr {$x + 0.115}] [get $pmos bottom]
    set xp [get $pre $outer]
    rect metal1 [expr {min($x, $xp) - 0.115}] [expr {$y_latch_p + 0.1}] [expr {max($x, $xp) + 0.115}] [expr {$y_latch_p + 0.35}]
    rect metal1 [expr {$xp - 0.115}] [expr {$y_latch_p + 0.1}] [expr {$xp + 0.115}] [get $pre bottom]
}

# Cross-coupling. Each output leaves its drain column on the lower track and reaches the gate
# pad outside the other half on the upper one, and the two swap tracks in the middle.
set x_gate_pad [expr {$x_latch + 0.55}]

# both gate pads on the upper track
set y $y_gb
foreach side {-1 1} nmos {XLATNN XLATNP} pmos {XLATPN XLATPP} {
    set x [expr {$side * $x_latch}]
    set half [expr {$length_latch / 2.0}]
    rect poly [expr {$x - $half}] [expr {[get $nmos top] + 0.1}] [expr {$x + $half}] [expr {[get $pmos bottom] - 0.1}]
    set xp [expr {$side * $x_gate_pad}]
    rect poly [expr {min($x, $xp)}] [expr {$y - 0.165}] [expr {max($x, $xp)}] [expr {$y + 0.165}]
    rect poly [expr {$xp - 0.165}] [expr {$y - 0.165}] [expr {$xp + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$xp - 0.085}] [expr {$y - 0.085}] [expr {$xp + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$xp - 0.085}] [expr {$y - 0.165}] [expr {$xp + 0.085}] [expr {$y + 0.165}]
    rect mcon [expr {$xp - 0.085}] [expr {$y - 0.085}] [expr {$xp + 0.085}] [expr {$y + 0.085}]
    via1 $xp $y
    via1 [expr {$side * ($x_latch - $column_latch)}] $y_ga
}
set x_bridge [swap_tracks $y_ga $y_gb]
wire metal2 [expr {-$x_latch + $column_latch}] $y_ga 0 $y_ga 0.26
wire metal2 0 $y_gb $x_gate_pad $y_gb 0.26
wire metal2 $x_bridge $y_ga [expr {$x_latch - $column_latch}] $y_ga 0.26
wire metal2 -$x_gate_pad $y_gb -$x_bridge $y_gb 0.26

# Clock to the precharge gates, taken up through the middle, away from the int_p and int_n risers
set clk_left [expr {-$x_int_pre - 0.145}]
set clk_right [expr {$x_int_pre + 0.145}]
rect metal1 $clk_left [expr {$y_clk - 0.115}] $clk_right [expr {$y_clk + 0.115}]
wire metal1 0 $y_clk 0 $y_clk_bar 0.23
via1 0 $y_clk_bar

# VDD from each PMOS source column up to a metal2 bar, and from there to the tap rail
set sources_p {}
foreach side {-1 1} pre {XPREON XPREOP} latch {XLATPN XLATPP} int_pre {XPREIP XPREIN} {
    set inner [expr {$side < 0 ? "right" : "left"}]
    set outer [expr {$side < 0 ? "left" : "right"}]
    foreach item [list [list $pre $inner] [list $latch $outer] [list $int_pre $inner]] {
        lassign $item instance column
        set x [get $instance $column]
        set y [expr {([get $instance bottom] + [get $instance top]) / 2.0}]
        via1 $x $y
        wire metal2 $x $y $x $y_vdd_bar 0.26
        lappend sources_p $x
    }
}
wire metal2 [tcl::mathfunc::min {*}$sources_p] $y_vdd_bar [tcl::mathfunc::max {*}$sources_p] $y_vdd_bar 0.26
foreach x [list [expr {-$x_latch}] $x_latch] {
    via1 $x $y_vdd_bar
    wire metal1 $x $y_vdd_bar $x $y_rail 0.23
}

# Integrating capacitors
# The generator draws the bottom-plate tab on the right, so the left one is flipped and
# both tabs face outwards. The landing on metal3 keeps 1.25 um from the bottom plate and
# 1.45 um from the MIM itself (capm.2b, and Magic's 1.34 um capm.11).

set cap_w [param XCAPP w]
set cap_l [param XCAPP l]
if {[param XCAPN w] != $cap_w || [param XCAPN l] != $cap_l} {
    error "sar_comparator.tcl: XCAPP and XCAPN differ, the layout draws them as mirror images"
}
set cap [magic::gencell_makecell sky130::[model XCAPP] w $cap_w l $cap_l]
set probe [getcell $cap child 0 0 parent 0um 0um]
select cell $probe
set cap_half [lindex [selection_box] 2]
delete

set plate_inner [expr {$x_tap + 0.205 + 0.6}]
set cap_x [expr {$plate_inner + $cap_half}]
set plate_top [expr {$y_track_low - 0.25 - 1.25}]
set cap_y [expr {$plate_top - 0.2 - $cap_l / 2.0}]
set capm_inner [expr {$plate_inner + 0.2}]
set capm_top [expr {$cap_y + $cap_l / 2.0}]
set x_land [expr {$capm_inner + 0.6}]
set plate_outer [expr {$cap_x + $cap_half}]

getcell $cap h child 0 0 parent [grid [expr {-$cap_x}]]um [grid $cap_y]um
identify XCAPP
getcell $cap child 0 0 parent [grid $cap_x]um [grid $cap_y]um
identify XCAPN

# top plates up to metal4 and down onto the int_p and int_n tracks
foreach side {-1 1} {
    set x [expr {$side * $x_land}]
    rect metal4 [expr {$x - 0.25}] [expr {$capm_top - 0.6}] [expr {$x + 0.25}] [expr {$y_track_high + 0.25}]
    via3 $x $y_track_high
    via2 $x $y_track_high
}
wire metal2 -$x_land $y_track_high -$x_riser $y_track_high 0.26
wire metal2 $x_riser $y_track_high $x_land $y_track_high 0.26

# bottom plates to VDD on metal3 along the outer edges
set x_plate_strap [expr {$plate_outer - 0.25}]
foreach side {-1 1} {
    set x [expr {$side * $x_plate_strap}]
    rect metal3 [expr {$x - 0.25}] [expr {$cap_y}] [expr {$x + 0.25}] [expr {$y_rail + 0.25}]
    rect metal3 [expr {$x}] [expr {$y_rail - 0.25}] [expr {$side * ($well_edge - 0.5)}] [expr {$y_rail + 0.25}]
    via2 [expr {$side * ($well_edge - 0.5)}] $y_rail
    via1 [expr {$side * ($well_edge - 0.5)}] $y_rail
}
tap n [expr {-$well_edge + 0.2}] [expr {$y_rail - 0.205}] [expr {$well_edge - 0.2}] [expr {$y_rail + 0.205}]

# Tail switch and tail source below the pair, tops level
set top_tail -2.6
set width_switch [param XSWITCH w]
set width_tail [param XTAIL w]
place XSWITCH 0 [expr {$top_tail - $width_switch / 2.0 - $shift_n}] bottom
set x_tail [expr {-([get XSWITCH half] + 0.27 + [param XTAIL l] / 2.0 + 0.29)}]
place XTAIL $x_tail [expr {$top_tail - $width_tail / 2.0 - $shift_n}] bottom
set bottom_tail [get XTAIL bottom]

set x [get XSWITCH right]
rect metal1 [expr {$x - 0.115}] $top_tail [expr {$x + 0.115}] $y_tail_bar
via1 $x $y_tail_bar
rect metal1 [expr {[get XTAIL right] - 0.115}] $top_tail [expr {[get XSWITCH left] + 0.115}] [expr {$top_tail + 0.23}]
rect metal1 [expr {-$x_tap - 0.205}] $top_tail [expr {[get XTAIL left] + 0.115}] [expr {$top_tail + 0.23}]

# Bias: the diode beside the tail source, the decoupling NMOS to the right, the long PMOS at the bottom
set width_diode [param XREFTN w]
set x_diode [expr {$x_tail + [get XTAIL half] + 0.27 + [param XREFTN l] / 2.0 + 0.29}]
place XREFTN $x_diode [expr {$bottom_tail + $width_diode / 2.0 - $shift_n}] bottom
set y_bias [get XTAIL pad]

set width_dect [param XDECT w]
set half_dect [expr {[param XDECT l] / 2.0 + 0.29}]
set x_dect [expr {$x_diode + [get XREFTN half] + 0.34 + 0.18 + $half_dect}]
place XDECT $x_dect [expr {$bottom_tail + $width_dect / 2.0 - $shift_n}] bottom
set dect_tap [expr {$x_dect + $half_dect + 0.27}]
tap p $dect_tap $bottom_tail [expr {$dect_tap + 0.41}] $top_tail

# tail_bias along the gate pads
rect metal1 [expr {$x_tail - [get XTAIL padhalf]}] [expr {$y_bias - 0.115}] [expr {$x_dect - [get XDECT padhalf] + 0.3}] [expr {$y_bias + 0.115}]
set x [get XREFTN left]
set y [expr {([get XREFTN bottom] + [get XREFTN top]) / 2.0}]
set y_drop [expr {$y_bias - 0.25}]
via1 $x $y
via1 $x $y_drop
wire metal2 $x $y $x $y_drop 0.26

# decoupling NMOS: both columns and its substrate tap along the top, down the tap to the VSS row
rect metal1 [expr {[get XDECT left] - 0.115}] $top_tail [expr {$dect_tap + 0.41}] [expr {$top_tail + 0.23}]

# substrate row under the tail and bias, VSS
set y_vss [expr {[get XDECT pad] - 0.115 - 0.45 - 0.205}]
set vss_left -8.1
set vss_right [expr {$dect_tap + 0.41}]
tap p $vss_left [expr {$y_vss - 0.205}] $vss_right [expr {$y_vss + 0.205}]
rect metal1 $dect_tap $y_vss [expr {$dect_tap + 0.41}] $bottom_tail
rect metal1 [expr {-$x_tap - 0.205}] $y_vss [expr {-$x_tap + 0.205}] 0
set x [get XREFTN right]
via1 $x $y
via1 $x $y_vss
wire metal2 $x $y $x $y_vss 0.26

# long PMOS under the substrate row, gate up to it, drain on metal2 to the bias pads
set width_ref_p [param XREFTP w]
set top_ref_p [expr {$y_vss - 0.205 - 0.4 - 0.165 - 0.32}]
place XREFTP 0 [expr {$top_ref_p - $width_ref_p / 2.0 + $shift_p}] top
foreach x {-5 0} {
    rect metal1 [expr {$x - 0.115}] [get XREFTP pad] [expr {$x + 0.115}] $y_vss
}
set x [get XREFTP right]
set y [expr {([get XREFTP bottom] + [get XREFTP top]) / 2.0}]
via1 $x $y
via1 $x $y_bias
wire metal2 $x $y $x $y_bias 0.26
set y_ntap [expr {[get XREFTP bottom] - 0.27 - 0.205}]
set ref_left [expr {-[get XREFTP half]}]
set ref_right [expr {$x_plate_strap + 0.3}]
tap n [expr {$ref_left}] [expr {$y_ntap - 0.205}] $ref_right [expr {$y_ntap + 0.205}]
rect nwell [expr {$ref_left - 0.18}] [expr {$y_ntap - 0.205 - 0.18}] [expr {$ref_right + 0.18}] [expr {$top_ref_p + 0.3}]
set x [get XREFTP left]
rect metal1 [expr {$x - 0.115}] $y_ntap [expr {$x + 0.115}] [get XREFTP bottom]

# VDD down the right edge on metal3 to the long PMOS
set x $x_plate_strap
rect metal3 [expr {$x - 0.25}] $y_ntap [expr {$x + 0.25}] $cap_y
foreach y [list $y_ntap] {
    via2 $x $y
    via1 $x $y
}

# VSS from the right tap across to the left one on metal3, kept below the tail bar and away from INP
set y_cross [expr {$top_tail - 0.7}]
set y_drop -1.2
rect metal1 [expr {$x_tap - 0.205}] [expr {$y_drop - 0.16}] [expr {$x_tap + 0.205}] 0
via1 $x_tap $y_drop
wire metal2 $x_tap $y_drop $x_tap $y_cross 0.26
via2 $x_tap $y_cross
via1 -$x_tap $y_cross
via2 -$x_tap $y_cross
wire metal3 [expr {-$x_tap}] $y_cross $x_tap $y_cross 0.5

# Clock inverter at the lower left, one gate for both devices, output beside the switch pad level
set y_clk_low [expr {[get XSWITCH pad] - 0.45}]
set x [get XSWITCH x]
rect metal1 [expr {$x - 0.13}] [expr {$y_clk_low}] [expr {$x + 0.13}] [get XSWITCH pad]
via1 $x $y_clk_low

set x_inverter -7.5
set width_clk_n [param XCLKN w]
set width_clk_p [param XCLKP w]
set top_clk_n [expr {$y_clk_low - 0.5}]
set bottom_clk_p [expr {$y_clk_low + 0.7}]
place XCLKN $x_inverter [expr {$top_clk_n - $width_clk_n / 2.0}] none
place XCLKP $x_inverter [expr {$bottom_clk_p + $width_clk_p / 2.0}] none
set half [expr {[param XCLKN l] / 2.0}]
rect poly [expr {$x_inverter - $half}] [expr {$top_clk_n + 0.1}] [expr {$x_inverter + $half}] [expr {$bottom_clk_p - 0.1}]
set x_clk_pad [expr {$x_inverter - 0.55}]
rect poly $x_clk_pad [expr {$y_clk_low - 0.165}] $x_inverter [expr {$y_clk_low + 0.165}]
rect poly [expr {$x_clk_pad - 0.165}] [expr {$y_clk_low - 0.165}] [expr {$x_clk_pad + 0.165}] [expr {$y_clk_low + 0.165}]
rect pc [expr {$x_clk_pad - 0.085}] [expr {$y_clk_low - 0.085}] [expr {$x_clk_pad + 0.085}] [expr {$y_clk_low + 0.085}]
rect li [expr {$x_clk_pad - 0.085}] [expr {$y_clk_low - 0.165}] [expr {$x_clk_pad + 0.085}] [expr {$y_clk_low + 0.165}]
rect mcon [expr {$x_clk_pad - 0.085}] [expr {$y_clk_low - 0.085}] [expr {$x_clk_pad + 0.085}] [expr {$y_clk_low + 0.085}]
rect metal1 [expr {$x_clk_pad - 0.145}] [expr {$y_clk_low - 0.16}] [expr {$x_clk_pad + 0.145}] [expr {$y_clk_low + 0.16}]

set x_out [get XCLKN right]
rect metal1 [expr {$x_out - 0.115}] $top_clk_n [expr {$x_out + 0.115}] $bottom_clk_p
via1 $x_out $y_clk_low
set x_clk_edge [expr {-$plate_outer - 0.8}]
wire metal2 $x_clk_edge $y_clk_low 0 $y_clk_low 0.26
wire metal2 $x_clk_edge $y_clk_low $x_clk_edge $y_clk_bar 0.26
wire metal2 $x_clk_edge $y_clk_bar [expr {-$x_clk_edge}] $y_clk_bar 0.26

# The clock climbs the left edge only, so a matching dead-end stub on the right edge gives the
# right MIM and the right half of the latch the same coupling to clk_n as the left. It stops
# above the decoupling NMOS, whose gate is tail_bias.
wire metal2 [expr {-$x_clk_edge}] $y_clk_bar [expr {-$x_clk_edge}] [expr {$top_tail + 1.0}] 0.26

# inverter supplies: NMOS source down to the substrate row, PMOS source and well to the left VDD strap
set x [get XCLKN left]
rect metal1 [expr {$x - 0.115}] $y_vss [expr {$x + 0.115}] [get XCLKN bottom]
set y_clk_tap [expr {[get XCLKP top] + 0.27 + 0.205}]
set x [get XCLKP left]
rect metal1 [expr {$x - 0.115}] [get XCLKP top] [expr {$x + 0.115}] $y_clk_tap
tap n [expr {$x_inverter - 0.6}] [expr {$y_clk_tap - 0.205}] [expr {$x_inverter + 0.6}] [expr {$y_clk_tap + 0.205}]
rect nwell [expr {$x_inverter - 0.78}] [expr {[get XCLKP bottom] - 0.18}] [expr {$x_inverter + 0.78}] [expr {$y_clk_tap + 0.385}]
set x [expr {-$x_plate_strap}]
rect metal3 [expr {$x - 0.25}] [expr {$y_clk_tap - 0.25}] [expr {$x + 0.25}] $cap_y
wire metal3 $x $y_clk_tap $x_inverter $y_clk_tap 0.5
via2 $x_inverter $y_clk_tap
via1 $x_inverter $y_clk_tap

# Pins
# Every pin reaches the cell's edge, because the top cell connects only there.
select top cell
lassign [selection_box] cell_left cell_bottom cell_right cell_top

# Inputs
# Each input bar drops on metal2 between the tail wires to a via stack, and a metal3 jog takes
# it out to a metal4 riser down to the bottom edge. To keep the two sides mirror images, the INN
# bar is extended under its stack, and its via sits low to clear the drain columns above.
set x_stack_p [tail_gap $tails -1]
set x_stack_n [tail_gap $tails 1]
set y_stack [expr {$y_tail_bar + 0.5}]
set y_via_inn [expr {$y_inn - 0.045}]
set x_input [expr {max(-$x_stack_p, $x_stack_n) + 1.0}]
rect metal1 [tcl::mathfunc::max {*}$b_gates] [expr {$y_inn - 0.115}] [expr {$x_stack_n + 0.13}] [expr {$y_inn + 0.115}]
via1 $x_stack_p $y_inp
via1 $x_stack_n $y_via_inn
wire metal2 $x_stack_p $y_inp $x_stack_p $y_stack 0.26
wire metal2 $x_stack_n $y_via_inn $x_stack_n $y_stack 0.26

# The risers carry the converter's top plates, so they are only as wide as the via pad and
# widen to 1 um at the pin.
set riser_half 0.25
foreach side {-1 1} x [list $x_stack_p $x_stack_n] {
    set xr [expr {$side * $x_input}]
    via2 $x $y_stack
    wire metal3 $x $y_stack $xr $y_stack 0.5
    via3 $xr $y_stack
    rect metal4 [expr {$xr - $riser_half}] $cell_bottom [expr {$xr + $riser_half}] [expr {$y_stack + 0.25}]
}

# The INP riser crosses the clk_n wire to the tail switch. A VSS strip on metal3 covers the
# wire out to Magic's 8 um coupling halo, and a wider piece under each riser takes the fringe
# from the wire's edges. The INN side gets the same metal so that both top plates see one
# surrounding. Unshielded, INP took 0.044 fF from clk_n and INN 0.010 fF, and shielded they
# take 0.016 and 0.006 fF.
set strip_end [expr {min($x_input + $riser_half + 8.0, $x_plate_strap - 0.85)}]
set strip_half [expr {0.13 + 0.5}]
rect metal3 -$strip_end [expr {$y_clk_low - $strip_half}] $strip_end [expr {$y_clk_low + $strip_half}]
foreach side {-1 1} {
    set x [expr {$side * $x_input}]
    set half [expr {$riser_half + 0.5}]
    rect metal3 [expr {$x - $half}] [expr {$y_clk_low - 1.6}] [expr {$x + $half}] [expr {$y_clk_low + 1.6}]
}

# shield tied down to the left substrate tap
via1 -$x_tap [expr {$y_clk_low - 0.8}]
via2 -$x_tap [expr {$y_clk_low - 0.8}]

# clock out on metal3 below the inverter
set y_clk_pin [expr {[get XCLKN bottom] - 0.7}]
set x_clk_via [expr {$x_clk_pad - 0.75}]
wire metal1 $x_clk_pad $y_clk_low $x_clk_via $y_clk_low 0.26
wire metal1 $x_clk_via $y_clk_low $x_clk_via $y_clk_pin 0.26
via1 $x_clk_via $y_clk_pin
via2 $x_clk_via $y_clk_pin

# outputs from the cross-coupling vias up to the top edge
set x_output [expr {$x_latch - $column_latch}]
foreach side {-1 1} {
    set x [expr {$side * $x_output}]
    via2 $x $y_ga
    rect metal3 [expr {$x - 0.15}] $y_ga [expr {$x + 0.15}] $cell_top
}

# VDD rail up to the top edge, VSS row down to the bottom edge beyond the INN riser's halo
foreach side {-1 1} {
    rect metal3 [expr {$side * ($well_edge - 0.75)}] [expr {$y_rail - 0.25}] [expr {$side * ($well_edge + 0.75)}] $cell_top
}
set x_vss_pin [expr {$x_plate_strap - 1.1}]
via1 $x_vss_pin $y_vss
via2 $x_vss_pin $y_vss

# ports, in the schematic's order, then the probed integration nodes
pin_rect VDD metal3 [expr {-$well_edge - 0.75}] [expr {$y_rail - 0.25}] [expr {-$well_edge + 0.75}] $cell_top
pin_rect VSS metal3 [expr {$x_vss_pin - 0.5}] $cell_bottom [expr {$x_vss_pin + 0.5}] [expr {$y_vss + 0.25}]
pin_rect CLK metal3 $cell_left [expr {$y_clk_pin - 0.25}] [expr {$x_clk_via + 0.25}] [expr {$y_clk_pin + 0.25}]
pin_rect INP metal4 [expr {-$x_input - 0.5}] $cell_bottom [expr {-$x_input + 0.5}] [expr {$cell_bottom + 1.0}]
pin_rect INN metal4 [expr {$x_input - 0.5}] $cell_bottom [expr {$x_input + 0.5}] [expr {$cell_bottom + 1.0}]
pin_rect OUTP metal3 [expr {$x_output - 0.15}] [expr {$cell_top - 0.5}] [expr {$x_output + 0.15}] $cell_top
pin_rect OUTN metal3 [expr {-$x_output - 0.15}] [expr {$cell_top - 0.5}] [expr {-$x_output + 0.15}] $cell_top
label_on int_p [expr {-$x_riser}] [expr {$y_latch_n + 0.6}] 0
label_on int_n $x_riser [expr {$y_latch_n + 0.6}] 0

select top cell
puts "sar_comparator: [selection_box]"
gds write build/layout/sar_comparator.gds
quit -noprompt
