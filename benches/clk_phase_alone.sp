clk_phase alone: clock edge to eval at the far searchline driver
* The drawn block in a search cycle, each output loaded as the core loads it

.include ../cells/sl_driver.spice
.include ../cells/clk_phase.spice

* supply
vdd vdd 0 {vdd}

* clock through the kit clock buffer: precharge, search from 2 ns, precharge from 7 ns
vclk clk_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 7n 0 7.1n {vdd})
rclk clk_src clk_pin 200
xclkbuf clk_pin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* controls from the controller's output buffers: search, no write
xsenbuf vdd 0 0 vdd vdd sen sky130_fd_sc_hd__buf_2
xwenbuf 0 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2

* replica row's match output: high while precharged, falling 0.8 ns after eval as the replica misses,
* high again once the matchline precharge returns
vreplica replica 0 pwl(0 {vdd} 3.8n {vdd} 3.9n 0 7.8n 0 7.9n {vdd})

* block under test
xphase clk sen wen replica pre_pair_n pre_ml_n eval rsl lat lat_n wl_en blpre_n vdd 0 clk_phase

* eval along the sixteen searchline drivers, whose extractions hold its wire, with 4 ohm of first metal a column
Cspine_eval eval 0 2f $ 10 um from clk_phase to the first searchline driver
Reval0 eval eval0 4
xsl0 vdd 0 eval0 sl0 slb0 vdd 0 sl_driver
Csl0 sl0 0 30f
Cslb0 slb0 0 30f
Reval1 eval0 eval1 4
xsl1 vdd 0 eval1 sl1 slb1 vdd 0 sl_driver
Csl1 sl1 0 30f
Cslb1 slb1 0 30f
Reval2 eval1 eval2 4
xsl2 vdd 0 eval2 sl2 slb2 vdd 0 sl_driver
Csl2 sl2 0 30f
Cslb2 slb2 0 30f
Reval3 eval2 eval3 4
xsl3 vdd 0 eval3 sl3 slb3 vdd 0 sl_driver
Csl3 sl3 0 30f
Cslb3 slb3 0 30f
Reval4 eval3 eval4 4
xsl4 vdd 0 eval4 sl4 slb4 vdd 0 sl_driver
Csl4 sl4 0 30f
Cslb4 slb4 0 30f
Reval5 eval4 eval5 4
xsl5 vdd 0 eval5 sl5 slb5 vdd 0 sl_driver
Csl5 sl5 0 30f
Cslb5 slb5 0 30f
Reval6 eval5 eval6 4
xsl6 vdd 0 eval6 sl6 slb6 vdd 0 sl_driver
Csl6 sl6 0 30f
Cslb6 slb6 0 30f
Reval7 eval6 eval7 4
xsl7 vdd 0 eval7 sl7 slb7 vdd 0 sl_driver
Csl7 sl7 0 30f
Cslb7 slb7 0 30f
Reval8 eval7 eval8 4
xsl8 vdd 0 eval8 sl8 slb8 vdd 0 sl_driver
Csl8 sl8 0 30f
Cslb8 slb8 0 30f
Reval9 eval8 eval9 4
xsl9 vdd 0 eval9 sl9 slb9 vdd 0 sl_driver
Csl9 sl9 0 30f
Cslb9 slb9 0 30f
Reval10 eval9 eval10 4
xsl10 vdd 0 eval10 sl10 slb10 vdd 0 sl_driver
Csl10 sl10 0 30f
Cslb10 slb10 0 30f
Reval11 eval10 eval11 4
xsl11 vdd 0 eval11 sl11 slb11 vdd 0 sl_driver
Csl11 sl11 0 30f
Cslb11 slb11 0 30f
Reval12 eval11 eval12 4
xsl12 vdd 0 eval12 sl12 slb12 vdd 0 sl_driver
Csl12 sl12 0 30f
Cslb12 slb12 0 30f
Reval13 eval12 eval13 4
xsl13 vdd 0 eval13 sl13 slb13 vdd 0 sl_driver
Csl13 sl13 0 30f
Cslb13 slb13 0 30f
Reval14 eval13 eval14 4
xsl14 vdd 0 eval14 sl14 slb14 vdd 0 sl_driver
Csl14 sl14 0 30f
Cslb14 slb14 0 30f
Reval15 eval14 eval15 4
xsl15 vdd 0 eval15 sl15 slb15 vdd 0 sl_driver
Csl15 sl15 0 30f
Cslb15 slb15 0 30f

* pair precharge: 136 pFET gates of 0.42 um, 17 rows of 12.2 fF and 16 fF of spine
Xload_pre_pair vdd pre_pair_n vdd vdd sky130_fd_pr__pfet_01v8 w=57.12 l=0.15 ad=16.565 as=16.565 pd=114.82 ps=114.82
Cload_pre_pair pre_pair_n 0 223.4f

* matchline precharge: 17 pFET gates of 0.5 um, 17 x 1 fF and 16 fF of spine
Xload_pre_ml vdd pre_ml_n vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58
Cload_pre_ml pre_ml_n 0 33f

* latch pass gates: 16 a phase, 16 x 1.4 fF of spine
Xload_lat 0 lat 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Cload_lat lat 0 22.4f
Xload_lat_n vdd lat_n vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Cload_lat_n lat_n 0 22.4f

* wordline enable: 16 wordline-driver NAND inputs, 32 write enables of 1 um and 16 fF of spine
Xload_wl_en_n 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xload_wl_en_p vdd wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xload_wl_en_write 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
Cload_wl_en wl_en 0 16f

* bitline precharge: 32 pFET gates of 0.84 um and 16 of 0.42 um, 16 fF of spine
Xload_blpre vdd blpre_n vdd vdd sky130_fd_pr__pfet_01v8 w=33.6 l=0.15 ad=9.744 as=9.744 pd=67.78 ps=67.78
Cload_blpre blpre_n 0 16f

* replica searchline: the replica row's two compare gates and 14 fF of wire
Xload_rsl 0 rsl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cload_rsl rsl 0 14f

.tran 5p 9n

.control
set num_threads=1
save v(vdd) v(clk) v(eval15) v(pre_pair_n) v(replica) v(lat)
run
let half = v(vdd)[0] / 2

* time the falling clock edge to eval, the pair precharge and the latch opening
meas tran clk_fall when v(clk)=$&half fall=1
meas tran eval_rise when v(eval15)=$&half rise=1
meas tran pre_pair_rise when v(pre_pair_n)=$&half rise=1
meas tran replica_fall when v(replica)=$&half fall=1
meas tran lat_rise when v(lat)=$&half rise=1
let delay_ns = (eval_rise - clk_fall) * 1e9
let pre_pair_ns = (pre_pair_rise - clk_fall) * 1e9
let lat_ns = (lat_rise - replica_fall) * 1e9
print delay_ns
print pre_pair_ns
print lat_ns
.endc
.end
