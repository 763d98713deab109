# sar_latch layout: NAND SR latch, set half on the left, reset half mirrored on the right

# device sizes from the schematic
source layout/common.tcl
read_schematic cells/sar_latch.spice

set devices {XSETP1 XSETP2 XSETN1 XSETN2 XRSTP1 XRSTP2 XRSTN1 XRSTN2}
foreach name $devices {
    set width($name) [param $name w]
    set length($name) [param $name l]
    set fingers($name) [param $name nf 1]
    set kind($name) [model $name]
}

# The rows share diffusion between neighbours and run each gate straight from the PMOS to the
# NMOS, so the floorplan needs single fingers and one channel length.
set gate $length(XSETP1)
foreach name $devices {
    if {$fingers($name) != 1} {
        error "sar_latch.tcl: $name has nf=$fingers($name), the floorplan draws single fingers"
    }
    if {abs($length($name) - $gate) > 1e-6} {
        error "sar_latch.tcl: $name has l=$length($name), the floorplan needs one length"
    }
}

proc max {a b} {
    return [expr {$a > $b ? $a : $b}]
}

# Shapes of the set half, with their mirror images for the reset half
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc place {name model w l cx cy} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$model $name w $w l $l nf 1 guard 0 topc 0 botc 0 full_metal 0
    select cell $name
    set bounds [box values]
    set scale $::micron_per_unit
    set dx [expr {$cx - ([lindex $bounds 0] + [lindex $bounds 2]) * $scale / 2.0}]
    set dy [expr {$cy - ([lindex $bounds 1] + [lindex $bounds 3]) * $scale / 2.0}]
    move [grid $dx]um [grid $dy]um
    select clear
}

# Poly contact with li, mcon and a metal1 pad, and via1 on top when asked
proc gate_pad {x y via} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    if {$via} {
        via_pad $x $y
    }
}

proc via_pad {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc port_label {name x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint metal1
    label $name c metal1
    port make
}

load sar_latch
box 0um 0um 1um 1um
set micron_per_unit [expr {1.0 / [lindex [box values] 2]}]

# columns, from the axis outwards: QB or Q gate, then S_N or R_N gate. The Q and QB drains
# face each other across the axis at the minimum diffusion spacing (0.27 um).
set contact [expr {$gate / 2.0 + 0.145}]
set x_drain [expr {-(0.27 / 2.0 + 0.145)}]
set x_inner [expr {$x_drain - $contact}]
set x_output [expr {$x_inner - $contact}]
set x_outer [expr {$x_output - $contact}]
set x_supply [expr {$x_outer - $contact}]
set edge [grid [expr {-$x_supply + 0.44}]]
set tap_edge [expr {$edge - 0.2}]

# pads between the rows: the gate pads of the cross-coupled pair sit either side of the axis
set x_gate_pad -0.32
set x_input_pad [expr {$x_output - 0.40}]

# rows
set width_n [max [max $width(XSETN1) $width(XSETN2)] [max $width(XRSTN1) $width(XRSTN2)]]
set width_p [max [max $width(XSETP1) $width(XSETP2)] [max $width(XRSTP1) $width(XRSTP2)]]
set bottom_n 0.75
set top_n [expr {$bottom_n + $width_n}]
set link_low [expr {$top_n + 0.14}]
set link_high [expr {$top_n + 0.37}]
set y_qb_track [expr {$top_n + 0.67}]
set y_input [expr {$top_n + 0.87}]
set y_q_track [expr {$top_n + 1.07}]
set bottom_p [expr {$top_n + 1.40}]
set top_p [expr {$bottom_p + $width_p}]
set y_n [expr {$bottom_n + $width_n / 2.0}]
set y_p [expr {$bottom_p + $width_p / 2.0}]
set rail_low [expr {$top_p + 0.265}]
set rail_high [expr {$top_p + 0.745}]
set cell_top [expr {$top_p + 0.85}]

# devices
place XSETP1 $kind(XSETP1) $width(XSETP1) $gate $x_outer $y_p
place XSETP2 $kind(XSETP2) $width(XSETP2) $gate $x_inner $y_p
place XRSTP2 $kind(XRSTP2) $width(XRSTP2) $gate [expr {-$x_inner}] $y_p
place XRSTP1 $kind(XRSTP1) $width(XRSTP1) $gate [expr {-$x_outer}] $y_p
place XSETN2 $kind(XSETN2) $width(XSETN2) $gate $x_outer $y_n
place XSETN1 $kind(XSETN1) $width(XSETN1) $gate $x_inner $y_n
place XRSTN1 $kind(XRSTN1) $width(XRSTN1) $gate [expr {-$x_inner}] $y_n
place XRSTN2 $kind(XRSTN2) $width(XRSTN2) $gate [expr {-$x_outer}] $y_n

# well and taps
rect nwell -$edge [expr {$top_n + 0.40}] $edge $cell_top
rect nsd -$tap_edge [expr {$top_p + 0.34}] $tap_edge [expr {$top_p + 0.67}]
rect nsc [expr {-$tap_edge + 0.12}] [expr {$top_p + 0.42}] [expr {$tap_edge - 0.12}] [expr {$top_p + 0.59}]
rect li [expr {-$tap_edge + 0.04}] [expr {$top_p + 0.42}] [expr {$tap_edge - 0.04}] [expr {$top_p + 0.59}]
rect mcon [expr {-$tap_edge + 0.2}] [expr {$top_p + 0.42}] [expr {$tap_edge - 0.2}] [expr {$top_p + 0.59}]
rect psd -$tap_edge 0.08 $tap_edge 0.41
rect psc [expr {-$tap_edge + 0.12}] 0.16 [expr {$tap_edge - 0.12}] 0.33
rect li [expr {-$tap_edge + 0.04}] 0.16 [expr {$tap_edge - 0.04}] 0.33
rect mcon [expr {-$tap_edge + 0.2}] 0.16 [expr {$tap_edge - 0.2}] 0.33

# gates run straight from the PMOS to the NMOS
foreach x [list $x_outer $x_inner] {
    pair poly [expr {$x - $gate / 2.0}] [expr {$top_n + 0.05}] [expr {$x + $gate / 2.0}] [expr {$bottom_p - 0.05}]
}

# supply straps
pair metal1 [expr {$x_supply - 0.115}] [expr {$top_p - 0.01}] [expr {$x_supply + 0.115}] $rail_low
pair metal1 [expr {$x_drain - 0.115}] [expr {$top_p - 0.01}] [expr {$x_drain + 0.115}] $rail_low
pair metal1 [expr {$x_supply - 0.115}] 0.48 [expr {$x_supply + 0.115}] [expr {$bottom_n + 0.01}]

# Q and QB from the PMOS and NMOS drains to the link rows
pair metal1 [expr {$x_output - 0.115}] $link_low [expr {$x_output + 0.115}] [expr {$bottom_p + 0.01}]
pair metal1 [expr {$x_drain - 0.115}] [expr {$top_n - 0.01}] [expr {$x_drain + 0.115}] $link_high

# inputs
foreach x [list $x_input_pad [expr {-$x_input_pad}]] outer [list $x_outer [expr {-$x_outer}]] {
    gate_pad $x $y_input 0
    rect poly [expr {min($x, $outer)}] [expr {$y_input - 0.165}] [expr {max($x, $outer)}] [expr {$y_input + 0.165}]
}

# Cross-coupling. The two nets must cross once, so each takes one metal2 track of the same
# length: Q the upper one to the reset gate, QB the lower one to the set gate.
gate_pad $x_gate_pad $y_qb_track 1
rect poly [expr {$x_inner - $gate / 2.0}] [expr {$y_qb_track - 0.165}] $x_gate_pad [expr {$y_qb_track + 0.165}]
via_pad [expr {-$x_output}] $y_qb_track
rect metal2 [expr {$x_gate_pad - 0.16}] [expr {$y_qb_track - 0.13}] [expr {-$x_output + 0.16}] [expr {$y_qb_track + 0.13}]

gate_pad [expr {-$x_gate_pad}] $y_q_track 1
rect poly [expr {-$x_gate_pad}] [expr {$y_q_track - 0.165}] [expr {-$x_inner + $gate / 2.0}] [expr {$y_q_track + 0.165}]
via_pad $x_output $y_q_track
rect metal2 [expr {$x_output - 0.16}] [expr {$y_q_track - 0.13}] [expr {-$x_gate_pad + 0.16}] [expr {$y_q_track + 0.13}]

# ports, in the schematic's order
port_label VDD -$edge $rail_low $edge $rail_high
port_label VSS -$edge 0 $edge 0.48
port_label S_N [expr {$x_input_pad - 0.13}] [expr {$y_input - 0.16}] [expr {$x_input_pad + 0.13}] [expr {$y_input + 0.16}]
port_label R_N [expr {-$x_input_pad - 0.13}] [expr {$y_input - 0.16}] [expr {-$x_input_pad + 0.13}] [expr {$y_input + 0.16}]
port_label Q [expr {$x_output - 0.115}] $link_low [expr {$x_drain + 0.115}] $link_high
port_label QB [expr {-$x_drain - 0.115}] $link_low [expr {-$x_output + 0.115}] $link_high

select top cell
puts "sar_latch: [expr {[box width] * $micron_per_unit}] um x [expr {[box height] * $micron_per_unit}] um"
gds write build/layout/sar_latch.gds
quit -noprompt
