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
