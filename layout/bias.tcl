source ../../layout/draw.tcl

# DC PATH CURRENTS
# Branch currents in mA of the extracted bias (build/extracted/bias.spice) at ff, 1.98 V and
# 85 C, with the op-amp's bias diode on IOPA, read at the end of a 200 us transient. The bias
# draws 23.6 uA from VDDA and returns 33.9 uA to VSS.
set i_reference 0.00393
set i_degenerated 0.00094
set i_output 0.00511
set i_nb_pmos 0.00589
set i_pg_pmos 0.00567
set i_pg 0.01133
set i_startup 0.00052

# HELPERS
# Every coordinate is in um, with the centre of the NMOS row at y = 0.

# Two-cut via1 or via2 on a DC path, with pads on both metals, stacked in y (v) or in x (h).
proc dc_via {name layer x y current {direction v}} {
    if {$layer eq "via1"} {
        lassign {metal1 metal2 0.26 0.58 0.03} lower upper narrow long margin
    } else {
        lassign {metal2 metal3 0.28 0.68 0.045} lower upper narrow long margin
    }
    if {$direction eq "v"} {
        set half_x [expr {$narrow / 2.0}]
        set half_y [expr {$long / 2.0}]
    } else {
        set half_x [expr {$long / 2.0}]
        set half_y [expr {$narrow / 2.0}]
    }
    foreach metal [list $lower $upper] {
        rect $metal [expr {$x - $half_x - $margin}] [expr {$y - $half_y - $margin}] \
            [expr {$x + $half_x + $margin}] [expr {$y + $half_y + $margin}]
    }
    junction $name $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}] $current
}

# DEVICE PLACEMENT
# Each device is one finger with its own guard ring, contacted on all four sides, and one gate
# contact on top. The offsets below are those of the kit generator's cells: the channel sits
# 0.155 um (NMOS) or 0.18 um (PMOS) below the cell centre, and the gate's metal pad 0.16 um or
# 0.205 um above the channel.

set generated [dict create]
set devices [dict create]

proc place {name model x y w l} {
    global generated devices
    set key "$model $w $l"
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sky130::$model w $w l $l nf 1 guard 1 \
            glc 1 grc 1 gtc 1 gbc 1 topc 1 botc 0]
    }
    box values 0 0 0 0
    getcell [dict get $generated $key] child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    if {[string match *nfet* $model]} {
        set shift -0.155
        set padgap 0.16
        set ring [expr {$w / 2.0 + 0.63}]
    } else {
        set shift -0.18
        set padgap 0.205
        set ring [expr {$w / 2.0 + 0.655}]
    }
    set bottom [expr {$y + $shift - $w / 2.0}]
    set top [expr {$y + $shift + $w / 2.0}]
    dict set devices $name [dict create x $x y $y w $w l $l bottom $bottom top $top \
        padbottom [expr {$top + $padgap}] padtop [expr {$top + $padgap + 0.23}] \
        ringbottom [expr {$y - $ring}] ringtop [expr {$y + $ring}]]
}

proc field {name key} {
    global devices
    return [dict get $devices $name $key]
}

# x of the centre of a diffusion contact stripe, side left or right
proc stripe {name side} {
    set offset [expr {[field $name l] / 2.0 + 0.145}]
    if {$side eq "left"} {
        return [expr {[field $name x] - $offset}]
    }
    return [expr {[field $name x] + $offset}]
}

# metal1 from a stripe's end to a level outside the channel
proc extend {name side level} {
    set x [stripe $name $side]
    if {$level < [field $name bottom]} {
        rect metal1 [expr {$x - 0.115}] $level [expr {$x + 0.115}] [expr {[field $name bottom] + 0.1}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {[field $name top] - 0.1}] [expr {$x + 0.115}] $level
    }
}

# metal1 between a stripe and the gate pad: diode or tied-off dummy
proc tie {name side} {
    set x [stripe $name $side]
    set inner [expr {[field $name l] / 2.0 - 0.1}]
    if {$side eq "left"} {
        rect metal1 [expr {$x - 0.115}] [expr {[field $name top] - 0.05}] [expr {[field $name x] - $inner}] [field $name padtop]
    } else {
        rect metal1 [expr {[field $name x] + $inner}] [expr {[field $name top] - 0.05}] [expr {$x + 0.115}] [field $name padtop]
    }
}

# via1 on the gate pad, returns the via's centre y; a diode's pad carries its drain current
proc gate_via {name {current 0}} {
    set x [field $name x]
    set bottom [field $name padbottom]
    set y [expr {$bottom + 0.23}]
    if {$current > 0} {
        rect metal1 [expr {$x - 0.35}] $bottom [expr {$x + 0.35}] [expr {$bottom + 0.45}]
        dc_via "$name pad" via1 $x $y $current h
    } else {
        rect metal1 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.45}]
        stack $x $y metal1 metal2
    }
    return $y
}

# via1 on a diffusion stripe
proc stripe_via {name side y {current 0}} {
    if {$current > 0} {
        dc_via "$name $side" via1 [stripe $name $side] $y $current
    } else {
        stack [stripe $name $side] $y metal1 metal2
    }
}

# Ring side strapped to its rail: contacts along the side's li short of the corners, under a
# metal1 strap that runs on to the rail.
proc ring_strap {x y1 y2 rail_y} {
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $rail_y) - 0.115}] \
        [expr {$x + 0.115}] [expr {max($y2, $rail_y) + 0.115}]
}

# TOP CELL
load bias
box values 0 0 0 0

# NMOS ROW
# A reference, B degenerated, C output, D dummy. Each group's centroid is unit 9.
# The output units are 4 um wider and sit 2.04 um lower, so that their gate pads line up with
# the others. The offset is six ring contact pitches, since a shared ring side whose contacts
# are not aligned breaks licon.2.
set nmos_order {D B B B C B B A B A B A B B C B B B D}
set nmos_pitch 5.43
set unit 0
foreach kind $nmos_order {
    if {$kind eq "C"} {
        place n$unit sky130_fd_pr__nfet_01v8 [expr {$unit * $nmos_pitch}] -2.04 20 4
    } else {
        place n$unit sky130_fd_pr__nfet_01v8 [expr {$unit * $nmos_pitch}] 0 16 4
    }
    incr unit
}
set nmos_last [expr {$unit - 1}]
set row_centre [expr {9 * $nmos_pitch}]
puts "nmos row: $nmos_order (A reference, B degenerated, C output, D dummy)"

# NMOS RAILS AND BUSES
# The rail runs along the ring bottom of the taller output units, on its own li1 under the
# shorter ones.
set vss_rail [field n4 ringbottom]
set row_left [expr {-$nmos_pitch / 2.0}]
set row_right [expr {$nmos_last * $nmos_pitch + $nmos_pitch / 2.0}]
set spine_x -4.0
rect li1 [expr {$row_left + 0.085}] [expr {$vss_rail - 0.085}] [expr {$row_right - 0.085}] [expr {$vss_rail + 0.085}]
rect mcon [expr {$row_left + 0.085}] [expr {$vss_rail - 0.085}] [expr {$row_right - 0.085}] [expr {$vss_rail + 0.085}]
rect metal1 [expr {$spine_x - 0.3}] [expr {$vss_rail - 0.115}] [expr {$row_right - 0.025}] [expr {$vss_rail + 0.115}]

# row ring's outer sides down to the rail
set nmos_ring_top [field n0 ringtop]
foreach x [list $row_left $row_right] {
    ring_strap $x [expr {-$nmos_ring_top + 0.3}] [expr {$nmos_ring_top - 0.3}] $vss_rail
}

set iopa_y -5.0
set rs_y -2.0
set pg_y 1.0
set bus_width 0.8

set unit 0
set first_c -1
foreach kind $nmos_order {
    set name n$unit
    switch $kind {
        D {
            extend $name left $vss_rail
            extend $name right $vss_rail
            tie $name left
        }
        A {
            extend $name left $vss_rail
            tie $name right
            set gate_y [gate_via $name $i_reference]
        }
        B {
            stripe_via $name left $rs_y $i_degenerated
            stripe_via $name right $pg_y $i_degenerated
            set gate_y [gate_via $name]
        }
        C {
            extend $name left $vss_rail
            stripe_via $name right $iopa_y $i_output
            set gate_y [gate_via $name]
            if {$first_c < 0} {set first_c $unit}
            set last_c $unit
        }
    }
    incr unit
}
set first_active_x [field n1 x]
set last_active_x [field n[expr {$nmos_last - 1}] x]
set half_bus [expr {$bus_width / 2.0}]
hwire metal2 [expr {[stripe n$first_c right] - $half_bus}] [expr {[stripe n$last_c right] + $half_bus}] $iopa_y $bus_width
hwire metal2 [expr {[stripe n1 left] - $half_bus}] [expr {$row_right + 1.5 + $half_bus}] $rs_y $bus_width
hwire metal2 [expr {[stripe n1 left] - $half_bus}] [expr {[stripe n[expr {$nmos_last - 1}] right] + $half_bus}] $pg_y $bus_width
rect metal2 [expr {$first_active_x - 0.3}] [expr {$gate_y - 0.21}] [expr {$last_active_x + 0.3}] [expr {$gate_y + 0.21}]
set nb_gate_y $gate_y

# DEGENERATION RESISTOR
# One straight res_high_po strip under the row, turned to run along it. The end near the row's
# left half goes to VSS, the other to rs through a metal2 detour around the IOPA bus.
set resistor_y -16.0
set resistor_length 20.8
set resistor_half [expr {$resistor_length / 2.0 + 1.0}]
box values 0 0 0 0
getcell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l $resistor_length guard 1 \
    glc 1 grc 1 gtc 1 gbc 1] 90 child 0 0 parent [grid $row_centre]um [grid $resistor_y]um
identify xrs
set resistor_left [expr {$row_centre - $resistor_half}]
set resistor_right [expr {$row_centre + $resistor_half}]
rect metal1 [expr {$resistor_left - 0.4}] [expr {$resistor_y + 0.3}] [expr {$resistor_left + 0.4}] $vss_rail
dc_via "xrs rs" via1 $resistor_right $resistor_y $i_pg
set detour_x [expr {$row_right + 1.2}]
hwire metal2 [expr {$resistor_right - 0.2}] [expr {$detour_x + 0.2}] $resistor_y 0.4
vwire metal2 $detour_x [expr {$resistor_y - 0.2}] [expr {$rs_y + 0.2}] 0.4

# resistor's ring, both ends to the rail
set resistor_ring_x [expr {$resistor_half + 1.645}]
foreach x [list [expr {$row_centre - $resistor_ring_x}] [expr {$row_centre + $resistor_ring_x}]] {
    ring_strap $x [expr {$resistor_y - 1.1}] [expr {$resistor_y + 1.1}] $vss_rail
}

# PMOS PAIR
# A xmp1, B xmp2, D dummy, split into two units each and placed ABBA.
set pmos_order {D A B B A D}
set pmos_pitch 3.43
set pmos_y 16.0
set unit 0
foreach kind $pmos_order {
    place p$unit sky130_fd_pr__pfet_01v8_lvt [expr {$row_centre + ($unit - 2.5) * $pmos_pitch}] $pmos_y 7.5 2
    incr unit
}
set pmos_last [expr {$unit - 1}]
puts "pmos pair: $pmos_order (A xmp1, B xmp2, D dummy)"

set vdda_rail [field p0 ringbottom]
set nb_y $pmos_y
set unit 0
foreach kind $pmos_order {
    set name p$unit
    switch $kind {
        D {
            extend $name left $vdda_rail
            extend $name right $vdda_rail
            tie $name left
        }
        A {
            extend $name left $vdda_rail
            stripe_via $name right $nb_y $i_nb_pmos
            set pg_gate_y [gate_via $name]
        }
        B {
            extend $name left $vdda_rail
            tie $name right
            set pg_gate_y [gate_via $name $i_pg_pmos]
        }
    }
    incr unit
}

# START-UP
# Two long pull-ups in series, abutted in one well. The sense device sits to their right, with
# the kick device above it in the same column and ring.
set pullup_x 8.0
set pullup_y [expr {$vdda_rail + 0.93}]
place xmspa sky130_fd_pr__pfet_01v8 $pullup_x $pullup_y 0.55 20
place xmspb sky130_fd_pr__pfet_01v8 $pullup_x [expr {$pullup_y + 1.86}] 0.55 20
set sense_x 23.0
set sense_y 15.0
place xmsd sky130_fd_pr__nfet_01v8 $sense_x $sense_y 4 0.5

# VDDA RAIL
set pmos_left [expr {[field p0 x] - $pmos_pitch / 2.0}]
set pmos_right [expr {[field p$pmos_last x] + $pmos_pitch / 2.0}]
set pullup_left [expr {$pullup_x - 10.715}]
set pullup_right [expr {$pullup_x + 10.715}]
rect mcon [expr {$pmos_left + 0.085}] [expr {$vdda_rail - 0.085}] [expr {$pmos_right - 0.085}] [expr {$vdda_rail + 0.085}]
rect mcon [expr {$pullup_left + 0.085}] [expr {$vdda_rail - 0.085}] [expr {$pullup_right - 0.085}] [expr {$vdda_rail + 0.085}]
rect metal1 [expr {$pullup_left - 0.085}] [expr {$vdda_rail - 0.115}] [expr {$pmos_right + 0.085}] [expr {$vdda_rail + 0.115}]
extend xmspa left $vdda_rail

# well rings' outer sides down to the rail
set pmos_ring_top [field p0 ringtop]
foreach x [list $pmos_left $pmos_right] {
    ring_strap $x [expr {$vdda_rail + 0.3}] [expr {$pmos_ring_top - 0.3}] $vdda_rail
}
set pullup_ring_top [field xmspb ringtop]
foreach x [list $pullup_left $pullup_right] {
    ring_strap $x [expr {$vdda_rail + 0.3}] [expr {$pullup_ring_top - 0.3}] $vdda_rail
}

# VSS SPINE
# Runs up the left edge from the NMOS rail to the start-up devices. The pull-up gates reach it
# on metal2, over the strap of their ring.
set sense_vss_y [expr {$sense_y + 1.3}]
rect metal1 [expr {$spine_x - 0.3}] $vss_rail [expr {$spine_x + 0.3}] [expr {$sense_vss_y + 0.2}]
foreach name {xmspa xmspb} {
    set y [expr {([field $name padbottom] + [field $name padtop]) / 2.0}]
    stack $spine_x $y metal1 metal2
    stack [expr {$pullup_left + 1.7}] $y metal1 metal2
    hwire metal2 $spine_x [expr {$pullup_left + 1.7}] $y 0.3
}
dc_via "VSS spine" via1 $spine_x $sense_vss_y $i_startup
stripe_via xmsd left $sense_vss_y $i_startup
hwire metal2 $spine_x [stripe xmsd left] $sense_vss_y 0.3

# SU AND SU_MID
# su_mid joins the pull-ups' facing stripes straight across their shared ring side, clear of
# the ring's right strap.
set su_mid_x [expr {[stripe xmspa right] + 0.135}]
rect metal1 [expr {$su_mid_x - 0.15}] [expr {[field xmspa bottom] + 0.1}] [expr {$su_mid_x + 0.15}] [expr {[field xmspb top] - 0.1}]

set su_y [expr {[field xmspb bottom] + 0.22}]
set su_riser_x [expr {$sense_x + 0.95}]
stripe_via xmspb left $su_y $i_startup
stripe_via xmsd right $su_y $i_startup
hwire metal2 [stripe xmspb left] [expr {$su_riser_x + 0.3}] $su_y 0.3

# NB BETWEEN THE ROWS
vwire metal2 $row_centre [expr {$nb_gate_y - 0.2}] [expr {$nb_y + 0.2}] 0.4
hwire metal2 [expr {[field p0 x] + 1.2 - $half_bus}] [expr {[stripe p[expr {$pmos_last - 1}] right] + $half_bus}] $nb_y $bus_width
set sense_gate_y [gate_via xmsd]
hwire metal2 [expr {$sense_x - 0.15}] [expr {[field p0 x] + 1.35}] $sense_gate_y 0.3
vwire metal2 [expr {[field p0 x] + 1.2}] [expr {$nb_y - 0.15}] [expr {$sense_gate_y + 0.15}] 0.3

# PG BETWEEN THE ROWS
set pg_riser_x [expr {$pmos_right + 1.3}]
set pg_left_x [expr {[field p0 x] + 1.7}]
rect metal2 [expr {$pg_left_x - 0.15}] [expr {$pg_gate_y - 0.21}] [expr {$pg_riser_x + 0.3}] [expr {$pg_gate_y + 0.21}]
dc_via "pg riser low" via2 $pg_riser_x $pg_y $i_pg
dc_via "pg riser high" via2 $pg_riser_x $pg_gate_y $i_pg h
vwire metal3 $pg_riser_x [expr {$pg_y - 0.16}] [expr {$pg_gate_y + 0.16}] 0.32

# KICK DEVICE
# Source to the spine, gate to su through a metal3 riser, drain to the PMOS gate bus.
place xmsk sky130_fd_pr__nfet_01v8 $sense_x [expr {$sense_y + 3.76}] 1 0.5
set kick_vss_y [expr {[field xmsk y] - 0.16}]
rect metal1 [expr {$spine_x - 0.3}] $sense_vss_y [expr {$spine_x + 0.3}] [expr {$kick_vss_y + 0.2}]
stack $spine_x $kick_vss_y metal1 metal2
stripe_via xmsk left $kick_vss_y
hwire metal2 [expr {$spine_x - 0.15}] [expr {[stripe xmsk left] + 0.15}] $kick_vss_y 0.3

set kick_gate_y [gate_via xmsk]
hwire metal2 [expr {$sense_x - 0.15}] [expr {$su_riser_x + 0.3}] $kick_gate_y 0.3
stack $su_riser_x $su_y metal2 metal3
stack $su_riser_x $kick_gate_y metal2 metal3
vwire metal3 $su_riser_x [expr {$su_y - 0.16}] [expr {$kick_gate_y + 0.16}] 0.32

set kick_drain_y [expr {[field xmsk y] - 0.36}]
stripe_via xmsk right $kick_drain_y
hwire metal2 [expr {[stripe xmsk right] - 0.15}] [expr {$pg_left_x + 0.15}] $kick_drain_y 0.3
vwire metal2 $pg_left_x [expr {$kick_drain_y - 0.15}] [expr {$pg_gate_y + 0.15}] 0.3

# Sense and kick ring, both sides to the VSS line
set sense_ring_left [expr {$sense_x - 0.965}]
set sense_ring_right [expr {$sense_x + 0.965}]
set sense_ring_bottom [field xmsd ringbottom]
set sense_ring_top [field xmsk ringtop]
foreach x [list $sense_ring_left $sense_ring_right] {
    ring_strap $x [expr {$sense_ring_bottom + 0.3}] [expr {$sense_ring_top - 0.3}] $sense_vss_y
    stack $x $sense_vss_y metal1 metal2
}
hwire metal2 [stripe xmsd left] $sense_ring_right $sense_vss_y 0.3

# PORTS AND PROBED NETS
pin VDDA metal1 [expr {$pullup_right + 5.0}] $vdda_rail 1
pin VSS metal1 $spine_x 0 2
pin IOPA metal2 $row_centre $iopa_y 3
pin pg metal2 [expr {$pg_riser_x - 1.0}] $pg_gate_y

# OUTPUT
select top cell
units microns
puts "bias area: [box width] x [box height] um"
junction_table bias
gds write bias.gds
quit -noprompt
