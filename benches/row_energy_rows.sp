* row energy rows and drivers

* NOR CAM cell, the cam_pair 6T with one compare path on the matchline
.subckt nor_cell ml wl bl blb sl slb vdd vss

* store the bit
Xpull_down_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cam_pair's pull-down
Xpull_up_q q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cam_pair's pull-up
Xpull_down_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cam_pair's pull-down
Xpull_up_qb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cam_pair's pull-up
Xaccess_q bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cam_pair's access device
Xaccess_qb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cam_pair's access device

* compare, data device on top as in cam_pair
Xcompare_data_q ml q stack_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cam_pair's compare data device, its drain on the matchline
Xcompare_key_q stack_q slb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cam_pair's compare key device
Xcompare_data_qb ml qb stack_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cam_pair's compare data device, its drain on the matchline
Xcompare_key_qb stack_qb sl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cam_pair's compare key device

* tile wires
* The tile is as tall as the pair tile and half as wide, because the NOR row sits on the same
* bitline and searchline columns. Each line takes the drawn pair tile's capacitance per um, so
* both matchlines hold 10.28 fF over 72 um of tiles and differ only in their drains.
Cwire_bl bl vss 1.17f $ 5.5 um, as a pair tile segment
Cwire_blb blb vss 1.17f $ 5.5 um, as a pair tile segment
Cwire_sl sl vss 0.96f $ 5.5 um, as a pair tile segment
Cwire_slb slb vss 1.03f $ 5.5 um, as a pair tile segment
Cwire_ml ml vss 0.643f $ 4.5 um at 0.143 fF per um
Cwire_wl wl vss 1.325f $ 4.5 um at 0.294 fF per um
.ends nor_cell

* NOR matchline row, cell 15 farthest from the sense
.subckt nor_row wl pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match vdd vss
xc0 ml wl bl0 blb0 sl0 slb0 vdd vss nor_cell
xc1 ml wl bl1 blb1 sl1 slb1 vdd vss nor_cell
xc2 ml wl bl2 blb2 sl2 slb2 vdd vss nor_cell
xc3 ml wl bl3 blb3 sl3 slb3 vdd vss nor_cell
xc4 ml wl bl4 blb4 sl4 slb4 vdd vss nor_cell
xc5 ml wl bl5 blb5 sl5 slb5 vdd vss nor_cell
xc6 ml wl bl6 blb6 sl6 slb6 vdd vss nor_cell
xc7 ml wl bl7 blb7 sl7 slb7 vdd vss nor_cell
xc8 ml wl bl8 blb8 sl8 slb8 vdd vss nor_cell
xc9 ml wl bl9 blb9 sl9 slb9 vdd vss nor_cell
xc10 ml wl bl10 blb10 sl10 slb10 vdd vss nor_cell
xc11 ml wl bl11 blb11 sl11 slb11 vdd vss nor_cell
xc12 ml wl bl12 blb12 sl12 slb12 vdd vss nor_cell
xc13 ml wl bl13 blb13 sl13 slb13 vdd vss nor_cell
xc14 ml wl bl14 blb14 sl14 slb14 vdd vss nor_cell
xc15 ml wl bl15 blb15 sl15 slb15 vdd vss nor_cell
xs ml pre_ml_n lat lat_n match vdd vss ml_sense

* sense tile, as in the common-match-line row
Cwire_ml_sense ml vss 1.53f
Cwire_mlb xs.mlb vss 2.06f
Cwire_s xs.s vss 1.85f
Cwire_pre_ml_n pre_ml_n vss 0.92f $ spine segment
Cwire_lat lat vss 1.41f $ spine segment
Cwire_lat_n lat_n vss 1.32f $ spine segment
.ends nor_row

* common-match-line row, the cells of ml_row with the drawn row's wire
* The extracted ml_row renumbers its devices, so this row is built from cam_pair and ml_sense
* under the instance names of ml_row, and the device probes of the decks keep their paths.
* Wire values are the drawn row's capacitance per tile from `make extract` of layout/ml_row.tcl
* with its narrow matchline and moved pair node line, held to it by a unit test.
.subckt cml_row wl pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match vdd vss

* eight pair tiles, pair 7 farthest from the sense
xp0 ml pre_pair_n wl bl0 blb0 bl1 blb1 sl0 slb0 sl1 slb1 vdd vss cam_pair
xp1 ml pre_pair_n wl bl2 blb2 bl3 blb3 sl2 slb2 sl3 slb3 vdd vss cam_pair
xp2 ml pre_pair_n wl bl4 blb4 bl5 blb5 sl4 slb4 sl5 slb5 vdd vss cam_pair
xp3 ml pre_pair_n wl bl6 blb6 bl7 blb7 sl6 slb6 sl7 slb7 vdd vss cam_pair
xp4 ml pre_pair_n wl bl8 blb8 bl9 blb9 sl8 slb8 sl9 slb9 vdd vss cam_pair
xp5 ml pre_pair_n wl bl10 blb10 bl11 blb11 sl10 slb10 sl11 slb11 vdd vss cam_pair
xp6 ml pre_pair_n wl bl12 blb12 bl13 blb13 sl12 slb12 sl13 slb13 vdd vss cam_pair
xp7 ml pre_pair_n wl bl14 blb14 bl15 blb15 sl14 slb14 sl15 slb15 vdd vss cam_pair

* sense at the row end
xs ml pre_ml_n lat lat_n match vdd vss ml_sense

* horizontal lines
Cwire_ml ml vss 11.81f $ 1.29 fF in each pair tile and 1.53 fF in the sense tile
Cwire_wl wl vss 21.2f $ 2.65 fF in each pair tile
Cwire_pre_pair_n pre_pair_n vss 12.16f $ 1.52 fF in each pair tile

* one tile segment of each bitline and searchline
Cwire_bl0 bl0 vss 1.17f
Cwire_blb0 blb0 vss 1.17f
Cwire_bl1 bl1 vss 1.17f
Cwire_blb1 blb1 vss 1.17f
Cwire_bl2 bl2 vss 1.17f
Cwire_blb2 blb2 vss 1.17f
Cwire_bl3 bl3 vss 1.17f
Cwire_blb3 blb3 vss 1.17f
Cwire_bl4 bl4 vss 1.17f
Cwire_blb4 blb4 vss 1.17f
Cwire_bl5 bl5 vss 1.17f
Cwire_blb5 blb5 vss 1.17f
Cwire_bl6 bl6 vss 1.17f
Cwire_blb6 blb6 vss 1.17f
Cwire_bl7 bl7 vss 1.17f
Cwire_blb7 blb7 vss 1.17f
Cwire_bl8 bl8 vss 1.17f
Cwire_blb8 blb8 vss 1.17f
Cwire_bl9 bl9 vss 1.17f
Cwire_blb9 blb9 vss 1.17f
Cwire_bl10 bl10 vss 1.17f
Cwire_blb10 blb10 vss 1.17f
Cwire_bl11 bl11 vss 1.17f
Cwire_blb11 blb11 vss 1.17f
Cwire_bl12 bl12 vss 1.17f
Cwire_blb12 blb12 vss 1.17f
Cwire_bl13 bl13 vss 1.17f
Cwire_blb13 blb13 vss 1.17f
Cwire_bl14 bl14 vss 1.17f
Cwire_blb14 blb14 vss 1.17f
Cwire_bl15 bl15 vss 1.17f
Cwire_blb15 blb15 vss 1.17f
Cwire_sl0 sl0 vss 0.96f
Cwire_slb0 slb0 vss 1.03f
Cwire_sl1 sl1 vss 0.96f
Cwire_slb1 slb1 vss 1.03f
Cwire_sl2 sl2 vss 0.96f
Cwire_slb2 slb2 vss 1.03f
Cwire_sl3 sl3 vss 0.96f
Cwire_slb3 slb3 vss 1.03f
Cwire_sl4 sl4 vss 0.96f
Cwire_slb4 slb4 vss 1.03f
Cwire_sl5 sl5 vss 0.96f
Cwire_slb5 slb5 vss 1.03f
Cwire_sl6 sl6 vss 0.96f
Cwire_slb6 slb6 vss 1.03f
Cwire_sl7 sl7 vss 0.96f
Cwire_slb7 slb7 vss 1.03f
Cwire_sl8 sl8 vss 0.96f
Cwire_slb8 slb8 vss 1.03f
Cwire_sl9 sl9 vss 0.96f
Cwire_slb9 slb9 vss 1.03f
Cwire_sl10 sl10 vss 0.96f
Cwire_slb10 slb10 vss 1.03f
Cwire_sl11 sl11 vss 0.96f
Cwire_slb11 slb11 vss 1.03f
Cwire_sl12 sl12 vss 0.96f
Cwire_slb12 slb12 vss 1.03f
Cwire_sl13 sl13 vss 0.96f
Cwire_slb13 slb13 vss 1.03f
Cwire_sl14 sl14 vss 0.96f
Cwire_slb14 slb14 vss 1.03f
Cwire_sl15 sl15 vss 0.96f
Cwire_slb15 slb15 vss 1.03f

* pair nodes and discharge gates
* pn, dg, mlb and s are inner nets of cam_pair and ml_sense, so their capacitors name them by
* the flattened path that ngspice gives them (xp0.pn inside this row).
Cwire_pn0 xp0.pn vss 2.81f
Cwire_pn1 xp1.pn vss 2.81f
Cwire_pn2 xp2.pn vss 2.81f
Cwire_pn3 xp3.pn vss 2.81f
Cwire_pn4 xp4.pn vss 2.81f
Cwire_pn5 xp5.pn vss 2.81f
Cwire_pn6 xp6.pn vss 2.81f
Cwire_pn7 xp7.pn vss 2.81f
Cwire_dg0 xp0.dg vss 0.63f
Cwire_dg1 xp1.dg vss 0.63f
Cwire_dg2 xp2.dg vss 0.63f
Cwire_dg3 xp3.dg vss 0.63f
Cwire_dg4 xp4.dg vss 0.63f
Cwire_dg5 xp5.dg vss 0.63f
Cwire_dg6 xp6.dg vss 0.63f
Cwire_dg7 xp7.dg vss 0.63f

* sense tile
Cwire_mlb xs.mlb vss 2.06f
Cwire_s xs.s vss 1.85f
Cwire_pre_ml_n pre_ml_n vss 0.92f $ spine segment
Cwire_lat lat vss 1.41f $ spine segment
Cwire_lat_n lat_n vss 1.32f $ spine segment
.ends cml_row

* other rows of the core
* Each wide gate stands for one minimum gate in every row left out, beside that row's wire,
* so the searchlines and phase lines switch with the edges they have in the core.
.subckt other_rows sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_pair_n pre_ml_n lat lat_n vdd vss

* searchlines, fourteen rows
Xload_sl0 vss sl0 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_slb0 vss slb0 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_sl1 vss sl1 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_slb1 vss slb1 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_sl2 vss sl2 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_slb2 vss slb2 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_sl3 vss sl3 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_slb3 vss slb3 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_sl4 vss sl4 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_slb4 vss slb4 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_sl5 vss sl5 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_slb5 vss slb5 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_sl6 vss sl6 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_slb6 vss slb6 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_sl7 vss sl7 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_slb7 vss slb7 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_sl8 vss sl8 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_slb8 vss slb8 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_sl9 vss sl9 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_slb9 vss slb9 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_sl10 vss sl10 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_slb10 vss slb10 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_sl11 vss sl11 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_slb11 vss slb11 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_sl12 vss sl12 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_slb12 vss slb12 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_sl13 vss sl13 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_slb13 vss slb13 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_sl14 vss sl14 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_slb14 vss slb14 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_sl15 vss sl15 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Xload_slb15 vss slb15 vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 compare key gates
Cwire_sl0 sl0 vss 13.44f $ 0.96 fF in each of 14 rows
Cwire_slb0 slb0 vss 14.42f $ 1.03 fF in each of 14 rows
Cwire_sl1 sl1 vss 13.44f $ 0.96 fF in each of 14 rows
Cwire_slb1 slb1 vss 14.42f $ 1.03 fF in each of 14 rows
Cwire_sl2 sl2 vss 13.44f $ 0.96 fF in each of 14 rows
Cwire_slb2 slb2 vss 14.42f $ 1.03 fF in each of 14 rows
Cwire_sl3 sl3 vss 13.44f $ 0.96 fF in each of 14 rows
Cwire_slb3 slb3 vss 14.42f $ 1.03 fF in each of 14 rows
Cwire_sl4 sl4 vss 13.44f $ 0.96 fF in each of 14 rows
Cwire_slb4 slb4 vss 14.42f $ 1.03 fF in each of 14 rows
Cwire_sl5 sl5 vss 13.44f $ 0.96 fF in each of 14 rows
Cwire_slb5 slb5 vss 14.42f $ 1.03 fF in each of 14 rows
Cwire_sl6 sl6 vss 13.44f $ 0.96 fF in each of 14 rows
Cwire_slb6 slb6 vss 14.42f $ 1.03 fF in each of 14 rows
Cwire_sl7 sl7 vss 13.44f $ 0.96 fF in each of 14 rows
Cwire_slb7 slb7 vss 14.42f $ 1.03 fF in each of 14 rows
Cwire_sl8 sl8 vss 13.44f $ 0.96 fF in each of 14 rows
Cwire_slb8 slb8 vss 14.42f $ 1.03 fF in each of 14 rows
Cwire_sl9 sl9 vss 13.44f $ 0.96 fF in each of 14 rows
Cwire_slb9 slb9 vss 14.42f $ 1.03 fF in each of 14 rows
Cwire_sl10 sl10 vss 13.44f $ 0.96 fF in each of 14 rows
Cwire_slb10 slb10 vss 14.42f $ 1.03 fF in each of 14 rows
Cwire_sl11 sl11 vss 13.44f $ 0.96 fF in each of 14 rows
Cwire_slb11 slb11 vss 14.42f $ 1.03 fF in each of 14 rows
Cwire_sl12 sl12 vss 13.44f $ 0.96 fF in each of 14 rows
Cwire_slb12 slb12 vss 14.42f $ 1.03 fF in each of 14 rows
Cwire_sl13 sl13 vss 13.44f $ 0.96 fF in each of 14 rows
Cwire_slb13 slb13 vss 14.42f $ 1.03 fF in each of 14 rows
Cwire_sl14 sl14 vss 13.44f $ 0.96 fF in each of 14 rows
Cwire_slb14 slb14 vss 14.42f $ 1.03 fF in each of 14 rows
Cwire_sl15 sl15 vss 13.44f $ 0.96 fF in each of 14 rows
Cwire_slb15 slb15 vss 14.42f $ 1.03 fF in each of 14 rows

* pair precharge, fifteen rows
Xload_pre_pair_n vdd pre_pair_n vdd vdd sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 ad=14.616 as=14.616 pd=101.38 ps=101.38 $ 120 pair precharge gates
Cwire_pre_pair_n pre_pair_n vss 182.4f $ 12.16 fF in each of 15 rows

* matchline precharge and latch enables, fourteen rows
Xload_pre_ml_n vdd pre_ml_n vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 14 matchline precharge gates of 0.5 um
Xload_lat_pass vss lat vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 latch pass gates
Xload_lat_feedback vdd lat vdd vdd sky130_fd_pr__pfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 latch feedback gates
Xload_lat_n_pass vdd lat_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 latch pass gates
Xload_lat_n_feedback vss lat_n vss vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 pd=12.34 ps=12.34 $ 14 latch feedback gates
Cwire_pre_ml_n pre_ml_n vss 12.84f $ 0.92 fF in each of 14 rows
Cwire_lat lat vss 19.74f $ 1.41 fF in each of 14 rows
Cwire_lat_n lat_n vss 18.48f $ 1.32 fF in each of 14 rows
.ends other_rows

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}

* clock, high for the first half of each 10 ns cycle
vclk clk_src 0 pulse({vdd} 0 5n 0.1n 0.1n 4.9n 10n)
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
Cspine_eval eval 0 2.9f $ 33.3 fF in the core, less sixteen drivers and clk_phase
Cspine_wl_en wl_en 0 25.0f $ 51.7 fF in the core, less the drivers here and clk_phase
Cspine_blpre_n blpre_n 0 6.3f $ 27.0 fF in the core, less sixteen drivers and clk_phase
Cspine_rsl rsl 0 30.6f $ 38.2 fF in the core, up the wordline-driver side to the replica's far pair

* phases and drivers
xphase clk sen wen replica pre_pair_drive pre_ml_n eval rsl lat lat_n wl_en blpre_n vdd 0 clk_phase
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
xwl0 wsel_idle wl_en wl0 vdd 0 wl_driver
xwl1 wsel_idle wl_en wl1 vdd 0 wl_driver

* rows under test, and the load of the other fourteen
* Bitlines, wl_en and blpre_n stay still in a search, so they carry these two rows alone.
xr0 wl0 pre_pair_r0 pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match_cml vdd 0 cml_row
xnor wl1 pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match_nor vdd 0 nor_row
xrows sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 pre_pair_n pre_ml_n lat lat_n vdd 0 other_rows

* measure the pair precharge line
* Zero-volt sources carry the charge into the whole line at clk_phase's pin and into row 0's own
* wire and gates, so the measured row's share of the line can be taken as a ratio of the two.
vpair_line pre_pair_drive pre_pair_n 0
vpair_row pre_pair_n pre_pair_r0 0

* replica row, wired as in cam_core
* Both searchlines of bit 15 come from rsl and the latch is held open, so replica follows the matchline.
xrep 0 pre_pair_n pre_ml_n vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rsl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rsl replica vdd 0 cml_row

* match wires to the controller and to clk_phase
Cwire_match_cml match_cml 0 10f $ 50 um to the controller edge
Cwire_match_nor match_nor 0 10f $ 50 um to the controller edge
Cwire_replica replica 0 10f $ 50 um to clk_phase, the load it is sized for

* match loads, the controller's input buffers
xmatchbuf_cml match_cml 0 0 vddl vddl match_in_cml sky130_fd_sc_hd__buf_2
xmatchbuf_nor match_nor 0 0 vddl vddl match_in_nor sky130_fd_sc_hd__buf_2
