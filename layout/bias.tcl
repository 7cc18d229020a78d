# HELPERS
# Every coordinate is in um on the 5 nm grid, with the centre of the NMOS row at y = 0.

proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# A contact with its metal on both sides grown to the kit's enclosure in every direction
proc via {layer x y} {
    if {$layer eq "via1"} {
        set cut 0.26
        set lower metal1
        set upper metal2
        set pad 0.32
    } else {
        set cut 0.28
        set lower metal2
        set upper metal3
        set pad 0.37
    }
    foreach {metal size} [list $lower $pad $upper $pad $layer $cut] {
        set half [expr {$size / 2.0}]
        rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# DEVICE PLACEMENT
# Each device is one finger with its own guard ring and one gate contact on top. The offsets
# below are those of the kit generator's cells: the channel sits 0.155 um (NMOS) or 0.18 um
# (PMOS) below the cell centre, and the gate's metal pad 0.16 um or 0.205 um above the channel.

set generated [dict create]
set devices [dict create]

proc place {name model x y w l} {
    global generated devices
    set key "$model $w $l"
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sky130::$model w $w l $l nf 1 guard 1 topc 1 botc 0]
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

# via1 on the gate pad, returns the via's centre y
proc gate_via {name} {
    set x [field $name x]
    set bottom [field $name padbottom]
    rect metal1 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.45}]
    via via1 $x [expr {$bottom + 0.23}]
    return [expr {$bottom + 0.23}]
}

# via1 on a diffusion stripe
proc stripe_via {name side y} {
    via via1 [stripe $name $side] $y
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
rect viali [expr {$row_left + 0.085}] [expr {$vss_rail - 0.085}] [expr {$row_right - 0.085}] [expr {$vss_rail + 0.085}]
rect metal1 [expr {$spine_x - 0.3}] [expr {$vss_rail - 0.115}] [expr {$row_right - 0.025}] [expr {$vss_rail + 0.115}]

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
            set gate_y [gate_via $name]
        }
        B {
            stripe_via $name left $rs_y
            stripe_via $name right $pg_y
            set gate_y [gate_via $name]
        }
        C {
            extend $name left $vss_rail
            stripe_via $name right $iopa_y
            set gate_y [gate_via $name]
            if {$first_c < 0} {set first_c $unit}
            set last_c $unit
        }
    }
    incr unit
}
set first_active_x [field n1 x]
set last_active_x [field n[expr {$nmos_last - 1}] x]
wire metal2 [stripe n$first_c right] $iopa_y [stripe n$last_c right] $iopa_y $bus_width
wire metal2 [stripe n1 left] $rs_y [expr {$row_right + 1.5}] $rs_y $bus_width
wire metal2 [stripe n1 left] $pg_y [stripe n[expr {$nmos_last - 1}] right] $pg_y $bus_width
rect metal2 [expr {$first_active_x - 0.3}] [expr {$gate_y - 0.21}] [expr {$last_active_x + 0.3}] [expr {$gate_y + 0.21}]
set nb_gate_y $gate_y

# DEGENERATION RESISTOR
# One straight res_high_po strip under the row, turned to run along it. The end near the row's
# left half goes to VSS, the other to rs through a metal2 detour around the IOPA bus.
set resistor_y -16.0
set resistor_length 20.8
set resistor_half [expr {$resistor_length / 2.0 + 1.0}]
box values 0 0 0 0
getcell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l $resistor_length guard 1] 90 child 0 0 parent [grid $row_centre]um [grid $resistor_y]um
identify xrs
set resistor_left [expr {$row_centre - $resistor_half}]
set resistor_right [expr {$row_centre + $resistor_half}]
rect metal1 [expr {$resistor_left - 0.4}] [expr {$resistor_y + 0.3}] [expr {$resistor_left + 0.4}] $vss_rail
via via1 $resistor_right $resistor_y
set detour_x [expr {$row_right + 1.2}]
wire metal2 $resistor_right $resistor_y $detour_x $resistor_y 0.4
wire metal2 $detour_x $resistor_y $detour_x $rs_y 0.4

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
            stripe_via $name right $nb_y
            set pg_gate_y [gate_via $name]
        }
        B {
            extend $name left $vdda_rail
            tie $name right
            set pg_gate_y [gate_via $name]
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
rect viali [expr {$pmos_left + 0.085}] [expr {$vdda_rail - 0.085}] [expr {$pmos_right - 0.085}] [expr {$vdda_rail + 0.085}]
rect viali [expr {$pullup_left + 0.085}] [expr {$vdda_rail - 0.085}] [expr {$pullup_right - 0.085}] [expr {$vdda_rail + 0.085}]
rect metal1 [expr {$pullup_left - 0.085}] [expr {$vdda_rail - 0.115}] [expr {$pmos_right + 0.085}] [expr {$vdda_rail + 0.115}]
extend xmspa left $vdda_rail

# VSS SPINE
# Runs up the left edge from the NMOS rail to the start-up devices.
set sense_vss_y [expr {$sense_y + 1.3}]
rect metal1 [expr {$spine_x - 0.3}] $vss_rail [expr {$spine_x + 0.3}] [expr {$sense_vss_y + 0.2}]
foreach name {xmspa xmspb} {
    rect metal1 $spine_x [field $name padbottom] [expr {$pullup_left + 0.8}] [field $name padtop]
}
via via1 $spine_x $sense_vss_y
stripe_via xmsd left $sense_vss_y
wire metal2 $spine_x $sense_vss_y [stripe xmsd left] $sense_vss_y 0.3

# SU AND SU_MID
set su_mid_x [expr {[stripe xmspa right] + 0.5}]
rect metal1 [stripe xmspa right] [expr {[field xmspa bottom] + 0.15}] [expr {$su_mid_x + 0.15}] [expr {[field xmspa bottom] + 0.4}]
rect metal1 [stripe xmspb right] [expr {[field xmspb bottom] + 0.15}] [expr {$su_mid_x + 0.15}] [expr {[field xmspb bottom] + 0.4}]
rect metal1 [expr {$su_mid_x - 0.15}] [expr {[field xmspa bottom] + 0.15}] [expr {$su_mid_x + 0.15}] [expr {[field xmspb bottom] + 0.4}]

set su_y [expr {[field xmspb bottom] + 0.27}]
set su_riser_x [expr {$sense_x + 0.95}]
stripe_via xmspb left $su_y
stripe_via xmsd right $su_y
wire metal2 [stripe xmspb left] $su_y [expr {$su_riser_x + 0.15}] $su_y 0.3

# NB BETWEEN THE ROWS
wire metal2 $row_centre $nb_gate_y $row_centre $nb_y 0.4
wire metal2 [expr {[field p0 x] + 1.2}] $nb_y [stripe p[expr {$pmos_last - 1}] right] $nb_y $bus_width
set sense_gate_y [gate_via xmsd]
wire metal2 $sense_x $sense_gate_y [expr {[field p0 x] + 1.2}] $sense_gate_y 0.3
wire metal2 [expr {[field p0 x] + 1.2}] $sense_gate_y [expr {[field p0 x] + 1.2}] $nb_y 0.3

# PG BETWEEN THE ROWS
set pg_riser_x [expr {$pmos_right + 1.3}]
set pg_left_x [expr {[field p0 x] + 1.7}]
rect metal2 [expr {$pg_left_x - 0.15}] [expr {$pg_gate_y - 0.21}] [expr {$pg_riser_x + 0.3}] [expr {$pg_gate_y + 0.21}]
via via2 $pg_riser_x $pg_y
via via2 $pg_riser_x $pg_gate_y
wire metal3 $pg_riser_x $pg_y $pg_riser_x $pg_gate_y 0.32

# KICK DEVICE
# Source to the spine, gate to su through a metal3 riser, drain to the PMOS gate bus.
place xmsk sky130_fd_pr__nfet_01v8 $sense_x [expr {$sense_y + 3.76}] 1 0.5
set kick_vss_y [expr {[field xmsk y] - 0.16}]
rect metal1 [expr {$spine_x - 0.3}] $sense_vss_y [expr {$spine_x + 0.3}] [expr {$kick_vss_y + 0.2}]
via via1 $spine_x $kick_vss_y
stripe_via xmsk left $kick_vss_y
wire metal2 $spine_x $kick_vss_y [stripe xmsk left] $kick_vss_y 0.3

set kick_gate_y [gate_via xmsk]
wire metal2 $sense_x $kick_gate_y [expr {$su_riser_x + 0.15}] $kick_gate_y 0.3
via via2 $su_riser_x $su_y
via via2 $su_riser_x $kick_gate_y
wire metal3 $su_riser_x $su_y $su_riser_x $kick_gate_y 0.32

set kick_drain_y [expr {[field xmsk y] - 0.36}]
stripe_via xmsk right $kick_drain_y
wire metal2 [stripe xmsk right] $kick_drain_y $pg_left_x $kick_drain_y 0.3
wire metal2 $pg_left_x $kick_drain_y $pg_left_x $pg_gate_y 0.3

# PORTS AND PROBED NETS
proc pin {name layer x y {index 0}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}
pin VDDA metal1 [expr {$pullup_right + 5.0}] $vdda_rail 1
pin VSS metal1 $spine_x 0 2
pin IOPA metal2 $row_centre $iopa_y 3
pin pg metal2 [expr {$pg_riser_x - 1.0}] $pg_gate_y

# OUTPUT
select top cell
units microns
puts "bias area: [box width] x [box height] um"
gds write bias.gds
quit -noprompt
