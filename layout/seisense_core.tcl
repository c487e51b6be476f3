# seisense core layout

# Every coordinate is in um. The bitcell's origin is the middle of its vss rail, its
# vdd rail is at the top, and the column_io hangs below the same vss rail.
set pitch_x 3.12
set pitch_y 3.845
set columns 16
set strip_height 1.5

# Cores drawn: name, rows and whether the odd pairs cross between the middle rows
set cores {
    seisense_core 16 1
    seisense_core_straight 16 0
    seisense_core64 64 1
}

snap internal

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Paint a rectangle and its mirror image about the column's center line
proc pair {layer x0 y0 x1 y1} {
    global pitch_x
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {$pitch_x - $x1}] $y0 [expr {$pitch_x - $x0}] $y1
}

proc pin {name layer index x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# Shared vss rail with its substrate tap, centered on y
proc vss_rail {y} {
    global pitch_x
    rect psd 0 [expr {$y - 0.145}] $pitch_x [expr {$y + 0.145}]
    rect li 0 [expr {$y - 0.085}] $pitch_x [expr {$y + 0.085}]
    set x [expr {$pitch_x / 2 - 0.085}]
    rect psc $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    rect mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    rect m1 0 [expr {$y - 0.15}] $pitch_x [expr {$y + 0.15}]
}

# Shared vdd rail with its well tap, centered on y
# The tap stops 0.18 um inside the column edges, where the cell's own n-well ends, so
# that each cell passes DRC alone as well as in the array.
proc vdd_rail {y contacts} {
    global pitch_x
    rect nsd 0.18 [expr {$y - 0.145}] [expr {$pitch_x - 0.18}] [expr {$y + 0.145}]
    rect li 0 [expr {$y - 0.085}] $pitch_x [expr {$y + 0.085}]
    foreach x $contacts {
        rect nsc $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
        rect mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
    rect m1 0 [expr {$y - 0.15}] $pitch_x [expr {$y + 0.15}]
}

proc draw_bitcell {} {
    global pitch_x pitch_y
    load bitcell
    vss_rail 0
    vdd_rail $pitch_y {1.475}
    rect nwell 0 2.645 $pitch_x [expr {$pitch_y + 0.325}]

    # Wordline, poly strapped by met1
    rect poly 0 0.33 $pitch_x 0.6
    pair pc 0.595 0.38 0.765 0.55
    pair li 0.515 0.38 0.845 0.55
    pair mcon 0.595 0.38 0.765 0.55
    rect m1 0 0.35 $pitch_x 0.58

    # Access devices, W 0.42 L 0.5
    pair ndiff 0.145 0.94 1.005 1.36
    pair poly 0.43 0.6 0.93 1.49
    pair ndc 0.205 1.065 0.375 1.235
    pair li 0.205 0.985 0.375 1.315

    # Bit-line contacts
    pair mcon 0.205 1.065 0.375 1.235
    pair m1 0.16 0.99 0.91 1.31
    pair via 0.65 1.02 0.91 1.28

    # Pull-downs, W 1.0 L 0.15, sharing the vss contact
    rect ndiff 1.005 0.94 2.115 1.94
    pair poly 1.27 0.81 1.42 2.07
    pair ndc 1.045 1 1.215 1.88
    rect ndc 1.475 1 1.645 1.88
    rect li 1.475 0 1.645 1.96

    # Pull-ups, W 0.42 L 0.5, sharing the vdd contact
    rect pdiff 0.635 3.005 2.485 3.425
    pair poly 0.92 2.875 1.42 3.555
    pair pdc 0.695 3.13 0.865 3.3
    rect pdc 1.475 3.13 1.645 3.3
    rect li 1.475 3.05 1.645 $pitch_y

    # Node q in li, to the right gate
    rect poly 1.7 2.05 1.85 2.875
    rect poly 1.64 2.05 1.91 2.38
    rect pc 1.69 2.13 1.86 2.3
    rect li 1.045 0.92 1.215 2.3
    rect li 0.695 2.13 1.94 2.3
    rect li 0.695 2.13 0.865 3.38
    rect mcon 0.695 2.13 0.865 2.3
    rect mcon 0.695 3.13 0.865 3.3
    rect m1 0.665 2.07 0.895 3.36

    # Node qb in met1, to the left gate
    rect poly 1.27 2.07 1.42 2.875
    rect poly 1.21 2.52 1.48 2.875
    rect pc 1.26 2.6 1.43 2.77
    rect li 1.18 2.6 1.51 2.77
    rect mcon 1.26 2.6 1.43 2.77
    rect li 1.905 0.92 2.075 1.96
    rect mcon 1.905 1.71 2.075 1.88
    rect li 2.255 3.05 2.425 3.38
    rect mcon 2.255 3.13 2.425 3.3
    rect m1 1.875 1.65 2.105 2.83
    rect m1 1.2 2.54 2.485 2.83
    rect m1 2.225 2.54 2.455 3.36

    # Bit lines
    pair m2 0.65 0 0.91 $pitch_y

    # Ports
    pin bl m2 1 0.65 1.85 0.91 2.05
    pin blb m2 2 [expr {$pitch_x - 0.91}] 1.85 [expr {$pitch_x - 0.65}] 2.05
    pin wl m1 3 0 0.35 0.2 0.58
    pin vdd m1 4 0 [expr {$pitch_y - 0.15}] 0.2 [expr {$pitch_y + 0.15}]
    pin vss m1 5 0 -0.15 0.2 0.15
}

proc draw_column_io {} {
    global pitch_x
    load column_io
    vss_rail 0
    vdd_rail -6.1 [list 0.33 1.475 [expr {$pitch_x - 0.5}]]
    rect nwell -0.2 -6.425 [expr {$pitch_x + 0.2}] -3.285

    # Write stacks, W 1.0 L 0.15: bl, wen, pull_bl, din_b, vss, din, pull_blb, wen, blb
    rect ndiff 0.145 -1.415 [expr {$pitch_x - 0.145}] -0.415
    pair ndc 0.205 -1.355 0.375 -0.475
    rect ndc 1.475 -1.355 1.645 -0.475
    pair li 0.205 -1.435 0.375 -0.395
    pair mcon 0.205 -1.0 0.375 -0.83
    pair m1 0.16 -1.075 0.91 -0.755
    pair via 0.65 -1.045 0.91 -0.785
    rect li 1.475 -2.9 1.645 0

    # Write enable gates to the wen line
    pair poly 0.43 -1.525 0.58 -0.285
    pair poly 0.37 -1.855 0.64 -1.525
    pair pc 0.42 -1.775 0.59 -1.605
    pair li 0.34 -1.775 0.67 -1.605
    pair mcon 0.42 -1.775 0.59 -1.605
    rect m1 0 -1.835 $pitch_x -1.545

    # Data gates: din_b on the bl side, din on the blb side
    rect poly 1.27 -1.985 1.42 -0.285
    rect poly 1.06 -2.315 1.42 -1.985
    rect pc 1.11 -2.235 1.28 -2.065
    rect li 1.11 -2.315 1.28 -1.985
    rect poly 1.7 -3.335 1.85 -0.285
    rect poly 1.7 -2.315 2.06 -1.985
    rect pc 1.84 -2.235 2.01 -2.065
    rect li 1.84 -2.315 2.01 -1.985
    rect mcon 1.84 -2.235 2.01 -2.065
    rect m1 1.43 -2.31 2.055 -1.99
    rect via 1.43 -2.28 1.69 -2.02
    rect m2 1.43 -6.25 1.69 -1.99

    # Data inverter, nfet W 0.42 L 0.15 and pfet W 0.42 L 0.5
    rect ndiff 1.415 -2.945 2.135 -2.525
    rect ndc 1.475 -2.82 1.645 -2.65
    rect ndc 1.905 -2.82 2.075 -2.65
    rect pdiff 1.415 -3.885 2.485 -3.465
    rect poly 1.7 -4.015 2.2 -3.335
    rect pdc 1.475 -3.76 1.645 -3.59
    rect pdc 2.255 -3.76 2.425 -3.59
    rect li 1.475 -6.1 1.645 -3.51

    # Node din_b in li, from both drains to the din_b gate
    rect li 1.11 -3.24 1.28 -1.985
    rect li 1.11 -3.24 2.425 -3.07
    rect li 1.905 -3.24 2.075 -2.57
    rect li 2.255 -3.84 2.425 -3.07

    # Precharge W 1.0 and equalize W 0.84, all L 0.15: vdd, pre_b, bl, pre_b, blb, pre_b, vdd
    pair pdiff 0.145 -5.345 1.0 -4.345
    rect pdiff 1.0 -5.185 [expr {$pitch_x - 1.0}] -4.345
    pair poly 0.43 -5.5 0.58 -4.215
    rect poly 1.485 -5.5 1.635 -4.215
    pair pdc 0.205 -5.285 0.375 -4.405
    pair li 0.205 -6.1 0.375 -4.325
    pair pdc 0.635 -5.285 0.805 -4.405
    pair li 0.635 -5.365 0.805 -4.325
    pair mcon 0.635 -4.83 0.805 -4.66
    pair m1 0.16 -4.905 0.91 -4.585
    pair via 0.65 -4.875 0.91 -4.615

    # Precharge gates to the pre_b line
    rect poly 0 -5.83 $pitch_x -5.5
    pair pc 1.0 -5.75 1.17 -5.58
    pair li 1.0 -5.83 1.17 -5.5
    pair mcon 1.0 -5.75 1.17 -5.58
    rect m1 0 -5.81 $pitch_x -5.52

    # Bit lines
    pair m2 0.65 -6.25 0.91 0

    # Ports
    pin bl m2 1 0.65 -3.0 0.91 -2.8
    pin blb m2 2 [expr {$pitch_x - 0.91}] -3.0 [expr {$pitch_x - 0.65}] -2.8
    pin pre_b m1 3 0 -5.81 0.2 -5.52
    pin wen m1 4 0 -1.835 0.2 -1.545
    pin din m2 5 1.43 -3.0 1.69 -2.8
    pin vdd m1 6 0 -6.25 0.2 -5.95
    pin vss m1 7 0 -0.15 0.2 0.15
}

proc place {cell name orientation x y} {
    select clear
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $name
}

# Bottom of a row's cell pitch, above the twist strip from the middle row on
proc row_y {row rows strip} {
    global pitch_y
    set y [expr {$row * $pitch_y}]
    if {$row >= $rows / 2} {
        set y [expr {$y + $strip}]
    }
    return $y
}

# Via2 of a bit line, with its met2 pad stretched along x or y
proc via2 {x y along} {
    if {$along eq "x"} {
        rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    } else {
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    }
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Crossing of one odd pair in the twist strip, from y0 up
# bl runs from the left track to the right one, blb the other way. Each line takes a met2 jog
# of 0.5 um and a met3 jog of 1.06 um through two via2, so that both have the same length,
# layers and vias. blb's met3 jog bridges bl's met2 riser at x = 1.28.
proc twist {x0 y0 height} {
    set left [expr {$x0 + 0.78}]
    set right [expr {$x0 + 2.34}]
    set riser [expr {$x0 + 1.28}]
    set landing [expr {$x0 + 1.84}]
    set low [expr {$y0 + 0.15}]
    set middle [expr {$y0 + 0.64}]
    set high [expr {$y0 + 1.3}]
    set top [expr {$y0 + $height}]

    # Route bl from the left track to the right one
    rect m2 [expr {$left - 0.13}] $y0 [expr {$left + 0.13}] $low
    rect m2 [expr {$left - 0.13}] [expr {$low - 0.13}] [expr {$riser + 0.13}] [expr {$low + 0.13}]
    rect m2 [expr {$riser - 0.13}] [expr {$low - 0.13}] [expr {$riser + 0.13}] $high
    rect m3 $riser [expr {$high - 0.165}] $right [expr {$high + 0.165}]
    via2 $riser $high y
    via2 $right $high y
    rect m2 [expr {$right - 0.13}] $high [expr {$right + 0.13}] $top

    # Route blb from the right track over bl to the left one
    rect m2 [expr {$right - 0.13}] $y0 [expr {$right + 0.13}] $middle
    rect m2 $landing [expr {$middle - 0.14}] [expr {$right + 0.13}] [expr {$middle + 0.14}]
    rect m3 $left [expr {$middle - 0.165}] $landing [expr {$middle + 0.165}]
    via2 $landing $middle x
    via2 $left $middle y
    rect m2 [expr {$left - 0.13}] $middle [expr {$left + 0.13}] $top
}

# Draw the core, with the twist strip between the middle rows when twisted is set
# The straight core has no strip and is the same as the core before the twist.
proc draw_core {name rows twisted} {
    global pitch_x pitch_y columns strip_height
    load $name
    set strip [expr {$twisted ? $strip_height : 0}]
    set top [row_y $rows $rows $strip]

    # Column row below row 0
    for {set column 0} {$column < $columns} {incr column} {
        place column_io xcolumn$column 0 [expr {$column * $pitch_x}] 0
    }

    # Bitcells, odd rows mirrored onto the shared rails, columns by translation only
    set vss_rails {}
    set vdd_rails {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [row_y $row $rows $strip]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch_x}]
            if {$row % 2} {
                place bitcell x${row}_$column v $x [expr {$y + $pitch_y}]
            } else {
                place bitcell x${row}_$column 0 $x $y
            }
        }
        if {$row % 2} {
            lappend vdd_rails $y
            lappend vss_rails [expr {$y + $pitch_y}]
        } else {
            lappend vss_rails $y
            lappend vdd_rails [expr {$y + $pitch_y}]
        }
    }
    select clear

    # Run the bit lines through the twist strip, crossing the odd pairs
    if {$twisted} {
        set y0 [expr {[row_y [expr {$rows / 2 - 1}] $rows 0] + $pitch_y}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch_x}]
            if {$column % 2} {
                twist $x $y0 $strip
            } else {
                rect m2 [expr {$x + 0.65}] $y0 [expr {$x + 0.91}] [expr {$y0 + $strip}]
                rect m2 [expr {$x + 2.21}] $y0 [expr {$x + 2.47}] [expr {$y0 + $strip}]
            }
        }
    }

    # Supply straps on the left, joining every rail
    rect m2 -1.4 -6.25 -1.0 [expr {$top + 0.15}]
    rect m2 -0.75 -6.25 -0.35 [expr {$top + 0.15}]
    foreach y [lsort -real -unique $vss_rails] {
        rect m1 -1.4 [expr {$y - 0.15}] 0 [expr {$y + 0.15}]
        rect via -1.33 [expr {$y - 0.13}] -1.07 [expr {$y + 0.13}]
    }
    foreach y [lsort -real -unique $vdd_rails] {
        rect m1 -0.75 [expr {$y - 0.15}] 0 [expr {$y + 0.15}]
        rect via -0.68 [expr {$y - 0.13}] -0.42 [expr {$y + 0.13}]
    }
    rect m1 -0.75 -6.25 0 -5.95
    rect via -0.68 -6.23 -0.42 -5.97

    # Ports, in the order of the core's schematic
    # A core of more than 99 ports has its wordlines last, as scripts/gen_array.py gives them.
    set wordlines_last [expr {4 * $columns + $rows + 4 > 99}]
    set index 0
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        pin bl$column m2 [incr index] [expr {$x + 0.65}] -6.25 [expr {$x + 0.91}] -6.05
        pin blb$column m2 [incr index] [expr {$x + $pitch_x - 0.91}] -6.25 [expr {$x + $pitch_x - 0.65}] -6.05
    }
    if {!$wordlines_last} {
        set index [wordline_pins $rows $strip $index]
    }
    pin pre_b m1 [incr index] 0 -5.81 0.2 -5.52
    pin wen m1 [incr index] 0 -1.835 0.2 -1.545
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        pin din$column m2 [incr index] [expr {$x + 1.43}] -6.25 [expr {$x + 1.69}] -6.05
    }
    pin vdd m2 [incr index] -0.75 -6.25 -0.35 -6.05
    pin vss m2 [incr index] -1.4 -6.25 -1.0 -6.05
    if {$wordlines_last} {
        wordline_pins $rows $strip $index
    }
}

# Wordline ports on the left edge, numbered on from index; returns the last index
proc wordline_pins {rows strip index} {
    global pitch_y
    for {set row 0} {$row < $rows} {incr row} {
        set y [row_y $row $rows $strip]
        if {$row % 2} {
            set y [expr {$y + $pitch_y - 0.58}]
        } else {
            set y [expr {$y + 0.35}]
        }
        pin wl$row m1 [incr index] 0 $y 0.2 [expr {$y + 0.23}]
    }
    return $index
}

proc build {} {
    global cores
    file mkdir build/layout
    draw_bitcell
    draw_column_io
    set names {}
    foreach {name rows twisted} $cores {
        draw_core $name $rows $twisted
        lappend names $name
    }
    cd build/layout
    foreach cell [concat bitcell column_io $names] {
        load $cell
        save $cell
        puts "seisense_core.tcl: saved build/layout/$cell.mag"
    }
    foreach cell $names {
        load $cell
        gds write $cell
        puts "seisense_core.tcl: wrote build/layout/$cell.gds"
    }
}

# Stop with an error status, because Magic would otherwise wait for input
if {[catch build message]} {
    puts stderr "seisense_core.tcl: $message"
    exit 1
}
quit -noprompt
