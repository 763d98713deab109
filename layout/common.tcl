# Shared by the layout scripts: device sizes from the cell's schematic, the 5 nm grid, and boxes in microns

proc read_schematic {path} {
    global netlist
    set file [open $path]
    set netlist [read $file]
    close $file
}

proc param {name key {default ""}} {
    global netlist
    if {[regexp -line -nocase "^$name\\s.*\\s$key=(\[0-9.\]+)" $netlist -> value]} {
        return $value
    }
    if {$default ne ""} {
        return $default
    }
    error "no $key= on $name in the schematic"
}

proc model {name} {
    global netlist
    if {![regexp -line "^$name\\s.*\\s(sky130_fd_pr__\\S+)" $netlist -> value]} {
        error "no kit model on $name in the schematic"
    }
    return $value
}

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc grid_up {value} {
    return [expr {ceil($value / 0.005 - 1e-6) * 0.005}]
}

# The selection's box in microns. Units are switched only around the read, because the kit's
# device generator leaves out its contacts when the whole script runs in microns.
proc selection_box {} {
    set saved [units]
    units microns
    set values [box values]
    units {*}$saved
    return $values
}

# A box on one layer, corners in microns in either order, snapped to the grid
proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Via1 with its metal1 and metal2 pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# A wire from (x1, y1) to (x2, y2), straight in x or in y, with square ends. The ends are
# snapped before the width is added, so that no wire comes out one grid step narrow.
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    lassign [lmap value [list $x1 $y1 $x2 $y2] {grid $value}] x1 y1 x2 y2
    if {abs($y1 - $y2) < 1e-6} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {abs($x1 - $x2) < 1e-6} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "wire $x1 $y1 to $x2 $y2 is not straight"
    }
}

# Contacts from one metal up to another at (x, y), each with its pads. A stack from li starts
# with an mcon on the kit cell's own li pin.
set via_layer {li mcon metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
set via_size {mcon {0.085 0 0.16} via1 {0.13 0.16 0.16} via2 {0.14 0.19 0.2} via3 {0.16 0.25 0.25} via4 {0.59 0.65 0.8}}
proc stack {x y from to} {
    global via_layer via_size
    set first [lsearch $via_layer $from]
    set last [lsearch $via_layer $to]
    for {set index [expr {$first + 1}]} {$index < $last} {incr index 2} {
        set via [lindex $via_layer $index]
        lassign [dict get $via_size $via] half lower_pad upper_pad
        foreach layer [lrange $via_layer [expr {$index - 1}] [expr {$index + 1}]] pad [list $lower_pad $half $upper_pad] {
            if {$pad > 0} {
                rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
            }
        }
    }
}

# Child cells
# A child is placed with its origin at (x, y), mirrored left to right when asked, and named as
# in the schematic. Its port labels are read once per cell, so that the parent connects to
# wherever the child's own script put them.
proc cell_box {cell} {
    load $cell
    select top cell
    return [selection_box]
}

proc read_pins {cell} {
    global pins
    load $cell
    select top cell
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        set name [port $index name]
        findlabel $name
        dict set pins $cell $name [selection_box]
    }
}

proc place {cell instance x y {mirror 0}} {
    global placed
    box 0 0 0 0
    if {$mirror} {
        getcell $cell h child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    }
    identify $instance
    dict set placed $instance [list $cell $x $y $mirror]
}

# A placed child's port as {x1 y1 x2 y2} in the parent
proc pin {instance name} {
    global placed pins
    lassign [dict get $placed $instance] cell x y mirror
    lassign [dict get $pins $cell $name] x1 y1 x2 y2
    if {$mirror} {
        return [list [expr {$x - $x2}] [expr {$y + $y1}] [expr {$x - $x1}] [expr {$y + $y2}]]
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}
