source ../../layout/draw.tcl

# DEVICES
# Each device carries the generator's guard ring, contacted on all four sides. Rows of units
# merge their rings, and every row ties its ring to its body track at both ends. Diffusion
# stripes and gate pads reach metal2 tracks that run along the row to one metal3 spine per
# net, right of the rows.

set devices [dict create]

proc mos {name model w l nf x y} {
    global devices
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::$model $name w $w l $l nf $nf full_metal 1 viagl 100 viagr 100
    select cell $name
    move to [grid $x]um [grid $y]um
    select cell $name
    lassign [box values] left bottom right top
    if {[string match *nfet* $model]} {
        set padgap 0.16
    } else {
        set padgap 0.205
    }
    dict set devices $name [dict create left $left bottom $bottom right $right top $top \
        cx [expr {($left + $right) / 2.0}] cy [expr {($bottom + $top) / 2.0}] \
        w $w l $l nf $nf pitch [expr {$l + 0.29}] padgap $padgap]
    return [expr {$right - $left}]
}

proc field {name key} {
    global devices
    return [dict get $devices $name $key]
}

proc cell_width {l nf} {
    return [expr {$nf * ($l + 0.29) + 1.67}]
}

proc cell_height {model w} {
    if {[string match *nfet* $model]} {
        return [expr {$w + 2.1}]
    }
    return [expr {$w + 2.19}]
}

proc stripe {name index} {
    return [expr {[field $name cx] + ($index - [field $name nf] / 2.0) * [field $name pitch]}]
}

# metal1 bar over the gate pads on one side, with a via1 on every pad; returns its y
proc gate_bar {name side {bare 0}} {
    set cy [field $name cy]
    set edge [expr {[field $name w] / 2.0 + [field $name padgap]}]
    if {$side eq "top"} {
        set y1 [expr {$cy + $edge}]
        set y2 [expr {$y1 + 0.32}]
    } else {
        set y2 [expr {$cy - $edge}]
        set y1 [expr {$y2 - 0.32}]
    }
    set pitch [field $name pitch]
    set pad [expr {max([field $name l] - 0.04, 0.29)}]
    set x1 [expr {[stripe $name 0] + $pitch / 2.0 - $pad / 2.0 - 0.05}]
    set x2 [expr {[stripe $name [field $name nf]] - $pitch / 2.0 + $pad / 2.0 + 0.05}]
    rect metal1 $x1 $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    if {$bare} {
        return $y
    }
    for {set finger 0} {$finger < [field $name nf]} {incr finger} {
        square via1 [expr {[stripe $name $finger] + $pitch / 2.0}] $y 0.26
    }
    return $y
}

proc stripe_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc stripes {name parity y} {
    for {set index $parity} {$index <= [field $name nf]} {incr index 2} {
        stripe_via [stripe $name $index] $y
    }
}

# dummy finger: both stripes to the ring sides and the top gate pad to the left stripe
proc tie_off {name} {
    set cy [field $name cy]
    set left [stripe $name 0]
    set right [stripe $name 1]
    rect metal1 [expr {[field $name left] + 0.2}] [expr {$cy - 0.3}] [expr {$left + 0.1}] [expr {$cy + 0.3}]
    rect metal1 [expr {$right - 0.1}] [expr {$cy - 0.3}] [expr {[field $name right] - 0.2}] [expr {$cy + 0.3}]
    set top [expr {$cy + [field $name w] / 2.0}]
    rect metal1 [expr {$left - 0.115}] [expr {$top - 0.1}] [expr {($left + $right) / 2.0}] \
        [expr {$top + [field $name padgap] + 0.23}]
}

proc track_heights {name count} {
    set w [field $name w]
    set base [expr {[field $name cy] - $w / 2.0}]
    set heights {}
    for {set index 0} {$index < $count} {incr index} {
        lappend heights [expr {$base + $w * ($index + 0.5) / $count}]
    }
    return $heights
}

# SPINES
# The latch's two sides must see the same coupling, so each pair of spines (sn and sp, dn and
# dp) lies between two supply shields and the strobe's nets stay clear of them.
set spine_nets {VSS INP INN VDDA tail shield_vss1 sn sp shield_vdda dn dp shield_vss2
    clkb dnb dpb q qb nq nqb STROBE OUT}
set shields {shield_vss1 VSS shield_vdda VDDA shield_vss2 VSS}
set spine [dict create]
set index 0
foreach net $spine_nets {
    dict set spine $net [expr {1.8 + 1.2 * $index}]
    incr index
}
set spine_right [expr {1.8 + 1.2 * ($index - 1)}]

proc spine_x {net} {
    global spine
    return [dict get $spine $net]
}

# heights at which each spine is joined, so that it runs no further than it must
set joins [dict create]

proc to_spine {net x1 y {width 0.3}} {
    global joins
    dict lappend joins $net $y
    set x [spine_x $net]
    hwire metal2 $x1 [expr {$x + 0.3}] $y $width
    square via2 $x $y 0.28
}

# ROWS
# A row is centred on the cell's axis, its units placed left to right with merged rings.
set axis -11.5
set leftmost 0.0

proc row {units y} {
    global leftmost axis
    set width 0.53
    foreach unit $units {
        lassign $unit name model w l nf
        set width [expr {$width + [cell_width $l $nf] - 0.53}]
    }
    set x [expr {$axis - $width / 2.0}]
    set leftmost [expr {min($leftmost, $x)}]
    foreach unit $units {
        lassign $unit name model w l nf
        set x [expr {$x + [mos $name $model $w $l $nf $x $y] - 0.53}]
    }
}

# body track, with the ring's left and right sides tied to it
proc body_ties {first last y} {
    hwire metal2 [expr {[field $first left] + 0.1}] [expr {[field $first left] + 0.6}] $y 0.3
    stripe_via [expr {[field $first left] + 0.265}] $y
    stripe_via [expr {[field $last right] - 0.265}] $y
}

proc tracks {first last nets} {
    set heights [track_heights $first [llength $nets]]
    foreach net $nets height $heights {
        dict set track $net $height
        to_spine $net [expr {[field $first left] + 0.5}] $height
    }
    return $track
}

# Matched row of A, B and dummy (D) units; nets holds the source, drain, gate and gate side
# of A and B, the body, and the tracks from the bottom up. The tracks read the same from
# either end with A and B swapped, so that both sides see the same coupling.
proc matched {label prefix model w l nf pattern y nets} {
    set units {}
    set index 0
    foreach kind $pattern {
        if {$kind eq "D"} {
            lappend units [list $prefix$index $model $w $l 1]
        } else {
            lappend units [list $prefix$index $model $w $l $nf]
        }
        incr index
    }
    row $units $y
    puts "$label: [join $pattern { }]"

    set track_nets [dict get $nets order]
    set first ${prefix}0
    set last $prefix[expr {[llength $pattern] - 1}]
    set track [tracks $first $last $track_nets]
    body_ties $first $last [dict get $track [dict get $nets body]]

    set index 0
    foreach kind $pattern {
        set name $prefix$index
        incr index
        if {$kind eq "D"} {
            tie_off $name
            continue
        }
        stripes $name 0 [dict get $track [dict get $nets ${kind}s]]
        stripes $name 1 [dict get $track [dict get $nets ${kind}d]]
        set gate_y($kind) [gate_bar $name [dict get $nets ${kind}side]]
    }
    foreach kind {A B} {
        to_spine [dict get $nets ${kind}g] [expr {[field $first left] + 0.5}] $gate_y($kind) 0.29
    }
}

# Row of devices that share one gate, each {name model w l nf source drain}. A lone device
# straps a source on the body net to the ring beside it. The body track runs under the
# diffusion, over the bottom gate pads, which are joined by a bare bar of their own because
# at l = 0.15 um they are too small alone.
proc plain {devices_in_row gate body y} {
    set units {}
    foreach device $devices_in_row {
        lappend units [lrange $device 0 4]
    }
    row $units $y
    set first [lindex $devices_in_row 0 0]
    set last [lindex $devices_in_row end 0]
    set lone [expr {[llength $devices_in_row] == 1}]
    set track_nets {}
    foreach device $devices_in_row {
        lassign $device name model w l nf source drain
        foreach net [list $source $drain] {
            if {$net ne $body && [lsearch $track_nets $net] < 0} {lappend track_nets $net}
        }
    }
    if {!$lone} {lappend track_nets $body}
    set track [tracks $first $last $track_nets]
    set body_y [expr {[field $first cy] - [field $first w] / 2.0 - 0.5}]
    to_spine $body [expr {[field $first left] + 0.5}] $body_y
    body_ties $first $last $body_y
    foreach device $devices_in_row {
        lassign $device name model w l nf source drain
        if {$lone && $source eq $body} {
            set cy [field $name cy]
            set half [expr {min(0.3, $w / 2.0)}]
            rect metal1 [expr {[field $name left] + 0.2}] [expr {$cy - $half}] \
                [expr {[stripe $name 0] + 0.1}] [expr {$cy + $half}]
        } else {
            stripes $name 0 [dict get $track $source]
        }
        stripes $name 1 [dict get $track $drain]
        set gate_y [gate_bar $name top]
        gate_bar $name bottom 1
    }
    to_spine $gate [expr {[field $first left] + 0.5}] $gate_y 0.29
}

# TOP CELL
drc off
units microns
snap internal
cellname create comparator
load comparator
box values 0 0 0 0
set pmos sky130_fd_pr__pfet_01v8
set pmos_lvt sky130_fd_pr__pfet_01v8_lvt
set nmos sky130_fd_pr__nfet_01v8
set top_rail 0.0

# INPUT PAIR
# Units of two 6 um fingers, four a side, sources on the tail track.
set input_nets {As tail Ad sn Ag INP Aside top Bs tail Bd sp Bg INN Bside bottom body VDDA
    order {sp tail VDDA sn}}
set y [expr {$top_rail - 3.0 - [cell_height $pmos 6]}]
matched "input pair row 1 (A xmin1, B xmin2)" inu $pmos 6 1 2 {D A B B A D} $y $input_nets
set y [expr {$y - [cell_height $pmos 6]}]
matched "input pair row 2 (A xmin1, B xmin2)" inl $pmos 6 1 2 {D B A A B D} $y $input_nets

# LATCH PMOS, MIRRORED ABOUT THE AXIS
# Gaps keep the input gates and the precharge clock off the latch's gate bars.
set y [expr {$y - 2.0 - [cell_height $pmos_lvt 4]}]
matched "latch pmos (A xmcp1, B xmcp2)" lp $pmos_lvt 4 1 2 {D A B D} $y \
    {As sn Ad dn Ag dp Aside top Bs sp Bd dp Bg dn Bside bottom body VDDA
        order {dn sn VDDA sp dp}}

# BUFFERS, TAIL, STROBE INVERTER, SR LATCH AND OUTPUT, PMOS
# The buffers sit next to the latch, so that dn and dp stay short.
foreach {device gate} [list \
        [list xmpbn $pmos 2 0.15 1 VDDA dnb] dn \
        [list xmpbp $pmos 2 0.15 1 VDDA dpb] dp \
        [list xmtail $pmos 8 0.15 1 VDDA tail] clkb \
        [list xmpck $pmos 4 0.15 1 VDDA clkb] STROBE \
        [list xmpq1 $pmos 2 0.15 1 VDDA q] dpb \
        [list xmpq2 $pmos 2 0.15 1 VDDA q] qb \
        [list xmpqb1 $pmos 2 0.15 1 VDDA qb] dnb \
        [list xmpqb2 $pmos 2 0.15 1 VDDA qb] q \
        [list xmpo $pmos 4 0.15 1 VDDA OUT] qb] {
    set y [expr {$y - [cell_height $pmos [lindex $device 2]]}]
    plain [list $device] $gate VDDA $y
}
set pmos_bottom $y

# LATCH NMOS, MIRRORED ABOUT THE AXIS
set y [expr {$y - 2.0 - [cell_height $nmos 4]}]
matched "latch nmos (A xmcn1, B xmcn2)" ln $nmos 4 1 2 {D A B D} $y \
    {As VSS Ad dn Ag dp Aside top Bs VSS Bd dp Bg dn Bside bottom body VSS order {dn VSS dp}}
set y [expr {$y - 1.0 - [cell_height $nmos 4]}]
plain [list \
    [list xmrs3 $nmos 4 0.15 1 VSS sn] \
    [list xmrs1 $nmos 4 0.15 1 VSS dn] \
    [list xmrs2 $nmos 4 0.15 1 VSS dp] \
    [list xmrs4 $nmos 4 0.15 1 VSS sp]] clkb VSS $y
puts "precharge: xmrs3 xmrs1 xmrs2 xmrs4"

# BUFFERS, STROBE INVERTER, SR LATCH AND OUTPUT, NMOS
foreach {device gate} [list \
        [list xmnbn $nmos 1 0.15 1 VSS dnb] dn \
        [list xmnbp $nmos 1 0.15 1 VSS dpb] dp \
        [list xmnck $nmos 2 0.15 1 VSS clkb] STROBE \
        [list xmnq1 $nmos 2 0.15 1 nq q] dpb \
        [list xmnq2 $nmos 2 0.15 1 VSS nq] qb \
        [list xmnqb1 $nmos 2 0.15 1 nqb qb] dnb \
        [list xmnqb2 $nmos 2 0.15 1 VSS nqb] q \
        [list xmno $nmos 2 0.15 1 VSS OUT] qb] {
    set y [expr {$y - [cell_height $nmos [lindex $device 2]]}]
    plain [list $device] $gate VSS $y
}
set bottom_rail [expr {$y - 3.0}]
set core_left $leftmost

# VB DECOUPLING
# Twelve 30 um MIM units left of the rows: bottom plates on one metal3 sheet to the VSS
# spine, top plates joined by metal4 columns and a strap over the array to the INN spine.
set mim_pitch_x 33.0
set mim_pitch_y 32.0
set mim_right [expr {$core_left - 3.0}]
set mim_top [expr {$top_rail - 6.0}]
set columns 4
set rows 3
set unit 1
set column_xs {}
for {set column 0} {$column < $columns} {incr column} {
    set cx [expr {$mim_right - 15.93 - ($columns - 1 - $column) * $mim_pitch_x}]
    lappend column_xs [expr {$cx - 0.7}]
    for {set line 0} {$line < $rows} {incr line} {
        set cy [expr {$mim_top - 15.2 - $line * $mim_pitch_y}]
        box values [grid $cx]um [grid $cy]um [grid $cx]um [grid $cy]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xdec$unit w 30 l 30
        select cell xdec$unit
        move to [grid [expr {$cx - 15.93}]]um [grid [expr {$cy - 15.2}]]um
        incr unit
    }
}
set mim_left [expr {$mim_right - ($columns - 1) * $mim_pitch_x - 31.86}]
set mim_bottom [expr {$mim_top - ($rows - 1) * $mim_pitch_y - 30.4}]
puts "vb decoupling: [expr {$columns * $rows}] units of 30 um, $columns by $rows"
rect metal3 $mim_left $mim_bottom $mim_right $mim_top
set sheet_y [expr {$mim_bottom + 2.0}]
hwire metal3 $mim_right [expr {[spine_x VSS] + 0.3}] $sheet_y 3.0

set strap_y [expr {$mim_top + 1.2}]
foreach x $column_xs {
    vwire metal4 $x [expr {$mim_bottom + 1.0}] [expr {$strap_y + 0.5}] 1.0
}
hwire metal4 [lindex $column_xs 0] [expr {[spine_x INN] + 0.3}] $strap_y 1.0
square via3 [spine_x INN] $strap_y 0.32

# INP to the left edge, above the decoupling strap
set left_edge [expr {$mim_left - 1.0}]
set inp_y [expr {$strap_y + 1.6}]
hwire metal4 $left_edge [expr {[spine_x INP] + 0.3}] $inp_y 0.6
square via3 [spine_x INP] $inp_y 0.32

# SUPPLY RAILS
set right_edge [expr {$spine_right + 2.0}]
set vdda_y [expr {$inp_y + 2.5}]
set vss_y [expr {min($bottom_rail, $mim_bottom - 1.0) - 1.5}]
hwire metal4 $left_edge $right_edge $vdda_y 3.0
hwire metal4 $left_edge $right_edge $vss_y 3.0
dict lappend joins INN $strap_y
dict lappend joins INP $inp_y
foreach net $spine_nets {
    if {[dict exists $joins $net] && [lsearch {VSS VDDA} $net] < 0} {
        set heights [dict get $joins $net]
        vwire metal3 [spine_x $net] [expr {[tcl::mathfunc::min {*}$heights] - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$heights] + 0.3}] 0.6
    } else {
        vwire metal3 [spine_x $net] [expr {$vss_y + 1.8}] [expr {$vdda_y - 1.8}] 0.6
    }
}
vwire metal3 [spine_x VDDA] $vdda_y [expr {$vdda_y - 2.0}] 1.2
vwire metal3 [spine_x VSS] $vss_y [expr {$vss_y + 2.0}] 1.2
foreach {shield rail} $shields {
    set rail_y [expr {$rail eq "VDDA" ? $vdda_y : $vss_y}]
    vwire metal3 [spine_x $shield] $rail_y [expr {$vss_y + 1.8}] 0.6
    vwire metal3 [spine_x $shield] $rail_y [expr {$vdda_y - 1.8}] 0.6
    vwire metal3 [spine_x $shield] [expr {$rail_y - 0.6}] [expr {$rail_y + 0.6}] 0.6
    square via3 [spine_x $shield] $rail_y 0.32
}

# JUNCTIONS
# The comparator draws no bias current. At ff and 85 C its supply averages 4.3 uA over a
# 50 kHz period of decisions (4.6 uA in the reset half), entered here as 5 uA.
junction vdda_rail via3 [expr {[spine_x VDDA] - 0.6}] [expr {$vdda_y - 1.4}] \
    [expr {[spine_x VDDA] + 0.6}] [expr {$vdda_y + 1.4}] 0.005
junction vss_rail via3 [expr {[spine_x VSS] - 0.6}] [expr {$vss_y - 1.4}] \
    [expr {[spine_x VSS] + 0.6}] [expr {$vss_y + 1.4}] 0.005

# PORTS AND PROBED NETS
pin INP metal4 [expr {$left_edge + 0.5}] $inp_y 1
pin INN metal4 [expr {[lindex $column_xs 0]}] [expr {$strap_y}] 2
proc midway {net} {
    global joins
    set heights [dict get $joins $net]
    return [expr {([tcl::mathfunc::min {*}$heights] + [tcl::mathfunc::max {*}$heights]) / 2.0}]
}
pin STROBE metal3 [spine_x STROBE] [midway STROBE] 3
pin OUT metal3 [spine_x OUT] [midway OUT] 4
pin VDDA metal4 [expr {$right_edge - 1.0}] $vdda_y 5
pin VSS metal4 [expr {$right_edge - 1.0}] $vss_y 6

select top cell
puts "comparator area: [box width] x [box height] um"
junction_table comparator
gds write comparator.gds
quit -noprompt
