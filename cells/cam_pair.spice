* paired CAM bitcell

* One storage node of a 6T cell with its inverter, access device and the compare
* stack it gates. The hold bench opens the loop between two of these.
.subckt cam_half in out wl bit pn sl vdd vss
Xpull_down out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the cell is never read through its access device
Xpull_up out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so the access device overcomes it at fs
Xaccess bit wl out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, flips the cell in 0.2 ns at fs
Xcompare_data pn out stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, takes pn below the pair inverter trip in 0.15 ns at ss
Xcompare_key stack sl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the searchline load low
.ends cam_half

.subckt cam_pair ml pre_pair_n wl bl0 blb0 bl1 blb1 sl0 slb0 sl1 slb1 vdd vss

* store bit 0
Xtrue0 qb0 q0 wl bl0 pn slb0 vdd vss cam_half
Xcomplement0 q0 qb0 wl blb0 pn sl0 vdd vss cam_half

* store bit 1
Xtrue1 qb1 q1 wl bl1 pn slb1 vdd vss cam_half
Xcomplement1 q1 qb1 wl blb1 pn sl1 vdd vss cam_half

* precharge the pair node
Xpair_precharge pn pre_pair_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, charges 5 fF in well under the 5 ns precharge phase

* invert the pair node onto the discharge gate
Xpair_inverter_n dg pn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds dg low
Xpair_inverter_p dg pn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, raises dg in 0.1 ns at ss, and a wider gate would load pn

* discharge the matchline
Xdischarge ml dg vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 28 fF to half supply in 0.16 ns at ss against a keeper, a third of the budget

.ends cam_pair
