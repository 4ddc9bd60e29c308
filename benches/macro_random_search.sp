macro random search
* The whole macro: sixteen writes, then 24 seeded searches, with the core supply split by block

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
.subckt macro_split clk rst_n key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 waddr0 waddr1 waddr2 waddr3 we hit addr0 addr1 addr2 addr3 vdd_row vdd_sl vdd_wr vdd_wl vdd_clk vddl vss
xctrl clk rst_n key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 waddr0 waddr1 waddr2 waddr3 we match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 key_q0 key_q1 key_q2 key_q3 key_q4 key_q5 key_q6 key_q7 key_q8 key_q9 key_q10 key_q11 key_q12 key_q13 key_q14 key_q15 sen wdata_q0 wdata_q1 wdata_q2 wdata_q3 wdata_q4 wdata_q5 wdata_q6 wdata_q7 wdata_q8 wdata_q9 wdata_q10 wdata_q11 wdata_q12 wdata_q13 wdata_q14 wdata_q15 wen wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 hit addr0 addr1 addr2 addr3 vddl vss cam_ctrl
xcore clk sen wen key_q0 key_q1 key_q2 key_q3 key_q4 key_q5 key_q6 key_q7 key_q8 key_q9 key_q10 key_q11 key_q12 key_q13 key_q14 key_q15 wdata_q0 wdata_q1 wdata_q2 wdata_q3 wdata_q4 wdata_q5 wdata_q6 wdata_q7 wdata_q8 wdata_q9 wdata_q10 wdata_q11 wdata_q12 wdata_q13 wdata_q14 wdata_q15 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 vdd_row vdd_sl vdd_wr vdd_wl vdd_clk vss cam_core
.ends macro_split

* supplies: one source a block of the core, the controller, bench buffers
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
xdut clk rst_n key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 waddr0 waddr1 waddr2 waddr3 we hit addr0 addr1 addr2 addr3 vdd_row vdd_sl vdd_wr vdd_wl vdd_clk vddl 0 macro_split

* output loads
xhitload hit 0 0 vddb vddb hit_load sky130_fd_sc_hd__buf_2
xaddrload0 addr0 0 0 vddb vddb addr_load0 sky130_fd_sc_hd__buf_2
xaddrload1 addr1 0 0 vddb vddb addr_load1 sky130_fd_sc_hd__buf_2
xaddrload2 addr2 0 0 vddb vddb addr_load2 sky130_fd_sc_hd__buf_2
xaddrload3 addr3 0 0 vddb vddb addr_load3 sky130_fd_sc_hd__buf_2

* start from the storage .ic with uic, since an operating point held at 512 .ic nodes is very slow
* Step at most 50 ps. Against 20 ps it moved every block's energy by under 0.6% and took
* half the CPU time. Stop 0.5 ns after the last output slot is read.
.option bypass=1
.tran 50p 445.5n uic
.control
save v(clk) v(hit) v(addr0) v(addr1) v(addr2) v(addr3) v(xdut.match0) v(xdut.match1) v(xdut.match2) v(xdut.match3) v(xdut.match4) v(xdut.match5) v(xdut.match6) v(xdut.match7) v(xdut.match8) v(xdut.match9) v(xdut.match10) v(xdut.match11) v(xdut.match12) v(xdut.match13) v(xdut.match14) v(xdut.match15) i(vvdd_row) i(vvdd_sl) i(vvdd_wr) i(vvdd_wl) i(vvdd_clk)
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
wrdata macro_random_search.data v(clk) v(hit) v(addr0) v(addr1) v(addr2) v(addr3) v(xdut.match0) v(xdut.match1) v(xdut.match2) v(xdut.match3) v(xdut.match4) v(xdut.match5) v(xdut.match6) v(xdut.match7) v(xdut.match8) v(xdut.match9) v(xdut.match10) v(xdut.match11) v(xdut.match12) v(xdut.match13) v(xdut.match14) v(xdut.match15) q_row q_sl q_wr q_wl q_clk
.endc
.end
