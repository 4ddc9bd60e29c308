macro random search
* The whole macro: sixteen writes, 24 seeded searches, then idle cycles, with the core supply split by block

.include ../cells/cam_pair.spice
.include ../cells/ml_sense.spice
.include ../cells/sl_driver.spice
.include ../cells/wr_driver.spice
.include ../cells/wl_driver.spice
.include ../cells/clk_phase.spice
.include ../cells/ml_row.spice
.include ../cells/cam_core.spice
.include ../cells/cam_ctrl.spice
.include ../tests/cases/macro_random_search.stim.spice

* the macro as rufous_match, with the core supply split by block
.subckt macro_split clk rst_n key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14 mask15 se wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 waddr0 waddr1 waddr2 waddr3 we hit addr0 addr1 addr2 addr3 match_out0 match_out1 match_out2 match_out3 match_out4 match_out5 match_out6 match_out7 match_out8 match_out9 match_out10 match_out11 match_out12 match_out13 match_out14 match_out15 vdd_row vdd_sl vdd_wr vdd_wl vdd_clk vddl vss
xctrl clk rst_n key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14 mask15 se wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 waddr0 waddr1 waddr2 waddr3 we match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k1_6 k1_7 k1_8 k1_9 k1_10 k1_11 k1_12 k1_13 k1_14 k1_15 k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k0_8 k0_9 k0_10 k0_11 k0_12 k0_13 k0_14 k0_15 sen wdata_q0 wdata_q1 wdata_q2 wdata_q3 wdata_q4 wdata_q5 wdata_q6 wdata_q7 wdata_q8 wdata_q9 wdata_q10 wdata_q11 wdata_q12 wdata_q13 wdata_q14 wdata_q15 wen wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 hit addr0 addr1 addr2 addr3 match_out0 match_out1 match_out2 match_out3 match_out4 match_out5 match_out6 match_out7 match_out8 match_out9 match_out10 match_out11 match_out12 match_out13 match_out14 match_out15 vddl vss cam_ctrl
xcore clk sen wen k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k1_6 k1_7 k1_8 k1_9 k1_10 k1_11 k1_12 k1_13 k1_14 k1_15 k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k0_8 k0_9 k0_10 k0_11 k0_12 k0_13 k0_14 k0_15 wdata_q0 wdata_q1 wdata_q2 wdata_q3 wdata_q4 wdata_q5 wdata_q6 wdata_q7 wdata_q8 wdata_q9 wdata_q10 wdata_q11 wdata_q12 wdata_q13 wdata_q14 wdata_q15 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 vdd_row vdd_sl vdd_wr vdd_wl vdd_clk vss cam_core
.ends macro_split

* supplies: one source a block of the core, the controller, bench clock buffer
vvdd_row vdd_row 0 {vdd}
vvdd_sl vdd_sl 0 {vdd}
vvdd_wr vdd_wr 0 {vdd}
vvdd_wl vdd_wl 0 {vdd}
vvdd_clk vdd_clk 0 {vdd}
vvddl vddl 0 {vdd}
vvddb vddb 0 {vdd}

* clock, high for the first half of each 10 ns cycle
vclk clk_src 0 pulse({vdd} 0 5n 0.1n 0.1n 4.9n 10n)
rclk clk_src clk_drive 200
xclkbuf clk_drive 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4

* macro
xdut clk rst_n key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14 mask15 se wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 waddr0 waddr1 waddr2 waddr3 we hit addr0 addr1 addr2 addr3 match_out0 match_out1 match_out2 match_out3 match_out4 match_out5 match_out6 match_out7 match_out8 match_out9 match_out10 match_out11 match_out12 match_out13 match_out14 match_out15 vdd_row vdd_sl vdd_wr vdd_wl vdd_clk vddl 0 macro_split

* output loads: a chip's input, a flop's data pin and about 50 um of route, 12 fF of MIM capacitor each
xload_hit hit 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_addr0 addr0 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_addr1 addr1 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_addr2 addr2 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_addr3 addr3 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_match_out0 match_out0 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_match_out1 match_out1 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_match_out2 match_out2 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_match_out3 match_out3 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_match_out4 match_out4 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_match_out5 match_out5 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_match_out6 match_out6 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_match_out7 match_out7 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_match_out8 match_out8 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_match_out9 match_out9 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_match_out10 match_out10 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_match_out11 match_out11 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_match_out12 match_out12 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_match_out13 match_out13 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_match_out14 match_out14 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xload_match_out15 match_out15 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* start from the storage .ic with uic, since an operating point held at 512 .ic nodes is very slow
* Let the truncation error set the step up to 400 ps and write the waveforms every 50 ps. Against a
* 50 ps limit it moved the search power by 0.03% and the idle power by 0.8%, and took 40% less CPU
* time. trtol stays at the 1 that the XSPICE devices set, because a looser one moved the block
* energies by over 1%. Stop 0.5 ns after the last output slot is read.
.option bypass=1
.tran 50p 465.5n 0 400p uic
.control
save v(clk) v(hit) v(addr0) v(addr1) v(addr2) v(addr3) v(match_out0) v(match_out1) v(match_out2) v(match_out3) v(match_out4) v(match_out5) v(match_out6) v(match_out7) v(match_out8) v(match_out9) v(match_out10) v(match_out11) v(match_out12) v(match_out13) v(match_out14) v(match_out15) v(xdut.match0) v(xdut.match1) v(xdut.match2) v(xdut.match3) v(xdut.match4) v(xdut.match5) v(xdut.match6) v(xdut.match7) v(xdut.match8) v(xdut.match9) v(xdut.match10) v(xdut.match11) v(xdut.match12) v(xdut.match13) v(xdut.match14) v(xdut.match15) i(vvdd_row) i(vvdd_sl) i(vvdd_wr) i(vvdd_wl) i(vvdd_clk)
run
* integrate the supply charges on the simulator's own time points, before resampling
let q_row = integ(-i(vvdd_row))
let q_sl = integ(-i(vvdd_sl))
let q_wr = integ(-i(vvdd_wr))
let q_wl = integ(-i(vvdd_wl))
let q_clk = integ(-i(vvdd_clk))
set wr_vecnames
set wr_singlescale
linearize
wrdata macro_random_search.data v(clk) v(hit) v(addr0) v(addr1) v(addr2) v(addr3) v(match_out0) v(match_out1) v(match_out2) v(match_out3) v(match_out4) v(match_out5) v(match_out6) v(match_out7) v(match_out8) v(match_out9) v(match_out10) v(match_out11) v(match_out12) v(match_out13) v(match_out14) v(match_out15) v(xdut.match0) v(xdut.match1) v(xdut.match2) v(xdut.match3) v(xdut.match4) v(xdut.match5) v(xdut.match6) v(xdut.match7) v(xdut.match8) v(xdut.match9) v(xdut.match10) v(xdut.match11) v(xdut.match12) v(xdut.match13) v(xdut.match14) v(xdut.match15) q_row q_sl q_wr q_wl q_clk
.endc
.end
