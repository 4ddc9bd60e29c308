model agreement: one-mismatch search on transistors
* The measured row 15 and the replica as the extracted row, with clk_phase, the searchline
* drivers and the loads of the other fifteen rows. Row 15 matches in the first search and is
* off in bit 15, at its far pair, in the second. benches/model_agreement.py writes the loads,
* the searchline driver inputs (k1 the key, k0 its complement) and the .ic beside this deck.

.include header.spice
.include cells.spice
.include model_search.loads.spice
.include model_search.stim.spice

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

* clock: precharge, row 15 matches, precharge, measured search
vclk clk_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0)
rclk clk_src clk_pin 200
xclkbuf clk_pin 0 0 vddl vddl clk sky130_fd_sc_hd__clkbuf_4

* controls from the controller's output buffers: search every cycle, no write
vsen sen_src 0 {vdd}
xsenbuf sen_src 0 0 vddl vddl sen sky130_fd_sc_hd__buf_2
xwenbuf 0 0 0 vddl vddl wen sky130_fd_sc_hd__buf_2
xdatabuf 0 0 0 vddl vddl wdata_idle sky130_fd_sc_hd__buf_2
xselbuf 0 0 0 vddl vddl wsel_idle sky130_fd_sc_hd__buf_2

* wire outside the drawn blocks, from the flat extraction of the drawn core
* The core's pre_pair_n holds 199.6 fF of wire, less than seventeen lone rows, because each
* pair of rows shares the field between their facing lines, so it gets no spine of its own here.
Cspine_eval eval 0 2.9f $ 33.3 fF in the core, less sixteen drivers and clk_phase
Cspine_wl_en wl_en 0 25.0f $ 51.7 fF in the core, less the drivers here and clk_phase
Cspine_blpre_n blpre_n 0 6.3f $ 27.0 fF in the core, less sixteen drivers and clk_phase
Cspine_rsl rsl 0 30.6f $ 38.2 fF in the core, up the wordline-driver side to the replica's far pair

* phases and column drivers, as in cam_core
xphase clk sen wen replica pre_pair_n pre_ml_n eval rsl lat lat_n wl_en blpre_n vdd 0 clk_phase
xsl0 k1_0 k0_0 eval sl0 slb0 vdd 0 sl_driver
xsl1 k1_1 k0_1 eval sl1 slb1 vdd 0 sl_driver
xsl2 k1_2 k0_2 eval sl2 slb2 vdd 0 sl_driver
xsl3 k1_3 k0_3 eval sl3 slb3 vdd 0 sl_driver
xsl4 k1_4 k0_4 eval sl4 slb4 vdd 0 sl_driver
xsl5 k1_5 k0_5 eval sl5 slb5 vdd 0 sl_driver
xsl6 k1_6 k0_6 eval sl6 slb6 vdd 0 sl_driver
xsl7 k1_7 k0_7 eval sl7 slb7 vdd 0 sl_driver
xsl8 k1_8 k0_8 eval sl8 slb8 vdd 0 sl_driver
xsl9 k1_9 k0_9 eval sl9 slb9 vdd 0 sl_driver
xsl10 k1_10 k0_10 eval sl10 slb10 vdd 0 sl_driver
xsl11 k1_11 k0_11 eval sl11 slb11 vdd 0 sl_driver
xsl12 k1_12 k0_12 eval sl12 slb12 vdd 0 sl_driver
xsl13 k1_13 k0_13 eval sl13 slb13 vdd 0 sl_driver
xsl14 k1_14 k0_14 eval sl14 slb14 vdd 0 sl_driver
xsl15 k1_15 k0_15 eval sl15 slb15 vdd 0 sl_driver
xwr0 wdata_idle wl_en blpre_n bl0 blb0 vdd 0 wr_driver
xwr1 wdata_idle wl_en blpre_n bl1 blb1 vdd 0 wr_driver
xwr2 wdata_idle wl_en blpre_n bl2 blb2 vdd 0 wr_driver
xwr3 wdata_idle wl_en blpre_n bl3 blb3 vdd 0 wr_driver
xwr4 wdata_idle wl_en blpre_n bl4 blb4 vdd 0 wr_driver
xwr5 wdata_idle wl_en blpre_n bl5 blb5 vdd 0 wr_driver
xwr6 wdata_idle wl_en blpre_n bl6 blb6 vdd 0 wr_driver
xwr7 wdata_idle wl_en blpre_n bl7 blb7 vdd 0 wr_driver
xwr8 wdata_idle wl_en blpre_n bl8 blb8 vdd 0 wr_driver
xwr9 wdata_idle wl_en blpre_n bl9 blb9 vdd 0 wr_driver
xwr10 wdata_idle wl_en blpre_n bl10 blb10 vdd 0 wr_driver
xwr11 wdata_idle wl_en blpre_n bl11 blb11 vdd 0 wr_driver
xwr12 wdata_idle wl_en blpre_n bl12 blb12 vdd 0 wr_driver
xwr13 wdata_idle wl_en blpre_n bl13 blb13 vdd 0 wr_driver
xwr14 wdata_idle wl_en blpre_n bl14 blb14 vdd 0 wr_driver
xwr15 wdata_idle wl_en blpre_n bl15 blb15 vdd 0 wr_driver
xwl15 wsel_idle wl_en wl15 vdd 0 wl_driver

* measured row 15, farthest from the drivers
xr15 wl15 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match15 vdd 0 ml_row
Cwire_match15 match15 0 10f $ 50 um
xmatchbuf15 match15 0 0 vddl vddl match_in15 sky130_fd_sc_hd__buf_2

* replica row, wired as in cam_core
xrep 0 pre_pair_n pre_ml_n vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rsl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rsl replica vdd 0 ml_row
Cwire_replica replica 0 10f $ 50 um

* start from the storage .ic with uic; the first half cycle precharges every other node
.tran 20p 19n uic
.control
set num_threads=1
save v(clk) v(lat) v(xr15.ml) v(match15)
run
set wr_vecnames
set wr_singlescale
wrdata model_search.data v(clk) v(lat) v(xr15.ml) v(match15)
.endc
.end
