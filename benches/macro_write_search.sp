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

* supplies: core, controller, bench buffers
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}
vvddb vddb 0 {vdd}

* clock, high for the first half of each 10 ns cycle
vclk clk_src 0 pulse({vdd} 0 5n 0.1n 0.1n 4.9n 10n)
rclk clk_src clk_drive 200
xclkbuf clk_drive 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4

* macro
xdut clk rst_n key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14 mask15 se wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 waddr0 waddr1 waddr2 waddr3 we hit addr0 addr1 addr2 addr3 match_out0 match_out1 match_out2 match_out3 match_out4 match_out5 match_out6 match_out7 match_out8 match_out9 match_out10 match_out11 match_out12 match_out13 match_out14 match_out15 vdd vddl 0 rufous_match

* output loads
xhitload hit 0 0 vddb vddb hit_load sky130_fd_sc_hd__buf_2
xaddrload0 addr0 0 0 vddb vddb addr_load0 sky130_fd_sc_hd__buf_2
xaddrload1 addr1 0 0 vddb vddb addr_load1 sky130_fd_sc_hd__buf_2
xaddrload2 addr2 0 0 vddb vddb addr_load2 sky130_fd_sc_hd__buf_2
xaddrload3 addr3 0 0 vddb vddb addr_load3 sky130_fd_sc_hd__buf_2
xmatchload0 match_out0 0 0 vddb vddb match_load0 sky130_fd_sc_hd__buf_2
xmatchload1 match_out1 0 0 vddb vddb match_load1 sky130_fd_sc_hd__buf_2
xmatchload2 match_out2 0 0 vddb vddb match_load2 sky130_fd_sc_hd__buf_2
xmatchload3 match_out3 0 0 vddb vddb match_load3 sky130_fd_sc_hd__buf_2
xmatchload4 match_out4 0 0 vddb vddb match_load4 sky130_fd_sc_hd__buf_2
xmatchload5 match_out5 0 0 vddb vddb match_load5 sky130_fd_sc_hd__buf_2
xmatchload6 match_out6 0 0 vddb vddb match_load6 sky130_fd_sc_hd__buf_2
xmatchload7 match_out7 0 0 vddb vddb match_load7 sky130_fd_sc_hd__buf_2
xmatchload8 match_out8 0 0 vddb vddb match_load8 sky130_fd_sc_hd__buf_2
xmatchload9 match_out9 0 0 vddb vddb match_load9 sky130_fd_sc_hd__buf_2
xmatchload10 match_out10 0 0 vddb vddb match_load10 sky130_fd_sc_hd__buf_2
xmatchload11 match_out11 0 0 vddb vddb match_load11 sky130_fd_sc_hd__buf_2
xmatchload12 match_out12 0 0 vddb vddb match_load12 sky130_fd_sc_hd__buf_2
xmatchload13 match_out13 0 0 vddb vddb match_load13 sky130_fd_sc_hd__buf_2
xmatchload14 match_out14 0 0 vddb vddb match_load14 sky130_fd_sc_hd__buf_2
xmatchload15 match_out15 0 0 vddb vddb match_load15 sky130_fd_sc_hd__buf_2

* start from the storage .ic with uic, since an operating point held at 512 .ic nodes is very slow
* step at most 50 ps, since this bench judges function only and a 20 ps step made one run take over 30 minutes
* stop 0.5 ns after the last output slot is read
.option bypass=1
.tran 50p 385.5n uic
.control
save v(clk) v(hit) v(addr0) v(addr1) v(addr2) v(addr3) v(match_out0) v(match_out1) v(match_out2) v(match_out3) v(match_out4) v(match_out5) v(match_out6) v(match_out7) v(match_out8) v(match_out9) v(match_out10) v(match_out11) v(match_out12) v(match_out13) v(match_out14) v(match_out15) v(xdut.match0) v(xdut.match1) v(xdut.match2) v(xdut.match3) v(xdut.match4) v(xdut.match5) v(xdut.match6) v(xdut.match7) v(xdut.match8) v(xdut.match9) v(xdut.match10) v(xdut.match11) v(xdut.match12) v(xdut.match13) v(xdut.match14) v(xdut.match15)
run
set wr_vecnames
set wr_singlescale
linearize
wrdata macro_write_search.data v(clk) v(hit) v(addr0) v(addr1) v(addr2) v(addr3) v(match_out0) v(match_out1) v(match_out2) v(match_out3) v(match_out4) v(match_out5) v(match_out6) v(match_out7) v(match_out8) v(match_out9) v(match_out10) v(match_out11) v(match_out12) v(match_out13) v(match_out14) v(match_out15) v(xdut.match0) v(xdut.match1) v(xdut.match2) v(xdut.match3) v(xdut.match4) v(xdut.match5) v(xdut.match6) v(xdut.match7) v(xdut.match8) v(xdut.match9) v(xdut.match10) v(xdut.match11) v(xdut.match12) v(xdut.match13) v(xdut.match14) v(xdut.match15)
.endc
.end
