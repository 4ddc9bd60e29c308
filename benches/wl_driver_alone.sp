wl_driver alone: wl_en to far wordline
* The drawn driver at the top of its column, fed by clk_phase's wl_en inverter and loaded by one row

.include ../cells/wl_driver.spice

* supply
vdd vdd 0 {vdd}

* drive wl_en high from 1 ns to 3 ns through clk_phase's final inverter
vy y 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd})
Xenable_n wl_en y 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xenable_p wl_en y vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* load wl_en as its spine: 82 um of wire to the driver rows, 32 write enables and the delay stage
Cspine wl_en 0 16.4f
Xwrite_enable0 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable1 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable2 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable3 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable4 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable5 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable6 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable7 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable8 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable9 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable10 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable11 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable12 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable13 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable14 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable15 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable16 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable17 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable18 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable19 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable20 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable21 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable22 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable23 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable24 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable25 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable26 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable27 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable28 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable29 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable30 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwrite_enable31 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay_n 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdelay_p vdd wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* climb the column of idle drivers, 4.9 ohm of metal2 a row
Rcolumn0 wl_en column0 4.9
Xidle0 0 column0 wl_idle0 vdd 0 wl_driver
Rcolumn1 column0 column1 4.9
Xidle1 0 column1 wl_idle1 vdd 0 wl_driver
Rcolumn2 column1 column2 4.9
Xidle2 0 column2 wl_idle2 vdd 0 wl_driver
Rcolumn3 column2 column3 4.9
Xidle3 0 column3 wl_idle3 vdd 0 wl_driver
Rcolumn4 column3 column4 4.9
Xidle4 0 column4 wl_idle4 vdd 0 wl_driver
Rcolumn5 column4 column5 4.9
Xidle5 0 column5 wl_idle5 vdd 0 wl_driver
Rcolumn6 column5 column6 4.9
Xidle6 0 column6 wl_idle6 vdd 0 wl_driver
Rcolumn7 column6 column7 4.9
Xidle7 0 column7 wl_idle7 vdd 0 wl_driver
Rcolumn8 column7 column8 4.9
Xidle8 0 column8 wl_idle8 vdd 0 wl_driver
Rcolumn9 column8 column9 4.9
Xidle9 0 column9 wl_idle9 vdd 0 wl_driver
Rcolumn10 column9 column10 4.9
Xidle10 0 column10 wl_idle10 vdd 0 wl_driver
Rcolumn11 column10 column11 4.9
Xidle11 0 column11 wl_idle11 vdd 0 wl_driver
Rcolumn12 column11 column12 4.9
Xidle12 0 column12 wl_idle12 vdd 0 wl_driver
Rcolumn13 column12 column13 4.9
Xidle13 0 column13 wl_idle13 vdd 0 wl_driver
Rcolumn14 column13 column14 4.9
Xidle14 0 column14 wl_idle14 vdd 0 wl_driver
Rcolumn15 column14 wl_en_dut 4.9
Xdut vdd wl_en_dut wl vdd 0 wl_driver

* load the wordline with 72 um of metal1 and two access gates a column
* Tie every access device's source and drain to ground, so that each gate takes its full channel
* charge, which is the heaviest a written row can be.
Rwordline0 wl wl0 4.02
Cwordline0 wl0 0 1.325f
Xaccess_true0 0 wl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaccess_comp0 0 wl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rwordline1 wl0 wl1 4.02
Cwordline1 wl1 0 1.325f
Xaccess_true1 0 wl1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaccess_comp1 0 wl1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rwordline2 wl1 wl2 4.02
Cwordline2 wl2 0 1.325f
Xaccess_true2 0 wl2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaccess_comp2 0 wl2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rwordline3 wl2 wl3 4.02
Cwordline3 wl3 0 1.325f
Xaccess_true3 0 wl3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaccess_comp3 0 wl3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rwordline4 wl3 wl4 4.02
Cwordline4 wl4 0 1.325f
Xaccess_true4 0 wl4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaccess_comp4 0 wl4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rwordline5 wl4 wl5 4.02
Cwordline5 wl5 0 1.325f
Xaccess_true5 0 wl5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaccess_comp5 0 wl5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rwordline6 wl5 wl6 4.02
Cwordline6 wl6 0 1.325f
Xaccess_true6 0 wl6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaccess_comp6 0 wl6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rwordline7 wl6 wl7 4.02
Cwordline7 wl7 0 1.325f
Xaccess_true7 0 wl7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaccess_comp7 0 wl7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rwordline8 wl7 wl8 4.02
Cwordline8 wl8 0 1.325f
Xaccess_true8 0 wl8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaccess_comp8 0 wl8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rwordline9 wl8 wl9 4.02
Cwordline9 wl9 0 1.325f
Xaccess_true9 0 wl9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaccess_comp9 0 wl9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rwordline10 wl9 wl10 4.02
Cwordline10 wl10 0 1.325f
Xaccess_true10 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaccess_comp10 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rwordline11 wl10 wl11 4.02
Cwordline11 wl11 0 1.325f
Xaccess_true11 0 wl11 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaccess_comp11 0 wl11 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rwordline12 wl11 wl12 4.02
Cwordline12 wl12 0 1.325f
Xaccess_true12 0 wl12 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaccess_comp12 0 wl12 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rwordline13 wl12 wl13 4.02
Cwordline13 wl13 0 1.325f
Xaccess_true13 0 wl13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaccess_comp13 0 wl13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rwordline14 wl13 wl14 4.02
Cwordline14 wl14 0 1.325f
Xaccess_true14 0 wl14 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaccess_comp14 0 wl14 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rwordline15 wl14 wl_far 4.02
Cwordline15 wl_far 0 1.325f
Xaccess_true15 0 wl_far 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaccess_comp15 0 wl_far 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.tran 2p 5n

.control
set num_threads=1
save v(vdd) v(wl_en_dut) v(wl_far)
run
let half = v(vdd)[0] / 2
meas tran enable_rise when v(wl_en_dut)=$&half rise=1
meas tran wordline_rise when v(wl_far)=$&half rise=1
meas tran enable_fall when v(wl_en_dut)=$&half fall=1
meas tran wordline_fall when v(wl_far)=$&half fall=1
let delay_ns = (wordline_rise - enable_rise) * 1e9
let fall_ns = (wordline_fall - enable_fall) * 1e9
print delay_ns
print fall_ns
.endc
.end
