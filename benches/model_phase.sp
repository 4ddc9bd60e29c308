model block: clock phases, searchline drivers, replica and latch
* clk_phase and all sixteen sl_drivers on the loads of the sixteen rows, the extracted replica
* row, one ml_sense as the latch of a missing row and one wl_driver. A search cycle, then a
* write cycle. benches/model_agreement.py writes the loads and the .ic beside this deck.

.include header.spice
.include cells.spice
.include model_phase.loads.spice
.include model_phase.stim.spice

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

* clock: precharge, search, precharge, write
vclk clk_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0)
rclk clk_src clk_pin 200
xclkbuf clk_pin 0 0 vddl vddl clk sky130_fd_sc_hd__clkbuf_4

* controls from the controller's output buffers: a search, then a write of row 15
vsen sen_src 0 pwl(0 {vdd} 10.4n {vdd} 10.5n 0)
vwen wen_src 0 pwl(0 0 10.4n 0 10.5n {vdd})
vsel sel_src 0 {vdd}
xsenbuf sen_src 0 0 vddl vddl sen sky130_fd_sc_hd__buf_2
xwenbuf wen_src 0 0 vddl vddl wen sky130_fd_sc_hd__buf_2
xselbuf sel_src 0 0 vddl vddl wsel15 sky130_fd_sc_hd__buf_2
xkeybuf 0 0 0 vddl vddl key_low sky130_fd_sc_hd__buf_2
xdatabuf 0 0 0 vddl vddl wdata_idle sky130_fd_sc_hd__buf_2

* phases and column drivers, as in cam_core; every key bit is 0, so every slb rises
xphase clk sen wen replica pre_pair_n pre_ml_n eval rsl lat lat_n wl_en blpre_n vdd 0 clk_phase
xsl0 key_low eval sl0 slb0 vdd 0 sl_driver
xsl1 key_low eval sl1 slb1 vdd 0 sl_driver
xsl2 key_low eval sl2 slb2 vdd 0 sl_driver
xsl3 key_low eval sl3 slb3 vdd 0 sl_driver
xsl4 key_low eval sl4 slb4 vdd 0 sl_driver
xsl5 key_low eval sl5 slb5 vdd 0 sl_driver
xsl6 key_low eval sl6 slb6 vdd 0 sl_driver
xsl7 key_low eval sl7 slb7 vdd 0 sl_driver
xsl8 key_low eval sl8 slb8 vdd 0 sl_driver
xsl9 key_low eval sl9 slb9 vdd 0 sl_driver
xsl10 key_low eval sl10 slb10 vdd 0 sl_driver
xsl11 key_low eval sl11 slb11 vdd 0 sl_driver
xsl12 key_low eval sl12 slb12 vdd 0 sl_driver
xsl13 key_low eval sl13 slb13 vdd 0 sl_driver
xsl14 key_low eval sl14 slb14 vdd 0 sl_driver
xsl15 key_low eval sl15 slb15 vdd 0 sl_driver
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
xwl15 wsel15 wl_en wl15 vdd 0 wl_driver

* replica row, wired as in cam_core
xrep 0 pre_pair_n pre_ml_n vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rsl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rsl replica vdd 0 ml_row
Cwire_replica replica 0 10f $ 50 um

* the latch of a row that misses: its matchline held low by a discharge nFET, its output high from the cycle before
xlatch latch_ml pre_ml_n lat lat_n latch_match vdd 0 ml_sense
Xlatch_discharge latch_ml vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ one discharge nFET, gate held high
Cwire_latch_match latch_match 0 10f $ 50 um
xmatchbuf latch_match 0 0 vddl vddl latch_match_in sky130_fd_sc_hd__buf_2

* start from the .ic with uic; the first half cycle precharges every other node
.tran 20p 17n uic
.control
set num_threads=1
save v(clk) v(eval) v(rsl) v(slb15) v(xrep.xp7_pn) v(xrep.xp7_dg) v(xrep.ml) v(lat) v(latch_match) v(wl15)
run
set wr_vecnames
set wr_singlescale
wrdata model_phase.data v(clk) v(eval) v(rsl) v(slb15) v(xrep.xp7_pn) v(xrep.xp7_dg) v(xrep.ml) v(lat) v(latch_match) v(wl15)
.endc
.end
