source ../../layout/draw.tcl
cellname create refarray
load refarray
drc off

# ROW GEOMETRY
# NMOS diffusions hang from ntop and PMOS diffusions stand on pbottom. Gates and outputs
# cross between the rows on metal1, over the two tap rings' inner sides, which carry li only.
set ntop 6.0
set pbottom 10.6
set ylow 1.55
set ynin 6.8
set ypin 9.8
set ydrain_n $ynin
set ydrain_p $ypin
set yinpin 8.1
set youtpin 8.6
set vss_rail {0.3 1.1}
set pring {7.3 7.9}
set nwell_bottom 8.5
set nring {8.8 9.4}
set vdda_rail {17.4 18.2}
set nwell_top 18.6
foreach k {1 2 3 4 5 6 7 8} {
    set track($k) [expr {11.0 + 0.8 * ($k - 1)}]
}

# CONTACTS
# li to metal1; draw.tcl's stack starts at metal1.
proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.18}] [expr {$x + 0.085}] [expr {$y + 0.18}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.175}] [expr {$x + 0.145}] [expr {$y + 0.175}]
    square mcon $x $y 0.17
}

proc gatetap {x y} {
    square poly $x $y 0.33
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    square pc $x $y 0.17
}

# DEVICE PLACEMENT
# Each generated device is measured once and placed with its diffusion's left edge at left.
# Stripes are counted from the left.
set cells {}

proc measure {cell types} {
    load $cell
    select top cell
    set bounds [box values]
    set found [list $bounds]
    foreach type $types {
        select clear
        box values {*}$bounds
        select area $type
        lappend found [select bbox]
    }
    select clear
    load refarray
    return $found
}

proc device {name kind width fingers left} {
    global dev ntop pbottom cells
    # Magic names a generated cell by a hash of its parameters, and "w 3.0 nf 2" gets the
    # name of "w 4.0 nf 6", so widths are written with two decimals.
    set finger [format %.2f [expr {$width / double($fingers)}]]
    if {$kind eq "n"} {
        set params [list w $finger l 0.15 nf $fingers guard 0 viagate 0 topc 1 botc 0]
        set generator sky130::sky130_fd_pr__nfet_01v8
        set diffusion ndiff
    } else {
        set params [list w $finger l 0.15 nf $fingers guard 0 viagate 0 topc 0 botc 1]
        set generator sky130::sky130_fd_pr__pfet_01v8
        set diffusion pdiff
    }
    set key "$kind $params"
    if {![dict exists $cells $key]} {
        set cell [magic::gencell_makecell $generator {*}$params]
        dict set cells $key [list $cell {*}[lrange [measure $cell [list $diffusion pc]] 1 end]]
    }
    lassign [dict get $cells $key] cell diff pads
    lassign $diff dx1 dy1 dx2 dy2
    lassign $pads px1 py1 px2 py2
    set unit 0.005
    set x [expr {$left - $dx1 * $unit}]
    if {$kind eq "n"} {
        set origin [expr {$ntop - $dy2 * $unit}]
    } else {
        set origin [expr {$pbottom - $dy1 * $unit}]
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $origin]um
    identify $name

    set right [expr {$x + $dx2 * $unit}]
    set pitch [expr {($right - $left - 0.29) / $fingers}]
    set stripes {}
    set gates {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend stripes [expr {$left + 0.145 + $k * $pitch}]
        if {$k < $fingers} {
            lappend gates [expr {$left + 0.145 + ($k + 0.5) * $pitch}]
        }
    }
    set dev($name,kind) $kind
    set dev($name,fingers) $fingers
    set dev($name,left) $left
    set dev($name,right) $right
    set dev($name,bottom) [expr {$origin + $dy1 * $unit}]
    set dev($name,top) [expr {$origin + $dy2 * $unit}]
    set dev($name,stripes) $stripes
    set dev($name,gates) $gates
    set dev($name,padlow) [expr {$origin + $py1 * $unit + 0.085}]
    set dev($name,padhigh) [expr {$origin + $py2 * $unit - 0.085}]

    # At l = 0.15 the generator alternates the gate contacts between the two ends of a
    # multi-finger device and leaves the gates apart, so poly bars along both ends join them.
    if {$fingers > 1} {
        set first [expr {[lindex $gates 0] - 0.165}]
        set last [expr {[lindex $gates end] + 0.165}]
        rect poly $first [expr {$dev($name,top) + 0.1}] $last [expr {$dev($name,padhigh) + 0.165}]
        rect poly $first [expr {$dev($name,padlow) - 0.165}] $last [expr {$dev($name,bottom) - 0.1}]
    }
}

# Gate contact that faces the middle of the rows
proc innerpad {name} {
    global dev
    if {$dev($name,kind) eq "n"} {
        set index [expr {$dev($name,fingers) > 1 ? 1 : 0}]
        return [list [lindex $dev($name,gates) $index] $dev($name,padhigh)]
    }
    return [list [lindex $dev($name,gates) 0] $dev($name,padlow)]
}

proc stripe {name k} {
    global dev
    return [lindex $dev($name,stripes) $k]
}

# stripes of one parity to a rail or to a bar at y; returns their x
proc strap {name parity y} {
    global dev
    set xs {}
    for {set k $parity} {$k <= $dev($name,fingers)} {incr k 2} {
        set x [stripe $name $k]
        lappend xs $x
        if {$y > $dev($name,top)} {
            vwire metal1 $x $dev($name,top) [expr {$y + 0.15}] 0.23
        } else {
            vwire metal1 $x [expr {$y - 0.15}] $dev($name,bottom) 0.23
        }
    }
    return $xs
}

proc bar {xs y} {
    hwire metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] $y 0.3
}

# Input of one NMOS and PMOS pair: li from each inner pad to a metal1 riser at padx
proc gatepair {nname pname padx} {
    global ynin ypin
    lassign [innerpad $nname] nx ny
    lassign [innerpad $pname] px py
    vwire li $nx $ny [expr {$ynin + 0.085}] 0.17
    hwire li [expr {$padx - 0.085}] [expr {$nx + 0.085}] $ynin 0.17
    vwire li $px [expr {$ypin - 0.085}] $py 0.17
    hwire li [expr {$padx - 0.085}] [expr {$px + 0.085}] $ypin 0.17
    mcon $padx $ynin
    mcon $padx $ypin
    vwire metal1 $padx $ynin $ypin 0.23
}

# GATE COLUMNS
# Each column records its pins (name -> x y) and its right edge.
proc fingers {width} {
    return [expr {max(1, int(ceil($width / 4.0)))}]
}

proc inverter {name left nwidth pwidth} {
    global col vss_rail vdda_rail yinpin youtpin
    set x [expr {$left + 0.75}]
    device ${name}n n $nwidth [fingers $nwidth] $x
    device ${name}p p $pwidth [fingers $pwidth] $x
    strap ${name}n 0 [lindex $vss_rail 1]
    strap ${name}p 0 [lindex $vdda_rail 0]
    bar [strap ${name}n 1 $::ydrain_n] $::ydrain_n
    bar [strap ${name}p 1 $::ydrain_p] $::ydrain_p
    set out [stripe ${name}n 1]
    vwire metal1 $out $::ydrain_n $::ydrain_p 0.23
    set padx [expr {$x + 0.145 - 0.6}]
    gatepair ${name}n ${name}p $padx
    set col($name,in) [list $padx $yinpin]
    set col($name,out) [list $out $youtpin]
    set col($name,right) [expr {max($::dev(${name}n,right), $::dev(${name}p,right))}]
    return $col($name,right)
}

# Series NMOS (a on VSS, b on the output) under parallel PMOS, with the clock phase on b.
# The series node is joined under the NMOS and the PMOS outputs over the PMOS.
proc nand {name left} {
    global col vss_rail vdda_rail yinpin youtpin dev
    set xa [expr {$left + 0.75}]
    set xb [expr {$xa + 1.8}]
    foreach half {a b} x [list $xa $xb] {
        device ${name}n$half n 2 1 $x
        device ${name}p$half p 2 1 $x
    }
    strap ${name}na 0 [lindex $vss_rail 1]
    set series [expr {$dev(${name}na,bottom) - 0.45}]
    strap ${name}na 1 $series
    strap ${name}nb 1 $series
    bar [list [stripe ${name}na 1] [stripe ${name}nb 1]] $series
    strap ${name}pa 0 [lindex $vdda_rail 0]
    strap ${name}pb 1 [lindex $vdda_rail 0]
    set joined [expr {$dev(${name}pa,top) + 0.45}]
    strap ${name}pa 1 $joined
    strap ${name}pb 0 $joined
    bar [list [stripe ${name}pa 1] [stripe ${name}pb 0]] $joined
    set out [stripe ${name}nb 0]
    vwire metal1 $out $dev(${name}nb,top) $dev(${name}pb,bottom) 0.23
    foreach half {a b} x [list $xa $xb] {
        set padx [expr {$x + 0.145 - 0.6}]
        gatepair ${name}n$half ${name}p$half $padx
        set col($name,in$half) [list $padx $yinpin]
    }
    set col($name,out) [list $out $youtpin]
    set col($name,right) $dev(${name}pb,right)
    return $col($name,right)
}

# Transmission gate between a bottom plate (even stripes, joined between the rows) and a
# reference level (odd stripes, on bars under the NMOS and over the PMOS). The gates leave
# left of the fingers, the NMOS on its top poly bar and the PMOS on its bottom one.
proc tgate {name left nwidth pwidth level} {
    global col dev ylow ydrain_n ydrain_p youtpin track
    set x [expr {$left + 2.0}]
    device ${name}n n $nwidth [fingers $nwidth] $x
    device ${name}p p $pwidth [fingers $pwidth] $x
    bar [strap ${name}n 0 $ydrain_n] $ydrain_n
    bar [strap ${name}p 0 $ydrain_p] $ydrain_p
    set plate [stripe ${name}n 0]
    vwire metal1 $plate $ydrain_n $ydrain_p 0.23

    set right [expr {max($dev(${name}n,right), $dev(${name}p,right))}]
    set riser [expr {$right + 0.6}]
    set high [expr {$dev(${name}p,top) + 0.45}]
    set low [strap ${name}n 1 $ylow]
    set top [strap ${name}p 1 $high]
    hwire metal1 [expr {[lindex $low 0] - 0.115}] [expr {$riser + 0.2}] $ylow 0.3
    hwire metal1 [expr {[lindex $top 0] - 0.115}] [expr {$riser + 0.2}] $high 0.3

    set g0 [lindex $dev(${name}n,gates) 0]
    set ntap [expr {$g0 - 0.8}]
    set y $dev(${name}n,padhigh)
    rect poly [expr {$ntap - 0.165}] [expr {$dev(${name}n,top) + 0.1}] $g0 [expr {$y + 0.165}]
    gatetap $ntap $y
    mcon $ntap $y
    set col($name,ngate) [list $ntap $y]
    set ptap [expr {$g0 - 1.6}]
    set y $dev(${name}p,padlow)
    rect poly [expr {$ptap - 0.165}] [expr {$y - 0.165}] $g0 [expr {$dev(${name}p,bottom) - 0.1}]
    gatetap $ptap $y
    mcon $ptap $y
    set col($name,pgate) [list $ptap $y]

    # reference level from its track, on the riser right of the gate
    set current $::level_current($name)
    stack $riser $ylow metal1 metal2
    stack $riser $high metal1 metal2
    stack $riser $track($::level_track($level)) metal2 metal3
    junction "$level $name low" via1 [expr {$riser - 0.13}] [expr {$ylow - 0.13}] \
        [expr {$riser + 0.13}] [expr {$ylow + 0.13}] $current
    junction "$level $name high" via1 [expr {$riser - 0.13}] [expr {$high - 0.13}] \
        [expr {$riser + 0.13}] [expr {$high + 0.13}] $current
    set y $track($::level_track($level))
    vwire metal2 $riser $ylow [expr {max($y, $high)}] 0.3
    junction "$level $name track" via2 [expr {$riser - 0.14}] [expr {$y - 0.14}] \
        [expr {$riser + 0.14}] [expr {$y + 0.14}] $current
    set col($name,plate) [list $plate $youtpin]
    set col($name,right) [expr {$riser + 0.2}]
    return $col($name,right)
}

# WIRING
# A routed net takes a metal2 drop from each pin up to its metal3 track.
proc route {track pins {left ""}} {
    set xs {}
    foreach pin $pins {
        lassign $pin x y
        stack $x $y metal1 metal2
        vwire metal2 $x $y $track 0.26
        stack $x $track metal2 metal3
        lappend xs $x
    }
    if {$left ne ""} {lappend xs $left}
    hwire metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $track 0.5
}

proc pinof {name kind} {
    global col
    return $col($name,$kind)
}

# UNIT GRID
# 9 x 9 units in a ring of dummies. Unit (i, j) is centred at (ux, uy); the generator's cell
# has its bottom plate on metal3 (8.78 x 7.32 um) with a 1.66 um margin right of the MIM,
# where its metal4 bottom-plate contact sits. Bit lines are metal2 tracks under that margin
# and the gap beside it, so TOP's metal4 over the MIMs never crosses them.
set pitch_x 11.3
set pitch_y 8.82
set grid_x 6.0
set grid_y 30.0
# The capm contact is drawn at its minimum width (ccov 1, a 0.32 um strip 0.73 um left of the
# unit's centre), and TOP reaches it with a narrow strip. Magic's extraction counts metal4 over
# capm as metal4 over metal3, although capm shields it: with the generator's full contact and
# 5.5 um strips every unit came out 5.5 % large, which the chip does not have.
set unit_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6.92 l 6.92 ccov 1]
set contact_x -0.735

# Map by offset from the centre (row, column), each group symmetric about the centre
proc group {row column} {
    set r [expr {abs($row)}]
    set c [expr {abs($column)}]
    if {$r == 0 && $c == 0} {return 0}
    if {$c == 0 && $r == 1} {return 1}
    if {$r == 1 && $c == 1} {return 2}
    if {($r == 2 && $c == 2) || ($r == 0 && $c == 2) || ($r == 2 && $c == 0)} {return 3}
    if {($r == 1 && $c == 3) || ($r == 3 && $c == 1) || ($r == 2 && $c == 4) || ($r == 4 && $c == 2)} {
        return 4
    }
    if {$r == 0 && $c == 4} {return D}
    return F
}

set track_offsets {3.1 3.7 4.8 5.4}
set map {}
for {set j 10} {$j >= 0} {incr j -1} {
    set line {}
    for {set i 0} {$i <= 10} {incr i} {
        set ux [expr {$grid_x + $i * $pitch_x}]
        set uy [expr {$grid_y + $j * $pitch_y}]
        box values 0 0 0 0
        getcell $unit_cell child 0 0 parent [grid $ux]um [grid $uy]um
        identify unit_${i}_$j
        if {$i == 0 || $i == 10 || $j == 0 || $j == 10} {
            set net D
        } else {
            set net [group [expr {$j - 5}] [expr {$i - 5}]]
        }
        set unit($i,$j) $net
        lappend line $net
        # dummies: top plate to bottom plate on metal4
        if {$net eq "D"} {
            rect metal4 [expr {$ux - 3.9}] [expr {$uy - 3.2}] [expr {$ux + 4.3}] [expr {$uy + 3.2}]
        }
    }
    lappend map [join $line " "]
}
puts "unit grid, top row first (F fixed, 0 to 4 bits, D dummy):"
foreach line $map {
    puts "  $line"
}

proc ux {i} {return [expr {$::grid_x + $i * $::pitch_x}]}
proc uy {j} {return [expr {$::grid_y + $j * $::pitch_y}]}

# dummy ring: one metal3 sheet under its bottom plates, with the two spare places bridged to it
rect metal3 [expr {[ux 0] - 4.39}] [expr {[uy 0] - 3.66}] [expr {[ux 10] + 4.39}] [expr {[uy 0] + 3.66}]
rect metal3 [expr {[ux 0] - 4.39}] [expr {[uy 10] - 3.66}] [expr {[ux 10] + 4.39}] [expr {[uy 10] + 3.66}]
rect metal3 [expr {[ux 0] - 4.39}] [expr {[uy 0] - 3.66}] [expr {[ux 0] + 4.39}] [expr {[uy 10] + 3.66}]
rect metal3 [expr {[ux 10] - 4.39}] [expr {[uy 0] - 3.66}] [expr {[ux 10] + 4.39}] [expr {[uy 10] + 3.66}]
rect metal3 [expr {[ux 0] + 4.0}] [expr {[uy 5] - 3.66}] [expr {[ux 1] - 4.0}] [expr {[uy 5] + 3.66}]
rect metal3 [expr {[ux 9] + 4.0}] [expr {[uy 5] - 3.66}] [expr {[ux 10] - 4.0}] [expr {[uy 5] + 3.66}]

# BIT LINES
# Each unit drops from a metal3 tab at its foot to its net's track in the column.
set nets {F 4 3 2 1 0}
set bus_y [dict create]
foreach net $nets y {19.6 20.6 21.6 22.6 23.6 24.6} {
    dict set bus_y $net $y
    set bus_xs($net) {}
}
set grid_tracks {}
for {set i 1} {$i <= 9} {incr i} {
    set column_nets {}
    foreach net $nets {
        for {set j 1} {$j <= 9} {incr j} {
            if {$unit($i,$j) eq $net} {
                lappend column_nets $net
                break
            }
        }
    }
    foreach net $column_nets offset [lrange $track_offsets 0 [llength $column_nets]-1] {
        set x [expr {[ux $i] + $offset}]
        set top 0
        for {set j 1} {$j <= 9} {incr j} {
            if {$unit($i,$j) ne $net} {continue}
            set y [expr {[uy $j] - 3.0}]
            hwire metal3 [expr {[ux $i] + 3.0}] [expr {$x + 0.25}] $y 0.5
            stack $x $y metal2 metal3
            set top [expr {max($top, $y)}]
        }
        set y [dict get $bus_y $net]
        vwire metal2 $x $y $top 0.3
        stack $x $y metal2 metal3
        lappend bus_xs($net) $x
        lappend grid_tracks [list $x $net]
    }
}

# TOP
# Metal4 strips over the MIMs of each column meet on a strip in the gap under the top ring,
# which leaves between two ring units to a strap along the cell's top edge. The spare places
# cut the outer columns, whose lower halves join their neighbours under the spares.
set top_y [expr {[uy 9] + $pitch_y / 2.0}]
set join_y [expr {[uy 4] + $pitch_y / 2.0}]
for {set i 1} {$i <= 9} {incr i} {
    set x1 [expr {[ux $i] + $contact_x - 0.2}]
    set x2 [expr {[ux $i] + $contact_x + 0.2}]
    if {$i == 1 || $i == 9} {
        rect metal4 $x1 [expr {[uy 6] - 3.26}] $x2 [expr {$top_y + 0.3}]
        rect metal4 $x1 [expr {[uy 1] - 3.26}] $x2 [expr {$join_y + 0.3}]
    } else {
        rect metal4 $x1 [expr {[uy 1] - 3.26}] $x2 [expr {$top_y + 0.3}]
    }
}
hwire metal4 [expr {[ux 1] - 3.5}] [expr {[ux 9] + 2.0}] $top_y 0.6
hwire metal4 [expr {[ux 1] + $contact_x - 0.2}] [expr {[ux 2] + $contact_x + 0.2}] $join_y 0.6
hwire metal4 [expr {[ux 8] + $contact_x - 0.2}] [expr {[ux 9] + $contact_x + 0.2}] $join_y 0.6
set exit_x [expr {[ux 5] + $pitch_x / 2.0}]
set strap_y [expr {[uy 10] + 3.66 + 3.0}]
vwire metal4 $exit_x [expr {$top_y - 0.3}] $strap_y 0.6
hwire metal4 [expr {[ux 1] - 3.5}] [expr {[ux 9] + 2.0}] $strap_y 4.0

# SWITCH ROW
# One group for the fixed units and one for each bit, left to right, each ending in its two
# transmission gates. A gate's plate riser is moved right until it clears every bit track of
# another net that comes down to the bus lines.
set level_track(VRH) 3
set level_track(VRL) 4
set tg_sizes(f) {24 72 48 24 48}
for {set bit 0} {$bit < 5} {incr bit} {
    set units [expr {1 << $bit}]
    set tg_sizes($bit) [list [expr {0.5 * $units}] [expr {1.5 * $units}] \
        [expr {1.0 * $units}] [expr {0.5 * $units}] $units]
}

# Average reference current of a gate at ff and 50 kHz, in mA, from the 120 fF step that
# refarray_dnl measures at ff.
proc level_current {units} {
    return [expr {$units * 0.12e-12 * 1.0 * 50e3 * 1e3}]
}

proc clear_left {left net} {
    global grid_tracks bus_y
    while 1 {
        set plate [expr {$left + 2.145}]
        set blocked 0
        foreach track $grid_tracks {
            lassign $track x other
            if {$other ne $net && abs($x - $plate) < 0.9} {
                set blocked 1
            }
        }
        if {!$blocked} {return $left}
        set left [expr {$left + 0.2}]
    }
}

proc plate_drop {name net} {
    global col bus_y bus_xs
    lassign $col($name,plate) x y
    set top [dict get $bus_y $net]
    stack $x $y metal1 metal2
    vwire metal2 $x $y $top 0.3
    stack $x $top metal2 metal3
    lappend bus_xs($net) $x
}

set left 1.2
set order {}

# fixed group
lassign $tg_sizes(f) hn hp ln lp units
set level_current(fsh) [level_current $units]
set level_current(fsl) [level_current $units]
set left [expr {[inverter fhb $left 4 8] + 0.5}]
set left [expr {[inverter fh $left 2 4] + 0.5}]
set left [expr {[inverter flb $left 2 4] + 0.5}]
set left [expr {[inverter fl $left 4 8] + 0.5}]
set left [expr {[tgate fsh [clear_left $left F] $hn $hp VRH] + 0.5}]
set left [expr {[tgate fsl [clear_left $left F] $ln $lp VRL] + 0.5}]
route $track(1) [list [pinof fhb in]]
route $track(7) [list [pinof fhb out] [pinof fh in] [pinof fsh pgate]]
route $track(8) [list [pinof fh out] [pinof fsh ngate]]
route $track(5) [list [pinof flb in]] [expr {[lindex [pinof flb in] 0] - 0.6}]
route $track(6) [list [pinof flb out] [pinof fl in] [pinof fsl pgate]]
route $track(5) [list [pinof fl out] [pinof fsl ngate]]
plate_drop fsh F
plate_drop fsl F
set phi1_x [lindex [pinof flb in] 0]
lappend order "fixed: fhb fh flb fl, VRH gate $hn/$hp, VRL gate $ln/$lp"

# bit groups
set code_x {}
for {set bit 0} {$bit < 5} {incr bit} {
    lassign $tg_sizes($bit) hn hp ln lp units
    set level_current(sh$bit) [level_current $units]
    set level_current(sl$bit) [level_current $units]
    lappend code_x [expr {$left - 0.3}]
    set left [expr {[inverter cb$bit $left 1 2] + 0.5}]
    set left [expr {[nand nh$bit $left] + 0.5}]
    set left [expr {[inverter h$bit $left 1 2] + 0.5}]
    set left [expr {[nand nk$bit $left] + 0.5}]
    set left [expr {[nand nl$bit $left] + 0.5}]
    set left [expr {[inverter lb$bit $left 1 2] + 0.5}]
    set left [expr {[tgate sh$bit [clear_left $left $bit] $hn $hp VRH] + 0.5}]
    set left [expr {[tgate sl$bit [clear_left $left $bit] $ln $lp VRL] + 0.5}]
    route $track(5) [list [pinof cb$bit in] [pinof nh$bit ina]] [lindex $code_x end]
    route $track(6) [list [pinof cb$bit out] [pinof nk$bit ina]]
    route $track(1) [list [pinof nh$bit inb] [pinof nk$bit inb]]
    route $track(7) [list [pinof nh$bit out] [pinof h$bit in] [pinof sh$bit pgate]]
    route $track(8) [list [pinof h$bit out] [pinof sh$bit ngate]]
    route $track(5) [list [pinof nk$bit out] [pinof nl$bit ina]]
    route $track(2) [list [pinof nl$bit inb]]
    route $track(6) [list [pinof nl$bit out] [pinof lb$bit in] [pinof sl$bit ngate]]
    route $track(5) [list [pinof lb$bit out] [pinof sl$bit pgate]]
    plate_drop sh$bit $bit
    plate_drop sl$bit $bit
    lappend order "bit $bit: cb nh h nk nl lb, VRH gate $hn/$hp, VRL gate $ln/$lp"
}
set row_right [expr {$left + 0.5}]
puts "switch row, left to right:"
foreach group $order {
    puts "  $group"
}

# global tracks across the row
foreach k {1 2 3 4} {
    hwire metal3 -0.5 $row_right $track($k) 0.5
}
hwire metal3 -0.5 0.5 $track(8) 0.5

# bus lines
foreach net $nets {
    set xs $bus_xs($net)
    hwire metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] \
        [dict get $bus_y $net] 0.5
}

# TAP RINGS
# Each ring is contacted on all four sides short of the corners. The outer sides carry the
# metal1 rails and straps; the inner sides, which the gates cross, carry li only.
proc side {tap contact x1 y1 x2 y2 metal} {
    rect $tap $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        hwire li $x1 $x2 $y 0.17
        hwire $contact [expr {$x1 + 0.6}] [expr {$x2 - 0.6}] $y 0.17
        if {$metal} {
            hwire mcon [expr {$x1 + 0.6}] [expr {$x2 - 0.6}] $y 0.17
        }
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        vwire li $x $y1 $y2 0.17
        vwire $contact $x [expr {$y1 + 0.6}] [expr {$y2 - 0.6}] 0.17
        if {$metal} {
            vwire mcon $x [expr {$y1 + 0.6}] [expr {$y2 - 0.6}] 0.17
            vwire metal1 $x $y1 $y2 0.6
        }
    }
}

set ring_left 0.0
set ring_right $row_right
lassign $vss_rail bottom top
rect metal1 -1.5 $bottom $ring_right $top
set tap_bottom [expr {$bottom + 0.1}]
lassign $pring tap_top_low tap_top
side psd psc $ring_left $tap_bottom $ring_right [expr {$tap_bottom + 0.6}] 1
side psd psc $ring_left $tap_top_low $ring_right $tap_top 0
side psd psc $ring_left $tap_bottom [expr {$ring_left + 0.6}] $tap_top 1
side psd psc [expr {$ring_right - 0.6}] $tap_bottom $ring_right $tap_top 1

lassign $vdda_rail bottom top
rect nwell [expr {$ring_left - 0.4}] $nwell_bottom [expr {$ring_right + 0.4}] $nwell_top
rect metal1 -3.0 $bottom $ring_right $top
set tap_top [expr {$top - 0.1}]
lassign $nring tap_bottom tap_bottom_high
side nsd nsc $ring_left [expr {$tap_top - 0.6}] $ring_right $tap_top 1
side nsd nsc $ring_left $tap_bottom $ring_right $tap_bottom_high 0
side nsd nsc $ring_left $tap_bottom [expr {$ring_left + 0.6}] $tap_top 1
side nsd nsc [expr {$ring_right - 0.6}] $tap_bottom $ring_right $tap_top 1

# SUPPLY ENTRIES
# VSS and VDDA arrive on metal3 left of the rings. The VSS riser goes on to the dummy ring.
set vss_x -1.0
set vdda_x -2.5
# 3.0 uA at ff and 85 C in refarray_dnl, nearly all of it leakage
set supply_ma 0.003
lassign $vss_rail bottom top
junction "VSS rail" via1 [expr {$vss_x - 0.4}] $bottom [expr {$vss_x + 0.4}] $top $supply_ma
vwire metal2 $vss_x $bottom [uy 0] 0.8
junction "VSS pin" via2 [expr {$vss_x - 0.4}] 2.0 [expr {$vss_x + 0.4}] 2.8 $supply_ma
rect metal3 [expr {$vss_x - 0.4}] 2.0 [expr {$vss_x + 0.4}] 3.6
rect metal3 [expr {$vss_x - 0.4}] [expr {[uy 0] - 0.4}] [expr {[ux 0] - 4.0}] [expr {[uy 0] + 0.4}]
rect via2 [expr {$vss_x - 0.4}] [expr {[uy 0] - 0.4}] [expr {$vss_x + 0.4}] [expr {[uy 0] + 0.4}]
lassign $vdda_rail bottom top
junction "VDDA rail" via1 [expr {$vdda_x - 0.4}] $bottom [expr {$vdda_x + 0.4}] $top $supply_ma
vwire metal2 $vdda_x $bottom [expr {$top + 1.2}] 0.8
junction "VDDA pin" via2 [expr {$vdda_x - 0.4}] [expr {$top + 0.4}] [expr {$vdda_x + 0.4}] [expr {$top + 1.2}] $supply_ma
rect metal3 [expr {$vdda_x - 0.4}] [expr {$top + 0.4}] [expr {$vdda_x + 0.4}] [expr {$top + 2.0}]

# PORTS
# Labels stay off the contact cuts, where Magic would move them to the contact layer.
pin TOP metal4 $exit_x $strap_y 1
pin VRH metal3 -0.3 $track(3) 2
pin VRL metal3 -0.3 $track(4) 3
pin PHI1 metal3 [expr {$phi1_x - 0.6}] $track(5) 4
pin PHI1B metal3 -0.3 $track(2) 5
pin PHI2 metal3 -0.3 $track(1) 6
pin PHI2B metal3 0.0 $track(8) 7
foreach bit {0 1 2 3 4} x $code_x {
    pin C$bit metal3 $x $track(5) [expr {8 + $bit}]
}
pin VDDA metal3 $vdda_x [expr {[lindex $vdda_rail 1] + 1.7}] 13
pin VSS metal3 $vss_x 3.3 14

junction_table refarray
gds write refarray.gds
quit -noprompt
