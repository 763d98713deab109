# sar_bootstrap layout: one row of devices between two routing channels, boot capacitor on the right

# schematic sizes and shared helpers
source layout/common.tcl
read_schematic cells/sar_bootstrap.spice

proc um {value} {
    return [format %.3fum [grid $value]]
}

# Via1 with its metal1 pad only, for the places where a metal2 wire is drawn over it
proc via1_low {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc wire1 {x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Two via2 side by side at their least pitch, on one metal2 pad
proc via2_pair {x y} {
    via2 $x $y
    via2 [expr {$x + 0.4}] $y
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.59}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Smallest square metal3 landing that meets the 0.24 um2 minimum area (met3.6)
proc pad3 {x y} {
    rect metal3 [expr {$x - 0.245}] [expr {$y - 0.245}] [expr {$x + 0.245}] [expr {$y + 0.245}]
}

proc port_pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc probe_label {name x y} {
    rect metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c metal1
}

cellname rename (UNNAMED) sar_bootstrap
snap internal
box values 0 0 0 0

# Generator geometry, as sky130A.tcl draws a MOSFET with topc 0: contact columns sit
# gate_to_diffcont (0.145) from the gate edge, the device is centred on its guard ring,
# and a finger under min_allc (0.26) gets its poly contacts alternately at the bottom and top.
set ring_margin 0.265

proc place {name x} {
    global dev ring_margin
    set type [model $name]
    set w [param $name w]
    set l [param $name l]
    set nf [param $name nf 1]
    set finger [expr {double($w) / $nf}]
    set cell [magic::gencell_makecell sky130::$type w $finger l $l nf $nf topc 0]

    set probe [getcell $cell child 0 0 parent 0um 0um]
    select cell $probe
    set local [selection_box]
    delete
    set halfx [lindex $local 2]
    set halfy [lindex $local 3]

    # The guard ring is centred on the origin, and the row's bottom edge is y = 0.
    set ox [expr {$x + $halfx}]
    set oy $halfy
    getcell $cell child 0 0 parent [um $ox] [um $oy]
    identify $name

    if {[string match *pfet* $type]} {
        set polycont 0.32
    } else {
        set polycont 0.275
    }
    set alternate [expr {$nf > 1 && $l < 0.26}]
    if {$alternate} {
        set yd 0.0
    } else {
        set yd [grid [expr {($polycont + 0.035) / 2.0}]]
    }
    if {$nf == 1} {
        set pitch [expr {2.0 * ($l / 2.0 + 0.145)}]
    } else {
        set pitch [expr {2.0 * [grid_up [expr {max($l, 0.185) / 2.0 + 0.29}]] - 0.29}]
    }
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$ox + ($i - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$ox + ($i - ($nf - 1) / 2.0) * $pitch}]
        if {$alternate && $i % 2 == 1} {
            lappend gates [list $gx [expr {$oy + $yd + $finger / 2.0 + $polycont}] top]
        } else {
            lappend gates [list $gx [expr {$oy + $yd - $finger / 2.0 - $polycont}] bottom]
        }
    }
    dict set dev $name [dict create model $type nf $nf \
        left [expr {$ox - $halfx}] right [expr {$ox + $halfx}] top [expr {2.0 * $halfy}] \
        strips $strips gates $gates \
        striptop [expr {$oy + $yd + $finger / 2.0}] \
        stripmid [expr {$oy + $yd}] \
        ringx [expr {$ox - $halfx + $ring_margin}] \
        ringy [expr {2.0 * $halfy - $ring_margin - 0.4}]]
    return [expr {$ox + $halfx}]
}

proc terminals {name} {
    global netlist
    regexp -line "^$name\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)" $netlist -> drain gate source body
    return [list $drain $gate $source $body]
}

# row, left to right
# A riser carries a net between the channels in the gap it is given.
set row {
    XMPI XMNI {riser SAMPLE_N} XMPD XMND {riser DELAY} XMCD XMPR XMNR XMPRS XMNRS {riser RELEASE}
    XMNGD {riser VDD} XMNG XMSW {riser GATE} XMNIN XMNXG XMNX XMPX XMNB {riser HOLD}
    XMPC XMPG
}
set gap 0.5
set riser_gap 0.4
set x 0.0
set risers {}
foreach item $row {
    if {[lindex $item 0] eq "riser"} {
        set x [expr {$x + $riser_gap + 0.13}]
        lappend risers [list [lindex $item 1] $x]
        set x [expr {$x + 0.13 + $riser_gap}]
    } else {
        if {$x > 0} {
            set x [expr {$x + $gap}]
        }
        set x [place $item $x]
    }
}
set row_end $x

# channel tracks, index 0 next to the row
# Nets that share a track are apart along it.
set top_tracks {
    {SAMPLE_N STACK PULL HOLD} {DELAY RELEASE VIN} {BOTTOM} {GATE} {BOOT} {VDD} {VSS}
}
# SAMPLE takes the outer bottom track, two tracks from RELEASE. Beside it, RELEASE was lifted to
# 2.03 V at ff_hot at every rising edge of SAMPLE.
set bottom_tracks {
    {SAMPLE_N GATE} {RELEASE} {DELAY VDD HOLD} {SAMPLE}
}
set pitch 0.5
set row_top 0.0
dict for {name info} $dev {
    set row_top [expr {max($row_top, [dict get $info top])}]
}
set index 0
foreach nets $top_tracks {
    foreach net $nets {
        dict set track top $net [expr {$row_top + 0.4 + $index * $pitch}]
    }
    incr index
}
set index 0
foreach nets $bottom_tracks {
    foreach net $nets {
        dict set track bottom $net [expr {-0.4 - $index * $pitch}]
    }
    incr index
}

# pins: channel, net, x and the y where the stub leaves the device
set pins {}
dict for {name info} $dev {
    lassign [terminals $name] drain gate source body
    set strips [dict get $info strips]
    set striptop [dict get $info striptop]
    lappend pins [list top $body [dict get $info ringx] [dict get $info ringy]]
    rect mcon [expr {[dict get $info ringx] - 0.085}] [expr {[dict get $info ringy] - 0.085}] \
        [expr {[dict get $info ringx] + 0.085}] [expr {[dict get $info ringy] + 0.085}]
    wire1 [dict get $info ringx] [expr {[dict get $info ringy] - 0.145}] [dict get $info ringy]
    foreach pad [dict get $info gates] {
        lassign $pad gx gy side
        lappend pins [list $side $gate $gx $gy]
    }
    if {[dict get $info nf] == 1} {
        lappend pins [list top $drain [lindex $strips 0] [expr {$striptop - 0.1}]]
        lappend pins [list top $source [lindex $strips 1] [expr {$striptop - 0.1}]]
    }
}

# The switch's odd columns are the shared drain (VTOP) and get nothing but a label, to keep
# VTOP small. Its even columns (VIN) are joined on metal2 across the middle, because the top
# poly contacts block all but the first column from leaving upwards on metal1.
set switch [dict get $dev XMSW]
lassign [terminals XMSW] vtop_net gate_net vin_net
set strips [dict get $switch strips]
set middle [dict get $switch stripmid]
lappend pins [list top $vin_net [lindex $strips 0] [expr {[dict get $switch striptop] - 0.1}]]
for {set i 0} {$i < [llength $strips]} {incr i 2} {
    via1_low [lindex $strips $i] $middle
}
rect metal2 [expr {[lindex $strips 0] - 0.16}] [expr {$middle - 0.13}] \
    [expr {[lindex $strips end] + 0.16}] [expr {$middle + 0.13}]

foreach riser $risers {
    lassign $riser net rx
    lappend pins [list riser $net $rx 0]
}

# stubs and vias
set spans {}
foreach pin $pins {
    lassign $pin side net px py
    if {$side eq "riser"} {
        set ytop [dict get $track top $net]
        set ybottom [dict get $track bottom $net]
        wire1 $px [expr {$ybottom - 0.16}] [expr {$ytop + 0.16}] 0.26
        via1_low $px $ytop
        via1_low $px $ybottom
        dict lappend spans top,$net $px
        dict lappend spans bottom,$net $px
        continue
    }
    set ty [dict get $track $side $net]
    if {$side eq "top"} {
        wire1 $px $py [expr {$ty + 0.16}]
    } else {
        wire1 $px $py [expr {$ty - 0.16}]
    }
    via1_low $px $ty
    dict lappend spans $side,$net $px
}

# boot capacitor beside the gate drive
set cap_w [param XCB w]
set cap_l [param XCB l]
set cap [magic::gencell_makecell sky130::[model XCB] w $cap_w l $cap_l]
set probe [getcell $cap child 0 0 parent 0um 0um]
select cell $probe
set local [selection_box]
delete
# The BOOT landing on metal3 keeps 1.34 um from the MiM (capm.11).
set cap_left [expr {$row_end + 2.8}]
set cap_x [expr {$cap_left - [lindex $local 0]}]
set cap_y [expr {[dict get $track top VSS] + 0.13 - [lindex $local 3]}]
getcell $cap child 0 0 parent [um $cap_x] [um $cap_y]
identify XCB

# BOTTOM on a metal3 tab into the bottom plate, BOOT up to metal4 into the top plate
set via_x [expr {$row_end + 0.6}]
set y [dict get $track top BOTTOM]
via2 $via_x $y
rect metal3 [expr {$via_x - 0.165}] [expr {$y - 0.2}] [expr {$cap_left + 0.5}] [expr {$y + 0.2}]
dict lappend spans top,BOTTOM [expr {$via_x + 0.03}]

set y [dict get $track top BOOT]
set via3_x [expr {$via_x + 0.6}]
via2 $via_x $y
rect metal3 [expr {$via_x - 0.165}] [expr {$y - 0.2}] [expr {$via3_x + 0.19}] [expr {$y + 0.2}]
rect via3 [expr {$via3_x - 0.16}] [expr {$y - 0.16}] [expr {$via3_x + 0.16}] [expr {$y + 0.16}]
rect metal4 [expr {$via3_x - 0.165}] [expr {$y - 0.2}] [expr {$cap_left + 1.5}] [expr {$y + 0.2}]
dict lappend spans top,BOOT [expr {$via_x + 0.03}]

# tracks
# Nets on one track must leave at least a micron between them.
set used {}
dict for {key xs} $spans {
    lassign [split $key ,] side net
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    set y [dict get $track $side $net]
    foreach other $used {
        lassign $other oy ox1 ox2 onet
        if {$oy == $y && $x1 < $ox2 + 1.0 && $ox1 < $x2 + 1.0} {
            error "tracks of $net and $onet overlap"
        }
    }
    lappend used [list $y $x1 $x2 $net]
    rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# one n-well for the two PMOS on BOOT
set a [dict get $dev XMPC]
set b [dict get $dev XMPG]
rect nwell [dict get $a right] 0 [dict get $b left] [expr {min([dict get $a top], [dict get $b top])}]

# pins on the boundary, in schematic order
set cell_left 0.0
set cell_bottom [expr {[dict get $track bottom SAMPLE] - 0.16}]
set cell_top [expr {[dict get $track top VSS] + 0.2}]

# VDD and VSS on metal3 stubs at the left end of their tracks, well away from VIN
set y [dict get $track top VDD]
set left [expr {[tcl::mathfunc::min {*}[dict get $spans top,VDD]] - 0.16}]
via2_pair [expr {$left + 0.5}] $y
port_pin VDD metal3 [expr {$left + 0.2}] [expr {$y - 0.2}] [expr {$left + 1.2}] $cell_top

set y [dict get $track top VSS]
set left [expr {[tcl::mathfunc::min {*}[dict get $spans top,VSS]] - 0.16}]
via2_pair [expr {$left + 0.5}] $y
port_pin VSS metal3 [expr {$left + 0.2}] [expr {$y - 0.2}] [expr {$left + 1.2}] $cell_top

# SAMPLE's track carried out to the left edge
set y [dict get $track bottom SAMPLE]
set sample_x [tcl::mathfunc::min {*}[dict get $spans bottom,SAMPLE]]
port_pin SAMPLE metal2 $cell_left [expr {$y - 0.13}] $sample_x [expr {$y + 0.13}]

# VIN goes up to metal4 where its first column meets its track
set vin_x [lindex $strips 0]
set y [dict get $track top VIN]
via2 $vin_x $y
pad3 $vin_x $y
via3 $vin_x $y
port_pin VIN metal4 [expr {$vin_x - 0.5}] [expr {$y - 0.245}] [expr {$vin_x + 0.5}] $cell_top

# VTOP drops to the bottom edge from the foot of its column
# Every fF here loads the top plate. The stack sits just above the VSS shield, so the metal4
# riser is short, and the shield keeps it from seeing the switching nets of the bottom channel.
set vtop_x [lindex $strips 1]
set gate_y [lindex [lsearch -index 2 -inline [dict get $switch gates] bottom] 1]
set shield_top [expr {$gate_y + 0.18}]
set stack_y [expr {$shield_top + 0.3 + 0.245}]
via1_low $vtop_x $stack_y
rect metal2 [expr {$vtop_x - 0.19}] [expr {$stack_y - 0.16}] [expr {$vtop_x + 0.19}] [expr {$stack_y + 0.16}]
via2 $vtop_x $stack_y
pad3 $vtop_x $stack_y
via3 $vtop_x $stack_y

# VSS shield under the riser, tied to the switch's guard ring
set tie_x [expr {$vtop_x + 0.65}]
rect metal3 [expr {$vtop_x - 1.05}] $cell_bottom [expr {$vtop_x + 1.05}] $shield_top
rect mcon [expr {$tie_x - 0.085}] [expr {$ring_margin - 0.085}] [expr {$tie_x + 0.085}] [expr {$ring_margin + 0.085}]
via1_low $tie_x $ring_margin
rect metal2 [expr {$tie_x - 0.19}] [expr {$ring_margin - 0.16}] [expr {$tie_x + 0.19}] [expr {$ring_margin + 0.16}]
via2 $tie_x $ring_margin

port_pin VTOP metal4 [expr {$vtop_x - 0.5}] $cell_bottom [expr {$vtop_x + 0.5}] [expr {$stack_y + 0.245}]

# probed gate, not a port
foreach pad [dict get $switch gates] {
    lassign $pad gx gy side
    if {$side eq "top"} {
        probe_label GATE $gx [expr {$gy + 0.4}]
        break
    }
}

gds write build/layout/sar_bootstrap.gds
quit -noprompt
