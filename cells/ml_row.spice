* matchline row
.subckt ml_row wl pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match vdd vss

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
.ends ml_row
