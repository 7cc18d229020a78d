source ../../layout/draw.tcl

cellname create ci
load ci

# UNIT
# The capm contact is drawn at its minimum width (ccov 1 gives 0.32 um). Magic's extraction
# counts metal4 over capm as metal4 over metal3, although capm shields it, so the generator's
# full-plate contact would add about 1.2 pF of INN to VOUT that the chip does not have.
set width 18.48
set length 18.49
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $width l $length ccov 1]

# Returns the bounding box of one layer of a cell in um.
proc extent {cell type} {
    load $cell
    select top cell
    if {$type ne ""} {
        set bounds [box values]
        select clear
        box values {*}$bounds
        select area $type
    }
    set found {}
    foreach value [select bbox] {
        lappend found [expr {$value * 0.005}]
    }
    select clear
    load ci
    return $found
}

# The bottom plate (metal3) fills the cell's box. The top plate is the metal4 over the capm
# contact, and the bottom plate rises to a metal4 strip on the right through a via3 column.
# The generator grows the metal4 by 5 nm over the capm contact and by 80 nm over the via3.
lassign [extent $unit ""] plate_x1 plate_y1 plate_x2 plate_y2
lassign [extent $unit mimcc] top_x1 top_y1 top_x2 top_y2
lassign [extent $unit via3] strip_x1 strip_y1 strip_x2 strip_y2
set top_x1 [expr {$top_x1 - 0.005}]
set top_y1 [expr {$top_y1 - 0.005}]
set top_x2 [expr {$top_x2 + 0.005}]
set top_y2 [expr {$top_y2 + 0.005}]
set strip_x1 [expr {$strip_x1 - 0.08}]
set strip_y1 [expr {$strip_y1 - 0.08}]
set strip_x2 [expr {$strip_x2 + 0.08}]
set strip_y2 [expr {$strip_y2 + 0.08}]

# GRID
# The bottom plates are 1.2 um apart, the generator's own array spacing, which keeps every
# capm 1.4 um from the next unit's metal3 (capm.11 asks 1.34 um where the plates are not
# joined, as between the units and the dummy ring).
set gap 1.2
set pitch_x [expr {$plate_x2 - $plate_x1 + $gap}]
set pitch_y [expr {$plate_y2 - $plate_y1 + $gap}]
set columns 8
set rows 8

proc origin_x {column} {
    global plate_x1 pitch_x
    return [expr {-$plate_x1 + $column * $pitch_x}]
}

proc origin_y {row} {
    global plate_y1 pitch_y
    return [expr {-$plate_y1 + $row * $pitch_y}]
}

proc active {column row} {
    global columns rows
    return [expr {$column > 0 && $column < $columns - 1 && $row > 0 && $row < $rows - 1}]
}

set right_edge [expr {[origin_x [expr {$columns - 1}]] + $plate_x2}]
set top_edge [expr {[origin_y [expr {$rows - 1}]] + $plate_y2}]

# UNITS AND DUMMY RING
set units 0
set dummies 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[active $column $row]} {
            set name [format xc%02d [incr units]]
        } else {
            set name [format xd%02d [incr dummies]]
        }
        box values 0 0 0 0
        getcell $unit child 0 0 parent [grid [origin_x $column]]um [grid [origin_y $row]]um
        identify $name
    }
}

# INN ON THE TOP PLATES
# Each column's top-plate strips run on through the row gaps as one metal4 line. The lines
# meet on a strap in the middle row gap, which passes 0.3 um clear of the bottom-plate
# strips above and below it.
set first 1
set last [expr {$columns - 2}]
set middle [expr {$rows / 2 - 1}]
set strap_y [expr {[origin_y $middle] + ($strip_y2 + $pitch_y + $strip_y1) / 2.0}]
set strap_width [expr {$pitch_y + $strip_y1 - $strip_y2 - 0.6}]
for {set column $first} {$column <= $last} {incr column} {
    set x [origin_x $column]
    for {set row $first} {$row < $last} {incr row} {
        set y [origin_y $row]
        rect metal4 [expr {$x + $top_x1}] [expr {$y + $top_y2}] \
            [expr {$x + $top_x2}] [expr {$y + $pitch_y + $top_y1}]
    }
}
set line_x1 [expr {[origin_x $first] + ($top_x1 + $top_x2) / 2.0}]
set line_x2 [expr {[origin_x $last] + ($top_x1 + $top_x2) / 2.0}]
hwire metal4 $line_x1 $line_x2 $strap_y $strap_width

# INN leaves on metal5 from the first column's line, over the dummies.
stack $line_x1 $strap_y metal4 metal5
hwire metal5 0 [expr {$line_x1 + 0.8}] $strap_y 1.6

# VOUT ON THE BOTTOM PLATES
# The units' bottom plates are joined into one metal3 sheet across the gaps.
set sheet_x1 [expr {[origin_x $first] + $plate_x1}]
set sheet_x2 [expr {[origin_x $last] + $plate_x2}]
set sheet_y1 [expr {[origin_y $first] + $plate_y1}]
set sheet_y2 [expr {[origin_y $last] + $plate_y2}]
for {set index $first} {$index < $last} {incr index} {
    set x [origin_x $index]
    rect metal3 [expr {$x + $plate_x2}] $sheet_y1 [expr {$x + $pitch_x + $plate_x1}] $sheet_y2
    set y [origin_y $index]
    rect metal3 $sheet_x1 [expr {$y + $plate_y2}] $sheet_x2 [expr {$y + $pitch_y + $plate_y1}]
}

# VOUT leaves on metal2 from the middle row gap of the last column, under the dummies.
set vout_y1 [expr {[origin_y $middle] + $plate_y2}]
set vout_y2 [expr {$vout_y1 + $gap}]
set vout_x [expr {[origin_x $last] + $plate_x2 - 4.0}]
junction VOUT via2 $vout_x $vout_y1 [expr {$vout_x + 4.0}] $vout_y2 0.0
rect metal2 $vout_x $vout_y1 $right_edge $vout_y2

# VSS ON THE DUMMY RING
# Each dummy's top-plate strip is tied to its own bottom-plate strip across the middle of the
# unit, and the dummies' bottom plates are joined around the ring.
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[active $column $row]} {
            continue
        }
        set x [origin_x $column]
        set y [origin_y $row]
        hwire metal4 [expr {$x + $top_x1}] [expr {$x + $strip_x2}] [expr {$y + ($top_y1 + $top_y2) / 2.0}] 1.0
        if {($row == 0 || $row == $rows - 1) && $column < $columns - 1} {
            rect metal3 [expr {$x + $plate_x2}] [expr {$y + $plate_y1}] \
                [expr {$x + $pitch_x + $plate_x1}] [expr {$y + $plate_y2}]
        }
        if {($column == 0 || $column == $columns - 1) && $row < $rows - 1} {
            rect metal3 [expr {$x + $plate_x1}] [expr {$y + $plate_y2}] \
                [expr {$x + $plate_x2}] [expr {$y + $pitch_y + $plate_y1}]
        }
    }
}

# PORTS
pin INN metal5 0.8 $strap_y 1
pin VOUT metal2 [expr {$right_edge - 0.6}] [expr {($vout_y1 + $vout_y2) / 2.0}] 2
set vss_x [expr {[origin_x [expr {$columns / 2 - 1}]] + $plate_x2 + $gap / 2.0}]
pin VSS metal3 $vss_x [origin_y 0] 3

# REPORT
puts "ci grid, top row first (A unit on INN and VOUT, D dummy on VSS):"
for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    set line {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend line [expr {[active $column $row] ? "A" : "D"}]
    }
    puts "  [join $line { }]"
}
puts "ci units: $units A and $dummies D, each $width x $length um"
puts "ci area: [format %.2f $right_edge] x [format %.2f $top_edge] um"
puts "Ci carries no DC current, so its one junction carries 0 mA."
junction_table ci

gds write ci.gds
quit -noprompt
