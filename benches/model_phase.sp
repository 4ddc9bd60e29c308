model block: clock phases, searchline drivers, replica and latch
* clk_phase and all sixteen sl_drivers on the loads of the rows, the extracted replica row,
* three extracted rows (matched, off in bit 15, off in every bit) and one wl_driver, each
* block on its own supply. A search, a write, a search with bits 0 to 7 masked, then an idle
* cycle. benches/model_agreement.py writes the loads, the controls and the .ic beside this deck.

.include header.spice
.include cells.spice
.include model_phase.loads.spice
.include model_phase.stim.spice

* supplies: loads, buffers, and one for each block
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}
vvdd_clk vdd_clk 0 {vdd}
vvdd_sl vdd_sl 0 {vdd}
vvdd_wr vdd_wr 0 {vdd}
vvdd_rep vdd_rep 0 {vdd}
vvdd_r13 vdd_r13 0 {vdd}
vvdd_r14 vdd_r14 0 {vdd}
vvdd_r15 vdd_r15 0 {vdd}

* clock: precharge, then search, write, masked search and idle cycles
vclk clk_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0
+ 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0)
rclk clk_src clk_pin 200
xclkbuf clk_pin 0 0 vddl vddl clk sky130_fd_sc_hd__clkbuf_4

* controls from the controller's output buffers; sen, wen, wsel15 and k0_masked are in the stimulus
xdatabuf 0 0 0 vddl vddl wdata_idle sky130_fd_sc_hd__buf_2

* key 0 in both searches: k1 low, k0 high, and k0 of bits 0 to 7 low for the masked search
xk1buf 0 0 0 vddl vddl k1_low sky130_fd_sc_hd__buf_2
xk0buf vddl 0 0 vddl vddl k0_high sky130_fd_sc_hd__buf_2

* wire outside the drawn blocks, from the flat extraction of the drawn core
* The core's pre_pair_n holds 199.6 fF of wire, less than seventeen lone rows, because each
* pair of rows shares the field between their facing lines, so it gets no spine of its own here.
Cspine_eval eval 0 2.9f $ 33.3 fF in the core, less sixteen drivers and clk_phase
Cspine_wl_en wl_en 0 25.0f $ 51.7 fF in the core, less the drivers here and clk_phase
Cspine_blpre_n blpre_n 0 6.3f $ 27.0 fF in the core, less sixteen drivers and clk_phase
Cspine_rsl rsl 0 30.6f $ 38.2 fF in the core, up the wordline-driver side to the replica's far pair

* phases and column drivers, as in cam_core; every unmasked slb rises
xphase clk sen wen replica pre_pair_n pre_ml_n eval rsl lat lat_n wl_en blpre_n vdd_clk 0 clk_phase
xsl0 k1_low k0_masked eval sl0 slb0 vdd_sl 0 sl_driver
xsl1 k1_low k0_masked eval sl1 slb1 vdd_sl 0 sl_driver
xsl2 k1_low k0_masked eval sl2 slb2 vdd_sl 0 sl_driver
xsl3 k1_low k0_masked eval sl3 slb3 vdd_sl 0 sl_driver
xsl4 k1_low k0_masked eval sl4 slb4 vdd_sl 0 sl_driver
xsl5 k1_low k0_masked eval sl5 slb5 vdd_sl 0 sl_driver
xsl6 k1_low k0_masked eval sl6 slb6 vdd_sl 0 sl_driver
xsl7 k1_low k0_masked eval sl7 slb7 vdd_sl 0 sl_driver
xsl8 k1_low k0_high eval sl8 slb8 vdd_sl 0 sl_driver
xsl9 k1_low k0_high eval sl9 slb9 vdd_sl 0 sl_driver
xsl10 k1_low k0_high eval sl10 slb10 vdd_sl 0 sl_driver
xsl11 k1_low k0_high eval sl11 slb11 vdd_sl 0 sl_driver
xsl12 k1_low k0_high eval sl12 slb12 vdd_sl 0 sl_driver
xsl13 k1_low k0_high eval sl13 slb13 vdd_sl 0 sl_driver
xsl14 k1_low k0_high eval sl14 slb14 vdd_sl 0 sl_driver
xsl15 k1_low k0_high eval sl15 slb15 vdd_sl 0 sl_driver
xwr0 wdata_idle wl_en blpre_n bl0 blb0 vdd_wr 0 wr_driver
xwr1 wdata_idle wl_en blpre_n bl1 blb1 vdd_wr 0 wr_driver
xwr2 wdata_idle wl_en blpre_n bl2 blb2 vdd_wr 0 wr_driver
xwr3 wdata_idle wl_en blpre_n bl3 blb3 vdd_wr 0 wr_driver
xwr4 wdata_idle wl_en blpre_n bl4 blb4 vdd_wr 0 wr_driver
xwr5 wdata_idle wl_en blpre_n bl5 blb5 vdd_wr 0 wr_driver
xwr6 wdata_idle wl_en blpre_n bl6 blb6 vdd_wr 0 wr_driver
xwr7 wdata_idle wl_en blpre_n bl7 blb7 vdd_wr 0 wr_driver
xwr8 wdata_idle wl_en blpre_n bl8 blb8 vdd_wr 0 wr_driver
xwr9 wdata_idle wl_en blpre_n bl9 blb9 vdd_wr 0 wr_driver
xwr10 wdata_idle wl_en blpre_n bl10 blb10 vdd_wr 0 wr_driver
xwr11 wdata_idle wl_en blpre_n bl11 blb11 vdd_wr 0 wr_driver
xwr12 wdata_idle wl_en blpre_n bl12 blb12 vdd_wr 0 wr_driver
xwr13 wdata_idle wl_en blpre_n bl13 blb13 vdd_wr 0 wr_driver
xwr14 wdata_idle wl_en blpre_n bl14 blb14 vdd_wr 0 wr_driver
xwr15 wdata_idle wl_en blpre_n bl15 blb15 vdd_wr 0 wr_driver
xwl15 wsel15 wl_en wl_write vdd_wr 0 wl_driver

* replica row, wired as in cam_core
xrep 0 pre_pair_n pre_ml_n vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rsl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rsl replica vdd_rep 0 ml_row
Cwire_replica replica 0 10f $ 50 um

* rows 13 to 15 hold 0x0000, 0xffff and 0x8000: matched, off in every bit, off in bit 15 at the far pair
xr13 0 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match13 vdd_r13 0 ml_row
Cwire_match13 match13 0 10f $ 50 um
xmatchbuf13 match13 0 0 vddl vddl match_in13 sky130_fd_sc_hd__buf_2
xr14 0 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match14 vdd_r14 0 ml_row
Cwire_match14 match14 0 10f $ 50 um
xmatchbuf14 match14 0 0 vddl vddl match_in14 sky130_fd_sc_hd__buf_2
xr15 0 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match15 vdd_r15 0 ml_row
Cwire_match15 match15 0 10f $ 50 um
xmatchbuf15 match15 0 0 vddl vddl match_in15 sky130_fd_sc_hd__buf_2

* start from the .ic with uic; the first half cycle precharges every other node
.tran 20p 45.6n uic
.control
set num_threads=1
save v(clk) v(eval) v(rsl) v(slb15) v(slb0) v(xrep.xp7_pn) v(xrep.xp7_dg) v(xrep.ml) v(lat) v(match15) v(wl_write) i(vvdd) i(vvdd_clk) i(vvdd_sl) i(vvdd_wr) i(vvdd_rep) i(vvdd_r13) i(vvdd_r14) i(vvdd_r15)
run
set wr_vecnames
set wr_singlescale
wrdata model_phase.data v(clk) v(eval) v(rsl) v(slb15) v(slb0) v(xrep.xp7_pn) v(xrep.xp7_dg) v(xrep.ml) v(lat) v(match15) v(wl_write) i(vvdd) i(vvdd_clk) i(vvdd_sl) i(vvdd_wr) i(vvdd_rep) i(vvdd_r13) i(vvdd_r14) i(vvdd_r15)
.endc
.end
