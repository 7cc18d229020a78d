source ../../layout/draw.tcl

cellname create switches
load switches

# DC PATH CURRENTS
# Mean absolute currents in mA over one 50 kHz period of the extracted switches
# (build/extracted/switches.spice) with switch_settle's loads at 321.3 pF, at ff, 1.98 V and
# 85 C. The clock generator and drivers draw 5.2 uA from VDDA on average.
set i_vexh 0.00057
set i_vexl 0.00058
set i_vss 0.0199

# ROW GEOMETRY
# NMOS diffusions hang from ntop and PMOS diffusions stand on pbottom. Between them lie the
# gate wires on li, the drain bar (ydrain), the output vias (yout) and the inputs (yin).
set ntop 11.2
set pbottom 15.4
set ydrain 12.0
set yout 12.8
set yin 13.8
set ylow 2.45
set vss_rail {1.2 2.0}
set vdda_rail {24.6 25.4}
set track(1) 16.2
set track(2) 17.0
set track(3) 17.8
set track(4) 18.6
set track(5) 19.4
set track(6) 20.2
set track(7) 21.0

proc range {first last step} {
    set values {}
    for {set k $first} {$k <= $last} {incr k $step} {
        lappend values $k
    }
    return $values
}

# CONTACTS
# A via1, via2 or via3 box in Magic includes its metal enclosure, while an mcon box is the
# cut alone. The metals take the longer enclosure in y.
proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.18}] [expr {$x + 0.085}] [expr {$y + 0.18}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.175}] [expr {$x + 0.145}] [expr {$y + 0.175}]
    square mcon $x $y 0.17
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    square via1 $x $y 0.26
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    square m3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.6
    square m4 $x $y 0.6
    square via3 $x $y 0.32
}

# Two-cut via on a DC path, its cuts side by side in x, with pads on both metals
proc dc_via {name layer x y current} {
    if {$layer eq "via1"} {
        lassign {m1 m2 0.58 0.26 0.0 0.06 0.0 0.06} lower upper long narrow lower_x lower_y upper_x upper_y
    } elseif {$layer eq "via2"} {
        lassign {m2 m3 0.68 0.28 0.0 0.045 0.06 0.11} lower upper long narrow lower_x lower_y upper_x upper_y
    } else {
        lassign {m3 m4 0.72 0.32 0.04 0.14 0.04 0.14} lower upper long narrow lower_x lower_y upper_x upper_y
    }
    set half_x [expr {$long / 2.0}]
    set half_y [expr {$narrow / 2.0}]
    rect $lower [expr {$x - $half_x - $lower_x}] [expr {$y - $half_y - $lower_y}] \
        [expr {$x + $half_x + $lower_x}] [expr {$y + $half_y + $lower_y}]
    rect $upper [expr {$x - $half_x - $upper_x}] [expr {$y - $half_y - $upper_y}] \
        [expr {$x + $half_x + $upper_x}] [expr {$y + $half_y + $upper_y}]
    junction $name $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}] $current
}

proc gatetap {x y} {
    square poly $x $y 0.33
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    square pc $x $y 0.17
}

# DEVICE PLACEMENT
# Each generated device is measured once and placed with its diffusion on the row line.
# Stripes and fingers are counted from the left. Even stripes are sources and odd stripes
# are drains.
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
    load switches
    return $found
}

proc device {name kind width fingers x} {
    global dev ntop pbottom cells
    if {$kind eq "n"} {
        set params [list w $width l 0.15 nf $fingers guard 0 viagate 0 topc 1 botc 0]
        set generator sky130::sky130_fd_pr__nfet_01v8
        set diffusion ndiff
    } else {
        set params [list w $width l 0.15 nf $fingers guard 0 viagate 0 topc 0 botc 1]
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
    if {$kind eq "n"} {
        set origin [expr {$ntop - $dy2 * $unit}]
    } else {
        set origin [expr {$pbottom - $dy1 * $unit}]
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $origin]um
    identify $name

    set left [expr {$x + $dx1 * $unit}]
    set right [expr {$x + $dx2 * $unit}]
    set pitch [expr {($right - $left - 0.29) / $fingers}]
    set stripes {}
    set gates {}
    foreach k [range 0 $fingers 1] {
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

# Gate contact that faces the middle of the row. Top contacts sit over odd fingers and
# bottom contacts under even ones.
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

proc sources {name} {
    global dev vss_rail vdda_rail
    foreach k [range 0 $dev($name,fingers) 2] {
        if {$dev($name,kind) eq "n"} {
            vwire m1 [stripe $name $k] [lindex $vss_rail 1] $dev($name,bottom) 0.23
        } else {
            vwire m1 [stripe $name $k] $dev($name,top) [lindex $vdda_rail 0] 0.23
        }
    }
}

proc drains {name} {
    global dev ydrain
    set xs {}
    foreach k [range 1 $dev($name,fingers) 2] {
        set x [stripe $name $k]
        lappend xs $x
        if {$dev($name,kind) eq "n"} {
            vwire m1 $x $dev($name,top) [expr {$ydrain + 0.15}] 0.23
        } else {
            vwire m1 $x [expr {$ydrain - 0.15}] $dev($name,bottom) 0.23
        }
    }
    return $xs
}

# INVERTER COLUMN
# NMOS under PMOS with one gate wire on li. The input pad sits left of the column at yin
# and the output is taken from the rightmost PMOS drain.
proc column {name x nwidth nfingers pwidth pfingers} {
    global col dev ydrain yin
    device ${name}n n $nwidth $nfingers $x
    device ${name}p p $pwidth $pfingers $x
    sources ${name}n
    sources ${name}p
    set pdrains [drains ${name}p]
    set xs [concat [drains ${name}n] $pdrains]
    hwire m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] $ydrain 0.3

    lassign [innerpad ${name}n] nx ny
    lassign [innerpad ${name}p] px py
    set pad [expr {min([stripe ${name}n 0], [stripe ${name}p 0]) - 0.5}]
    vwire li $nx $ny [expr {$yin + 0.085}] 0.17
    hwire li $pad [expr {max($nx, $px) + 0.085}] $yin 0.17
    vwire li $px [expr {$yin - 0.085}] $py 0.17
    mcon $pad $yin
    set col($name,in) $pad
    set col($name,out) [lindex $pdrains end]
    set col($name,right) [expr {max($dev(${name}n,right), $dev(${name}p,right))}]
    set col($name,size) "$nwidth/$nfingers $pwidth/$pfingers"
}

# NOR COLUMN
# Half column a carries the input whose PMOS sits on VDDA (na, pa) and half column b the
# input whose PMOS sits on the output (nb, pb). The series node is joined over the PMOS.
proc nor {name x} {
    global col dev ydrain yin vdda_rail
    set xb [expr {$x + 1.6}]
    device ${name}na n 1 1 $x
    device ${name}pa p 4 1 $x
    device ${name}nb n 1 1 $xb
    device ${name}pb p 4 1 $xb
    sources ${name}na
    sources ${name}nb
    vwire m1 [stripe ${name}pa 0] $dev(${name}pa,top) [lindex $vdda_rail 0] 0.23

    set series [expr {$dev(${name}pa,top) + 0.45}]
    vwire m1 [stripe ${name}pa 1] $dev(${name}pa,top) [expr {$series + 0.15}] 0.23
    vwire m1 [stripe ${name}pb 0] $dev(${name}pb,top) [expr {$series + 0.15}] 0.23
    hwire m1 [expr {[stripe ${name}pa 1] - 0.115}] [expr {[stripe ${name}pb 0] + 0.115}] $series 0.3

    drains ${name}na
    drains ${name}nb
    drains ${name}pb
    hwire m1 [expr {[stripe ${name}na 1] - 0.115}] [expr {[stripe ${name}pb 1] + 0.115}] $ydrain 0.3

    foreach half {a b} {
        lassign [innerpad ${name}n$half] nx ny
        lassign [innerpad ${name}p$half] px py
        set pad [expr {[stripe ${name}n$half 0] - 0.5}]
        vwire li $nx $ny $py 0.17
        hwire li $pad $nx $yin 0.17
        mcon $pad $yin
        set col($name,in$half) $pad
    }
    set col($name,out) [stripe ${name}pb 1]
    set col($name,right) $dev(${name}pb,right)
    set col($name,size) "1+1/1 4+4/1"
}

# WIRING
# A hop joins an output to the next column's input on m1 at yin. A routed net takes an
# m2 drop from each m1 pin and an m4 rise from each MIM top plate to its m3 track.
proc hop {from to} {
    global col yin
    hwire m1 $col($from,out) $col($to,in) $yin 0.3
}

proc route {track pins {plates {}}} {
    set xs {}
    foreach pin $pins {
        lassign $pin x y
        via1 $x $y
        vwire m2 $x $y $track 0.26
        via2 $x $track
        lappend xs $x
    }
    foreach plate $plates {
        lassign $plate x y
        vwire m4 $x $y $track 0.6
        via3 $x $track
        lappend xs $x
    }
    hwire m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $track 0.5
}

proc outpin {name} {
    global col yout
    return [list $col($name,out) $yout]
}

proc inpin {name {half ""}} {
    global col yin
    return [list $col($name,in$half) $yin]
}

# CLOCK ROW
# Column sizes are NMOS and PMOS width in um over fingers. The phi2 drivers repeat the
# phi1 drivers column for column.
set order {}
set x 1.4
foreach spec {
    {clkin 1 1 2 1} {strb 4 1 8 1} {clkp 1 1 2 1}
    {hd0 1 1 2 1} {hd1 1 1 2 1} {hd2 1 1 2 1} {hd3 1 1 2 1}
    {n2} {n1}
    {gd10 1 1 2 1} {gd11 1 1 2 1} {gd12 1 1 2 1} {gd13 1 1 2 1}
    {gd20 1 1 2 1} {gd21 1 1 2 1} {gd22 1 1 2 1} {gd23 1 1 2 1}
    {bu1 1 1 2 1} {bv1 4 1 8 1} {bb1 8 1 8 2} {bw1 4 1 8 1} {bd1 8 2 8 4}
    {bu2 1 1 2 1} {bv2 4 1 8 1} {bb2 8 1 8 2} {bw2 4 1 8 1} {bd2 8 2 8 4}
} {
    set name [lindex $spec 0]
    if {[llength $spec] == 1} {
        nor $name [expr {$x + 0.5}]
    } else {
        lassign $spec name nwidth nfingers pwidth pfingers
        set half [expr {max($nfingers, $pfingers) * 0.24 + 0.2}]
        column $name [expr {$x + 0.5 + $half}] $nwidth $nfingers $pwidth $pfingers
    }
    set x [expr {$col($name,right) + 0.5}]
    lappend order $name
}
puts "clock row, left to right: [join $order { }]"
foreach phase {1 2} {
    set drivers {}
    foreach stage {bu bv bb bw bd} {
        lappend drivers "$stage$phase $col($stage$phase,size)"
    }
    puts "phi$phase drivers: [join $drivers {, }]"
}

# hops
foreach {from to} {
    clkin strb  clkp hd0  hd1 hd2  hd2 hd3
    n1 gd10  gd11 gd12  gd12 gd13  gd21 gd22  gd22 gd23
    bu1 bv1  bv1 bb1  bw1 bd1  bu2 bv2  bv2 bb2  bw2 bd2
} {
    hop $from $to
}
hwire m1 $col(hd3,out) $col(n2,ina) $yin 0.3

# routed nets
route $track(1) [list [outpin clkin] [inpin clkp] [inpin n1 a]]
route $track(2) [list [outpin gd13] [inpin n2 b]]
route $track(3) [list [outpin gd23] [inpin n1 b]]
route $track(4) [list [outpin n2] [inpin gd20] [inpin bu2]]
route $track(5) [list [outpin n1] [inpin bu1]]
route $track(1) [list [outpin bv1] [inpin bw1]]
route $track(1) [list [outpin bv2] [inpin bw2]]

# SWITCHES
# The stripes of a switch alternate between its two terminals. Even stripes rise to a bar
# at ydrain and odd stripes fall to a bar at ylow. The gate leaves through a poly contact
# left of the fingers, on the top poly bar.
proc straps {name} {
    global dev ydrain ylow
    set even {}
    set odd {}
    foreach k [range 0 $dev($name,fingers) 1] {
        set x [stripe $name $k]
        if {$k % 2 == 0} {
            vwire m1 $x $dev($name,top) [expr {$ydrain + 0.15}] 0.23
            lappend even $x
        } else {
            vwire m1 $x [expr {$ylow - 0.15}] $dev($name,bottom) 0.23
            lappend odd $x
        }
    }
    hwire m1 [expr {[lindex $even 0] - 0.115}] [expr {[lindex $even end] + 0.115}] $ydrain 0.3
    hwire m1 [expr {[lindex $odd 0] - 0.115}] [expr {[lindex $odd end] + 0.115}] $ylow 0.3
    set tap [expr {[lindex $dev($name,gates) 0] - 0.8}]
    set y $dev($name,padhigh)
    rect poly [expr {$tap - 0.165}] [expr {$dev($name,top) + 0.1}] [lindex $dev($name,gates) 0] [expr {$y + 0.165}]
    gatetap $tap $y
    mcon $tap $y
    return [list $tap $y]
}

# The small PMOS of a drive switch stands over its NMOS. Its SDRV stripe falls to the SDRV
# bar, its level stripe rises to a bar that an m2 drop beside the NMOS joins to the level
# bar at ylow, and its gate is taken left on li.
proc driveswitch {name x level_net current} {
    global dev ylow
    device ${name}n n 8 6 $x
    device ${name}p p 4 1 $x
    set ngate [straps ${name}n]
    drains ${name}p

    set level [expr {$dev(${name}p,top) + 0.45}]
    set side [expr {$dev(${name}n,right) + 0.5}]
    vwire m1 [stripe ${name}p 0] $dev(${name}p,top) [expr {$level + 0.15}] 0.23
    hwire m1 [expr {[stripe ${name}p 0] - 0.115}] [expr {$side + 0.29}] $level 0.3
    hwire m1 [stripe ${name}n 1] [expr {$side + 0.29}] $ylow 0.3
    dc_via "$level_net ${name}p high" via1 $side $level $current
    dc_via "$level_net ${name}p low" via1 $side $ylow $current
    vwire m2 $side $ylow $level 0.26

    lassign [innerpad ${name}p] px py
    set pad [expr {$px - 1.1}]
    hwire li $pad $px $py 0.17
    mcon $pad $py
    return [list $ngate [list $pad $py]]
}

set rst_x [expr {$x + 3.3}]
device rstn n 8 12 $rst_x
set rst_gate [straps rstn]
set drh_x [expr {$dev(rstn,right) + 2.8}]
lassign [driveswitch drh $drh_x VEXH $i_vexh] drh_ngate drh_pgate
set drl_x [expr {$drh_x + 5.0}]
lassign [driveswitch drl $drl_x VEXL $i_vexl] drl_ngate drl_pgate
set right_edge [expr {$dev(drln,right) + 1.8}]
hwire m1 [stripe drhn 0] [stripe drln end] $ydrain 0.3
puts "switches, left to right: rstn 8/12, drhn 8/6 under drhp 4/1, drln 8/6 under drlp 4/1"

route $track(3) [list [outpin bd1] $rst_gate $drh_ngate]
route $track(2) [list [outpin bb1] $drh_pgate]
route $track(7) [list [outpin bd2] $drl_ngate]
route $track(6) [list [outpin bb2] $drl_pgate]

# RC DELAYS
# The three res_high_po strips lie under the VSS rail with the MIM units below them, and
# their nets climb to the row from m3 tracks between the rail and the strips.
proc resistor {name xcenter y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 63 guard 0]
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent [grid $xcenter]um [grid $y]um
    identify $name
}

proc mim {name side x ytop} {
    global plate
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    lassign [measure $cell {mimcap via3}] bounds top bottom
    set unit 0.005
    lassign $bounds bx1 by1 bx2 by2
    set ox [expr {$x - $bx1 * $unit}]
    set oy [expr {$ytop - $by2 * $unit}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $ox]um [grid $oy]um
    identify $name
    set plate($name,top) [list [expr {$ox + ([lindex $top 0] + [lindex $top 2]) * $unit / 2.0}] $oy]
    set plate($name,bottom) [expr {$ox + ([lindex $bottom 0] + [lindex $bottom 2]) * $unit / 2.0}]
    set plate($name,left) $x
    set plate($name,right) [expr {$ox + $bx2 * $unit}]
    set plate($name,low) [expr {$oy + $by1 * $unit}]
}

set strip_center 35.0
set strip_left [expr {$strip_center - 33.58}]
set strip_right [expr {$strip_center + 33.58}]
foreach {name y} {hdr -6.4 gr1 -8.0 gr2 -9.6} {
    resistor $name $strip_center $y
    set strip($name) $y
}

set mim_top -11.2
mim hdc 22.2 1.0 $mim_top
mim gc1 15.66 [expr {$plate(hdc,right) + 1.5}] $mim_top
mim gc2 15.66 [expr {$plate(gc1,right) + 1.5}] $mim_top
puts "delays beside the row: hdr, gr1, gr2 of 63 um each, hdc 22.2 um, gc1 and gc2 15.66 um"

route -0.8 [list [outpin hd0] [list [expr {$strip_left + 0.6}] $strip(hdr)]]
route -1.7 [list [outpin gd10] [list [expr {$strip_left + 1.2}] $strip(gr1)]]
route -2.6 [list [outpin gd20] [list [expr {$strip_left + 1.8}] $strip(gr2)]]
route -3.5 [list [inpin hd1] [list [expr {$strip_right - 0.6}] $strip(hdr)]] [list $plate(hdc,top)]
route -4.4 [list [inpin gd11] [list [expr {$strip_right - 1.2}] $strip(gr1)]] [list $plate(gc1,top)]
route -5.3 [list [inpin gd21] [list [expr {$strip_right - 1.8}] $strip(gr2)]] [list $plate(gc2,top)]

# bottom plates to VSS
# The plates return the delay capacitors' charge. The entry is the whole VSS pin's mean
# absolute current, an upper bound.
set y [expr {($plate(hdc,low) + $mim_top) / 2.0}]
hwire m3 [expr {$plate(hdc,right) - 0.5}] [expr {$plate(gc1,left) + 0.5}] $y 2.0
hwire m3 [expr {$plate(gc1,right) - 0.5}] [expr {$plate(gc2,left) + 0.5}] $y 2.0
set x $plate(gc2,bottom)
set y [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
vwire m4 $x [expr {$mim_top - 0.3}] $y 0.6
dc_via "VSS plates m4" via3 [expr {$x + 0.2}] $y $i_vss
hwire m3 $x [expr {$x + 1.2}] $y 0.6
dc_via "VSS plates m3" via2 [expr {$x + 1.2}] $y $i_vss
hwire m2 [expr {$x + 1.2}] [expr {$x + 2.1}] $y 0.3
dc_via "VSS plates m2" via1 [expr {$x + 2.1}] $y $i_vss

# RAILS, TAPS AND WELL
# Each tap row turns up (VSS) or down (VDDA) at both cell edges into a contacted column under a
# metal1 strap, so that its well is tied from three sides. The fourth side faces the other
# row, where the gate wires cross on li.
proc tap_column {diffusion contact x y1 y2} {
    rect $diffusion [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.215}] [expr {$x + 0.085}] [expr {$y2 - 0.215}]
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.215}] [expr {$x + 0.085}] [expr {$y2 - 0.215}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.215}] [expr {$x + 0.085}] [expr {$y2 - 0.215}]
    rect m1 [expr {$x - 0.3}] [expr {$y1 - 0.1}] [expr {$x + 0.3}] [expr {$y2 + 0.1}]
}

set left_edge 0.0
set columns [list [expr {$left_edge + 0.5}] [expr {$right_edge - 0.5}]]
lassign $vss_rail bottom top
rect m1 $left_edge $bottom $right_edge $top
rect psd [expr {$left_edge + 0.2}] [expr {$bottom + 0.1}] [expr {$right_edge - 0.2}] [expr {$top - 0.1}]
rect li [expr {$left_edge + 0.2}] [expr {$bottom + 0.315}] [expr {$right_edge - 0.2}] [expr {$top - 0.315}]
rect psc [expr {$left_edge + 0.28}] [expr {$bottom + 0.315}] [expr {$right_edge - 0.28}] [expr {$top - 0.315}]
rect mcon [expr {$left_edge + 0.3}] [expr {$bottom + 0.315}] [expr {$right_edge - 0.3}] [expr {$top - 0.315}]
foreach x $columns {
    tap_column psd psc $x [expr {$bottom + 0.1}] [expr {$ntop - 0.2}]
}

lassign $vdda_rail bottom top
rect nwell $left_edge [expr {$pbottom - 1.0}] $right_edge [expr {$top + 0.4}]
rect m1 $left_edge $bottom $right_edge $top
rect nsd [expr {$left_edge + 0.2}] [expr {$bottom + 0.1}] [expr {$right_edge - 0.2}] [expr {$top - 0.1}]
rect li [expr {$left_edge + 0.2}] [expr {$bottom + 0.315}] [expr {$right_edge - 0.2}] [expr {$top - 0.315}]
rect nsc [expr {$left_edge + 0.28}] [expr {$bottom + 0.315}] [expr {$right_edge - 0.28}] [expr {$top - 0.315}]
rect mcon [expr {$left_edge + 0.3}] [expr {$bottom + 0.315}] [expr {$right_edge - 0.3}] [expr {$top - 0.315}]
foreach x $columns {
    tap_column nsd nsc $x [expr {$pbottom - 0.4}] [expr {$top - 0.1}]
}

# PORTS
# Labels stay off the contact cuts, where Magic would move them to the contact layer.
pin CLK m1 $col(clkin,in) [expr {$yin + 0.13}] 1
pin STROBE m1 $col(strb,out) $yout 11
pin PHI1 m3 [expr {$col(bd1,out) + 1.0}] $track(3) 7
pin PHI1B m3 [expr {$col(bb1,out) + 1.0}] $track(2) 8
pin PHI2 m3 [expr {$col(bd2,out) + 1.0}] $track(7) 9
pin PHI2B m3 [expr {$col(bb2,out) + 1.0}] $track(6) 10
pin VOUT m1 $rst_x $ydrain 3
pin INN m1 [stripe rstn 1] $ylow 2
pin SDRV m1 [expr {($drh_x + $drl_x) / 2.0}] $ydrain 6
pin VEXH m1 [stripe drhn 1] $ylow 4
pin VEXL m1 [stripe drln 1] $ylow 5
pin VDDA m1 1.0 [expr {[lindex $vdda_rail 1] - 0.1}] 12
pin VSS m1 1.0 [expr {[lindex $vss_rail 0] + 0.1}] 13

select top cell
units microns
puts "switches area: [box width] x [box height] um"
junction_table switches
gds write switches.gds
quit -noprompt
