wr_driver alone: write to a flipped far cell
* One write driver on sixteen rows of bitline, the far row the drawn ml_row, with its wordline from a wl_driver

.include ../cells/wr_driver.spice
.include ../cells/wl_driver.spice
.include ../cells/cam_pair.spice
.include ../cells/ml_sense.spice
.include ../cells/ml_row.spice

* one row of a bitline: its 5.5 um of metal2 and one access device drain
.subckt line_segment near far vss
Rwire near far 5
Cwire far vss 1.17f
Xaccess far vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends line_segment

* supply and data
vdd vdd 0 {vdd}
vd d 0 {vdd}

* precharge off at 1 ns, then wl_en through an inverter the size of its driver in clk_phase
vblpre blpre_source 0 pwl(0 0 1n 0 1.1n {vdd})
Xblpre_buffer blpre_source 0 0 vdd vdd blpre_n sky130_fd_sc_hd__buf_2
vwl_en_n wl_en_n 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
Xwl_en_n wl_en wl_en_n 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xwl_en_p wl_en wl_en_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* load wl_en with the other fifteen columns' enable gates, fifteen wordline NANDs and its spine
Xwl_en_columns 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=62 ps=62
Xwl_en_rows 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=30 ps=30
Cwl_en_spine wl_en 0 12f $ 80 um of spine

* driver under test and its two bitlines
Xdut d wl_en blpre_n bl0 blb0 vdd 0 wr_driver
Xbl_row0 bl0 bl1 0 line_segment
Xbl_row1 bl1 bl2 0 line_segment
Xbl_row2 bl2 bl3 0 line_segment
Xbl_row3 bl3 bl4 0 line_segment
Xbl_row4 bl4 bl5 0 line_segment
Xbl_row5 bl5 bl6 0 line_segment
Xbl_row6 bl6 bl7 0 line_segment
Xbl_row7 bl7 bl8 0 line_segment
Xbl_row8 bl8 bl9 0 line_segment
Xbl_row9 bl9 bl10 0 line_segment
Xbl_row10 bl10 bl11 0 line_segment
Xbl_row11 bl11 bl12 0 line_segment
Xbl_row12 bl12 bl13 0 line_segment
Xbl_row13 bl13 bl14 0 line_segment
Xbl_row14 bl14 bl15 0 line_segment
Rbl_far bl15 bl_cell 5
Xblb_row0 blb0 blb1 0 line_segment
Xblb_row1 blb1 blb2 0 line_segment
Xblb_row2 blb2 blb3 0 line_segment
Xblb_row3 blb3 blb4 0 line_segment
Xblb_row4 blb4 blb5 0 line_segment
Xblb_row5 blb5 blb6 0 line_segment
Xblb_row6 blb6 blb7 0 line_segment
Xblb_row7 blb7 blb8 0 line_segment
Xblb_row8 blb8 blb9 0 line_segment
Xblb_row9 blb9 blb10 0 line_segment
Xblb_row10 blb10 blb11 0 line_segment
Xblb_row11 blb11 blb12 0 line_segment
Xblb_row12 blb12 blb13 0 line_segment
Xblb_row13 blb13 blb14 0 line_segment
Xblb_row14 blb14 blb15 0 line_segment
Rblb_far blb15 blb_cell 5

* the far row's wordline, loaded by the row's own 32 access gates and wire
Xwordline vdd wl_en wl vdd 0 wl_driver

* far row: bit 0 holds 0 and is written to 1, the other bits read on precharged bitlines
Xrow wl 0 0 0 vdd bl_cell vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd blb_cell vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 match vdd 0 ml_row
.ic v(xrow.xp0.q0)=0 v(xrow.xp0.qb0)={vdd} v(xrow.xp0.q1)=0 v(xrow.xp0.qb1)={vdd} v(xrow.xp1.q0)=0 v(xrow.xp1.qb0)={vdd} v(xrow.xp1.q1)=0 v(xrow.xp1.qb1)={vdd} v(xrow.xp2.q0)=0 v(xrow.xp2.qb0)={vdd} v(xrow.xp2.q1)=0 v(xrow.xp2.qb1)={vdd} v(xrow.xp3.q0)=0 v(xrow.xp3.qb0)={vdd} v(xrow.xp3.q1)=0 v(xrow.xp3.qb1)={vdd} v(xrow.xp4.q0)=0 v(xrow.xp4.qb0)={vdd} v(xrow.xp4.q1)=0 v(xrow.xp4.qb1)={vdd} v(xrow.xp5.q0)=0 v(xrow.xp5.qb0)={vdd} v(xrow.xp5.q1)=0 v(xrow.xp5.qb1)={vdd} v(xrow.xp6.q0)=0 v(xrow.xp6.qb0)={vdd} v(xrow.xp6.q1)=0 v(xrow.xp6.qb1)={vdd} v(xrow.xp7.q0)=0 v(xrow.xp7.qb0)={vdd} v(xrow.xp7.q1)=0 v(xrow.xp7.qb1)={vdd}

.tran 2p 3.5n

.control
set num_threads=1
save v(vdd) v(wl_en) v(xrow.xp0.q0) v(xrow.xp0.qb0)
run
let half = v(vdd)[0] / 2

* wl_en at the driver input to the later of the two storage nodes
meas tran wl_en_rise when v(wl_en)=$&half rise=1
meas tran q_rise when v(xrow.xp0.q0)=$&half rise=1
meas tran qb_fall when v(xrow.xp0.qb0)=$&half fall=1
let later = q_rise
if qb_fall > q_rise
  let later = qb_fall
end
let write_ns = (later - wl_en_rise) * 1e9
print write_ns
.endc
.end
