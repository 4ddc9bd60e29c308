clock timing write
* clk_phase in a write cycle, loaded by the sixteen write and wordline drivers, with every column's bitline

.include ../cells/wr_driver.spice
.include ../cells/wl_driver.spice
.include ../cells/clk_phase.spice

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

* clock: precharge, a write from 2 ns, precharge again from 7 ns
vclk clk_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 7n 0 7.1n {vdd})
rclk clk_src clk_pin 200
xclkbuf clk_pin 0 0 vddl vddl clk sky130_fd_sc_hd__clkbuf_4

* controls from the controller's output buffers: write row 15, no search
vwen wen_src 0 {vdd}
xwenbuf wen_src 0 0 vddl vddl wen sky130_fd_sc_hd__buf_2
xsenbuf 0 0 0 vddl vddl sen sky130_fd_sc_hd__buf_2
vwsel wsel_src 0 {vdd}
xwselbuf wsel_src 0 0 vddl vddl wsel15 sky130_fd_sc_hd__buf_2
xidlebuf 0 0 0 vddl vddl wsel_idle sky130_fd_sc_hd__buf_2
vdata data_src 0 {vdd}
xonebuf data_src 0 0 vddl vddl data_one sky130_fd_sc_hd__buf_2
xzerobuf 0 0 0 vddl vddl data_zero sky130_fd_sc_hd__buf_2

* block under test, its replica input held high as in a cycle without a search
* pre_pair_n, pre_ml_n, eval, rsl and the latch enables do not move in a write, so they carry their core wire only.
xphase clk sen wen vdd pre_pair_n pre_ml_n eval rsl lat lat_n wl_en blpre_n vdd 0 clk_phase
Cspine_pre_pair_n pre_pair_n 0 199.6f
Cspine_pre_ml_n pre_ml_n 0 26.9f
Cspine_eval eval 0 33.3f
Cspine_rsl rsl 0 38.2f
Cspine_lat lat 0 31.8f
Cspine_lat_n lat_n 0 29.7f

* wire outside the drawn blocks, from the flat extraction of the drawn core, as in row_search
Cspine_wl_en wl_en 0 25.0f
Cspine_blpre_n blpre_n 0 6.3f

* write drivers: even columns write 1 and odd columns 0
xwr0 data_one wl_en blpre_n bl0 blb0 vdd 0 wr_driver
xwr1 data_zero wl_en blpre_n bl1 blb1 vdd 0 wr_driver
xwr2 data_one wl_en blpre_n bl2 blb2 vdd 0 wr_driver
xwr3 data_zero wl_en blpre_n bl3 blb3 vdd 0 wr_driver
xwr4 data_one wl_en blpre_n bl4 blb4 vdd 0 wr_driver
xwr5 data_zero wl_en blpre_n bl5 blb5 vdd 0 wr_driver
xwr6 data_one wl_en blpre_n bl6 blb6 vdd 0 wr_driver
xwr7 data_zero wl_en blpre_n bl7 blb7 vdd 0 wr_driver
xwr8 data_one wl_en blpre_n bl8 blb8 vdd 0 wr_driver
xwr9 data_zero wl_en blpre_n bl9 blb9 vdd 0 wr_driver
xwr10 data_one wl_en blpre_n bl10 blb10 vdd 0 wr_driver
xwr11 data_zero wl_en blpre_n bl11 blb11 vdd 0 wr_driver
xwr12 data_one wl_en blpre_n bl12 blb12 vdd 0 wr_driver
xwr13 data_zero wl_en blpre_n bl13 blb13 vdd 0 wr_driver
xwr14 data_one wl_en blpre_n bl14 blb14 vdd 0 wr_driver
xwr15 data_zero wl_en blpre_n bl15 blb15 vdd 0 wr_driver

* bitlines: sixteen rows of extracted bitline and sixteen access device drains, 16 x 0.1218 um2 and 16 x 1.42 um
* No cell holds a bitline up, so the written side falls to ground, which is the longest recovery.
Xload_bl0 bl0 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_bl0 bl0 0 18.7f
Xload_blb0 blb0 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_blb0 blb0 0 18.7f
Xload_bl1 bl1 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_bl1 bl1 0 18.7f
Xload_blb1 blb1 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_blb1 blb1 0 18.7f
Xload_bl2 bl2 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_bl2 bl2 0 18.7f
Xload_blb2 blb2 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_blb2 blb2 0 18.7f
Xload_bl3 bl3 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_bl3 bl3 0 18.7f
Xload_blb3 blb3 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_blb3 blb3 0 18.7f
Xload_bl4 bl4 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_bl4 bl4 0 18.7f
Xload_blb4 blb4 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_blb4 blb4 0 18.7f
Xload_bl5 bl5 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_bl5 bl5 0 18.7f
Xload_blb5 blb5 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_blb5 blb5 0 18.7f
Xload_bl6 bl6 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_bl6 bl6 0 18.7f
Xload_blb6 blb6 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_blb6 blb6 0 18.7f
Xload_bl7 bl7 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_bl7 bl7 0 18.7f
Xload_blb7 blb7 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_blb7 blb7 0 18.7f
Xload_bl8 bl8 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_bl8 bl8 0 18.7f
Xload_blb8 blb8 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_blb8 blb8 0 18.7f
Xload_bl9 bl9 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_bl9 bl9 0 18.7f
Xload_blb9 blb9 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_blb9 blb9 0 18.7f
Xload_bl10 bl10 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_bl10 bl10 0 18.7f
Xload_blb10 blb10 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_blb10 blb10 0 18.7f
Xload_bl11 bl11 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_bl11 bl11 0 18.7f
Xload_blb11 blb11 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_blb11 blb11 0 18.7f
Xload_bl12 bl12 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_bl12 bl12 0 18.7f
Xload_blb12 blb12 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_blb12 blb12 0 18.7f
Xload_bl13 bl13 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_bl13 bl13 0 18.7f
Xload_blb13 blb13 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_blb13 blb13 0 18.7f
Xload_bl14 bl14 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_bl14 bl14 0 18.7f
Xload_blb14 blb14 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_blb14 blb14 0 18.7f
Xload_bl15 bl15 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_bl15 bl15 0 18.7f
Xload_blb15 blb15 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 access device drains
Cload_blb15 blb15 0 18.7f

* wordline drivers: row 15 selected, its wordline loaded by the 32 access gates of a row and its wire
xwl0 wsel_idle wl_en wl0 vdd 0 wl_driver
xwl1 wsel_idle wl_en wl1 vdd 0 wl_driver
xwl2 wsel_idle wl_en wl2 vdd 0 wl_driver
xwl3 wsel_idle wl_en wl3 vdd 0 wl_driver
xwl4 wsel_idle wl_en wl4 vdd 0 wl_driver
xwl5 wsel_idle wl_en wl5 vdd 0 wl_driver
xwl6 wsel_idle wl_en wl6 vdd 0 wl_driver
xwl7 wsel_idle wl_en wl7 vdd 0 wl_driver
xwl8 wsel_idle wl_en wl8 vdd 0 wl_driver
xwl9 wsel_idle wl_en wl9 vdd 0 wl_driver
xwl10 wsel_idle wl_en wl10 vdd 0 wl_driver
xwl11 wsel_idle wl_en wl11 vdd 0 wl_driver
xwl12 wsel_idle wl_en wl12 vdd 0 wl_driver
xwl13 wsel_idle wl_en wl13 vdd 0 wl_driver
xwl14 wsel_idle wl_en wl14 vdd 0 wl_driver
xwl15 wsel15 wl_en wl15 vdd 0 wl_driver
Xload_wl15 0 wl15 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=45.44 ps=45.44 $ 32 access gates
Cload_wl15 wl15 0 21f

.option bypass=1
.tran 10p 12n

.control
set num_threads=1
save v(clk) v(wl_en) v(blpre_n) v(wl15) v(bl0) v(blb0) v(bl1) v(blb1)
run
set wr_vecnames
set wr_singlescale
wrdata clock_timing_write.data v(clk) v(wl_en) v(blpre_n) v(wl15) v(bl0) v(blb0) v(bl1) v(blb1)
.endc
.end
