row search
* The passive crossings scale every wire load of the deck through wire_scale
.param wire_scale=1
* The measured, matched and slow-missing rows and the replica as transistors, the other thirteen rows as their loads

.include ../cells/cam_pair.spice
.include ../cells/ml_sense.spice
.include ../cells/sl_driver.spice
.include ../cells/wr_driver.spice
.include ../cells/wl_driver.spice
.include ../cells/clk_phase.spice
.include ../cells/ml_row.spice
.include ../tests/cases/row_search.stim.spice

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

* wire outside the drawn blocks, from the flat extraction of the drawn core
* The core's pre_pair_n holds 199.6 fF of wire, less than seventeen lone rows, because each
* pair of rows shares the field between their facing lines, so it gets no spine of its own here.
Cspine_eval eval 0 2.9f scale={wire_scale} $ 33.3 fF in the core, less sixteen drivers and clk_phase
Cspine_wl_en wl_en 0 25.0f scale={wire_scale} $ 51.7 fF in the core, less the drivers here and clk_phase
Cspine_blpre_n blpre_n 0 6.3f scale={wire_scale} $ 27.0 fF in the core, less sixteen drivers and clk_phase
Cspine_rsl rsl 0 30.6f scale={wire_scale} $ 38.2 fF in the core, up the wordline-driver side to the replica's far pair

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
xwl13 wsel_idle wl_en wl13 vdd 0 wl_driver
xwl14 wsel_idle wl_en wl14 vdd 0 wl_driver
xwl15 wsel_idle wl_en wl15 vdd 0 wl_driver

* rows 13 to 15, farthest from the drivers
xr13 wl13 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match13 vdd 0 ml_row
xr14 wl14 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match14 vdd 0 ml_row
xr15 wl15 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match15 vdd 0 ml_row

* replica row, wired as in cam_core
xrep 0 pre_pair_n pre_ml_n vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rsl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rsl replica vdd 0 ml_row

* rows 0 to 12 as loads: one kit device a line with the gate or drain area of thirteen rows, and their tile wire
* Gate loads have source and drain on their own rail, so they take the channel charge of a device that turns on.

* compare key gates, 13 x 0.42 um, and 13 rows of extracted searchline
Xload_sl0 0 sl0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_sl0 sl0 0 12.5f scale={wire_scale}
Xload_slb0 0 slb0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_slb0 slb0 0 13.4f scale={wire_scale}
Xload_sl1 0 sl1 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_sl1 sl1 0 12.5f scale={wire_scale}
Xload_slb1 0 slb1 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_slb1 slb1 0 13.4f scale={wire_scale}
Xload_sl2 0 sl2 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_sl2 sl2 0 12.5f scale={wire_scale}
Xload_slb2 0 slb2 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_slb2 slb2 0 13.4f scale={wire_scale}
Xload_sl3 0 sl3 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_sl3 sl3 0 12.5f scale={wire_scale}
Xload_slb3 0 slb3 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_slb3 slb3 0 13.4f scale={wire_scale}
Xload_sl4 0 sl4 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_sl4 sl4 0 12.5f scale={wire_scale}
Xload_slb4 0 slb4 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_slb4 slb4 0 13.4f scale={wire_scale}
Xload_sl5 0 sl5 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_sl5 sl5 0 12.5f scale={wire_scale}
Xload_slb5 0 slb5 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_slb5 slb5 0 13.4f scale={wire_scale}
Xload_sl6 0 sl6 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_sl6 sl6 0 12.5f scale={wire_scale}
Xload_slb6 0 slb6 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_slb6 slb6 0 13.4f scale={wire_scale}
Xload_sl7 0 sl7 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_sl7 sl7 0 12.5f scale={wire_scale}
Xload_slb7 0 slb7 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_slb7 slb7 0 13.4f scale={wire_scale}
Xload_sl8 0 sl8 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_sl8 sl8 0 12.5f scale={wire_scale}
Xload_slb8 0 slb8 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_slb8 slb8 0 13.4f scale={wire_scale}
Xload_sl9 0 sl9 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_sl9 sl9 0 12.5f scale={wire_scale}
Xload_slb9 0 slb9 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_slb9 slb9 0 13.4f scale={wire_scale}
Xload_sl10 0 sl10 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_sl10 sl10 0 12.5f scale={wire_scale}
Xload_slb10 0 slb10 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_slb10 slb10 0 13.4f scale={wire_scale}
Xload_sl11 0 sl11 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_sl11 sl11 0 12.5f scale={wire_scale}
Xload_slb11 0 slb11 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_slb11 slb11 0 13.4f scale={wire_scale}
Xload_sl12 0 sl12 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_sl12 sl12 0 12.5f scale={wire_scale}
Xload_slb12 0 slb12 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_slb12 slb12 0 13.4f scale={wire_scale}
Xload_sl13 0 sl13 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_sl13 sl13 0 12.5f scale={wire_scale}
Xload_slb13 0 slb13 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_slb13 slb13 0 13.4f scale={wire_scale}
Xload_sl14 0 sl14 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_sl14 sl14 0 12.5f scale={wire_scale}
Xload_slb14 0 slb14 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_slb14 slb14 0 13.4f scale={wire_scale}
Xload_sl15 0 sl15 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_sl15 sl15 0 12.5f scale={wire_scale}
Xload_slb15 0 slb15 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 compare key gates
Cload_slb15 slb15 0 13.4f scale={wire_scale}

* access device drains, 13 x 0.1218 um2 and 13 x 1.42 um, and 13 rows of extracted bitline
Xload_bl0 bl0 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_bl0 bl0 0 15.2f scale={wire_scale}
Xload_blb0 blb0 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_blb0 blb0 0 15.2f scale={wire_scale}
Xload_bl1 bl1 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_bl1 bl1 0 15.2f scale={wire_scale}
Xload_blb1 blb1 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_blb1 blb1 0 15.2f scale={wire_scale}
Xload_bl2 bl2 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_bl2 bl2 0 15.2f scale={wire_scale}
Xload_blb2 blb2 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_blb2 blb2 0 15.2f scale={wire_scale}
Xload_bl3 bl3 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_bl3 bl3 0 15.2f scale={wire_scale}
Xload_blb3 blb3 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_blb3 blb3 0 15.2f scale={wire_scale}
Xload_bl4 bl4 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_bl4 bl4 0 15.2f scale={wire_scale}
Xload_blb4 blb4 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_blb4 blb4 0 15.2f scale={wire_scale}
Xload_bl5 bl5 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_bl5 bl5 0 15.2f scale={wire_scale}
Xload_blb5 blb5 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_blb5 blb5 0 15.2f scale={wire_scale}
Xload_bl6 bl6 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_bl6 bl6 0 15.2f scale={wire_scale}
Xload_blb6 blb6 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_blb6 blb6 0 15.2f scale={wire_scale}
Xload_bl7 bl7 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_bl7 bl7 0 15.2f scale={wire_scale}
Xload_blb7 blb7 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_blb7 blb7 0 15.2f scale={wire_scale}
Xload_bl8 bl8 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_bl8 bl8 0 15.2f scale={wire_scale}
Xload_blb8 blb8 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_blb8 blb8 0 15.2f scale={wire_scale}
Xload_bl9 bl9 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_bl9 bl9 0 15.2f scale={wire_scale}
Xload_blb9 blb9 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_blb9 blb9 0 15.2f scale={wire_scale}
Xload_bl10 bl10 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_bl10 bl10 0 15.2f scale={wire_scale}
Xload_blb10 blb10 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_blb10 blb10 0 15.2f scale={wire_scale}
Xload_bl11 bl11 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_bl11 bl11 0 15.2f scale={wire_scale}
Xload_blb11 blb11 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_blb11 blb11 0 15.2f scale={wire_scale}
Xload_bl12 bl12 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_bl12 bl12 0 15.2f scale={wire_scale}
Xload_blb12 blb12 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_blb12 blb12 0 15.2f scale={wire_scale}
Xload_bl13 bl13 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_bl13 bl13 0 15.2f scale={wire_scale}
Xload_blb13 blb13 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_blb13 blb13 0 15.2f scale={wire_scale}
Xload_bl14 bl14 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_bl14 bl14 0 15.2f scale={wire_scale}
Xload_blb14 blb14 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_blb14 blb14 0 15.2f scale={wire_scale}
Xload_bl15 bl15 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_bl15 bl15 0 15.2f scale={wire_scale}
Xload_blb15 blb15 0 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=18.46 ps=18.46 $ 13 access device drains
Cload_blb15 blb15 0 15.2f scale={wire_scale}

* pair precharge gates, one device for each pair position of 13 rows, and the core's extracted wire less the rows here
Xload_pre_pair_n0 vdd pre_pair_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 pair precharge gates of one pair position
Xload_pre_pair_n1 vdd pre_pair_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 pair precharge gates of one pair position
Xload_pre_pair_n2 vdd pre_pair_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 pair precharge gates of one pair position
Xload_pre_pair_n3 vdd pre_pair_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 pair precharge gates of one pair position
Xload_pre_pair_n4 vdd pre_pair_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 pair precharge gates of one pair position
Xload_pre_pair_n5 vdd pre_pair_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 pair precharge gates of one pair position
Xload_pre_pair_n6 vdd pre_pair_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 pair precharge gates of one pair position
Xload_pre_pair_n7 vdd pre_pair_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 pair precharge gates of one pair position
Cload_pre_pair_n pre_pair_n 0 145.1f scale={wire_scale}

* matchline precharge gates, 13 x 0.5 um, and the core's extracted spine less the rows here
Xload_pre_ml_n0 vdd pre_ml_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08 $ half of 13 matchline precharge gates
Xload_pre_ml_n1 vdd pre_ml_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08 $ half of 13 matchline precharge gates
Cload_pre_ml_n pre_ml_n 0 18.7f scale={wire_scale}

* latch enables: pass and feedback gates, 13 x 0.42 um of each, and the core's extracted spines less the rows here
* The nFETs sit at vdd as in a row that misses, whose latch node and sense output are high in evaluate.
Xload_lat_pass vdd lat vdd 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 pass nFET gates
Xload_lat_feedback vdd lat vdd vdd sky130_fd_pr__pfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 feedback pFET gates
Cload_lat lat 0 26.3f scale={wire_scale}
Xload_lat_n_pass vdd lat_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 pass pFET gates
Xload_lat_n_feedback vdd lat_n vdd 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 feedback nFET gates
Cload_lat_n lat_n 0 23.0f scale={wire_scale}

* wordline driver enable gates of rows 0 to 12, 13 x 0.42 um of each
Xload_wl_en_p vdd wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 wordline NAND pFET gates
Xload_wl_en_n 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.5834 as=1.5834 pd=11.5 ps=11.5 $ 13 wordline NAND nFET gates

* match wires to the core's edge, and the replica's to clk_phase, from the core's extraction
Cwire_match13 match13 0 3.2f scale={wire_scale} $ to the core's edge
Cwire_match14 match14 0 3.2f scale={wire_scale} $ to the core's edge
Cwire_match15 match15 0 3.2f scale={wire_scale} $ to the core's edge
Cwire_replica replica 0 11.2f scale={wire_scale} $ down the sense side to clk_phase

* match loads, the controller's input buffers
xmatchbuf13 match13 0 0 vddl vddl match_in13 sky130_fd_sc_hd__buf_2
xmatchbuf14 match14 0 0 vddl vddl match_in14 sky130_fd_sc_hd__buf_2
xmatchbuf15 match15 0 0 vddl vddl match_in15 sky130_fd_sc_hd__buf_2

* start from the storage .ic with uic; the first half cycle precharges every other node
* Skip devices whose terminals have not moved. Against a full evaluation it moved no delay by 1 ps and
* no voltage by 1 mV at ss, ff and sf, and took 2 to 8% less CPU time.
.option bypass=1
.tran 20p 38n uic
.control
save v(clk) v(eval) v(lat) v(lat_n) v(pre_pair_n) v(pre_ml_n) v(sl15) v(slb15) v(rsl) v(replica) v(xrep.ml) v(xr13.ml) v(match13) v(xr14.ml) v(xr14.xp7.pn) v(match14) v(xr15.ml) v(xr15.xp7.pn) v(xr15.xp7.dg) v(xr15.xs.mlb) v(match15)
run
set wr_vecnames
set wr_singlescale
wrdata row_search.data v(clk) v(eval) v(lat) v(lat_n) v(pre_pair_n) v(pre_ml_n) v(sl15) v(slb15) v(rsl) v(replica) v(xrep.ml) v(xr13.ml) v(match13) v(xr14.ml) v(xr14.xp7.pn) v(match14) v(xr15.ml) v(xr15.xp7.pn) v(xr15.xp7.dg) v(xr15.xs.mlb) v(match15)
.endc
.end
