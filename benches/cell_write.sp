cam_pair write on a full bitline
* The passive crossings scale every wire load of the deck through wire_scale
.param wire_scale=1
.include ../cells/cam_pair.spice
.include ../cells/wr_driver.spice
.include ../cells/wl_driver.spice

.param start=1n pulse_width=3n

* off access device of another row on this column
.subckt column_row bl blb bl_node blb_node vss
Xaccess_bl bl vss bl_node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in cam_half
Xaccess_blb blb vss blb_node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in cam_half
Cwire_bl bl vss 1.17f scale={wire_scale} $ one tile segment, extracted
Cwire_blb blb vss 1.17f scale={wire_scale} $ one tile segment, extracted
.ends column_row

* access gates of another tile on this wordline, one side of each cell low
.subckt wordline_tile wl vdd vss
Xaccess_low0 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in cam_half
Xaccess_high0 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in cam_half
Xaccess_low1 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in cam_half
Xaccess_high1 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in cam_half
Cwire_wl wl vss 2.65f scale={wire_scale} $ one pair tile, extracted
.ends wordline_tile

* supply
vdd vdd 0 {vdd}

* write 0 into bit 0 and 1 into bit 1
vd0 d0_source 0 0
Rd0 d0_source d0 500
vd1 d1_source 0 pulse(0 {vdd} 0.2n 100p 100p 20n 40n)
Rd1 d1_source d1 500
vwsel wsel_source 0 pulse(0 {vdd} 0.2n 100p 100p 20n 40n)
Rwsel wsel_source wsel 500

* release the bitlines and pulse the wordline
vblpre blpre_source 0 pulse(0 {vdd} {start} 100p 100p {pulse_width + 1n} 40n)
Rblpre blpre_source blpre_n 500
vwl_en wl_en_source 0 pulse(0 {vdd} {start} 100p 100p {pulse_width} 40n)
Rwl_en wl_en_source wl_en 500

* drivers
Xwrite0 d0 wl_en blpre_n bl0 blb0 vdd 0 wr_driver
Xwrite1 d1 wl_en blpre_n bl1 blb1 vdd 0 wr_driver
Xwordline wsel wl_en wl vdd 0 wl_driver

* cell under write, idle for search
Xpair ml pre_pair_n wl bl0 blb0 bl1 blb1 sl0 slb0 sl1 slb1 vdd 0 cam_pair
Rml ml vdd 2k
Rpre_pair pre_pair_n 0 500
Rsl0 sl0 0 500
Rslb0 slb0 0 500
Rsl1 sl1 0 500
Rslb1 slb1 0 500

* wires of the tile under write
* cam_pair holds devices only, so its wires are the drawn pair tile's, extracted (Drawn matchline row, Extracted capacitance).
Cwire_bl0 bl0 0 1.17f scale={wire_scale} $ one tile segment
Cwire_blb0 blb0 0 1.17f scale={wire_scale} $ one tile segment
Cwire_bl1 bl1 0 1.17f scale={wire_scale} $ one tile segment
Cwire_blb1 blb1 0 1.17f scale={wire_scale} $ one tile segment
Cwire_wl wl 0 2.65f scale={wire_scale} $ one pair tile
.ic v(xpair.q0)={vdd} v(xpair.qb0)=0 v(xpair.q1)=0 v(xpair.qb1)={vdd}

* other 15 rows, each holding its high side against the falling bitline
Xrow1_0 bl0 blb0 vdd 0 0 column_row
Xrow2_0 bl0 blb0 vdd 0 0 column_row
Xrow3_0 bl0 blb0 vdd 0 0 column_row
Xrow4_0 bl0 blb0 vdd 0 0 column_row
Xrow5_0 bl0 blb0 vdd 0 0 column_row
Xrow6_0 bl0 blb0 vdd 0 0 column_row
Xrow7_0 bl0 blb0 vdd 0 0 column_row
Xrow8_0 bl0 blb0 vdd 0 0 column_row
Xrow9_0 bl0 blb0 vdd 0 0 column_row
Xrow10_0 bl0 blb0 vdd 0 0 column_row
Xrow11_0 bl0 blb0 vdd 0 0 column_row
Xrow12_0 bl0 blb0 vdd 0 0 column_row
Xrow13_0 bl0 blb0 vdd 0 0 column_row
Xrow14_0 bl0 blb0 vdd 0 0 column_row
Xrow15_0 bl0 blb0 vdd 0 0 column_row
Xrow1_1 bl1 blb1 0 vdd 0 column_row
Xrow2_1 bl1 blb1 0 vdd 0 column_row
Xrow3_1 bl1 blb1 0 vdd 0 column_row
Xrow4_1 bl1 blb1 0 vdd 0 column_row
Xrow5_1 bl1 blb1 0 vdd 0 column_row
Xrow6_1 bl1 blb1 0 vdd 0 column_row
Xrow7_1 bl1 blb1 0 vdd 0 column_row
Xrow8_1 bl1 blb1 0 vdd 0 column_row
Xrow9_1 bl1 blb1 0 vdd 0 column_row
Xrow10_1 bl1 blb1 0 vdd 0 column_row
Xrow11_1 bl1 blb1 0 vdd 0 column_row
Xrow12_1 bl1 blb1 0 vdd 0 column_row
Xrow13_1 bl1 blb1 0 vdd 0 column_row
Xrow14_1 bl1 blb1 0 vdd 0 column_row
Xrow15_1 bl1 blb1 0 vdd 0 column_row

* other 7 tiles on the wordline
Xtile1 wl vdd 0 wordline_tile
Xtile2 wl vdd 0 wordline_tile
Xtile3 wl vdd 0 wordline_tile
Xtile4 wl vdd 0 wordline_tile
Xtile5 wl vdd 0 wordline_tile
Xtile6 wl vdd 0 wordline_tile
Xtile7 wl vdd 0 wordline_tile

.save v(vdd) v(wl) v(xpair.q0) v(xpair.qb0) v(xpair.q1) v(xpair.qb1)
* Cap the step at 20 ps because one enable width of the bisection otherwise
* ends in a timestep-too-small error at the stop time. Stop at 5 ns, which leaves
* the cell 2.4 ns to settle after the longest enable pulse of the bisection.
.option bypass=1
.tran 5p 5n 0 20p

.control
set num_threads=1

* measure the flip with the full 3 ns enable pulse
run
let half = v(vdd)[0] / 2
meas tran wl_rise when v(wl)=$&half rise=1
let difference0 = v(xpair.q0) - v(xpair.qb0)
let difference1 = v(xpair.q1) - v(xpair.qb1)
meas tran cross0 when difference0=0 cross=1
meas tran cross1 when difference1=0 cross=1
let last_cross = cross0
if cross1 > cross0
  let last_cross = cross1
end
let flip_ns = (last_cross - wl_rise) * 1e9
print flip_ns

* bisect the enable pulse between none and the full one
setplot const
let fail = 0
let pass = 3e-9
let count = 0
while count < 10
  let trial = (fail + pass) / 2
  alterparam pulse_width = $&trial
  reset
  run
  let last = length(time) - 1
  let margin0 = v(xpair.qb0)[last] - v(xpair.q0)[last]
  let margin1 = v(xpair.q1)[last] - v(xpair.qb1)[last]
  echo enable pulse $&trial s, end margins $&margin0 V $&margin1 V
  if (margin0 > 0) & (margin1 > 0)
    let const.pass = const.trial
  else
    let const.fail = const.trial
  end
  destroy
  setplot const
  let count = count + 1
end

* measure the wordline pulse that wrote
alterparam pulse_width = $&pass
reset
run
let half = v(vdd)[0] / 2
meas tran wl_pulse trig v(wl) val=$&half rise=1 targ v(wl) val=$&half fall=1
let min_wl_pulse_ns = wl_pulse * 1e9
print min_wl_pulse_ns
.endc
.end
