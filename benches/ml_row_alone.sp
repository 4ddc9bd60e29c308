ml_row alone: one-mismatch search delay
* The drawn row with kit buffers on its searchlines, precharge lines and latch enables

.include ../cells/cam_pair.spice
.include ../cells/ml_sense.spice
.include ../cells/ml_row.spice

* one kit buffer behind its source resistance
.subckt line_driver source line vdd vss
Rsource source pin 1k
Xbuffer pin vss vss vdd vdd line sky130_fd_sc_hd__buf_2
.ends line_driver

* supply
vdd vdd 0 {vdd}

* precharge until 2 ns, a matched search, precharge from 4.8 ns, then bit 15 off
vpre_pair pre_pair_source 0 pwl(0 0 2n 0 2.1n {vdd} 4.8n {vdd} 4.9n 0 7n 0 7.1n {vdd})
vpre_ml pre_ml_source 0 pwl(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd})
vlat lat_source 0 pwl(0 0 2.3n 0 2.4n {vdd} 4.4n {vdd} 4.5n 0 7.3n 0 7.4n {vdd})
vlat_n lat_n_source 0 pwl(0 {vdd} 2.3n {vdd} 2.4n 0 4.4n 0 4.5n {vdd} 7.3n {vdd} 7.4n 0)
Xpre_pair pre_pair_source pre_pair_n vdd 0 line_driver
Xpre_ml pre_ml_source pre_ml_n vdd 0 line_driver
Xlat lat_source lat vdd 0 line_driver
Xlat_n lat_n_source lat_n vdd 0 line_driver

* key: the stored word in both searches except bit 15 in the second
vkey_both key_both 0 pwl(0 0 2.3n 0 2.4n {vdd} 4.5n {vdd} 4.6n 0 7.3n 0 7.4n {vdd})
vkey_first key_first 0 pwl(0 0 2.3n 0 2.4n {vdd} 4.5n {vdd} 4.6n 0)
vkey_second key_second 0 pwl(0 0 7.3n 0 7.4n {vdd})
Xsl0 key_both sl0 vdd 0 line_driver
Xslb0 0 slb0 vdd 0 line_driver
Xsl1 0 sl1 vdd 0 line_driver
Xslb1 key_both slb1 vdd 0 line_driver
Xsl2 key_both sl2 vdd 0 line_driver
Xslb2 0 slb2 vdd 0 line_driver
Xsl3 0 sl3 vdd 0 line_driver
Xslb3 key_both slb3 vdd 0 line_driver
Xsl4 key_both sl4 vdd 0 line_driver
Xslb4 0 slb4 vdd 0 line_driver
Xsl5 0 sl5 vdd 0 line_driver
Xslb5 key_both slb5 vdd 0 line_driver
Xsl6 key_both sl6 vdd 0 line_driver
Xslb6 0 slb6 vdd 0 line_driver
Xsl7 0 sl7 vdd 0 line_driver
Xslb7 key_both slb7 vdd 0 line_driver
Xsl8 key_both sl8 vdd 0 line_driver
Xslb8 0 slb8 vdd 0 line_driver
Xsl9 0 sl9 vdd 0 line_driver
Xslb9 key_both slb9 vdd 0 line_driver
Xsl10 key_both sl10 vdd 0 line_driver
Xslb10 0 slb10 vdd 0 line_driver
Xsl11 0 sl11 vdd 0 line_driver
Xslb11 key_both slb11 vdd 0 line_driver
Xsl12 key_both sl12 vdd 0 line_driver
Xslb12 0 slb12 vdd 0 line_driver
Xsl13 0 sl13 vdd 0 line_driver
Xslb13 key_both slb13 vdd 0 line_driver
Xsl14 key_both sl14 vdd 0 line_driver
Xslb14 0 slb14 vdd 0 line_driver
Xsl15 key_second sl15 vdd 0 line_driver
Xslb15 key_first slb15 vdd 0 line_driver

* bitlines held precharged and the wordline held low, as in a search
Xbl0 vdd bl0 vdd 0 line_driver
Xblb0 vdd blb0 vdd 0 line_driver
Xbl1 vdd bl1 vdd 0 line_driver
Xblb1 vdd blb1 vdd 0 line_driver
Xbl2 vdd bl2 vdd 0 line_driver
Xblb2 vdd blb2 vdd 0 line_driver
Xbl3 vdd bl3 vdd 0 line_driver
Xblb3 vdd blb3 vdd 0 line_driver
Xbl4 vdd bl4 vdd 0 line_driver
Xblb4 vdd blb4 vdd 0 line_driver
Xbl5 vdd bl5 vdd 0 line_driver
Xblb5 vdd blb5 vdd 0 line_driver
Xbl6 vdd bl6 vdd 0 line_driver
Xblb6 vdd blb6 vdd 0 line_driver
Xbl7 vdd bl7 vdd 0 line_driver
Xblb7 vdd blb7 vdd 0 line_driver
Xbl8 vdd bl8 vdd 0 line_driver
Xblb8 vdd blb8 vdd 0 line_driver
Xbl9 vdd bl9 vdd 0 line_driver
Xblb9 vdd blb9 vdd 0 line_driver
Xbl10 vdd bl10 vdd 0 line_driver
Xblb10 vdd blb10 vdd 0 line_driver
Xbl11 vdd bl11 vdd 0 line_driver
Xblb11 vdd blb11 vdd 0 line_driver
Xbl12 vdd bl12 vdd 0 line_driver
Xblb12 vdd blb12 vdd 0 line_driver
Xbl13 vdd bl13 vdd 0 line_driver
Xblb13 vdd blb13 vdd 0 line_driver
Xbl14 vdd bl14 vdd 0 line_driver
Xblb14 vdd blb14 vdd 0 line_driver
Xbl15 vdd bl15 vdd 0 line_driver
Xblb15 vdd blb15 vdd 0 line_driver
Xwl 0 wl vdd 0 line_driver

* row under test
Xrow wl pre_pair_n pre_ml_n lat lat_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match vdd 0 ml_row

* match load: the controller's input buffer at the end of the match wire
Cmatch_wire match 0 10f $ 50 um to the controller edge, the estimate that ml_sense carried
Xmatch_load match 0 0 vdd vdd match_in sky130_fd_sc_hd__buf_2

* stored word with 1 in even bits and 0 in odd bits, and the latch holding a match
.ic v(xrow.xp0.q0)={vdd} v(xrow.xp0.qb0)=0 v(xrow.xp0.q1)=0 v(xrow.xp0.qb1)={vdd}
.ic v(xrow.xp1.q0)={vdd} v(xrow.xp1.qb0)=0 v(xrow.xp1.q1)=0 v(xrow.xp1.qb1)={vdd}
.ic v(xrow.xp2.q0)={vdd} v(xrow.xp2.qb0)=0 v(xrow.xp2.q1)=0 v(xrow.xp2.qb1)={vdd}
.ic v(xrow.xp3.q0)={vdd} v(xrow.xp3.qb0)=0 v(xrow.xp3.q1)=0 v(xrow.xp3.qb1)={vdd}
.ic v(xrow.xp4.q0)={vdd} v(xrow.xp4.qb0)=0 v(xrow.xp4.q1)=0 v(xrow.xp4.qb1)={vdd}
.ic v(xrow.xp5.q0)={vdd} v(xrow.xp5.qb0)=0 v(xrow.xp5.q1)=0 v(xrow.xp5.qb1)={vdd}
.ic v(xrow.xp6.q0)={vdd} v(xrow.xp6.qb0)=0 v(xrow.xp6.q1)=0 v(xrow.xp6.qb1)={vdd}
.ic v(xrow.xp7.q0)={vdd} v(xrow.xp7.qb0)=0 v(xrow.xp7.q1)=0 v(xrow.xp7.qb1)={vdd}
.ic v(xrow.xs.s)=0

.tran 5p 9.3n

.control
set num_threads=1
save v(vdd) v(sl15) v(match) v(xrow.ml) v(xrow.xp7.pn) v(xrow.xp7.q1)
run
let half = v(vdd)[0] / 2

* the first search must leave match high, or the stored word did not take
meas tran match_first_v find v(match) at=7.2n
meas tran key_rise when v(sl15)=$&half rise=1
meas tran match_fall when v(match)=$&half fall=1
let delay_ns = (match_fall - key_rise) * 1e9
print match_first_v
print delay_ns
.endc
.end
