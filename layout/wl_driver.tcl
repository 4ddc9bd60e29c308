# wl_driver layout

source [file join [file dirname [info script]] draw.tcl]
start_block wl_driver
load wl_driver -quiet

# Set the grid
set height 5.5
set x_select 0.85
set x_enable [expr {$x_select + 0.44}]
set x_inv [expr {$x_enable + 0.78}]
set y_n_top 1.79
# the kit draws its own well 0.31 um past the wide pFET's diffusion, so this keeps it under the top edge
set y_p_bottom 3.50
set y_vss 0.6
set y_wsel 2.1
set y_enable_pad 2.65
set y_wl_n 3.1
set y_vdd 4.8
set rail_wl {2.41 2.55}
set x_vdd [expr {$x_select - 0.22}]
set x_vss [expr {$x_inv - 0.15}]
set well_left [expr {$x_select - 0.545}]
set well_right [expr {$x_inv + 0.545}]
# keep the wordline strip clear of well and metal, because the row's well on vdd_row starts at the edge
set width [expr {$well_right + 1.515}]

# place the nand with shared diffusion and the inverter beside it
set y_nand_n [expr {$y_n_top - 0.21}]
set y_nand_p [expr {$y_p_bottom + 0.21}]
set y_inv_n [expr {$y_n_top - 0.42}]
set y_inv_p [expr {$y_p_bottom + 0.84}]
device nand_select_n sky130_fd_pr__nfet_01v8 0.42 0.15 $x_select $y_nand_n
device nand_enable_n sky130_fd_pr__nfet_01v8 0.42 0.15 $x_enable $y_nand_n
device nand_select_p sky130_fd_pr__pfet_01v8 0.42 0.15 $x_select $y_nand_p
device nand_enable_p sky130_fd_pr__pfet_01v8 0.42 0.15 $x_enable $y_nand_p
device wordline_n sky130_fd_pr__nfet_01v8 0.84 0.15 $x_inv $y_inv_n
device wordline_p sky130_fd_pr__pfet_01v8 1.68 0.15 $x_inv $y_inv_p

# join the gates of each column from the n row to the p row
foreach x [list $x_select $x_enable $x_inv] {
    rect poly [expr {$x - 0.075}] $y_n_top [expr {$x + 0.075}] $y_p_bottom
}

# join the shared sources of the nand and the inverter
rect ndiff [expr {$x_enable + 0.22}] [expr {$y_nand_n - 0.21}] [expr {$x_inv - 0.22}] [expr {$y_nand_n + 0.21}]
rect pdiff [expr {$x_enable + 0.22}] [expr {$y_nand_p - 0.21}] [expr {$x_inv - 0.22}] [expr {$y_nand_p + 0.21}]
set x_shared_left [expr {$x_enable + 0.135}]
set x_shared_right [expr {$x_inv - 0.135}]
rect li $x_shared_left [expr {$y_vss - 0.085}] $x_shared_right [expr {$y_nand_n + 0.23}]
rect li $x_shared_left [expr {$y_nand_p - 0.23}] $x_shared_right [expr {$y_vdd + 0.085}]

# tie the sources and the substrate tap to vss
tap p [expr {$x_select + 0.22}] $y_vss
rect li [expr {$x_select + 0.22}] [expr {$y_vss - 0.085}] $x_shared_left [expr {$y_vss + 0.085}]
set x_vss_mcon [expr {($x_enable + $x_inv) / 2.0}]
mcon $x_vss_mcon $y_vss h h
rect m1 $x_vss_mcon [expr {$y_vss - 0.115}] $x_vss [expr {$y_vss + 0.115}]
via12 $x_vss $y_vss

# tie the sources and the well tap to vdd
tap n [expr {$x_select + 0.22}] $y_vdd
rect li [expr {$x_vdd - 0.085}] $y_nand_p [expr {$x_vdd + 0.085}] [expr {$y_vdd + 0.085}]
rect li [expr {$x_vdd - 0.085}] [expr {$y_vdd - 0.085}] $x_shared_right [expr {$y_vdd + 0.085}]
via $x_vdd $y_vdd

# bring wsel in from the left edge to the select gate
set x_wsel [expr {$x_select - 0.65}]
gatepad $x_select $y_wsel h
mcon $x_wsel $y_wsel v h
rect li [expr {$x_wsel - 0.085}] [expr {$y_wsel - 0.085}] $x_select [expr {$y_wsel + 0.085}]
rect m1 0 [expr {$y_wsel - 0.14}] [expr {$x_wsel + 0.145}] [expr {$y_wsel + 0.14}]

# take the enable gate up to its spine
gatepad $x_enable $y_enable_pad v
via $x_enable $y_enable_pad

# join the nand output and take it to the inverter gate
set x_n_drain [expr {$x_select - 0.22}]
set x_p_drain [expr {$x_select + 0.22}]
set x_inv_pad [expr {$x_inv - 0.27}]
mcon $x_n_drain $y_nand_n v v
mcon $x_p_drain $y_nand_p v v
rect m1 [expr {$x_n_drain - 0.115}] $y_nand_n [expr {$x_n_drain + 0.115}] $y_wl_n
rect m1 [expr {$x_p_drain - 0.115}] $y_wl_n [expr {$x_p_drain + 0.115}] $y_nand_p
rect m1 [expr {$x_n_drain - 0.115}] [expr {$y_wl_n - 0.115}] $x_inv_pad [expr {$y_wl_n + 0.115}]
rect poly $x_inv_pad [expr {$y_wl_n - 0.165}] [expr {$x_inv + 0.075}] [expr {$y_wl_n + 0.165}]
gatepad $x_inv_pad $y_wl_n v
mcon $x_inv_pad $y_wl_n v h

# strap both wordline drains and run the wordline out of the right edge
set x_wl [expr {$x_inv + 0.22}]
foreach y [list $y_inv_n [expr {$y_inv_p - 0.5}] $y_inv_p [expr {$y_inv_p + 0.5}]] {
    mcon $x_wl $y v v
}
rect m1 [expr {$x_wl - 0.115}] [expr {$y_inv_n - 0.145}] [expr {$x_wl + 0.115}] [expr {$y_inv_p + 0.645}]
rect m1 $x_wl [lindex $rail_wl 0] $width [lindex $rail_wl 1]

# run the spines through the full height
rect m2 [expr {$x_enable - 0.07}] 0 [expr {$x_enable + 0.07}] $height
rect m2 [expr {$x_vdd - 0.15}] 0 [expr {$x_vdd + 0.15}] $height
rect m2 [expr {$x_vss - 0.15}] 0 [expr {$x_vss + 0.15}] $height

# draw the well up to the top edge, where a flipped neighbour's well joins it
rect nwell $well_left [expr {$y_p_bottom - 0.18}] $well_right $height

# label the inner nets and the ports
label_at wl_n m1 [expr {$x_select + 0.44}] $y_wl_n
set port_index 0
foreach {name layer x y} [list \
    wsel m1 0.1 $y_wsel wl_en m2 $x_enable 0.1 \
    wl m1 [expr {$width - 0.1}] [expr {([lindex $rail_wl 0] + [lindex $rail_wl 1]) / 2.0}] \
    vdd m2 $x_vdd 0.1 vss m2 $x_vss 0.1] {
    label_at $name $layer $x $y
    port make [incr port_index]
}

# Check the cell and write it
finish_block {wl_driver} "[format %.3f $width] um by $height um"
