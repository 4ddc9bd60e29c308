macro write and search
* The whole macro: reset, writes, an idle cycle, searches of written and unwritten words,
* masked searches, a rewrite

.include ../cells/cam_pair.spice
.include ../cells/ml_sense.spice
.include ../cells/sl_driver.spice
.include ../cells/wr_driver.spice
.include ../cells/wl_driver.spice
.include ../cells/clk_phase.spice
.include ../cells/ml_row.spice
.include ../cells/cam_core.spice
.include ../cells/cam_ctrl.spice
.include ../cells/rufous_match.spice
.include ../tests/cases/macro_write_search.stim.spice

* supplies: core, controller, bench clock buffer
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}
vvddb vddb 0 {vdd}

* clock, high for the first half of each 10 ns cycle
* clock_low sets the low phase by moving the falling edge, so every rising edge stays where it is.
.param clock_low=5n
vclk clk_src 0 pulse({vdd} 0 {10n - clock_low} 0.1n 0.1n {clock_low - 0.1n} 10n)
rclk clk_src clk_drive 200
xclkbuf clk_drive 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4

* macro
xdut clk rst_n key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14 mask15 se wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 waddr0 waddr1 waddr2 waddr3 we hit addr0 addr1 addr2 addr3 match_out0 match_out1 match_out2 match_out3 match_out4 match_out5 match_out6 match_out7 match_out8 match_out9 match_out10 match_out11 match_out12 match_out13 match_out14 match_out15 vdd vddl 0 rufous_match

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
* This bench judges function only, so the truncation error sets the step up to 400 ps with the
* default trtol of 7 in place of the 1 that XSPICE devices force. That gave the same counts at all
* five corners as a 50 ps limit and took 60% less CPU time, and the controller's outputs still
* crossed half supply within 26 ps of the bridge's written delay.
* stop 0.5 ns after the last output slot is read
.option bypass=1
.tran 50p 335.5n 0 400p uic
.control
set xtrtol=7
save v(clk) v(hit) v(addr0) v(addr1) v(addr2) v(addr3) v(match_out0) v(match_out1) v(match_out2) v(match_out3) v(match_out4) v(match_out5) v(match_out6) v(match_out7) v(match_out8) v(match_out9) v(match_out10) v(match_out11) v(match_out12) v(match_out13) v(match_out14) v(match_out15) v(xdut.match0) v(xdut.match1) v(xdut.match2) v(xdut.match3) v(xdut.match4) v(xdut.match5) v(xdut.match6) v(xdut.match7) v(xdut.match8) v(xdut.match9) v(xdut.match10) v(xdut.match11) v(xdut.match12) v(xdut.match13) v(xdut.match14) v(xdut.match15)
run
set wr_vecnames
set wr_singlescale
linearize
wrdata macro_write_search.data v(clk) v(hit) v(addr0) v(addr1) v(addr2) v(addr3) v(match_out0) v(match_out1) v(match_out2) v(match_out3) v(match_out4) v(match_out5) v(match_out6) v(match_out7) v(match_out8) v(match_out9) v(match_out10) v(match_out11) v(match_out12) v(match_out13) v(match_out14) v(match_out15) v(xdut.match0) v(xdut.match1) v(xdut.match2) v(xdut.match3) v(xdut.match4) v(xdut.match5) v(xdut.match6) v(xdut.match7) v(xdut.match8) v(xdut.match9) v(xdut.match10) v(xdut.match11) v(xdut.match12) v(xdut.match13) v(xdut.match14) v(xdut.match15)
.endc
.end
