cam_pair hold butterfly
.include ../cells/cam_pair.spice

* supply
vdd vdd 0 {vdd}

* hold bias
Rwl wl 0 1k
Rbl bl vdd 1k
Rblb blb vdd 1k
Rpn pn vdd 1k
Rsl sl 0 1k
Rslb slb 0 1k

* open the loop
vsweep sweep 0 0
Rin_true sweep in_true 1k
Rin_complement sweep in_complement 1k
Xtrue in_true q wl bl pn slb vdd 0 cam_half
Xcomplement in_complement qb wl blb pn sl vdd 0 cam_half

* skip devices whose bias has not moved
.option bypass=1
.dc vsweep 0 {vdd} 1m
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata curve_true.txt v(in_true) v(q)
wrdata curve_complement.txt v(in_complement) v(qb)
.endc
.end
