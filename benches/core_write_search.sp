core write and search
* cam_core alone, driven as the controller drives it: a write, an idle cycle and two searches

.include ../cells/cam_pair.spice
.include ../cells/ml_sense.spice
.include ../cells/sl_driver.spice
.include ../cells/wr_driver.spice
.include ../cells/wl_driver.spice
.include ../cells/clk_phase.spice
.include ../cells/ml_row.spice
.include ../cells/cam_core.spice
.include ../tests/cases/core_write_search.stim.spice

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

* clock, high for the first half of each 10 ns cycle
vclk clk_src 0 pulse({vdd} 0 5n 0.1n 0.1n 4.9n 10n)
rclk clk_src clk_pin 200
xclkbuf clk_pin 0 0 vddl vddl clk sky130_fd_sc_hd__clkbuf_4

* core
xcore clk sen wen k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k1_6 k1_7 k1_8 k1_9 k1_10 k1_11 k1_12 k1_13 k1_14 k1_15 k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k0_8 k0_9 k0_10 k0_11 k0_12 k0_13 k0_14 k0_15 wdata_q0 wdata_q1 wdata_q2 wdata_q3 wdata_q4 wdata_q5 wdata_q6 wdata_q7 wdata_q8 wdata_q9 wdata_q10 wdata_q11 wdata_q12 wdata_q13 wdata_q14 wdata_q15 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 vdd vdd vdd vdd vdd 0 cam_core

* match loads, the controller's input buffers
xmatchbuf0 match0 0 0 vddl vddl match_in0 sky130_fd_sc_hd__buf_2
xmatchbuf1 match1 0 0 vddl vddl match_in1 sky130_fd_sc_hd__buf_2
xmatchbuf2 match2 0 0 vddl vddl match_in2 sky130_fd_sc_hd__buf_2
xmatchbuf3 match3 0 0 vddl vddl match_in3 sky130_fd_sc_hd__buf_2
xmatchbuf4 match4 0 0 vddl vddl match_in4 sky130_fd_sc_hd__buf_2
xmatchbuf5 match5 0 0 vddl vddl match_in5 sky130_fd_sc_hd__buf_2
xmatchbuf6 match6 0 0 vddl vddl match_in6 sky130_fd_sc_hd__buf_2
xmatchbuf7 match7 0 0 vddl vddl match_in7 sky130_fd_sc_hd__buf_2
xmatchbuf8 match8 0 0 vddl vddl match_in8 sky130_fd_sc_hd__buf_2
xmatchbuf9 match9 0 0 vddl vddl match_in9 sky130_fd_sc_hd__buf_2
xmatchbuf10 match10 0 0 vddl vddl match_in10 sky130_fd_sc_hd__buf_2
xmatchbuf11 match11 0 0 vddl vddl match_in11 sky130_fd_sc_hd__buf_2
xmatchbuf12 match12 0 0 vddl vddl match_in12 sky130_fd_sc_hd__buf_2
xmatchbuf13 match13 0 0 vddl vddl match_in13 sky130_fd_sc_hd__buf_2
xmatchbuf14 match14 0 0 vddl vddl match_in14 sky130_fd_sc_hd__buf_2
xmatchbuf15 match15 0 0 vddl vddl match_in15 sky130_fd_sc_hd__buf_2

* start from the storage .ic with uic, and stop 0.5 ns after the last match vector is read
* On the flat core at tt a 200 ps step limit gave the same counts as a 20 ps one, and a miss delay
* 2.7% longer, in a third of the time.
.option bypass=1
.tran 50p 40.3n 0 200p uic
.control
save v(clk) v(xcore.eval) v(xcore.lat) v(xcore.pre_pair_n) v(xcore.pre_ml_n) v(xcore.wl_en) v(xcore.blpre_n) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(xcore.xr15_xp0_q0) v(xcore.xr15_xp0_qb0) v(xcore.xr15_xp0_q1) v(xcore.xr15_xp0_qb1) v(xcore.xr15_xp1_q0) v(xcore.xr15_xp1_qb0) v(xcore.xr15_xp1_q1) v(xcore.xr15_xp1_qb1) v(xcore.xr15_xp2_q0) v(xcore.xr15_xp2_qb0) v(xcore.xr15_xp2_q1) v(xcore.xr15_xp2_qb1) v(xcore.xr15_xp3_q0) v(xcore.xr15_xp3_qb0) v(xcore.xr15_xp3_q1) v(xcore.xr15_xp3_qb1) v(xcore.xr15_xp4_q0) v(xcore.xr15_xp4_qb0) v(xcore.xr15_xp4_q1) v(xcore.xr15_xp4_qb1) v(xcore.xr15_xp5_q0) v(xcore.xr15_xp5_qb0) v(xcore.xr15_xp5_q1) v(xcore.xr15_xp5_qb1) v(xcore.xr15_xp6_q0) v(xcore.xr15_xp6_qb0) v(xcore.xr15_xp6_q1) v(xcore.xr15_xp6_qb1) v(xcore.xr15_xp7_q0) v(xcore.xr15_xp7_qb0) v(xcore.xr15_xp7_q1) v(xcore.xr15_xp7_qb1)
run
set wr_vecnames
set wr_singlescale
wrdata core_write_search.data v(clk) v(xcore.eval) v(xcore.lat) v(xcore.pre_pair_n) v(xcore.pre_ml_n) v(xcore.wl_en) v(xcore.blpre_n) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(xcore.xr15_xp0_q0) v(xcore.xr15_xp0_qb0) v(xcore.xr15_xp0_q1) v(xcore.xr15_xp0_qb1) v(xcore.xr15_xp1_q0) v(xcore.xr15_xp1_qb0) v(xcore.xr15_xp1_q1) v(xcore.xr15_xp1_qb1) v(xcore.xr15_xp2_q0) v(xcore.xr15_xp2_qb0) v(xcore.xr15_xp2_q1) v(xcore.xr15_xp2_qb1) v(xcore.xr15_xp3_q0) v(xcore.xr15_xp3_qb0) v(xcore.xr15_xp3_q1) v(xcore.xr15_xp3_qb1) v(xcore.xr15_xp4_q0) v(xcore.xr15_xp4_qb0) v(xcore.xr15_xp4_q1) v(xcore.xr15_xp4_qb1) v(xcore.xr15_xp5_q0) v(xcore.xr15_xp5_qb0) v(xcore.xr15_xp5_q1) v(xcore.xr15_xp5_qb1) v(xcore.xr15_xp6_q0) v(xcore.xr15_xp6_qb0) v(xcore.xr15_xp6_q1) v(xcore.xr15_xp6_qb1) v(xcore.xr15_xp7_q0) v(xcore.xr15_xp7_qb0) v(xcore.xr15_xp7_q1) v(xcore.xr15_xp7_qb1)
.endc
.end
