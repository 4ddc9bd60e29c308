# wr_driver layout

source [file join [file dirname [info script]] draw.tcl]
start_block wr_driver

# Set the column grid
set width 4.5
set height 3.96
set x_bl 1.445
set x_blb 2.005
set x_d 3.70

# data inverter: vss or vdd, d, db
set i0 0.66
set g_inv 0.88
set i1 1.10
set x_tap 0.31

# write stacks: bl db write_bl wl_en vss wl_en write_blb d blb
set w0 1.66
set g_db 1.88
set g_wl0 2.32
set w2 2.54
set g_wl1 2.76
set g_d 3.20
set w4 3.42

# precharge and equalise: vdd P bl, bl E blb, blb P vdd
set q0 1.66
set g_pre0 1.88
set q1 2.10
set q2 2.66
set g_eq 2.88
set q3 3.10
set q4 3.66
set g_pre1 3.88
set q5 4.10

# rows and lines
set y_blpre 0.26
set y_vdd 0.80
set y_bl_p 1.22
set p_bottom 0.60
set p_top 1.44
set y_bridge 1.64
set y_d 2.06
set y_wl 2.48
set n_bottom 2.76
set n_top 3.76
set y_bl_n 2.91
set y_blb_n 3.37
set rail_vss [list [expr {$height - 0.26}] $height]
set y_vss [expr {$height - 0.215}]
set well_top 1.75

load wr_driver -quiet

# Place the data inverter
set y_inv_n [expr {$n_top - 0.21}]
device data_inverter_n sky130_fd_pr__nfet_01v8 0.42 0.15 $g_inv $y_inv_n
set y_inv_p 1.08
device data_inverter_p sky130_fd_pr__pfet_01v8 0.42 0.15 $g_inv $y_inv_p
vline poly $g_inv [expr {$y_inv_p + 0.21}] [expr {$y_inv_n - 0.21}] 0.075

# Place the write stacks
set y_stack [expr {($n_bottom + $n_top) / 2.0}]
foreach {name x} [list write_bl_data $g_db write_bl_enable $g_wl0 write_blb_enable $g_wl1 write_blb_data $g_d] {
    device $name sky130_fd_pr__nfet_01v8 1 0.15 $x $y_stack
}

# Place the precharge and equalise devices, all with their tops on one line
set y_pre [expr {$p_top - 0.42}]
device precharge_bl sky130_fd_pr__pfet_01v8 0.84 0.15 $g_pre0 $y_pre
device equalise sky130_fd_pr__pfet_01v8 0.42 0.15 $g_eq [expr {$p_top - 0.21}]
device precharge_blb sky130_fd_pr__pfet_01v8 0.84 0.15 $g_pre1 $y_pre

# join db from both inverter drains to the bl data gate
vline li $i1 [expr {$y_inv_p + 0.21}] [expr {$y_inv_n - 0.21}]
vline poly $g_db [expr {$y_wl - 0.075}] $n_bottom 0.075
gatepad $g_db $y_wl h
hline li $y_wl $i1 $g_db 0.085

# contact both enable gates on one pad
foreach x [list $g_wl0 $g_wl1] {
    vline poly $x [expr {$y_wl - 0.075}] $n_bottom 0.075
}
hline poly $y_wl [expr {$g_wl0 - 0.075}] [expr {$g_wl1 + 0.075}] 0.165
gatepad $w2 $y_wl h
mcon $w2 $y_wl h h
hline m1 $y_wl 0 $width

# take d from its metal2 line to both of its gates
set x_inv_pad [expr {$g_inv - 0.12}]
hline poly $y_d $x_inv_pad $g_inv 0.075
gatepad $x_inv_pad $y_d v
mcon $x_inv_pad $y_d v h
vline poly $g_d [expr {$y_d - 0.075}] $n_bottom 0.075
gatepad $g_d $y_d h
mcon $g_d $y_d h h
hline m1 $y_d [expr {$x_inv_pad - 0.145}] [expr {$x_d + 0.16}]
via12 $x_d $y_d
vline m2 $x_d 0 $y_d 0.07

# contact the precharge gates under their devices
foreach x [list $g_pre0 $g_eq $g_pre1] {
    vline poly $x [expr {$y_blpre + 0.075}] $p_bottom 0.075
    gatepad $x $y_blpre h
    mcon $x $y_blpre h h
}
vline poly $g_eq $p_bottom [expr {$p_top - 0.42}] 0.075
hline m1 $y_blpre 0 $width

# bridge bl and blb over the precharge devices
foreach {xa xb} [list $q1 $q2 $q3 $q4] {
    vline li $xa $p_top $y_bridge
    vline li $xb $p_top $y_bridge
    hline li $y_bridge [expr {$xa - 0.085}] [expr {$xb + 0.085}] 0.085
}

# take bl and blb to their metal2 lines from both rows
drain_to_line $q1 $y_bl_p $x_bl
set x_blb_tap $q3
drain_to_line $x_blb_tap $y_bridge $x_blb h
drain_to_line $w0 $y_bl_n $x_bl
drain_to_line $w4 $y_blb_n $x_blb
vline m2 $x_bl [expr {$y_bl_p - 0.16}] $height 0.07
vline m2 $x_blb [expr {$y_bridge - 0.16}] $height 0.07

# tie the sources to the rails
foreach x [list $i0 $w2] {
    vline li $x $n_top $y_vss
    mcon $x $y_vss h h
}
foreach x [list $i0 $q0 $q5] {
    mcon $x $y_vdd v h
}

# tap the substrate beside the gap and the well under the inverter
set y_ptap 2.84
slim_tap p $x_tap $y_ptap
vline li $x_tap $y_ptap [expr {$y_vss + 0.085}]
hline li $y_vss [expr {$x_tap - 0.085}] $i0 0.085
set y_ntap 0.40
slim_tap n $x_tap $y_ntap
vline li $x_tap $y_ntap [expr {$y_vdd + 0.085}]
hline li $y_vdd [expr {$x_tap - 0.085}] $i0 0.085

# Draw the rails and the well
rect m1 0 [lindex $rail_vss 0] $width [lindex $rail_vss 1]
hline m1 $y_vdd 0 $width
rect nwell 0 0 $width $well_top

# Label the ports
set port_index 0
foreach {name layer x y} [list \
    d m2 $x_d 0.1 wl_en m1 0.1 $y_wl blpre_n m1 0.1 $y_blpre \
    bl m2 $x_bl [expr {$height - 0.1}] blb m2 $x_blb [expr {$height - 0.1}] \
    vdd m1 0.1 $y_vdd vss m1 0.1 [expr {$height - 0.13}]] {
    label_at $name $layer $x $y
    port make [incr port_index]
}

finish_block {wr_driver} "$width um by $height um"
