sl_driver alone: eval to the far end of a searchline
* One driver with sixteen rows of key gates and searchline wire on sl and slb, and fifteen more drivers on the eval line

.include ../cells/sl_driver.spice

* one row of a searchline: its 5.5 um of metal2 and one compare key gate
.subckt line_segment near far vss wire_c=0.98f
Rwire near far 5
Cwire far vss {wire_c}
Xkey vss far vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends line_segment

* supply and keys
vdd vdd 0 {vdd}
vk1 k1 0 {vdd}
vk0 k0 0 0

* drive eval through an inverter the size of the eval driver in clk_phase
veval_n eval_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Xeval_n eval eval_n 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xeval_p eval eval_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cspine eval 0 2f $ 10 um from clk_phase to the first driver; the rest of eval is in the drivers' extractions

* driver under test and its two columns
Xdut k1 k0 eval sl0 slb0 vdd 0 sl_driver
Xsl_row0 sl0 sl1 0 line_segment wire_c=0.98f
Xsl_row1 sl1 sl2 0 line_segment wire_c=0.98f
Xsl_row2 sl2 sl3 0 line_segment wire_c=0.98f
Xsl_row3 sl3 sl4 0 line_segment wire_c=0.98f
Xsl_row4 sl4 sl5 0 line_segment wire_c=0.98f
Xsl_row5 sl5 sl6 0 line_segment wire_c=0.98f
Xsl_row6 sl6 sl7 0 line_segment wire_c=0.98f
Xsl_row7 sl7 sl8 0 line_segment wire_c=0.98f
Xsl_row8 sl8 sl9 0 line_segment wire_c=0.98f
Xsl_row9 sl9 sl10 0 line_segment wire_c=0.98f
Xsl_row10 sl10 sl11 0 line_segment wire_c=0.98f
Xsl_row11 sl11 sl12 0 line_segment wire_c=0.98f
Xsl_row12 sl12 sl13 0 line_segment wire_c=0.98f
Xsl_row13 sl13 sl14 0 line_segment wire_c=0.98f
Xsl_row14 sl14 sl15 0 line_segment wire_c=0.98f
Xsl_row15 sl15 sl16 0 line_segment wire_c=0.98f
Xslb_row0 slb0 slb1 0 line_segment wire_c=1.03f
Xslb_row1 slb1 slb2 0 line_segment wire_c=1.03f
Xslb_row2 slb2 slb3 0 line_segment wire_c=1.03f
Xslb_row3 slb3 slb4 0 line_segment wire_c=1.03f
Xslb_row4 slb4 slb5 0 line_segment wire_c=1.03f
Xslb_row5 slb5 slb6 0 line_segment wire_c=1.03f
Xslb_row6 slb6 slb7 0 line_segment wire_c=1.03f
Xslb_row7 slb7 slb8 0 line_segment wire_c=1.03f
Xslb_row8 slb8 slb9 0 line_segment wire_c=1.03f
Xslb_row9 slb9 slb10 0 line_segment wire_c=1.03f
Xslb_row10 slb10 slb11 0 line_segment wire_c=1.03f
Xslb_row11 slb11 slb12 0 line_segment wire_c=1.03f
Xslb_row12 slb12 slb13 0 line_segment wire_c=1.03f
Xslb_row13 slb13 slb14 0 line_segment wire_c=1.03f
Xslb_row14 slb14 slb15 0 line_segment wire_c=1.03f
Xslb_row15 slb15 slb16 0 line_segment wire_c=1.03f

* the other fifteen drivers, each column as one key gate of sixteen rows and its wire
Xdriver1 k1 k0 eval sl_c1 slb_c1 vdd 0 sl_driver
Xload_sl_c1 0 sl_c1 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_sl_c1 sl_c1 0 15.7f
Xload_slb_c1 0 slb_c1 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_slb_c1 slb_c1 0 16.5f
Xdriver2 k1 k0 eval sl_c2 slb_c2 vdd 0 sl_driver
Xload_sl_c2 0 sl_c2 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_sl_c2 sl_c2 0 15.7f
Xload_slb_c2 0 slb_c2 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_slb_c2 slb_c2 0 16.5f
Xdriver3 k1 k0 eval sl_c3 slb_c3 vdd 0 sl_driver
Xload_sl_c3 0 sl_c3 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_sl_c3 sl_c3 0 15.7f
Xload_slb_c3 0 slb_c3 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_slb_c3 slb_c3 0 16.5f
Xdriver4 k1 k0 eval sl_c4 slb_c4 vdd 0 sl_driver
Xload_sl_c4 0 sl_c4 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_sl_c4 sl_c4 0 15.7f
Xload_slb_c4 0 slb_c4 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_slb_c4 slb_c4 0 16.5f
Xdriver5 k1 k0 eval sl_c5 slb_c5 vdd 0 sl_driver
Xload_sl_c5 0 sl_c5 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_sl_c5 sl_c5 0 15.7f
Xload_slb_c5 0 slb_c5 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_slb_c5 slb_c5 0 16.5f
Xdriver6 k1 k0 eval sl_c6 slb_c6 vdd 0 sl_driver
Xload_sl_c6 0 sl_c6 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_sl_c6 sl_c6 0 15.7f
Xload_slb_c6 0 slb_c6 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_slb_c6 slb_c6 0 16.5f
Xdriver7 k1 k0 eval sl_c7 slb_c7 vdd 0 sl_driver
Xload_sl_c7 0 sl_c7 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_sl_c7 sl_c7 0 15.7f
Xload_slb_c7 0 slb_c7 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_slb_c7 slb_c7 0 16.5f
Xdriver8 k1 k0 eval sl_c8 slb_c8 vdd 0 sl_driver
Xload_sl_c8 0 sl_c8 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_sl_c8 sl_c8 0 15.7f
Xload_slb_c8 0 slb_c8 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_slb_c8 slb_c8 0 16.5f
Xdriver9 k1 k0 eval sl_c9 slb_c9 vdd 0 sl_driver
Xload_sl_c9 0 sl_c9 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_sl_c9 sl_c9 0 15.7f
Xload_slb_c9 0 slb_c9 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_slb_c9 slb_c9 0 16.5f
Xdriver10 k1 k0 eval sl_c10 slb_c10 vdd 0 sl_driver
Xload_sl_c10 0 sl_c10 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_sl_c10 sl_c10 0 15.7f
Xload_slb_c10 0 slb_c10 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_slb_c10 slb_c10 0 16.5f
Xdriver11 k1 k0 eval sl_c11 slb_c11 vdd 0 sl_driver
Xload_sl_c11 0 sl_c11 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_sl_c11 sl_c11 0 15.7f
Xload_slb_c11 0 slb_c11 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_slb_c11 slb_c11 0 16.5f
Xdriver12 k1 k0 eval sl_c12 slb_c12 vdd 0 sl_driver
Xload_sl_c12 0 sl_c12 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_sl_c12 sl_c12 0 15.7f
Xload_slb_c12 0 slb_c12 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_slb_c12 slb_c12 0 16.5f
Xdriver13 k1 k0 eval sl_c13 slb_c13 vdd 0 sl_driver
Xload_sl_c13 0 sl_c13 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_sl_c13 sl_c13 0 15.7f
Xload_slb_c13 0 slb_c13 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_slb_c13 slb_c13 0 16.5f
Xdriver14 k1 k0 eval sl_c14 slb_c14 vdd 0 sl_driver
Xload_sl_c14 0 sl_c14 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_sl_c14 sl_c14 0 15.7f
Xload_slb_c14 0 slb_c14 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_slb_c14 slb_c14 0 16.5f
Xdriver15 k1 k0 eval sl_c15 slb_c15 vdd 0 sl_driver
Xload_sl_c15 0 sl_c15 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_sl_c15 sl_c15 0 15.7f
Xload_slb_c15 0 slb_c15 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Cload_slb_c15 slb_c15 0 16.5f

.tran 2p 3n

.control
set num_threads=1
save v(vdd) v(eval) v(sl16) v(slb16)
run
let half = v(vdd)[0] / 2

* the eval edge at the driver input to the far end of sl
meas tran eval_rise when v(eval)=$&half rise=1
meas tran sl_rise when v(sl16)=$&half rise=1
meas tran slb_far_v find v(slb16) at=2.9n
let delay_ns = (sl_rise - eval_rise) * 1e9
print slb_far_v
print delay_ns
.endc
.end
