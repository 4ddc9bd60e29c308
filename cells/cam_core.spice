* CAM core
.subckt cam_core clk sen wen k1_0 k1_1 k1_2 k1_3 k1_4 k1_5 k1_6 k1_7 k1_8 k1_9 k1_10 k1_11 k1_12 k1_13 k1_14 k1_15 k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k0_8 k0_9 k0_10 k0_11 k0_12 k0_13 k0_14 k0_15 wdata_q0 wdata_q1 wdata_q2 wdata_q3 wdata_q4 wdata_q5 wdata_q6 wdata_q7 wdata_q8 wdata_q9 wdata_q10 wdata_q11 wdata_q12 wdata_q13 wdata_q14 wdata_q15 wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 vdd_row vdd_sl vdd_wr vdd_wl vdd_clk vss

* phases
xphase clk sen wen replica pre_pair_n pre_ml_n eval rsl lat lat_n wl_en blpre_n vdd_clk vss clk_phase

* searchline drivers
xsl0 k1_0 k0_0 eval sl0 slb0 vdd_sl vss sl_driver
xsl1 k1_1 k0_1 eval sl1 slb1 vdd_sl vss sl_driver
xsl2 k1_2 k0_2 eval sl2 slb2 vdd_sl vss sl_driver
xsl3 k1_3 k0_3 eval sl3 slb3 vdd_sl vss sl_driver
xsl4 k1_4 k0_4 eval sl4 slb4 vdd_sl vss sl_driver
xsl5 k1_5 k0_5 eval sl5 slb5 vdd_sl vss sl_driver
xsl6 k1_6 k0_6 eval sl6 slb6 vdd_sl vss sl_driver
xsl7 k1_7 k0_7 eval sl7 slb7 vdd_sl vss sl_driver
xsl8 k1_8 k0_8 eval sl8 slb8 vdd_sl vss sl_driver
xsl9 k1_9 k0_9 eval sl9 slb9 vdd_sl vss sl_driver
xsl10 k1_10 k0_10 eval sl10 slb10 vdd_sl vss sl_driver
xsl11 k1_11 k0_11 eval sl11 slb11 vdd_sl vss sl_driver
xsl12 k1_12 k0_12 eval sl12 slb12 vdd_sl vss sl_driver
xsl13 k1_13 k0_13 eval sl13 slb13 vdd_sl vss sl_driver
xsl14 k1_14 k0_14 eval sl14 slb14 vdd_sl vss sl_driver
xsl15 k1_15 k0_15 eval sl15 slb15 vdd_sl vss sl_driver

* write drivers
xwr0 wdata_q0 wl_en blpre_n bl0 blb0 vdd_wr vss wr_driver
xwr1 wdata_q1 wl_en blpre_n bl1 blb1 vdd_wr vss wr_driver
xwr2 wdata_q2 wl_en blpre_n bl2 blb2 vdd_wr vss wr_driver
xwr3 wdata_q3 wl_en blpre_n bl3 blb3 vdd_wr vss wr_driver
xwr4 wdata_q4 wl_en blpre_n bl4 blb4 vdd_wr vss wr_driver
xwr5 wdata_q5 wl_en blpre_n bl5 blb5 vdd_wr vss wr_driver
xwr6 wdata_q6 wl_en blpre_n bl6 blb6 vdd_wr vss wr_driver
xwr7 wdata_q7 wl_en blpre_n bl7 blb7 vdd_wr vss wr_driver
xwr8 wdata_q8 wl_en blpre_n bl8 blb8 vdd_wr vss wr_driver
xwr9 wdata_q9 wl_en blpre_n bl9 blb9 vdd_wr vss wr_driver
xwr10 wdata_q10 wl_en blpre_n bl10 blb10 vdd_wr vss wr_driver
xwr11 wdata_q11 wl_en blpre_n bl11 blb11 vdd_wr vss wr_driver
xwr12 wdata_q12 wl_en blpre_n bl12 blb12 vdd_wr vss wr_driver
xwr13 wdata_q13 wl_en blpre_n bl13 blb13 vdd_wr vss wr_driver
xwr14 wdata_q14 wl_en blpre_n bl14 blb14 vdd_wr vss wr_driver
xwr15 wdata_q15 wl_en blpre_n bl15 blb15 vdd_wr vss wr_driver

* wordline drivers
xwl0 wsel0 wl_en wl0 vdd_wl vss wl_driver
xwl1 wsel1 wl_en wl1 vdd_wl vss wl_driver
xwl2 wsel2 wl_en wl2 vdd_wl vss wl_driver
xwl3 wsel3 wl_en wl3 vdd_wl vss wl_driver
xwl4 wsel4 wl_en wl4 vdd_wl vss wl_driver
xwl5 wsel5 wl_en wl5 vdd_wl vss wl_driver
xwl6 wsel6 wl_en wl6 vdd_wl vss wl_driver
xwl7 wsel7 wl_en wl7 vdd_wl vss wl_driver
xwl8 wsel8 wl_en wl8 vdd_wl vss wl_driver
xwl9 wsel9 wl_en wl9 vdd_wl vss wl_driver
xwl10 wsel10 wl_en wl10 vdd_wl vss wl_driver
xwl11 wsel11 wl_en wl11 vdd_wl vss wl_driver
xwl12 wsel12 wl_en wl12 vdd_wl vss wl_driver
xwl13 wsel13 wl_en wl13 vdd_wl vss wl_driver
xwl14 wsel14 wl_en wl14 vdd_wl vss wl_driver
xwl15 wsel15 wl_en wl15 vdd_wl vss wl_driver

* rows, row 0 nearest the drivers
xr0 wl0 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match0 vdd_row vss ml_row
xr1 wl1 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match1 vdd_row vss ml_row
xr2 wl2 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match2 vdd_row vss ml_row
xr3 wl3 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match3 vdd_row vss ml_row
xr4 wl4 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match4 vdd_row vss ml_row
xr5 wl5 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match5 vdd_row vss ml_row
xr6 wl6 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match6 vdd_row vss ml_row
xr7 wl7 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match7 vdd_row vss ml_row
xr8 wl8 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match8 vdd_row vss ml_row
xr9 wl9 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match9 vdd_row vss ml_row
xr10 wl10 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match10 vdd_row vss ml_row
xr11 wl11 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match11 vdd_row vss ml_row
xr12 wl12 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match12 vdd_row vss ml_row
xr13 wl13 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match13 vdd_row vss ml_row
xr14 wl14 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match14 vdd_row vss ml_row
xr15 wl15 pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match15 vdd_row vss ml_row

* replica row beside row 15, off by one bit in its far pair in every search
* Both searchlines of bit 15 come from rsl, so one compare stack of the far pair conducts
* whichever value that cell holds. Its complement bitline is tied low, so that the cell powers up
* holding a 1 rather than balanced. The latch is held open, so replica follows the matchline.
xrep vss pre_pair_n pre_ml_n vdd_row vss vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vdd_row vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rsl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rsl replica vdd_row vss ml_row

.ends cam_core
