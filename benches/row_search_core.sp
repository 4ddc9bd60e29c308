row search, whole core
* The reference for row_search: the same three cycles on all sixteen rows of cam_core

.include ../cells/cam_pair.spice
.include ../cells/ml_sense.spice
.include ../cells/sl_driver.spice
.include ../cells/wr_driver.spice
.include ../cells/wl_driver.spice
.include ../cells/clk_phase.spice
.include ../cells/ml_row.spice
.include ../cells/cam_core.spice
.include ../tests/cases/row_search_core.stim.spice

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

* clock: precharge, row 15 alone matches, measured cycle, stretched evaluate
vclk clk_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd})
rclk clk_src clk_pin 200
xclkbuf clk_pin 0 0 vddl vddl clk sky130_fd_sc_hd__clkbuf_4

* controls from the controller's output buffers: search every cycle, no write
vsen sen_src 0 {vdd}
xsenbuf sen_src 0 0 vddl vddl sen sky130_fd_sc_hd__buf_2
xwenbuf 0 0 0 vddl vddl wen sky130_fd_sc_hd__buf_2
xdatabuf 0 0 0 vddl vddl wdata_idle sky130_fd_sc_hd__buf_2
xselbuf 0 0 0 vddl vddl wsel_idle sky130_fd_sc_hd__buf_2

* core
xcore clk sen wen k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k1_6 k1_7 k1_8 k1_9 k1_10 k1_11 k1_12 k1_13 k1_14 k1_15 k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k0_8 k0_9 k0_10 k0_11 k0_12 k0_13 k0_14 k0_15 wdata_idle wdata_idle wdata_idle wdata_idle wdata_idle wdata_idle wdata_idle wdata_idle wdata_idle wdata_idle wdata_idle wdata_idle wdata_idle wdata_idle wdata_idle wdata_idle wsel_idle wsel_idle wsel_idle wsel_idle wsel_idle wsel_idle wsel_idle wsel_idle wsel_idle wsel_idle wsel_idle wsel_idle wsel_idle wsel_idle wsel_idle wsel_idle match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 vdd vdd vdd vdd vdd 0 cam_core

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

* start from the storage .ic with uic, since an operating point held at 512 .ic nodes took 100 s
.tran 20p 38n uic
.control
save v(clk) v(xcore.eval) v(xcore.lat) v(xcore.lat_n) v(xcore.pre_pair_n) v(xcore.pre_ml_n) v(xcore.sl15) v(xcore.slb15) v(xcore.rsl) v(xcore.replica) v(xcore.xrep_ml) v(xcore.xr13_ml) v(match13) v(xcore.xr14_ml) v(xcore.xr14_xp7_pn) v(match14) v(xcore.xr15_ml) v(xcore.xr15_xp7_pn) v(xcore.xr15_xp7_dg) v(xcore.xr15_xs_mlb) v(match15) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12)
run
set wr_vecnames
set wr_singlescale
wrdata row_search.data v(clk) v(xcore.eval) v(xcore.lat) v(xcore.lat_n) v(xcore.pre_pair_n) v(xcore.pre_ml_n) v(xcore.sl15) v(xcore.slb15) v(xcore.rsl) v(xcore.replica) v(xcore.xrep_ml) v(xcore.xr13_ml) v(match13) v(xcore.xr14_ml) v(xcore.xr14_xp7_pn) v(match14) v(xcore.xr15_ml) v(xcore.xr15_xp7_pn) v(xcore.xr15_xp7_dg) v(xcore.xr15_xs_mlb) v(match15) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12)
.endc
.end
