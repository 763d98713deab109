# sar_cdac layout: 32 x 32 MIM units in a ring of VSS dummies, TOP mesh on metal4, plate tracks on metal1 and metal2, drivers below

source layout/common.tcl
read_schematic cells/sar_cdac.spice

# Via2 onto a 0.14 um track: the metal2 pad grows in y only, so that tracks fit on a 0.35 um pitch.
proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Contacts from a metal1 rail up to the metal3 strap over it
proc rail_stack {x y} {
    rect metal1 [expr {$x - 0.9}] [expr {$y - 0.4}] [expr {$x + 0.9}] [expr {$y + 0.4}]
    rect metal2 [expr {$x - 0.9}] [expr {$y - 0.4}] [expr {$x + 0.9}] [expr {$y + 0.4}]
    rect metal3 [expr {$x - 0.9}] [expr {$y - 0.4}] [expr {$x + 0.9}] [expr {$y + 0.4}]
    rect via1 [expr {$x - 0.8}] [expr {$y - 0.3}] [expr {$x - 0.2}] [expr {$y + 0.3}]
    rect via2 [expr {$x + 0.2}] [expr {$y - 0.3}] [expr {$x + 0.8}] [expr {$y + 0.3}]
}

proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.12}] [expr {$x2 - 0.2}] [expr {$y2 - 0.12}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc net_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Weights from the schematic
set controls {10 9 8 7 6 5 4 3 2 1 0}
set count {}
foreach k $controls {
    dict set count $k [param XC$k m]
}
dict set count U [param XCUNIT m 1]
dict set count D [param XCDUMMY m 1]
set side 32
set total 0
dict for {name units} $count {
    incr total $units
}
if {$total != $side * $side} {
    error "sar_cdac.tcl: the schematic holds $total units, the floorplan draws [expr {$side * $side}]"
}
set ring [expr {4 * ($side + 1)}]
if {[param XCRING m] != $ring} {
    error "sar_cdac.tcl: XCRING has m=[param XCRING m], the dummy ring holds $ring units"
}
foreach name [concat [lmap k $controls {string cat XC $k}] XCUNIT XCDUMMY XCRING] {
    if {[param $name w] != 2.5 || [param $name l] != 2.5} {
        error "sar_cdac.tcl: $name is not 2.5 x 2.5 um, the unit cell draws that size"
    }
}

# Assignment
# Active positions are taken in point-symmetric pairs, nearest the centre first, and the
# weights in rising order, so every even weight has its centroid on the centre. An odd
# weight leaves half a pair, which the next odd weight takes.
set centre [expr {($side - 1) / 2.0}]
set pairs {}
for {set col 0} {$col < $side} {incr col} {
    for {set row 0} {$row < $side / 2} {incr row} {
        set dx [expr {$col - $centre}]
        set dy [expr {$row - $centre}]
        lappend pairs [list [expr {$dx * $dx + $dy * $dy}] [expr {atan2($dy, $dx)}] $col $row]
    }
}
set pairs [lsort -real -index 1 $pairs]
set pairs [lsort -real -index 0 $pairs]

set order {}
dict for {name units} $count {
    lappend order [list $name $units]
}
set order [lsort -integer -index 1 $order]

set next 0
set pending ""
foreach entry $order {
    lassign $entry name units
    for {set i 0} {$i < $units / 2} {incr i} {
        lassign [lindex $pairs $next] - - col row
        incr next
        set weight($col,$row) $name
        set weight([expr {$side - 1 - $col}],[expr {$side - 1 - $row}]) $name
    }
    if {$units % 2} {
        if {$pending ne ""} {
            set weight($pending) $name
            set pending ""
        } else {
            lassign [lindex $pairs $next] - - col row
            incr next
            set weight($col,$row) $name
            set pending "[expr {$side - 1 - $col}],[expr {$side - 1 - $row}]"
        }
    }
}
if {$pending ne ""} {
    error "sar_cdac.tcl: an odd count of odd weights leaves position $pending empty"
}

# Centroids in pitches, and the pattern for the docs
set symbol {10 A 9 9 8 8 7 7 6 6 5 5 4 4 3 3 2 2 1 1 0 0 U u D d}
dict for {name units} $count {
    set sx 0.0
    set sy 0.0
    for {set col 0} {$col < $side} {incr col} {
        for {set row 0} {$row < $side} {incr row} {
            if {$weight($col,$row) eq $name} {
                set sx [expr {$sx + $col - $centre}]
                set sy [expr {$sy + $row - $centre}]
            }
        }
    }
    set offset($name) [expr {hypot($sx / $units, $sy / $units)}]
    if {$offset($name) > 1.0} {
        error "sar_cdac.tcl: weight $name has its centroid $offset($name) pitches from the centre"
    }
}
file mkdir build/layout
set file [open build/layout/sar_cdac_pattern.txt w]
puts $file "sar_cdac unit pattern, seen from above with the TOP exit at the top and the drivers below."
puts $file "# edge dummy (both plates on VSS), A CTRL10, 9 to 0 CTRL9 to CTRL0, u unit weight, d dummy weight (bottom plates on VSS)"
puts $file ""
for {set row $side} {$row >= -1} {incr row -1} {
    set line ""
    for {set col -1} {$col <= $side} {incr col} {
        if {$col < 0 || $row < 0 || $col >= $side || $row >= $side} {
            append line "#"
        } else {
            append line [dict get $symbol $weight($col,$row)]
        }
    }
    puts $file $line
}
puts $file ""
puts $file "Centroid offset from the centre, in unit pitches:"
foreach name [concat $controls U D] {
    puts $file [format "  %-2s %4d units  %.3f" [dict get $symbol $name] [dict get $count $name] $offset($name)]
}
close $file

# Unit geometry
# Pitches of 4.8 um by 4.4 um keep every plate 1.34 um from its neighbours' capm (capm.11)
# and leave room under each column for twelve tracks, one per plate net and VSS.
set pitch_x 4.8
set pitch_y 4.4
set capm 1.25
set plate_x 2.13
set plate_low -1.70
set plate_high 1.39
set via_y -1.49
set strap 0.3
set gap_strap 0.25
set ring_in 2.6
set ring_out 3.6

# Tracks
# The TOP mesh has a metal4 strap in every other gap between columns, so that each active
# column has one strap beside it. The strap couples to the tracks where these cross the gaps
# between rows, most to the nearest one. VSS therefore runs next to the strap, then the
# smallest weights, and the largest weights farthest away, where their tracks serve most of
# the column. The order is mirrored in columns whose strap is on the left. Neighbouring tracks
# alternate between metal2 and metal1, because on one layer at 0.21 um apart they added up to
# 110 fF between two plates, which slowed the small weights' settling.
set nets [concat VSS [lreverse $controls]]
set track_pitch 0.35
set middle [expr {([llength $nets] - 1) / 2.0}]
foreach net $nets index [lsearch -all $nets *] {
    set track($net) [expr {($middle - $index) * $track_pitch}]
    set track_layer($net) [expr {$index % 2 ? "metal1" : "metal2"}]
}
proc strap_side {column} {
    if {$column % 2} {
        return -1
    }
    return 1
}
proc net_of {name} {
    if {$name eq "U" || $name eq "D"} {
        return VSS
    }
    return $name
}

set last [expr {$side + 1}]
set right [expr {$last * $pitch_x}]
set top [expr {$last * $pitch_y}]

load sar_cdac
snap internal

# Units
# Every unit, dummies included, has the same plate, capm and capm contact, and a metal4 strap
# along its row over it.
for {set i 0} {$i <= $last} {incr i} {
    for {set j 0} {$j <= $last} {incr j} {
        set x [expr {$i * $pitch_x}]
        set y [expr {$j * $pitch_y}]
        rect metal3 [expr {$x - $plate_x}] [expr {$y + $plate_low}] [expr {$x + $plate_x}] [expr {$y + $plate_high}]
        rect mimcap [expr {$x - $capm}] [expr {$y - $capm}] [expr {$x + $capm}] [expr {$y + $capm}]
        rect mimcc [expr {$x - 1.05}] [expr {$y - 0.25}] [expr {$x + 1.05}] [expr {$y + 0.25}]
    }
}

# TOP mesh
# Metal4 straps run in every other gap between columns, the two beside the dummy columns
# included, and stop 0.3 um short of the dummy rows' straps. The row straps of active units
# run into the outer straps, and the dummies' straps stop 0.3 um short of them.
set exit_x [expr {($side / 2 + 0.5) * $pitch_x}]
set exit_half 0.5
set bar_left -$ring_out
set bar_right [expr {$right + $ring_out}]
set mesh_low [expr {2 * $strap}]
set mesh_high [expr {$top - 2 * $strap}]
for {set i 0} {$i <= $side} {incr i 2} {
    set x [expr {($i + 0.5) * $pitch_x}]
    rect metal4 [expr {$x - $gap_strap}] $mesh_low [expr {$x + $gap_strap}] $mesh_high
}
set active_left [expr {0.5 * $pitch_x - $gap_strap}]
set active_right [expr {($side + 0.5) * $pitch_x + $gap_strap}]
for {set j 0} {$j <= $last} {incr j} {
    set y1 [expr {$j * $pitch_y - $strap}]
    set y2 [expr {$j * $pitch_y + $strap}]
    if {$j == 0} {
        rect metal4 $bar_left $y1 $bar_right $y2
    } elseif {$j == $last} {
        rect metal4 $bar_left $y1 [expr {$exit_x - $exit_half - 0.3}] $y2
        rect metal4 [expr {$exit_x + $exit_half + 0.3}] $y1 $bar_right $y2
    } else {
        rect metal4 $bar_left $y1 [expr {$active_left - 0.3}] $y2
        rect metal4 $active_left $y1 $active_right $y2
        rect metal4 [expr {$active_right + 0.3}] $y1 $bar_right $y2
    }
}

# TOP leaves upwards in the middle gap, through a cut in the top row of dummies
set cell_top [expr {$top + 4.1}]
rect metal4 [expr {$exit_x - $exit_half}] [expr {$side * $pitch_y}] [expr {$exit_x + $exit_half}] $cell_top

# VSS ring on metal3 around the dummies, with metal4 bars that tie the dummies' top plates
rect metal3 -$ring_out -$ring_out [expr {$right + $ring_out}] -$ring_in
rect metal3 -$ring_out [expr {$top + $ring_in}] [expr {$right + $ring_out}] [expr {$top + $ring_out}]
foreach x [list -$ring_out [expr {$right + $ring_in}]] {
    rect metal3 $x -$ring_out [expr {$x + 1.0}] [expr {$top + $ring_out}]
    rect metal4 $x -$strap [expr {$x + 1.0}] [expr {$top + $strap}]
    rect via3 [expr {$x + 0.1}] -0.2 [expr {$x + 0.9}] [expr {$top + 0.2}]
}

# dummy plates onto the ring
for {set k 0} {$k <= $last} {incr k} {
    set x [expr {$k * $pitch_x}]
    rect metal3 [expr {$x - 1.0}] -$ring_in [expr {$x + 1.0}] $plate_low
    rect metal3 [expr {$x - 1.0}] [expr {$top + $plate_high}] [expr {$x + 1.0}] [expr {$top + $ring_in}]
    set y [expr {$k * $pitch_y}]
    rect metal3 -$ring_in [expr {$y - 1.0}] -$plate_x [expr {$y + 1.0}]
    rect metal3 [expr {$right + $plate_x}] [expr {$y - 1.0}] [expr {$right + $ring_in}] [expr {$y + 1.0}]
}

# Plate or bus at (x, y) down to a track on metal2 or metal1. A metal1 track is reached through
# a metal2 pad that runs 0.42 um down from the via2, no wider than the via, to keep clear of
# the neighbouring metal2 tracks.
proc drop {x y layer} {
    via2 $x $y
    if {$layer eq "metal1"} {
        set y1 [expr {$y - 0.42}]
        rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.16}] [expr {$x + 0.13}] $y
        rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.16}] [expr {$x + 0.13}] [expr {$y1 + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y1 - 0.13}] [expr {$x + 0.13}] [expr {$y1 + 0.13}]
        return $y1
    }
    return $y
}

# Plates
# Each active plate drops by via2 to its own net's track under the column. The tracks run
# down to the buses below the array, VSS to the ring.
set bus_pitch 1.0
set bus_half 0.3
set bus_top [expr {-$ring_out - 0.8}]
foreach k $controls index [lsearch -all $controls *] {
    set bus_y($k) [expr {$bus_top - $index * $bus_pitch}]
}
set bus_y(VSS) [expr {-($ring_in + $ring_out) / 2.0}]

foreach net $nets {
    set bus_left($net) 1e9
    set bus_right($net) -1e9
}
for {set col 0} {$col < $side} {incr col} {
    set i [expr {$col + 1}]
    set x [expr {$i * $pitch_x}]
    foreach net $nets {
        set highest($net) ""
    }
    for {set row 0} {$row < $side} {incr row} {
        set net [net_of $weight($col,$row)]
        set y [expr {($row + 1) * $pitch_y + $via_y}]
        set highest($net) [drop [expr {$x + [strap_side $i] * $track($net)}] $y $track_layer($net)]
    }
    foreach net $nets {
        if {$highest($net) eq ""} {
            continue
        }
        set tx [expr {$x + [strap_side $i] * $track($net)}]
        set low [drop $tx $bus_y($net) $track_layer($net)]
        rect $track_layer($net) [expr {$tx - 0.07}] $low [expr {$tx + 0.07}] $highest($net)
        set bus_left($net) [expr {min($bus_left($net), $tx)}]
        set bus_right($net) [expr {max($bus_right($net), $tx)}]
    }
}

# VSS band under every gap strap
# It takes the strap's fringe that would otherwise reach the nearest tracks where they cross
# the gaps between rows. Without it the extracted weights gave 0.09 LSB of DNL, with it 0.05.
for {set i 0} {$i <= $side} {incr i 2} {
    set x [expr {($i + 0.5) * $pitch_x}]
    set left [expr {$i == 0 ? $x - 0.3 : $x - 0.545}]
    set right [expr {$i == $side ? $x + 0.3 : $x + 0.545}]
    rect metal2 $left $bus_y(VSS) $right [expr {$side * $pitch_y + 1.0}]
    via2 $x $bus_y(VSS)
}

# Drivers
# One column per weight under the array, CTRL10 on the left. The output rises on metal2 in a
# gap between array columns, where no track runs, to its bus.
set y_join -16.0
set vref_low -18.0
set vref_high -16.9
set p_top -18.6
set y_gate -22.9
set n_top -23.6
set vss_low -27.4
set vss_high -26.4
set cell_bottom -28.4
set nwell_low -22.2
set copy_pitch 1.6

foreach k $controls index [lsearch -all $controls *] {
    set x_out [expr {(1 + 3 * $index + 0.5) * $pitch_x}]
    set driver_x($k) $x_out

    set p_type [model XMP$k]
    set p_w [param XMP$k w]
    set p_l [param XMP$k l]
    set copies [param XMP$k m 1]
    set n_type [model XMN$k]
    set n_w [param XMN$k w]
    set n_l [param XMN$k l]
    if {[param XMN$k m 1] != 1} {
        error "sar_cdac.tcl: XMN$k has m > 1, the driver column draws one NMOS"
    }

    # PMOS copies in a row, their drains on metal2 up to the join bar
    set p_cell [magic::gencell_makecell sky130::$p_type w $p_w l $p_l nf 1 guard 0 topc 0 botc 1]
    set p_shift [grid_up [expr {(0.32 + 0.165 - 0.13) / 2.0}]]
    set p_contact [expr {$p_l / 2.0 + 0.145}]
    set p_centre [expr {$p_top - $p_w / 2.0}]
    set p_pad [expr {$p_top - $p_w - 0.32}]
    for {set copy 0} {$copy < $copies} {incr copy} {
        set x [expr {$x_out - $p_contact + $copy * $copy_pitch}]
        getcell $p_cell child 0 0 parent [grid $x]um [grid [expr {$p_centre - $p_shift}]]um
        identify XMP${k}_$copy
        rect metal1 [expr {$x - $p_contact - 0.115}] [expr {$p_top - 0.1}] [expr {$x - $p_contact + 0.115}] $vref_low
        set drain [expr {$x + $p_contact}]
        via1 $drain $p_centre
        rect metal2 [expr {$drain - 0.15}] $p_centre [expr {$drain + 0.15}] [expr {$y_join + 0.15}]
        rect metal1 [expr {$x - 0.155}] [expr {$y_gate - 0.13}] [expr {$x + 0.155}] $p_pad
    }
    set last_drain [expr {$x_out + ($copies - 1) * $copy_pitch}]
    rect metal2 [expr {$x_out - 0.15}] [expr {$y_join - 0.15}] [expr {$last_drain + 0.15}] [expr {$y_join + 0.15}]

    # NMOS under the first copy, drains on one vertical
    set n_cell [magic::gencell_makecell sky130::$n_type w $n_w l $n_l nf 1 guard 0 topc 1 botc 0]
    set n_shift [grid_up [expr {(0.275 + 0.165 - 0.13) / 2.0}]]
    set n_contact [expr {$n_l / 2.0 + 0.145}]
    set n_centre [expr {$n_top - $n_w / 2.0}]
    set x [expr {$x_out - $n_contact}]
    getcell $n_cell child 0 0 parent [grid $x]um [grid [expr {$n_centre + $n_shift}]]um
    identify XMN$k
    rect metal1 [expr {$x - $n_contact - 0.115}] $vss_high [expr {$x - $n_contact + 0.115}] [expr {$n_top - $n_w + 0.1}]
    via1 $x_out $n_centre
    rect metal2 [expr {$x_out - 0.15}] $n_centre [expr {$x_out + 0.15}] $y_join
    rect metal1 [expr {$x - 0.145}] [expr {$n_top + 0.275}] [expr {$x + 0.145}] [expr {$y_gate + 0.13}]

    # gate bar, and CTRL from the bottom edge
    set x_ctrl [expr {$x_out - 1.2}]
    rect metal1 [expr {$x_ctrl - 0.13}] [expr {$y_gate - 0.13}] [expr {$last_drain - $p_contact + 0.155}] [expr {$y_gate + 0.13}]
    via1 $x_ctrl $y_gate
    rect metal2 [expr {$x_ctrl - 0.15}] $cell_bottom [expr {$x_ctrl + 0.15}] $y_gate

    # output up to the bus
    rect metal2 [expr {$x_out - 0.15}] $y_join [expr {$x_out + 0.15}] $bus_y($k)
    via2 $x_out $bus_y($k)
    set bus_left($k) [expr {min($bus_left($k), $x_out)}]
    set bus_right($k) [expr {max($bus_right($k), $x_out)}]
}

# buses, each labelled with its plate's name
foreach k $controls {
    rect metal3 [expr {$bus_left($k) - 0.2}] [expr {$bus_y($k) - $bus_half}] [expr {$bus_right($k) + 0.2}] [expr {$bus_y($k) + $bus_half}]
    set x [expr {$bus_left($k)}]
    net_label PLATE$k metal3 [expr {$x - 0.2}] [expr {$bus_y($k) - $bus_half}] [expr {$x + 0.2}] [expr {$bus_y($k) + $bus_half}]
}

# supplies
set row_left -1.6
set row_right [expr {$right + 1.6}]
rect nwell [expr {$row_left - 0.2}] $nwell_low [expr {$row_right + 0.2}] [expr {$vref_high + 0.6}]
tap n $row_left $vref_low $row_right $vref_high
rect metal3 $row_left $vref_low $row_right $vref_high
tap p $row_left $vss_low $row_right $vss_high
rect metal3 [expr {-$ring_out - 1.0}] $vss_low [expr {$right + $ring_out}] $vss_high
foreach x [list -$ring_out [expr {$right + $ring_in}]] {
    rect metal3 $x $vss_low [expr {$x + 1.0}] -$ring_in
}
foreach k [lrange $controls 0 end-1] {
    set x [expr {$driver_x($k) + 1.5 * $pitch_x}]
    rail_stack $x [expr {($vref_low + $vref_high) / 2.0}]
    rail_stack $x [expr {($vss_low + $vss_high) / 2.0}]
}
foreach x [list [expr {$row_left + 1.0}] [expr {$row_right - 1.0}]] {
    rail_stack $x [expr {($vref_low + $vref_high) / 2.0}]
}

# Ports, in the schematic's order
set cell_left [expr {-$ring_out - 1.0}]
rect metal1 $cell_left $vref_low $row_left $vref_high
port_label VREF metal1 $cell_left $vref_low [expr {$cell_left + 0.5}] $vref_high
port_label VSS metal3 $cell_left $vss_low [expr {$cell_left + 0.5}] $vss_high
port_label TOP metal4 [expr {$exit_x - $exit_half}] [expr {$cell_top - 0.5}] [expr {$exit_x + $exit_half}] $cell_top
foreach k $controls {
    set x [expr {$driver_x($k) - 1.2}]
    port_label CTRL$k metal2 [expr {$x - 0.15}] $cell_bottom [expr {$x + 0.15}] [expr {$cell_bottom + 0.5}]
}

select top cell
set bounds [selection_box]
puts [format "sar_cdac: %.2f um x %.2f um" [expr {[lindex $bounds 2] - [lindex $bounds 0]}] [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
gds write build/layout/sar_cdac.gds
quit -noprompt
