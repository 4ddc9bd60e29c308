row energy

.include ../cells/cam_pair.spice
.include ../cells/ml_sense.spice
.include ../cells/sl_driver.spice
.include ../cells/wr_driver.spice
.include ../cells/wl_driver.spice
.include ../cells/clk_phase.spice
.include ../tests/cases/row_energy.stim.spice
.include row_energy_rows.sp

* start from the storage .ic with uic; the first cycle precharges and misses everywhere
* stop 0.5 ns after the energy window, which ends 4 ns after the last rising edge
.option bypass=1
.tran 20p 174.5n uic
.control
set num_threads=1
save v(clk) v(match_cml) v(match_nor)
+ @m.xr0.xs.xpre.msky130_fd_pr__pfet_01v8[id] @m.xr0.xs.xkeep.msky130_fd_pr__pfet_01v8[id] @m.xnor.xs.xpre.msky130_fd_pr__pfet_01v8[id] @m.xnor.xs.xkeep.msky130_fd_pr__pfet_01v8[id]
+ @m.xr0.xp0.xpair_precharge.msky130_fd_pr__pfet_01v8[id] @m.xr0.xp1.xpair_precharge.msky130_fd_pr__pfet_01v8[id] @m.xr0.xp2.xpair_precharge.msky130_fd_pr__pfet_01v8[id] @m.xr0.xp3.xpair_precharge.msky130_fd_pr__pfet_01v8[id] @m.xr0.xp4.xpair_precharge.msky130_fd_pr__pfet_01v8[id] @m.xr0.xp5.xpair_precharge.msky130_fd_pr__pfet_01v8[id] @m.xr0.xp6.xpair_precharge.msky130_fd_pr__pfet_01v8[id] @m.xr0.xp7.xpair_precharge.msky130_fd_pr__pfet_01v8[id]
+ @m.xr0.xp0.xpair_inverter_p.msky130_fd_pr__pfet_01v8[id] @m.xr0.xp1.xpair_inverter_p.msky130_fd_pr__pfet_01v8[id] @m.xr0.xp2.xpair_inverter_p.msky130_fd_pr__pfet_01v8[id] @m.xr0.xp3.xpair_inverter_p.msky130_fd_pr__pfet_01v8[id] @m.xr0.xp4.xpair_inverter_p.msky130_fd_pr__pfet_01v8[id] @m.xr0.xp5.xpair_inverter_p.msky130_fd_pr__pfet_01v8[id] @m.xr0.xp6.xpair_inverter_p.msky130_fd_pr__pfet_01v8[id] @m.xr0.xp7.xpair_inverter_p.msky130_fd_pr__pfet_01v8[id]
+ vpair_line#branch vpair_row#branch
+ @m.xphase.x4.msky130_fd_pr__pfet_01v8[id] @m.xphase.x27.msky130_fd_pr__pfet_01v8[id] @m.xphase.x55.msky130_fd_pr__pfet_01v8[id] @m.xphase.x70.msky130_fd_pr__pfet_01v8[id] @m.xphase.x75.msky130_fd_pr__pfet_01v8[id] @m.xphase.x36.msky130_fd_pr__pfet_01v8[id] @m.xphase.x85.msky130_fd_pr__pfet_01v8[id] @m.xphase.x38.msky130_fd_pr__pfet_01v8[id] @m.xphase.x94.msky130_fd_pr__pfet_01v8[id]
run

* integrate the device currents on the simulator's own time points
* The BSIM4 id vector is the channel current, positive from source to drain in a pFET.
* Junction and overlap charges return over a cycle that ends precharged as it began,
* so over whole cycles this is the charge each device takes from vdd, short only of the
* channel charge that the model hands to the drain at turn-off, a fraction of a percent.
let q_cml_pre = integ(@m.xr0.xs.xpre.msky130_fd_pr__pfet_01v8[id])
let q_cml_keep = integ(@m.xr0.xs.xkeep.msky130_fd_pr__pfet_01v8[id])
let q_nor_pre = integ(@m.xnor.xs.xpre.msky130_fd_pr__pfet_01v8[id])
let q_nor_keep = integ(@m.xnor.xs.xkeep.msky130_fd_pr__pfet_01v8[id])
let i_pair = @m.xr0.xp0.xpair_precharge.msky130_fd_pr__pfet_01v8[id]
let i_pair = i_pair + @m.xr0.xp1.xpair_precharge.msky130_fd_pr__pfet_01v8[id]
let i_pair = i_pair + @m.xr0.xp2.xpair_precharge.msky130_fd_pr__pfet_01v8[id]
let i_pair = i_pair + @m.xr0.xp3.xpair_precharge.msky130_fd_pr__pfet_01v8[id]
let i_pair = i_pair + @m.xr0.xp4.xpair_precharge.msky130_fd_pr__pfet_01v8[id]
let i_pair = i_pair + @m.xr0.xp5.xpair_precharge.msky130_fd_pr__pfet_01v8[id]
let i_pair = i_pair + @m.xr0.xp6.xpair_precharge.msky130_fd_pr__pfet_01v8[id]
let i_pair = i_pair + @m.xr0.xp7.xpair_precharge.msky130_fd_pr__pfet_01v8[id]
let i_pair_inverter = @m.xr0.xp0.xpair_inverter_p.msky130_fd_pr__pfet_01v8[id]
let i_pair_inverter = i_pair_inverter + @m.xr0.xp1.xpair_inverter_p.msky130_fd_pr__pfet_01v8[id]
let i_pair_inverter = i_pair_inverter + @m.xr0.xp2.xpair_inverter_p.msky130_fd_pr__pfet_01v8[id]
let i_pair_inverter = i_pair_inverter + @m.xr0.xp3.xpair_inverter_p.msky130_fd_pr__pfet_01v8[id]
let i_pair_inverter = i_pair_inverter + @m.xr0.xp4.xpair_inverter_p.msky130_fd_pr__pfet_01v8[id]
let i_pair_inverter = i_pair_inverter + @m.xr0.xp5.xpair_inverter_p.msky130_fd_pr__pfet_01v8[id]
let i_pair_inverter = i_pair_inverter + @m.xr0.xp6.xpair_inverter_p.msky130_fd_pr__pfet_01v8[id]
let i_pair_inverter = i_pair_inverter + @m.xr0.xp7.xpair_inverter_p.msky130_fd_pr__pfet_01v8[id]
let q_pair = integ(i_pair)
let q_pair_inverter = integ(i_pair_inverter)

* take the pair precharge stage's supply charge from its pFETs in the extracted clk_phase
* clk_phase has one supply pin, so its stages cannot be split by supply. The names are the
* extraction's, held to it by a unit test. Some fingers have vdd on their drain terminal, but
* the model gives the channel current in the direction it flows, so every finger adds.
let i_pair_driver = @m.xphase.x4.msky130_fd_pr__pfet_01v8[id]
let i_pair_driver = i_pair_driver + @m.xphase.x27.msky130_fd_pr__pfet_01v8[id]
let i_pair_driver = i_pair_driver + @m.xphase.x55.msky130_fd_pr__pfet_01v8[id]
let i_pair_driver = i_pair_driver + @m.xphase.x70.msky130_fd_pr__pfet_01v8[id]
let i_pair_driver = i_pair_driver + @m.xphase.x75.msky130_fd_pr__pfet_01v8[id]
let i_pair_predriver = @m.xphase.x36.msky130_fd_pr__pfet_01v8[id]
let i_pair_predriver = i_pair_predriver + @m.xphase.x85.msky130_fd_pr__pfet_01v8[id]
let i_pair_predriver = i_pair_predriver + @m.xphase.x38.msky130_fd_pr__pfet_01v8[id]
let i_pair_predriver = i_pair_predriver + @m.xphase.x94.msky130_fd_pr__pfet_01v8[id]
let q_pair_driver = integ(i_pair_driver)
let q_pair_predriver = integ(i_pair_predriver)

* count only the charge that flows into the line, which the driver takes from vdd
let i_pair_line = i(vpair_line)
let i_pair_row = i(vpair_row)
let q_pair_line = integ((i_pair_line + abs(i_pair_line)) / 2)
let q_pair_row = integ((i_pair_row + abs(i_pair_row)) / 2)
set wr_vecnames
set wr_singlescale
wrdata row_energy.data v(clk) v(match_cml) v(match_nor) q_cml_pre q_cml_keep q_nor_pre q_nor_keep q_pair q_pair_inverter q_pair_driver q_pair_predriver q_pair_line q_pair_row
.endc
.end
