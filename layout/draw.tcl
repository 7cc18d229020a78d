# Paint helpers shared by the drawn blocks. Coordinates are in um, rounded to the 5 nm grid.

proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# vias stacked from one metal up to another, with a pad on every metal
proc stack {x y bottom top} {
    set layers {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    set sizes {0.40 0.26 0.40 0.28 0.50 0.32 0.50 1.18 1.60}
    set first [lsearch $layers $bottom]
    set last [lsearch $layers $top]
    for {set index $first} {$index <= $last} {incr index} {
        square [lindex $layers $index] $x $y [lindex $sizes $index]
    }
}

# label on metal; a positive index also makes it a port in that order
proc pin {name layer x y {index 0}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# VIA ARRAYS ON SUPPLY AND OUTPUT PATHS
# Magic writes a contact area as an array of cuts (the tech file's squares-grid rule: border,
# cut, space). The per-cut limits are the kit's technology LEF figures at 90 C, in mA.
array set cut_rule {
    mcon {0.0 0.17 0.19 0.36 0.34}
    via1 {0.055 0.15 0.17 0.29 0.26}
    via2 {0.04 0.20 0.20 0.48 0.28}
    via3 {0.06 0.20 0.20 0.48 0.32}
    via4 {0.19 0.80 0.80 2.49 1.18}
}
set junctions {}

proc cuts_along {layer length} {
    global cut_rule
    lassign $cut_rule($layer) border size space
    return [expr {max(0, int(floor(($length - 2 * $border + $space) / ($size + $space) + 1e-6)))}]
}

# Paints one contact area over a junction and records it with the DC current that it carries
# at ff and 85 C. Returns the number of cuts.
proc junction {name layer x1 y1 x2 y2 current_ma} {
    global junctions cut_rule
    rect $layer $x1 $y1 $x2 $y2
    set count [expr {[cuts_along $layer [expr {abs($x2 - $x1)}]] * \
        [cuts_along $layer [expr {abs($y2 - $y1)}]]}]
    lappend junctions [list $name $layer [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]] $count $current_ma]
    return $count
}

# Prints the junction table and writes it beside the GDS as CELL.vias, one junction a line:
# name, cut layer, box (um), cuts, current (mA), limit of the cuts (mA).
proc junction_table {cell} {
    global junctions cut_rule
    set file [open $cell.vias w]
    puts "$cell supply and output junctions (current at ff and 85 C)"
    puts [format "  %-18s %-5s %5s %9s %9s" junction cut cuts "I (mA)" "limit"]
    foreach row $junctions {
        lassign $row name layer x1 y1 x2 y2 count current
        set limit [expr {$count * [lindex $cut_rule($layer) 3]}]
        puts [format "  %-18s %-5s %5d %9.4g %9.4g" $name $layer $count $current $limit]
        puts $file [join [list $name $layer $x1 $y1 $x2 $y2 $count $current $limit] "\t"]
    }
    close $file
}
