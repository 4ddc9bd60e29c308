# sl_driver layout

source [file join [file dirname [info script]] draw.tcl]
start_block sl_driver

# Set the column grid
set width 4.5
set height 4.38
set x_sl 2.885
set x_slb 0.565
set x_k0 3.30
set x_k1 4.10
set x_tap 0.305

# inverter block: sl, A, vss, Ab, slb
set i0 0.96
set i1 1.40
set i2 1.84
set g_a 1.18
set g_ab 1.62

# NAND block: n slba k0 nslb eval vss eval nsl k1 sla, p vdd k0 slba eval vdd eval sla k1 vdd
set c0 2.40
set c1 2.84
set c2 3.28
set c3 3.72
set c4 4.16
set g_k0 2.62
set g_eval0 3.06
set g_eval1 3.50
set g_k1 3.94

# rows and lines
set n_bottom 0.30
set w_inv_n 1.0
set w_nand_n 0.84
set p_bottom 1.95
set w_inv_p 2.0
set w_nand_p 0.55
set y_vss 0.13
set rail_vss {0.0 0.26}
set y_slb_n 0.60
set y_sl_n 1.00
set y_gap 1.625
set y_vdd 2.25
set y_sl_p 2.75
set y_eval 3.20
set y_k 3.75
set y_slb_p 3.75
set well_bottom 1.64

set n_top_inv [expr {$n_bottom + $w_inv_n}]
set n_top_nand [expr {$n_bottom + $w_nand_n}]
set p_top_nand [expr {$p_bottom + $w_nand_p}]

load sl_driver -quiet

# Place the inverters
set y_n_inv [expr {$n_bottom + $w_inv_n / 2.0}]
set y_p_inv [expr {$p_bottom + $w_inv_p / 2.0}]
device sln sky130_fd_pr__nfet_01v8 $w_inv_n 0.15 $g_a $y_n_inv
device slbn sky130_fd_pr__nfet_01v8 $w_inv_n 0.15 $g_ab $y_n_inv
device slp sky130_fd_pr__pfet_01v8 $w_inv_p 0.15 $g_a $y_p_inv
device slbp sky130_fd_pr__pfet_01v8 $w_inv_p 0.15 $g_ab $y_p_inv

# Place the NAND gates
set y_n_nand [expr {$n_bottom + $w_nand_n / 2.0}]
set y_p_nand [expr {$p_bottom + $w_nand_p / 2.0}]
foreach {name x} [list slbna1 $g_k0 slbna2 $g_eval0 slna2 $g_eval1 slna1 $g_k1] {
    device $name sky130_fd_pr__nfet_01v8 $w_nand_n 0.15 $x $y_n_nand
}
foreach {name x} [list slbpa1 $g_k0 slbpa2 $g_eval0 slpa2 $g_eval1 slpa1 $g_k1] {
    device $name sky130_fd_pr__pfet_01v8 $w_nand_p 0.15 $x $y_p_nand
}

# join every gate across the gap
foreach x [list $g_a $g_ab] {
    vline poly $x $n_top_inv $p_bottom 0.075
}
foreach x [list $g_k0 $g_eval0 $g_eval1 $g_k1] {
    vline poly $x $n_top_nand $p_bottom 0.075
}

# contact the inverter gates in the gap, each pad stepped outward
set x_a_pad [expr {$g_a - 0.10}]
set x_ab_pad [expr {$g_ab + 0.10}]
gatepad $x_a_pad $y_gap h
gatepad $x_ab_pad $y_gap h
mcon $x_a_pad $y_gap h h

# join slba: n drain, p drain and the Ab pad on li
vline li $c0 $n_top_nand [expr {$y_gap + 0.085}]
vline li $c1 [expr {$y_gap - 0.085}] $p_bottom
hline li $y_gap [expr {$x_ab_pad + 0.1}] [expr {$c1 + 0.085}] 0.085

# join sla on li and take it to the A pad on metal1
vline li $c4 $n_top_nand [expr {$y_gap + 0.085}]
vline li $c3 [expr {$y_gap - 0.085}] $p_bottom
hline li $y_gap [expr {$c3 - 0.085}] [expr {$c4 + 0.085}] 0.085
mcon $c4 $y_gap h h
hline m1 $y_gap [expr {$x_a_pad - 0.145}] [expr {$c4 + 0.145}]

# bring eval up to one pad between its two gates
foreach x [list $g_eval0 $g_eval1] {
    vline poly $x $p_top_nand [expr {$y_eval + 0.075}] 0.075
}
hline poly $y_eval [expr {$g_eval0 - 0.075}] [expr {$g_eval1 + 0.075}] 0.165
gatepad $c2 $y_eval h
mcon $c2 $y_eval h h

# bring k0 and k1 up and across to their vias
vline poly $g_k0 $p_top_nand [expr {$y_k + 0.075}] 0.075
hline poly $y_k [expr {$g_k0 - 0.075}] $x_k0 0.075
gatepad $x_k0 $y_k h
via $x_k0 $y_k
vline poly $g_k1 $p_top_nand [expr {$y_k + 0.075}] 0.075
hline poly $y_k [expr {$g_k1 - 0.075}] $x_k1 0.075
gatepad $x_k1 $y_k h
via $x_k1 $y_k
vline m2 $x_k0 0 $y_k 0.07
vline m2 $x_k1 0 $y_k 0.07

# tie the sources to the rails
foreach x [list $i1 $c2] {
    vline li $x $y_vss $n_bottom
    mcon $x $y_vss h h
}
foreach x [list $i1 $c0 $c2 $c4] {
    mcon $x $y_vdd v h
}

# take sl and slb from both drains to their metal2 lines
drain_to_line $i0 $y_sl_n $x_sl
drain_to_line $i0 $y_sl_p $x_sl
drain_to_line $i2 $y_slb_n $x_slb
drain_to_line $i2 $y_slb_p $x_slb
vline m2 $x_sl [expr {$y_sl_n - 0.16}] $height 0.07
vline m2 $x_slb [expr {$y_slb_n - 0.16}] $height 0.07

# tap the substrate and the well at the left edge
set y_ptap 0.80
slim_tap p $x_tap $y_ptap
vline li $x_tap $y_vss $y_ptap
mcon $x_tap $y_vss h h
set y_ntap 2.95
slim_tap n $x_tap $y_ntap
vline li $x_tap $y_vdd $y_ntap
mcon $x_tap $y_vdd v h

# Draw the rails, the eval line and the well
rect m1 0 [lindex $rail_vss 0] $width [lindex $rail_vss 1]
hline m1 $y_vdd 0 $width
hline m1 $y_eval 0 $width
rect nwell 0 $well_bottom $width $height

# Label the ports
set port_index 0
foreach {name layer x y} [list \
    k1 m2 $x_k1 0.1 k0 m2 $x_k0 0.1 eval m1 0.1 $y_eval \
    sl m2 $x_sl [expr {$height - 0.1}] slb m2 $x_slb [expr {$height - 0.1}] \
    vdd m1 0.1 $y_vdd vss m1 0.1 $y_vss] {
    label_at $name $layer $x $y
    port make [incr port_index]
}

finish_block {sl_driver} "$width um by $height um"
