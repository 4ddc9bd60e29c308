model block: row currents, trip points and capacitances
* ml_row_probe is the extracted ml_row with ml, xp7_pn, xp7_dg and xs_mlb brought out as
* ports, written beside this deck by benches/model_agreement.py from the netlist of the run.

.include header.spice
.include cells.spice
.include ml_row_probe.spice

* supply and the far pair's key gate
vvdd vdd 0 {vdd}
vkey key_gate 0 {vdd}

* hold the word 0x8000 through a raised wordline, as a write would
vwl wl 0 {vdd}
vone one 0 {vdd}

* pair precharge on for the seven near pairs, matchline precharge and latch off
vpre_pair pre_pair_n 0 0
vpre_ml pre_ml_n 0 {vdd}
vlat lat 0 0
vlat_n lat_n 0 {vdd}

* force the far pair node and the matchline
vpn pn 0 {vdd} ac 1
vml ml 0 {vdd} ac 0

* bit 15 holds 1, so the stack under its slb15 gate conducts when key_gate is high
xrow wl pre_pair_n pre_ml_n lat lat_n
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 one
+ one one one one one one one one one one one one one one one 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 key_gate
+ match vdd 0 ml pn dg mlb ml_row_probe

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* sweep the far pair node with its stack on, then off; the matchline current follows the discharge gate
dc vpn 0 2 0.005
wrdata model_pair_on.data v(dg) i(vpn) i(vml)
dc vkey 0 2 0.005
wrdata model_key.data i(vpn)
alter vkey dc = 0
dc vpn 0 2 0.005
wrdata model_pair_off.data v(dg) i(vpn) i(vml)

* sweep the matchline with every discharge gate low: keeper alone
dc vml 0 2 0.005
wrdata model_ml_off.data v(mlb) i(vml)

* capacitance of the far pair node over its swing, stack off
foreach bias 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0
  alter vpn dc = $bias
  ac lin 1 10meg 10meg
  let cap = imag(-i(vpn)) / (2 * pi * 1e7)
  echo ac_pn $bias $&cap
end

* sweep the matchline with the far discharge gate raised: discharge against the keeper
alter vpn dc = 0
dc vml 0 2 0.005
wrdata model_ml_on.data v(mlb) i(vml)

* capacitance of the matchline over its swing, far discharge gate raised
alter vpn acmag = 0
alter vml acmag = 1
foreach bias 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0
  alter vml dc = $bias
  ac lin 1 10meg 10meg
  let cap = imag(-i(vml)) / (2 * pi * 1e7)
  echo ac_ml $bias $&cap
end
.endc
.end
