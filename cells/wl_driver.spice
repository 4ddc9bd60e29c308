* wordline driver
.subckt wl_driver wsel wl_en wl vdd vss

* gate the row select with the write enable
Xnand_select_p wl_n wsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one inverter gate to charge
Xnand_enable_p wl_n wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the wl_en load of 16 rows low
Xnand_select_n wl_n wsel nand_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the stack drives about 3 fF
Xnand_enable_n nand_stack wl_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the wl_en load of 16 rows low

* drive the wordline
Xwordline_p wl wl_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 32 access gates and 21 fF of wire, far end at half supply 0.26 ns after wl_n at ss
Xwordline_n wl wl_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ends the write pulse as fast as the wordline rises
.ends wl_driver
