* bitline write driver
.subckt wr_driver d wl_en blpre_n bl blb vdd vss

* invert the data
Xdata_inverter_n db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one stack gate
Xdata_inverter_p db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, data settles a phase before the write

* precharge and equalise the bitlines
Xprecharge_bl bl blpre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a 22 fF bitline well inside the 5 ns clock-high phase
Xprecharge_blb blb blpre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a 22 fF bitline well inside the 5 ns clock-high phase
Xequalise bl blpre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the precharge devices do the work

* pull BL low for a 0 and BLB low for a 1
Xwrite_bl_data bl db write_bl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ each stack takes a 22 fF bitline low as the wordline rises and holds it against the cell
Xwrite_bl_enable write_bl wl_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ each stack takes a 22 fF bitline low as the wordline rises and holds it against the cell
Xwrite_blb_data blb d write_blb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ each stack takes a 22 fF bitline low as the wordline rises and holds it against the cell
Xwrite_blb_enable write_blb wl_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ each stack takes a 22 fF bitline low as the wordline rises and holds it against the cell
.ends wr_driver
