# ml_row layout

source [file join [file dirname [info script]] draw.tcl]
start_block ml_row

# Mirror about the tile axis when the current half is the right one
set mirror 0
proc mx {x} {
    global mirror tile_width
    if {$mirror} { return [expr {$tile_width - $x}] }
    return $x
}
proc mrect {layer x0 y0 x1 y1} { rect $layer [mx $x0] $y0 [mx $x1] $y1 }

# Set the pair tile grid
set tile_width 9.0
set tile_height 5.5
set axis 4.5
set x_true 0.785
set x_comp 2.665
set y_ml 0.07
set y_key_pad 0.56
set y_stack 1.045
# the pair node line runs beside the ground rail, away from the matchline and the searchline pads
set y_pn_line 1.70
set x_pn_drop 1.85
set y_pn_poly 2.03
set y_data_pad 1.53
set y_dis_pad 1.72
set y_vss 2.095
set y_wl 2.48
set y_n 2.965
set y_a 3.45
set y_b 3.79
set y_p 4.32
set y_pre 4.85
set y_vdd 4.74
set y_pre_line 5.35
# the matchline at minimum width, since all 32 searchlines cross it and couple onto it
set rail_ml {0.0 0.14}
set rail_vss {1.98 2.21}
set rail_wl {2.41 2.55}
set rail_pre {5.28 5.42}
set rail_vdd {4.61 4.87}
set well_bottom 3.515

# Draw one 6T cell with its two compare stacks as the left half
proc pair_half {bit} {
    global mirror x_true x_comp y_key_pad y_stack y_data_pad y_vss y_wl y_n y_a y_b y_p y_vdd tile_height
    set mirror $bit
    set xt $x_true
    set xc $x_comp

    # place the cross-coupled inverters, access devices and stacks
    device pd_t$bit sky130_fd_pr__nfet_01v8 0.42 0.15 [mx $xt] $y_n
    device acc_t$bit sky130_fd_pr__nfet_01v8 0.42 0.15 [mx [expr {$xt + 0.44}]] $y_n
    device pd_c$bit sky130_fd_pr__nfet_01v8 0.42 0.15 [mx $xc] $y_n
    device acc_c$bit sky130_fd_pr__nfet_01v8 0.42 0.15 [mx [expr {$xc - 0.44}]] $y_n
    device pu_t$bit sky130_fd_pr__pfet_01v8 0.42 0.15 [mx $xt] $y_p
    device pu_c$bit sky130_fd_pr__pfet_01v8 0.42 0.15 [mx $xc] $y_p
    device key_t$bit sky130_fd_pr__nfet_01v8 0.42 0.15 [mx [expr {$xt - 0.22}]] $y_stack
    device data_t$bit sky130_fd_pr__nfet_01v8 0.42 0.15 [mx [expr {$xt + 0.22}]] $y_stack
    device data_c$bit sky130_fd_pr__nfet_01v8 0.42 0.15 [mx [expr {$xc - 0.22}]] $y_stack
    device key_c$bit sky130_fd_pr__nfet_01v8 0.42 0.15 [mx [expr {$xc + 0.22}]] $y_stack

    # join each inverter's gates and contact them in the gap
    foreach x [list $xt $xc] {
        mrect poly [expr {$x - 0.075}] [expr {$y_n + 0.21}] [expr {$x + 0.075}] [expr {$y_p - 0.21}]
    }
    gatepad [mx $xc] $y_a
    gatepad [mx $xt] $y_b

    # bring the access gates down to the wordline
    foreach {x pad} [list [expr {$xt + 0.44}] [expr {$xt + 0.64}] [expr {$xc - 0.44}] [expr {$xc - 0.64}]] {
        mrect poly [expr {$x - 0.075}] [expr {$y_wl - 0.165}] [expr {$x + 0.075}] [expr {$y_n - 0.21}]
        mrect poly $x [expr {$y_wl - 0.165}] $pad [expr {$y_wl + 0.165}]
        gatepad [mx $pad] $y_wl
        mcon [mx $pad] $y_wl h h
    }

    # bring the key gates down to their searchline vias
    foreach x [list [expr {$xt - 0.22}] [expr {$xc + 0.22}]] {
        mrect poly [expr {$x - 0.075}] [expr {$y_key_pad}] [expr {$x + 0.075}] [expr {$y_stack - 0.21}]
        gatepad [mx $x] $y_key_pad
        via [mx $x] $y_key_pad h
    }

    # bring the data gates up to their storage nodes
    foreach x [list [expr {$xt + 0.22}] [expr {$xc - 0.22}]] {
        mrect poly [expr {$x - 0.075}] [expr {$y_stack + 0.21}] [expr {$x + 0.075}] [expr {$y_data_pad}]
        gatepad [mx $x] $y_data_pad
    }

    # route q down to its data gate and across to the other inverter
    set xq [expr {$xt + 0.22}]
    mrect li [expr {$xq - 0.085}] [expr {$y_data_pad - 0.085}] [expr {$xq + 0.085}] [expr {$y_a + 0.085}]
    mrect li [expr {$xq - 0.085}] [expr {$y_a - 0.085}] [expr {$xc + 0.165}] [expr {$y_a + 0.085}]
    mcon [mx $xq] $y_n v v
    mcon [mx $xq] $y_p v v
    mrect m1 [expr {$xq - 0.115}] [expr {$y_n - 0.115}] [expr {$xq + 0.115}] [expr {$y_p + 0.115}]

    # route qb down to its data gate and across at the upper level
    set xqb [expr {$xc - 0.22}]
    mrect li [expr {$xqb - 0.085}] [expr {$y_data_pad - 0.085}] [expr {$xqb + 0.085}] [expr {$y_n}]
    mrect li [expr {$xt - 0.165}] [expr {$y_b - 0.085}] [expr {$xqb + 0.085}] [expr {$y_b + 0.085}]
    mcon [mx $xqb] $y_n v v
    mcon [mx $xqb] $y_p v v
    mcon [mx $xqb] $y_b h v
    mrect m1 [expr {$xqb - 0.115}] [expr {$y_n - 0.115}] [expr {$xqb + 0.115}] [expr {$y_p + 0.115}]

    # tie both stacks and both pull-downs to the ground rail
    foreach {xs xd} [list [expr {$xt - 0.44}] [expr {$xt - 0.22}] [expr {$xc + 0.44}] [expr {$xc + 0.22}]] {
        mrect li [expr {$xs - 0.085}] $y_stack [expr {$xs + 0.085}] [expr {$y_vss + 0.085}]
        mrect li [expr {$xd - 0.085}] [expr {$y_vss - 0.085}] [expr {$xd + 0.085}] $y_n
        mrect li [expr {$xs - 0.085}] [expr {$y_vss - 0.085}] [expr {$xd + 0.085}] [expr {$y_vss + 0.085}]
        mcon [mx [expr {($xs + $xd) / 2.0}]] $y_vss h h
    }

    # tie the pull-ups to the supply rail
    foreach x [list [expr {$xt - 0.22}] [expr {$xc + 0.22}]] {
        mrect li [expr {$x - 0.085}] $y_p [expr {$x + 0.085}] [expr {$y_vdd + 0.085}]
        mcon [mx $x] $y_vdd
    }

    # take the pair node off both stacks
    mcon [mx [expr {$xt + 0.44}]] $y_stack
    mcon [mx [expr {$xc - 0.44}]] $y_stack

    # drop the bitline vias
    via [mx [expr {$xt + 0.66}]] $y_n
    via [mx [expr {$xc - 0.66}]] $y_n

    # run the searchlines and bitlines through the tile
    foreach x [list [expr {$xt - 0.22}] [expr {$xt + 0.66}] [expr {$xc - 0.66}] [expr {$xc + 0.22}]] {
        mrect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $tile_height
    }

    # tap the well between the pull-ups
    set xtap [expr {($xt + $xc) / 2.0}]
    tap n [mx $xtap] $y_p
    mrect li [expr {$xtap - 0.085}] $y_p [expr {$xtap + 0.085}] [expr {$y_vdd + 0.085}]
    mcon [mx $xtap] $y_vdd

    # label the storage nodes
    label_at q$bit li [mx $xq] [expr {$y_a - 0.3}]
    label_at qb$bit m1 [mx $xqb] [expr {($y_n + $y_p) / 2.0}]
    set mirror 0
}

# Draw the pair tile
load cam_pair -quiet
pair_half 0
pair_half 1

# Place the shared devices on the axis
device pre sky130_fd_pr__pfet_01v8 0.42 0.15 [expr {$axis - 0.44}] $y_p
device inv_p sky130_fd_pr__pfet_01v8 0.42 0.15 $axis $y_p
device inv_n sky130_fd_pr__nfet_01v8 0.42 0.15 $axis $y_n
device discharge sky130_fd_pr__nfet_01v8 0.64 0.15 [expr {$axis + 0.40}] $y_stack

# feed the pair inverter gate from the pair node
rect poly [expr {$axis - 0.075}] [expr {$y_n + 0.21}] [expr {$axis + 0.075}] [expr {$y_p - 0.21}]
set y_pn_pad [expr {$y_a + 0.08}]
rect poly [expr {$axis - 0.255}] [expr {$y_pn_pad - 0.165}] [expr {$axis + 0.015}] [expr {$y_pn_pad + 0.165}]
rect pc [expr {$axis - 0.205}] [expr {$y_pn_pad - 0.085}] [expr {$axis - 0.035}] [expr {$y_pn_pad + 0.085}]
rect li [expr {$axis - 0.205}] [expr {$y_pn_pad - 0.165}] [expr {$axis - 0.035}] [expr {$y_pn_pad + 0.165}]
set x_pn [expr {$axis - 0.66}]
rect li [expr {$x_pn - 0.085}] [expr {$y_a - 0.085}] [expr {$x_pn + 0.085}] $y_p
rect li [expr {$x_pn - 0.085}] [expr {$y_a - 0.085}] [expr {$axis - 0.035}] [expr {$y_a + 0.085}]

# join each half's stack drains on first metal and drop to poly
foreach half {0 1} {
    set mirror $half
    mrect m1 [expr {$x_true + 0.44 - 0.07}] [expr {$y_pn_line - 0.07}] [expr {$x_comp - 0.44 + 0.07}] [expr {$y_pn_line + 0.07}]
    foreach x [list [expr {$x_true + 0.44}] [expr {$x_comp - 0.44}]] {
        mrect m1 [expr {$x - 0.07}] $y_stack [expr {$x + 0.07}] $y_pn_line
    }
    gatepad [mx $x_pn_drop] $y_pn_line h
    mcon [mx $x_pn_drop] $y_pn_line h h
    mrect poly [expr {$x_pn_drop - 0.135}] $y_pn_line [expr {$x_pn_drop + 0.135}] [expr {$y_pn_poly + 0.075}]
}
set mirror 0

# run the pair node to the inverter gate under the ground rail
# The node crosses sl on poly beneath the rail, which shields it, because a first-metal crossing
# coupled the rising searchline onto a matched node. The poly steps up over the discharge gate pad.
set x_dg [expr {$axis + 0.22}]
set x_dis [expr {$axis + 0.40}]
set x_step_left [expr {$x_dg - 0.495}]
set x_step_right [expr {$x_dis + 0.435}]
set y_pn_step [expr {$y_dis_pad + 0.45}]
rect poly [expr {$x_pn_drop - 0.075}] [expr {$y_pn_poly - 0.075}] $x_step_left [expr {$y_pn_poly + 0.075}]
rect poly $x_step_right [expr {$y_pn_poly - 0.075}] [expr {$tile_width - $x_pn_drop + 0.075}] [expr {$y_pn_poly + 0.075}]
rect poly [expr {$x_step_left - 0.15}] [expr {$y_pn_step - 0.075}] [expr {$x_step_right + 0.15}] [expr {$y_pn_step + 0.075}]
rect poly [expr {$axis - 0.075}] $y_pn_step [expr {$axis + 0.075}] [expr {$y_n - 0.21}]

# take the pair precharge gate up to its line
set x_pre [expr {$axis - 0.44}]
set x_pre_pad [expr {$axis - 0.64}]
rect poly [expr {$x_pre - 0.075}] [expr {$y_p + 0.21}] [expr {$x_pre + 0.075}] [expr {$y_pre + 0.165}]
rect poly $x_pre_pad [expr {$y_pre - 0.165}] [expr {$x_pre + 0.075}] [expr {$y_pre + 0.165}]
gatepad $x_pre_pad $y_pre h
rect li [expr {$x_pre_pad - 0.085}] $y_pre [expr {$x_pre_pad + 0.085}] $y_pre_line
mcon $x_pre_pad $y_pre_line h h

# drive the discharge gate from the pair inverter
rect li [expr {$x_dg - 0.085}] [expr {$y_dis_pad - 0.165}] [expr {$x_dg + 0.085}] $y_p
rect poly [expr {$x_dis - 0.075}] [expr {$y_stack + 0.32}] [expr {$x_dis + 0.075}] [expr {$y_dis_pad + 0.165}]
rect poly [expr {$x_dg - 0.135}] [expr {$y_dis_pad - 0.165}] [expr {$x_dis + 0.075}] [expr {$y_dis_pad + 0.165}]
rect pc [expr {$x_dg - 0.085}] [expr {$y_dis_pad - 0.085}] [expr {$x_dg + 0.085}] [expr {$y_dis_pad + 0.085}]

# tie the discharge drain to the matchline and its source to ground
set x_ml [expr {$axis + 0.18}]
rect li [expr {$x_ml - 0.085}] [expr {$y_ml - 0.085}] [expr {$x_ml + 0.085}] $y_stack
mcon $x_ml $y_ml h
set x_dis_s [expr {$axis + 0.62}]
rect li [expr {$x_dis_s - 0.085}] $y_stack [expr {$x_dis_s + 0.085}] [expr {$y_vss + 0.085}]
mcon $x_dis_s $y_vss

# tie the pair inverter and precharge sources
set x_src [expr {$axis - 0.22}]
rect li [expr {$x_src - 0.085}] [expr {$y_vss - 0.085}] [expr {$x_src + 0.085}] $y_n
mcon $x_src $y_vss
rect li [expr {$x_src - 0.085}] $y_p [expr {$x_src + 0.085}] [expr {$y_vdd + 0.085}]
mcon $x_src $y_vdd

# tap the substrate under the outer ground ties
foreach x [list 0.455 [expr {$tile_width - 0.455}]] {
    tap p $x $y_vss
    mcon $x $y_vss
}

# Draw the horizontal rails and the well
rect m1 0 [lindex $rail_ml 0] $tile_width [lindex $rail_ml 1]
rect m1 0 [lindex $rail_vss 0] $tile_width [lindex $rail_vss 1]
rect m1 0 [lindex $rail_wl 0] $tile_width [lindex $rail_wl 1]
rect m1 0 [lindex $rail_pre 0] $tile_width [lindex $rail_pre 1]
rect m1 0 [lindex $rail_vdd 0] $tile_width [lindex $rail_vdd 1]
rect nwell 0 $well_bottom $tile_width $tile_height

# Label the inner nets
label_at pn li $x_pn [expr {$y_a + 0.3}]
label_at dg li $x_dg [expr {$y_n - 0.4}]

# Label the tile ports
set port_index 0
foreach {name layer x y} [list \
    ml m1 0.1 $y_ml pre_pair_n m1 0.1 $y_pre_line wl m1 0.1 $y_wl \
    bl0 m2 [expr {$x_true + 0.66}] 0.1 blb0 m2 [expr {$x_comp - 0.66}] 0.1 \
    bl1 m2 [expr {$tile_width - $x_true - 0.66}] 0.1 blb1 m2 [expr {$tile_width - $x_comp + 0.66}] 0.1 \
    sl0 m2 [expr {$x_comp + 0.22}] 0.1 slb0 m2 [expr {$x_true - 0.22}] 0.1 \
    sl1 m2 [expr {$tile_width - $x_comp - 0.22}] 0.1 slb1 m2 [expr {$tile_width - $x_true + 0.22}] 0.1 \
    vdd m1 0.1 $y_vdd vss m1 0.1 $y_vss] {
    label_at $name $layer $x $y
    port make [incr port_index]
}


# Set the sense tile grid
set sense_width 9.4
set y_nb 1.10
set y_via_low 2.55
set y_pre_via 3.40
set y_ml_bridge 4.0
set y_shield_low 0.5
set y_shield_high 2.72
set y_s 2.95
set y_mlb 3.35
set y_pads_high 4.58
set y_fb 4.95
set y_fbn 0.55
set p_bottom 3.80
set y_vdd_sense 5.33
set rail_vdd_sense {5.2 5.46}

proc p_centre {w} { global p_bottom; return [expr {$p_bottom + $w / 2.0}] }

# Draw the sense tile
load ml_sense -quiet
set x_pre_s 0.9
set x_keep 2.325
set x_sense 3.8
set x_tg 5.1
set x_fb2 6.1
set x_fb1 7.1
set x_out 8.1

# place the p devices in the well and the n devices below the ground rail
device pre sky130_fd_pr__pfet_01v8 0.5 0.15 $x_pre_s [p_centre 0.5]
device keep sky130_fd_pr__pfet_01v8 0.42 1 $x_keep [p_centre 0.42]
device senp sky130_fd_pr__pfet_01v8 1 0.15 $x_sense [p_centre 1]
device senn sky130_fd_pr__nfet_01v8 0.42 0.3 $x_sense $y_nb
device tgp sky130_fd_pr__pfet_01v8 0.42 0.15 $x_tg [p_centre 0.42]
device fbn2 sky130_fd_pr__nfet_01v8 0.42 0.15 $x_tg $y_nb
device fbp2 sky130_fd_pr__pfet_01v8 0.42 0.15 $x_fb2 [p_centre 0.42]
device tgn sky130_fd_pr__nfet_01v8 0.42 0.15 $x_fb2 $y_nb
device fbp1 sky130_fd_pr__pfet_01v8 0.42 0.15 $x_fb1 [p_centre 0.42]
device fbn1 sky130_fd_pr__nfet_01v8 0.42 0.15 $x_fb1 $y_nb
set y_outp [expr {$p_bottom - 0.30 + 0.84}]
device outp sky130_fd_pr__pfet_01v8 1.68 0.15 $x_out $y_outp
device outn sky130_fd_pr__nfet_01v8 0.84 0.15 $x_out $y_nb

# join the shared gates from the n row to the p row
set n_top [expr {$y_nb + 0.21}]
foreach x [list $x_sense $x_tg $x_fb2 $x_fb1] {
    rect poly [expr {$x - 0.075}] $n_top [expr {$x + 0.075}] $p_bottom
}
rect poly [expr {$x_out - 0.075}] [expr {$y_nb + 0.42}] [expr {$x_out + 0.075}] [expr {$p_bottom - 0.30}]

# take the matchline precharge gate to the pre_ml_n spine just below the device
set x_pre_via [expr {$x_pre_s - 0.2}]
rect poly [expr {$x_pre_s - 0.075}] [expr {$y_pre_via - 0.165}] [expr {$x_pre_s + 0.075}] $p_bottom
rect poly $x_pre_via [expr {$y_pre_via - 0.165}] $x_pre_s [expr {$y_pre_via + 0.165}]
gatepad $x_pre_via $y_pre_via v
via $x_pre_via $y_pre_via
rect m2 [expr {$x_pre_via - 0.07}] 0 [expr {$x_pre_via + 0.07}] $tile_height

# run the matchline up to the keeper drain and across to the sense gate
# The precharge drain joins the keeper drain above the devices, so that no matchline strap runs
# beside the precharge gate, whose rising edge would couple onto a matched line.
set x_ml_s [expr {$x_pre_s + 0.22}]
rect li [expr {$x_ml_s - 0.085}] [expr {$y_ml - 0.085}] [expr {$x_ml_s + 0.085}] [expr {$y_via_low + 0.085}]
mcon $x_ml_s $y_ml h
set x_keep_d [expr {$x_keep - 0.645}]
rect li [expr {$x_keep_d - 0.085}] $y_via_low [expr {$x_keep_d + 0.085}] [p_centre 0.42]
rect li $x_ml_s [expr {$y_ml_bridge - 0.085}] $x_keep_d [expr {$y_ml_bridge + 0.085}]
set x_sense_pad [expr {$x_sense - 0.12}]
rect li [expr {$x_ml_s - 0.085}] [expr {$y_via_low - 0.085}] [expr {$x_sense_pad + 0.085}] [expr {$y_via_low + 0.085}]
rect poly [expr {$x_sense_pad - 0.135}] [expr {$y_via_low - 0.165}] [expr {$x_sense + 0.075}] [expr {$y_via_low + 0.165}]
gatepad $x_sense_pad $y_via_low v

# shield the matchline strap with ground metal
# The plates hang on the ground rail and keep the fringe field of the pre_ml_n spine off the matchline.
rect m1 [expr {$x_ml_s - 0.15}] $y_shield_low [expr {$x_ml_s + 0.15}] $y_shield_high
rect m1 [expr {$x_ml_s - 0.15}] [lindex $rail_vss 1] [expr {$x_sense_pad + 0.22}] $y_shield_high

# contact the keeper gate above its channel
set y_keep_top [expr {$p_bottom + 0.42}]
rect poly [expr {$x_keep - 0.5}] $y_keep_top [expr {$x_keep + 0.5}] [expr {$y_pads_high - 0.165}]
rect poly [expr {$x_keep - 0.075}] $y_keep_top [expr {$x_keep + 0.075}] [expr {$y_pads_high + 0.165}]
gatepad $x_keep $y_pads_high h
mcon $x_keep $y_pads_high h h

# join mlb: both sense drains, the keeper gate and both pass-gate sources
set x_senp_d [expr {$x_sense + 0.22}]
set x_senn_d [expr {$x_sense + 0.295}]
rect li [expr {$x_senp_d - 0.085}] [expr {$y_mlb - 0.165}] [expr {$x_senp_d + 0.085}] $p_bottom
rect li [expr {$x_senn_d - 0.085}] $y_nb [expr {$x_senn_d + 0.085}] [expr {$y_mlb + 0.165}]
mcon [expr {($x_senp_d + $x_senn_d) / 2.0}] $y_mlb v h
mcon $x_senp_d $y_pads_high v h
rect m1 [expr {$x_keep - 0.145}] [expr {$y_pads_high - 0.115}] [expr {$x_senp_d + 0.145}] [expr {$y_pads_high + 0.115}]
set x_tgp_s [expr {$x_tg - 0.22}]
rect li [expr {$x_tgp_s - 0.085}] [expr {$y_mlb - 0.165}] [expr {$x_tgp_s + 0.085}] $p_bottom
mcon $x_tgp_s $y_mlb v h
set x_tgn_s [expr {$x_fb2 + 0.22}]
rect li [expr {$x_tgn_s - 0.085}] $y_nb [expr {$x_tgn_s + 0.085}] [expr {$y_mlb + 0.165}]
mcon $x_tgn_s $y_mlb v h
rect m1 [expr {($x_senp_d + $x_senn_d) / 2.0 - 0.145}] [expr {$y_mlb - 0.115}] [expr {$x_tgn_s + 0.145}] [expr {$y_mlb + 0.115}]

# join s: pass-gate drains, feedback drains and the output gate
set x_s1 [expr {$x_tg + 0.22}]
set x_s2 [expr {$x_fb2 - 0.22}]
foreach x [list $x_s1 $x_s2] {
    rect li [expr {$x - 0.085}] $y_nb [expr {$x + 0.085}] [p_centre 0.42]
    mcon $x $y_s v h
}
set x_out_pad [expr {$x_out + 0.2}]
rect poly $x_out [expr {$y_s - 0.165}] $x_out_pad [expr {$y_s + 0.165}]
gatepad $x_out_pad $y_s h
mcon $x_out_pad $y_s h h
rect m1 [expr {$x_s1 - 0.145}] [expr {$y_s - 0.115}] [expr {$x_out_pad + 0.145}] [expr {$y_s + 0.115}]

# take the latch enables up to their spines
foreach {x name} [list $x_tg lat_n $x_fb2 lat] {
    set x_pad [expr {$x == $x_fb2 ? $x - 0.12 : $x}]
    rect poly [expr {$x - 0.075}] $y_keep_top [expr {$x + 0.075}] [expr {$y_pads_high + 0.165}]
    rect poly [expr {min($x, $x_pad) - 0.075}] [expr {$y_pads_high - 0.165}] [expr {max($x, $x_pad) + 0.075}] [expr {$y_pads_high + 0.165}]
    gatepad $x_pad $y_pads_high v
    via $x_pad $y_pads_high
    rect m2 [expr {$x_pad - 0.07}] 0 [expr {$x_pad + 0.07}] $tile_height
    set spine($name) $x_pad
}

# join fbp over the top and fbn underneath
set x_fbp_a [expr {$x_fb2 + 0.22}]
set x_fbp_b [expr {$x_fb1 - 0.22}]
rect li [expr {$x_fbp_a - 0.085}] [p_centre 0.42] [expr {$x_fbp_a + 0.085}] [expr {$y_fb + 0.085}]
rect li [expr {$x_fbp_b - 0.085}] [p_centre 0.42] [expr {$x_fbp_b + 0.085}] [expr {$y_fb + 0.085}]
rect li [expr {$x_fbp_a - 0.085}] [expr {$y_fb - 0.085}] [expr {$x_fbp_b + 0.085}] [expr {$y_fb + 0.085}]
set x_fbn_a [expr {$x_tg - 0.22}]
set x_fbn_b [expr {$x_fb1 - 0.22}]
rect li [expr {$x_fbn_a - 0.085}] [expr {$y_fbn - 0.085}] [expr {$x_fbn_a + 0.085}] $y_nb
rect li [expr {$x_fbn_b - 0.085}] [expr {$y_fbn - 0.085}] [expr {$x_fbn_b + 0.085}] $y_nb
rect li [expr {$x_fbn_a - 0.085}] [expr {$y_fbn - 0.085}] [expr {$x_fbn_b + 0.085}] [expr {$y_fbn + 0.085}]

# join match from the feedback gate to the output drains and the tile edge
set x_match [expr {$x_out - 0.22}]
rect li [expr {$x_match - 0.085}] $y_nb [expr {$x_match + 0.085}] $y_outp
gatepad $x_fb1 $y_mlb h
rect li $x_fb1 [expr {$y_mlb - 0.085}] $x_match [expr {$y_mlb + 0.085}]
mcon $x_match $y_via_low v h
rect m1 [expr {$x_match - 0.145}] [expr {$y_via_low - 0.115}] $sense_width [expr {$y_via_low + 0.115}]

# tie the sources to the rails
foreach x [list [expr {$x_pre_s - 0.22}] [expr {$x_keep + 0.645}] [expr {$x_sense - 0.22}] [expr {$x_fb1 + 0.22}] [expr {$x_out + 0.22}]] {
    rect li [expr {$x - 0.085}] $p_bottom [expr {$x + 0.085}] [expr {$y_vdd_sense + 0.085}]
    mcon $x $y_vdd_sense
}
foreach x [list [expr {$x_sense - 0.295}] [expr {$x_fb1 + 0.22}] [expr {$x_out + 0.22}]] {
    rect li [expr {$x - 0.085}] $y_nb [expr {$x + 0.085}] [expr {$y_vss + 0.085}]
    mcon $x $y_vss h h
}

# tap the substrate and well
tap p 1.48 $y_nb
rect li 1.395 $y_nb 1.565 [expr {$y_vss + 0.085}]
mcon 1.48 $y_vss

# hold the matchline with a gate capacitor, its gate on the matchline rail and its diffusion on ground
set x_cap 2.5
set y_cap_pad 0.32
device cap sky130_fd_pr__nfet_01v8 1 0.5 $x_cap $y_nb
rect poly [expr {$x_cap - 0.25}] [expr {$y_cap_pad - 0.165}] [expr {$x_cap + 0.25}] [expr {$y_nb - 0.5}]
gatepad $x_cap $y_cap_pad h
mcon $x_cap $y_cap_pad h h
rect m1 [expr {$x_cap - 0.145}] 0 [expr {$x_cap + 0.145}] $y_cap_pad
foreach x [list [expr {$x_cap - 0.395}] [expr {$x_cap + 0.395}]] {
    rect li [expr {$x - 0.085}] $y_nb [expr {$x + 0.085}] [expr {$y_vss + 0.085}]
    mcon $x $y_vss
}
tap n 8.94 [p_centre 0.42]
rect li 8.855 [p_centre 0.42] 9.025 [expr {$y_vdd_sense + 0.085}]
mcon 8.94 $y_vdd_sense

# draw the rails and well
rect m1 0 [lindex $rail_ml 0] [expr {$x_cap + 0.145}] [lindex $rail_ml 1]
rect m1 0 [lindex $rail_vss 0] $sense_width [lindex $rail_vss 1]
# step the supply rail up past the end of the pair precharge line
rect m1 0 [lindex $rail_vdd 0] 0.5 [lindex $rail_vdd 1]
rect m1 0.2 [lindex $rail_vdd 0] 0.5 [lindex $rail_vdd_sense 1]
rect m1 0.2 [lindex $rail_vdd_sense 0] $sense_width [lindex $rail_vdd_sense 1]
rect nwell 0 [expr {$well_bottom - 0.325}] $sense_width $tile_height

# label the inner nets and tile ports
label_at mlb m1 [expr {$x_keep + 0.6}] $y_pads_high
label_at s m1 [expr {$x_s1 + 1.0}] $y_s
set port_index 0
foreach {name layer x y} [list ml m1 0.1 $y_ml pre_ml_n m2 $x_pre_via 0.1 \
    lat m2 $spine(lat) 0.1 lat_n m2 $spine(lat_n) 0.1 \
    match m1 [expr {$sense_width - 0.1}] $y_via_low vdd m1 0.1 $y_vdd vss m1 0.1 $y_vss] {
    label_at $name $layer $x $y
    port make [incr port_index]
}

# Draw the row: pair 7 at the far end, the sense tile after pair 0
load ml_row -quiet
for {set pair 7} {$pair >= 0} {incr pair -1} {
    box values 0 0 0 0
    getcell cam_pair child 0 0 parent [um [expr {(7 - $pair) * $tile_width}]] 0
    identify xp$pair
}
set x_sense_tile [expr {8 * $tile_width}]
box values 0 0 0 0
getcell ml_sense child 0 0 parent [um $x_sense_tile] 0
identify xs
select clear

# Label every port on metal in the top cell
proc port_label {name layer x y} {
    global port_index
    rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    label_at $name $layer $x $y
    port make [incr port_index]
}
set port_index 0
port_label wl m1 0.1 $y_wl
port_label pre_pair_n m1 0.1 $y_pre_line
port_label pre_ml_n m2 [expr {$x_sense_tile + $x_pre_via}] 0.1
port_label lat m2 [expr {$x_sense_tile + $spine(lat)}] 0.1
port_label lat_n m2 [expr {$x_sense_tile + $spine(lat_n)}] 0.1
foreach {line x_even x_odd} [list \
    bl [expr {$x_true + 0.66}] [expr {$tile_width - $x_true - 0.66}] \
    blb [expr {$x_comp - 0.66}] [expr {$tile_width - $x_comp + 0.66}] \
    sl [expr {$x_comp + 0.22}] [expr {$tile_width - $x_comp - 0.22}] \
    slb [expr {$x_true - 0.22}] [expr {$tile_width - $x_true + 0.22}]] {
    for {set bit 0} {$bit < 16} {incr bit} {
        set x_tile [expr {(7 - $bit / 2) * $tile_width}]
        set x [expr {$x_tile + ($bit % 2 ? $x_odd : $x_even)}]
        port_label $line$bit m2 $x 0.1
    }
}
port_label match m1 [expr {$x_sense_tile + $sense_width - 0.1}] $y_via_low
port_label vdd m1 0.1 $y_vdd
port_label vss m1 0.1 $y_vss
label_at ml m1 0.1 $y_ml

# Check every cell and write the row
finish_block {cam_pair ml_sense ml_row} "[expr {8 * $tile_width + $sense_width}] um by $tile_height um"
