source ../../layout/draw.tcl

# Coordinates are in um on the 5 nm grid, with the first stage and the bias left of x = 0.

# DEVICES
# Every MOSFET carries the generator's guard ring with metal1 on all four sides. The top and
# bottom contacts stop 0.6 um short of the corners, where they would collide with the side
# contacts. The offsets are those of the kit generator's cells: the diffusion sits 1.05 um
# (NMOS) or 1.095 um (PMOS) inside the cell, a finger pitch is l + 0.29 um, and gate pads
# begin 0.16 um (NMOS) or 0.205 um (PMOS) past the diffusion.

set devices [dict create]

# share of a ring side that its contact bar covers, leaving the corners clear
proc short_of_corners {side} {
    set span [expr {$side - 0.53}]
    return [expr {max(20, int(100 * ($span - 1.2) / ($span - 0.17)))}]
}

proc mos {name model w l nf x y} {
    global devices
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    set cover [short_of_corners [cell_width $model $l $nf]]
    magic::gencell sky130::$model $name w $w l $l nf $nf full_metal 1 viagl 100 viagr 100 \
        viagt $cover viagb $cover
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

proc cell_width {model l nf} {
    return [expr {$nf * ($l + 0.29) + 1.67}]
}

proc cell_height {model w} {
    if {[string match *nfet* $model]} {
        return [expr {$w + 2.1}]
    }
    return [expr {$w + 2.19}]
}

# x of diffusion stripe index (0 to nf)
proc stripe {name index} {
    return [expr {[field $name cx] + ($index - [field $name nf] / 2.0) * [field $name pitch]}]
}

# metal1 bar over the gate pads on one side, with a via1 on every pad unless bare; returns
# its y. The bar is 0.32 um tall and runs 0.05 um past the end pads, so that every via1 has
# 0.085 um of metal1 on two adjacent sides.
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
    if {!$bare} {
        for {set finger 0} {$finger < [field $name nf]} {incr finger} {
            square via1 [expr {[stripe $name $finger] + $pitch / 2.0}] $y 0.26
        }
    }
    return $y
}

# y of the gate track on one side, without drawing it
proc gate_y {name side} {
    set edge [expr {[field $name w] / 2.0 + [field $name padgap] + 0.16}]
    if {$side eq "top"} {
        return [expr {[field $name cy] + $edge}]
    }
    return [expr {[field $name cy] - $edge}]
}

# via1 on a 0.23 um stripe of metal1, which is widened around it to the via's own width
proc stripe_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

# via1 on every even (source) or odd (drain) stripe at height y
proc stripes {name parity y} {
    for {set index $parity} {$index <= [field $name nf]} {incr index 2} {
        stripe_via [stripe $name $index] $y
    }
}

# via1 on both sides of a row's guard ring at height y, on a track that reaches the left side
proc ring_ties {first last y} {
    hwire metal2 [expr {[field $first left] + 0.1}] [expr {[field $first left] + 0.6}] $y 0.3
    stripe_via [expr {[field $first left] + 0.265}] $y
    stripe_via [expr {[field $last right] - 0.265}] $y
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

# heights of count tracks spread over the diffusion of a row
proc track_heights {name count} {
    set w [field $name w]
    set base [expr {[field $name cy] - $w / 2.0}]
    set heights {}
    for {set index 0} {$index < $count} {incr index} {
        lappend heights [expr {$base + $w * ($index + 0.5) / $count}]
    }
    return $heights
}

# CHANNEL
# One metal3 spine per net. A track of a row left of the channel ends on its net's spine.

set spine_nets {VDDA VSS IBIAS tail INP INN fold_p fold_n stage1 mirror source_p source_n
    bias_n cascode_n cascode_p cascode_head cascode_foot load_gate}
set spine [dict create]
set index 0
foreach net $spine_nets {
    dict set spine $net [expr {1.8 + 1.2 * $index}]
    incr index
}
set channel_right [expr {1.8 + 1.2 * ($index - 1) + 1.5}]

proc spine_x {net} {
    global spine
    return [dict get $spine $net]
}

# metal2 track from x1 to a spine, with a via2 on the spine. A supply track's via2 is
# recorded as a junction with the current of its row.
proc to_spine {net x1 y {width 0.3} {row ""}} {
    global row_current
    set x [spine_x $net]
    hwire metal2 $x1 [expr {$x + 0.3}] $y $width
    if {$net in {VDDA VSS} && [dict exists $row_current $row]} {
        junction "$net $row" via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] \
            [expr {$y + 0.14}] [dict get $row_current $row]
    } else {
        square via2 $x $y 0.28
    }
}

# SUPPLY CURRENTS
# DC current at ff, 1.98 V and 85 C in mA, from an operating point of the extracted op-amp as a
# follower at 0.35 V and at 1.56 V, the larger of the two. Keys are the first unit of a row.
set row_current [dict create xdiode 0.0100 xcopy_n 0.0059 xcopy_c 0.0058 xtail 0.0236 \
    xload_ref 0.0062 mir0 0.0237 sink0 0.0385 xbias_n 0.0182 xres_p 0.0061 xres_n 0.0058]
set m7_current 0.899
set m6_current 0.899
set spine_current 0.073
set vss_spine_current 0.063

# ROWS
# A row is a list of units placed left to right with their guard rings merged, right edge at
# x = 0 and bottom at y.

set leftmost 0.0

proc row {units y} {
    global leftmost
    set width 0.0
    foreach unit $units {
        lassign $unit name model w l nf
        set width [expr {$width + [cell_width $model $l $nf] - 0.53}]
    }
    set x [expr {-$width - 0.53}]
    set leftmost [expr {min($leftmost, $x)}]
    foreach unit $units {
        lassign $unit name model w l nf
        set x [expr {$x + [mos $name $model $w $l $nf $x $y] - 0.53}]
    }
}

# Matched row: pattern of A, B and D (dummy) units. nets holds the source, drain and gate of
# A and B, the body, and the side of each gate bar.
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

    # source and drain tracks, then the body if no track carries it
    set track_nets {}
    foreach key {As Ad Bs Bd} {
        set net [dict get $nets $key]
        if {[lsearch $track_nets $net] < 0} {lappend track_nets $net}
    }
    set body [dict get $nets body]
    if {[lsearch $track_nets $body] < 0} {lappend track_nets $body}
    set first ${prefix}0
    set last $prefix[expr {[llength $pattern] - 1}]
    set heights [track_heights $first [llength $track_nets]]
    foreach net $track_nets height $heights {
        dict set track $net $height
        to_spine $net [expr {[field $first left] + 0.5}] $height 0.3 $first
    }
    ring_ties $first $last [dict get $track $body]

    # gates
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
        gate_bar $name [dict get $nets ${kind}side]
    }
    foreach kind {A B} {
        set side [dict get $nets ${kind}side]
        to_spine [dict get $nets ${kind}g] [expr {[field $first left] + 0.5}] [gate_y $first $side] 0.29
    }
}

# Plain row of bias devices, each {name model w l nf source drain gate}, sharing one body.
proc plain {devices_in_row body y} {
    set units {}
    foreach device $devices_in_row {
        lassign $device name model w l nf
        lappend units [list $name $model $w $l $nf]
    }
    row $units $y
    set track_nets {}
    foreach device $devices_in_row {
        foreach net [lrange $device 5 6] {
            if {[lsearch $track_nets $net] < 0} {lappend track_nets $net}
        }
    }
    if {[lsearch $track_nets $body] < 0} {lappend track_nets $body}
    set first [lindex $devices_in_row 0 0]
    set last [lindex $devices_in_row end 0]
    foreach net $track_nets height [track_heights $first [llength $track_nets]] {
        dict set track $net $height
        to_spine $net [expr {[field $first left] + 0.5}] $height 0.3 $first
    }
    ring_ties $first $last [dict get $track $body]
    set gates {}
    foreach device $devices_in_row {
        lassign $device name model w l nf source drain gate
        stripes $name 0 [dict get $track $source]
        stripes $name 1 [dict get $track $drain]
        gate_bar $name top
        if {[lsearch $gates $gate] < 0} {lappend gates $gate}
    }
    if {[llength $gates] != 1} {
        error "row of $first mixes gates: $gates"
    }
    to_spine [lindex $gates 0] [expr {[field $first left] + 0.5}] [gate_y $first top] 0.29
}

# OUTPUT STAGE
# Rail and OUT straps alternate across an output-stage row. Each strap is 1 um of metal2 and
# meets its riser through a via2 array that holds the whole device's current, and every rail
# strap ties both sides of the device's ring.
proc output_straps {name heights rail_net rail_x current} {
    global out_x
    set share [expr {$current / ([llength $heights] / 2)}]
    set strap 1
    foreach {rail_y out_y} $heights {
        stripes $name 0 $rail_y
        stripes $name 1 $out_y
        hwire metal2 [expr {[field $name left] + 0.1}] [expr {$rail_x + 0.6}] $rail_y 1.0
        stripe_via [expr {[field $name left] + 0.265}] $rail_y
        stripe_via [expr {[field $name right] - 0.265}] $rail_y
        junction "$name $rail_net $strap" via2 [expr {$rail_x - 0.6}] [expr {$rail_y - 0.5}] \
            [expr {$rail_x + 0.6}] [expr {$rail_y + 0.5}] $share
        hwire metal2 [expr {[field $name left] + 0.5}] [expr {$out_x + 0.6}] $out_y 1.0
        junction "$name OUT $strap" via2 [expr {$out_x - 0.6}] [expr {$out_y - 0.5}] \
            [expr {$out_x + 0.6}] [expr {$out_y + 0.5}] $share
        incr strap
    }
}

# Tap ring of 0.6 um diffusion with li and metal1 all round, contacted on every side short of
# the corners; an n-type ring sits in its own N-well band. x1 to y2 bound the diffusion.
proc tap_ring {kind x1 y1 x2 y2} {
    set band 0.6
    if {$kind eq "p"} {
        lassign {psubdiff psc} diffusion contact
    } else {
        lassign {nsubdiff nsc} diffusion contact
        set grow 0.4
        foreach {u1 v1 u2 v2} [list \
                $x1 $y1 $x2 [expr {$y1 + $band}] $x1 [expr {$y2 - $band}] $x2 $y2 \
                $x1 $y1 [expr {$x1 + $band}] $y2 [expr {$x2 - $band}] $y1 $x2 $y2] {
            rect nwell [expr {$u1 - $grow}] [expr {$v1 - $grow}] [expr {$u2 + $grow}] [expr {$v2 + $grow}]
        }
    }
    foreach layer [list $diffusion li metal1] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $band}]
        rect $layer $x1 [expr {$y2 - $band}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $band}] $y2
        rect $layer [expr {$x2 - $band}] $y1 $x2 $y2
    }
    set half [expr {$band / 2.0}]
    foreach layer [list $contact mcon] {
        hwire $layer [expr {$x1 + 1.2}] [expr {$x2 - 1.2}] [expr {$y1 + $half}] 0.17
        hwire $layer [expr {$x1 + 1.2}] [expr {$x2 - 1.2}] [expr {$y2 - $half}] 0.17
        vwire $layer [expr {$x1 + $half}] [expr {$y1 + 1.2}] [expr {$y2 - 1.2}] 0.17
        vwire $layer [expr {$x2 - $half}] [expr {$y1 + 1.2}] [expr {$y2 - 1.2}] 0.17
    }
}

# TOP CELL
drc off
units microns
snap internal
load opamp
box values 0 0 0 0
set pmos sky130_fd_pr__pfet_01v8_lvt
set nmos sky130_fd_pr__nfet_01v8

# BIAS REFERENCE, PMOS
set y 0.0
foreach device [list \
        [list xdiode $pmos 4 1 1 VDDA IBIAS IBIAS] \
        [list xcopy_n $pmos 2 1 1 VDDA bias_n IBIAS] \
        [list xcopy_c $pmos 2 1 1 VDDA cascode_n IBIAS] \
        [list xtail $pmos 4.5 1 2 VDDA tail IBIAS] \
        [list xload_ref $pmos 16 1 1 VDDA load_gate load_gate] \
        [list xrep_p $pmos 8.5 2 8 cascode_head cascode_p cascode_p]] {
    set y [expr {$y - [cell_height $pmos [lindex $device 2]]}]
    plain [list $device] VDDA $y
}

# FOLDING MIRROR AND PMOS CASCODES
set y [expr {$y - [cell_height $pmos 9]}]
matched "pmos mirror (A xmir_p, B xmir_n)" mir $pmos 9 2 2 {D A B B A D} $y \
    {As VDDA Ad source_p Ag mirror Aside top Bs VDDA Bd source_n Bg mirror Bside top body VDDA}
set y [expr {$y - [cell_height $pmos 12]}]
matched "pmos cascodes (A xcasp_p, B xcasp_n)" casp $pmos 12 2 4 {D A B B A D} $y \
    {As source_p Ad stage1 Ag cascode_p Aside top Bs source_n Bd mirror Bg cascode_p Bside top body VDDA}

# INPUT PAIR
# The tail's own well is spaced from the VDDA well. Both rows put their sources, their well
# ties and their dummies on the tail strap.
set input_nets {As tail Ad fold_p Ag INP Aside top Bs tail Bd fold_n Bg INN Bside bottom body tail}
set y [expr {$y - 2.0 - [cell_height $pmos 25]}]
matched "input pair row 1 (A xin_p, B xin_n)" inu $pmos 25 3 4 {D A B B A D} $y $input_nets
set y [expr {$y - [cell_height $pmos 25]}]
matched "input pair row 2 (A xin_p, B xin_n)" inl $pmos 25 3 4 {D B A A B D} $y $input_nets

# NMOS CASCODES AND SINKS
set y [expr {$y - 2.0 - [cell_height $nmos 9]}]
matched "nmos cascodes (A xcasn_p, B xcasn_n)" casn $nmos 9 4 2 {D A B B A D} $y \
    {As fold_p Ad stage1 Ag cascode_n Aside top Bs fold_n Bd mirror Bg cascode_n Bside top body VSS}
set y [expr {$y - [cell_height $nmos 15.75]}]
matched "folding sinks (A xsink_p, B xsink_n)" sink $nmos 15.75 6 3 {D A B B A D} $y \
    {As VSS Ad fold_p Ag bias_n Aside top Bs VSS Bd fold_n Bg bias_n Bside top body VSS}

# BIAS REFERENCE, NMOS
set y [expr {$y - [cell_height $nmos 14.4]}]
plain [list \
    [list xbias_n $nmos 14.4 6 2 VSS bias_n bias_n] \
    [list xpull_p $nmos 14.4 6 2 VSS cascode_p bias_n] \
    [list xpull_l $nmos 14.4 6 2 VSS load_gate bias_n]] VSS $y
set y [expr {$y - [cell_height $nmos 12.8]}]
plain [list [list xrep_n $nmos 12.8 4 2 cascode_foot cascode_n cascode_n]] VSS $y

# BIAS RESISTORS
# Each lies along x. Its right end takes a track at its own height, its left end a track
# just above the strip. The ring's short ends are contacted over their whole length, so that
# each takes a via1 clear of the right end's track, and a metal2 loop below the strip joins
# them to the VSS spine.
# a second ring's two ties: its left side to the rail's spine on metal4 beside the device,
# its right side to the rail's far riser on metal2 at far_y
proc outer_ring_ties {name ring net far_x far_y} {
    set left [expr {[lindex $ring 0] + 0.3}]
    set y [field $name cy]
    stack $left $y metal1 metal4
    hwire metal4 [expr {[spine_x $net] - 0.3}] $left $y 0.6
    square via3 [spine_x $net] $y 0.32
    set right [expr {[lindex $ring 2] - 0.3}]
    square via1 $right $far_y 0.26
    hwire metal2 [expr {$right - 0.13}] [expr {$far_x + 0.3}] $far_y 0.4
    square via2 $far_x $far_y 0.28
}

proc resistor {name length y left_net right_net} {
    global leftmost
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $length
    select cell $name
    lassign [box values] left bottom right top
    set cover [short_of_corners [expr {$top - $bottom}]]
    delete
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $length \
        viagl $cover viagr $cover viagt 100 viagb 100
    select cell $name
    rotate 90
    select cell $name
    lassign [box values] left bottom right top
    set width [expr {$right - $left}]
    select cell $name
    move to [grid [expr {-$width}]]um [grid $y]um
    set leftmost [expr {min($leftmost, -$width)}]
    set cy [expr {$y + ($top - $bottom) / 2.0}]
    set reach [expr {$length / 2.0 + 0.9975}]
    set cx [expr {-$width / 2.0}]
    foreach net [list $left_net $right_net] x [list [expr {$cx - $reach}] [expr {$cx + $reach}]] {
        square metal1 $x $cy 0.4
        square via1 $x $cy 0.26
        square metal2 $x $cy 0.4
    }
    set above [expr {$y + 2.6}]
    vwire metal2 [expr {$cx - $reach}] $cy $above 0.3
    to_spine $left_net [expr {$cx - $reach - 0.15}] $above 0.3 $name
    to_spine $right_net [expr {$cx + $reach}] $cy 0.3 $name

    # ring ties
    set tie_y [expr {$cy - 0.45}]
    set loop_y [expr {$y - 0.5}]
    foreach x [list [expr {-$width + 0.265}] -0.265] {
        stripe_via $x $tie_y
        vwire metal2 $x $loop_y [expr {$tie_y + 0.16}] 0.32
    }
    to_spine VSS [expr {-$width + 0.115}] $loop_y
}
set y [expr {$y - 2.0 - 3.0}]
resistor xres_p 59.3 $y VDDA cascode_head
set y [expr {$y - 5.0}]
resistor xres_n 49.3 $y VSS cascode_foot
set left_bottom $y

# SECOND STAGE
# M7 on top, the Cc units below it, M6 at the bottom. Their supply and output tracks leave to
# the right, and their gates reach the channel on metal4. A second ring encloses each output
# device (P+ on VSS around M7's N-well, an N-well on VDDA around M6), tied on its left to its
# spine on metal4 and on its right to a riser of its own beside the output riser.
set x2 [expr {$channel_right + 5.5}]
set stack_x [expr {$x2 - 3.0}]
set m7_height [cell_height $pmos 24]
set m7_top -2.5
set m7_width [mos xm7 $pmos 24 1 80 $x2 [expr {$m7_top - $m7_height}]]
set m7_bottom [field xm7 bottom]
set m7_ring [list [expr {[field xm7 left] - 1.6}] [expr {$m7_bottom - 1.6}] \
    [expr {[field xm7 right] + 1.6}] [expr {[field xm7 top] + 1.6}]]
set cc_pitch 27.86
set cc_x [expr {$x2 + 8.0}]
set m7_vdda_x [expr {[lindex $m7_ring 2] + 1.2}]
set out_x [expr {max($m7_vdda_x + 2.0, $cc_x + 3 * $cc_pitch + 26.86 + 0.6)}]
set far_vss_x [expr {$out_x + 2.0}]
set far_vdda_x [expr {$out_x + 3.5}]

set heights [track_heights xm7 6]
output_straps xm7 $heights VDDA $m7_vdda_x $m7_current
set m7_out_top [lindex $heights end]
set m7_vdda_bottom [lindex $heights 0]

set load_y [gate_bar xm7 top]
hwire metal2 [expr {$stack_x - 0.3}] [expr {[field xm7 right] - 0.5}] $load_y 0.29
stack $stack_x $load_y metal2 metal4
hwire metal4 [expr {[spine_x load_gate] - 0.3}] $stack_x $load_y 0.6
square via3 [spine_x load_gate] $load_y 0.32

tap_ring p {*}$m7_ring
set m7_far_y [expr {[field xm7 top] + 0.6}]
outer_ring_ties xm7 $m7_ring VSS $far_vss_x $m7_far_y

# Cc units
# Bottom plates (OUT) share one metal3 sheet that reaches the output riser. Top plates (comp)
# meet on a metal4 strap between the two rows, clear of each unit's bottom-plate strip.
set cc_bottom [expr {$m7_bottom - 4.0 - 52.4}]
set strap_y [expr {$cc_bottom + 26.2}]
set unit 1
foreach row_y [list $cc_bottom [expr {$cc_bottom + 27.0}]] {
    for {set column 0} {$column < 4} {incr column} {
        set ux [expr {$cc_x + $column * $cc_pitch}]
        box values [grid $ux]um [grid $row_y]um [grid $ux]um [grid $row_y]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcc$unit w 25 l 25
        select cell xcc$unit
        move to [grid $ux]um [grid $row_y]um
        if {$row_y == $cc_bottom} {
            vwire metal4 [expr {$ux + 12.7}] [expr {$row_y + 24.9}] $strap_y 0.6
        } else {
            vwire metal4 [expr {$ux + 12.7}] $strap_y [expr {$row_y + 0.5}] 0.6
        }
        incr unit
    }
}
rect metal3 $cc_x $cc_bottom [expr {$out_x + 0.6}] [expr {$cc_bottom + 52.4}]

# M6, with Rz above its left end
set m6_height [cell_height $nmos 20]
set m6_bottom [expr {$cc_bottom - 4.0 - $m6_height}]
set m6_width [mos xm6 $nmos 20 0.3 70 $x2 $m6_bottom]
set m6_ring [list [expr {[field xm6 left] - 1.8}] [expr {$m6_bottom - 1.8}] \
    [expr {[field xm6 right] + 1.8}] [expr {[field xm6 top] + 1.8}]]
set m6_vss_x [expr {[lindex $m6_ring 2] + 1.6}]
set heights [track_heights xm6 4]
output_straps xm6 $heights VSS $m6_vss_x $m6_current
set m6_vss_top [lindex $heights end-1]
set m6_out_bottom [lindex $heights 1]

set stage1_y [gate_bar xm6 top]
# The bottom pads are too small on their own at l = 0.3 um.
gate_bar xm6 bottom 1
hwire metal2 [expr {$stack_x - 0.3}] [expr {[field xm6 right] - 0.5}] $stage1_y 0.29
stack $stack_x $stage1_y metal2 metal4
hwire metal4 [expr {[spine_x stage1] - 0.3}] $stack_x $stage1_y 0.6
square via3 [spine_x stage1] $stage1_y 0.32

tap_ring n {*}$m6_ring
set m6_far_y [expr {[field xm6 bottom] - 0.6}]
outer_ring_ties xm6 $m6_ring VDDA $far_vdda_x $m6_far_y

# Rz, a straight strip from stage1 up to the comp strap. Its ring's sides are joined by a
# metal2 loop over its top, and its left side reaches the VSS spine on metal4.
set rz_x [expr {$x2 + 3.0}]
set rz_length 10.6
set rz_cy [expr {$strap_y - $rz_length / 2.0 - 0.9975}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xrz l $rz_length
select cell xrz
lassign [box values] left bottom right top
set rz_cover [short_of_corners [expr {$top - $bottom}]]
set rz_end_cover [short_of_corners [expr {$right - $left}]]
delete
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xrz l $rz_length \
    viagl $rz_cover viagr $rz_cover viagt $rz_end_cover viagb $rz_end_cover
select cell xrz
lassign [box values] left bottom right top
set rz_cx [expr {$rz_x + ($right - $left) / 2.0}]
set rz_bottom [expr {$rz_cy - ($top - $bottom) / 2.0}]
move to [grid $rz_x]um [grid $rz_bottom]um
stack $rz_cx $strap_y metal1 metal4
hwire metal4 $rz_cx [expr {$cc_x + 3 * $cc_pitch + 13.0}] $strap_y 1.0
set rz_foot [expr {$rz_cy - $rz_length / 2.0 - 0.9975}]
stack $rz_cx $rz_foot metal1 metal2
vwire metal2 $rz_cx $rz_foot $stage1_y 0.4

set rz_left [expr {$rz_x + 0.265}]
set rz_right [expr {$rz_x + $right - $left - 0.265}]
set rz_reach [expr {($top - $bottom - 0.53 - 0.17) * $rz_cover / 200.0 - 0.2}]
set rz_high [expr {$rz_cy + $rz_reach}]
set rz_low [expr {$rz_cy - $rz_reach}]
set rz_loop [expr {$rz_bottom + $top - $bottom + 0.5}]
stripe_via $rz_left $rz_low
foreach x [list $rz_left $rz_right] {
    stripe_via $x $rz_high
    vwire metal2 $x [expr {$rz_high - 0.16}] $rz_loop 0.32
}
vwire metal2 $rz_left [expr {$rz_low - 0.16}] $rz_high 0.32
hwire metal2 [expr {$rz_left - 0.16}] [expr {$rz_right + 0.16}] $rz_loop 0.32
stack $rz_left $rz_cy metal2 metal4
hwire metal4 [expr {[spine_x VSS] - 0.3}] $rz_left $rz_cy 0.6
square via3 [spine_x VSS] $rz_cy 0.32

# output riser
vwire metal3 $out_x [expr {$m6_out_bottom - 0.5}] [expr {$m7_out_top + 0.5}] 1.2

# SUPPLY RAILS
# Each output device's riser meets its rail through a via3 array.
set left_edge [expr {$leftmost - 1.0}]
set right_edge [expr {$far_vdda_x + 1.5}]
set top_rail 2.0
set bottom_rail [expr {min($left_bottom, [lindex $m6_ring 1] - 0.4) - 2.0}]
set vdda_y [expr {$top_rail + 1.5}]
set vss_y [expr {$bottom_rail - 1.5}]
hwire metal4 $left_edge $right_edge $vdda_y 3.0
hwire metal4 $left_edge $right_edge $vss_y 3.0
vwire metal3 $m7_vdda_x [expr {$m7_vdda_bottom - 0.5}] [expr {$top_rail + 2.8}] 1.2
junction "xm7 VDDA riser" via3 [expr {$m7_vdda_x - 0.6}] [expr {$top_rail + 0.2}] \
    [expr {$m7_vdda_x + 0.6}] [expr {$top_rail + 2.8}] $m7_current
vwire metal3 $m6_vss_x [expr {$bottom_rail - 2.8}] [expr {$m6_vss_top + 0.5}] 1.2
junction "xm6 VSS riser" via3 [expr {$m6_vss_x - 0.6}] [expr {$bottom_rail - 2.8}] \
    [expr {$m6_vss_x + 0.6}] [expr {$bottom_rail - 0.2}] $m6_current

# the outer rings' own risers
vwire metal3 $far_vss_x [expr {$bottom_rail - 2.5}] [expr {$m7_far_y + 0.3}] 0.6
square via3 $far_vss_x $vss_y 0.32
vwire metal3 $far_vdda_x [expr {$m6_far_y - 0.3}] [expr {$top_rail + 2.5}] 0.6
square via3 $far_vdda_x $vdda_y 0.32

# spines, and the supply spines onto the rails
foreach net $spine_nets {
    vwire metal3 [spine_x $net] [expr {$bottom_rail - 2.5}] [expr {$top_rail + 2.5}] 0.6
}
vwire metal3 [spine_x VDDA] [expr {$top_rail + 0.2}] [expr {$top_rail + 2.8}] 1.0
junction "VDDA spine" via3 [expr {[spine_x VDDA] - 0.5}] [expr {$top_rail + 0.2}] \
    [expr {[spine_x VDDA] + 0.5}] [expr {$top_rail + 2.8}] $spine_current
vwire metal3 [spine_x VSS] [expr {$bottom_rail - 2.8}] [expr {$bottom_rail - 0.2}] 1.0
junction "VSS spine" via3 [expr {[spine_x VSS] - 0.5}] [expr {$bottom_rail - 2.8}] \
    [expr {[spine_x VSS] + 0.5}] [expr {$bottom_rail - 0.2}] $vss_spine_current

# PORTS AND PROBED NETS
set label_y [expr {$top_rail - 0.5}]
pin INP metal3 [spine_x INP] $label_y 1
pin INN metal3 [spine_x INN] $label_y 2
pin OUT metal3 $out_x [expr {$m7_out_top - 1.0}] 3
pin IBIAS metal3 [spine_x IBIAS] $label_y 4
pin VDDA metal4 [expr {$right_edge - 2.0}] $vdda_y 5
pin VSS metal4 [expr {$right_edge - 2.0}] $vss_y 6
pin stage1 metal3 [spine_x stage1] $label_y

# OUTPUT
select top cell
puts "opamp area: [box width] x [box height] um"
junction_table opamp
gds write opamp.gds
quit -noprompt
