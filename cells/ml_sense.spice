* matchline sense
.subckt ml_sense ml pre_ml_n lat lat_n match vdd vss

* precharge the matchline
Xpre ml pre_ml_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 20 fF to vdd in about 1 ns at ss, and half the channel charge that a 1 um device leaves on a matched line

* hold the matchline against coupling
Xcap vss ml vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitor, about 4 fF, keeps the rising searchlines from lifting a matched line by 100 mV

* keep a matched line high
Xkeep ml mlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, about 1 uA against 8 leaking discharge nFETs, loses to one on

* sense with a high trip point
Xsenp mlb ml vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-up, trips near 0.6 vdd
Xsenn mlb ml vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, sets the high trip point

* latch, transparent while lat is high
Xtgn s lat mlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, drives the latch node only
Xtgp s lat_n mlb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, drives the latch node only

Xfbp1 fbp match vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, minimum
Xfbp2 s lat fbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback off while transparent
Xfbn2 s lat_n fbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback off while transparent
Xfbn1 fbn match vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, minimum

* drive the match wire
Xoutn match s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 12 fF wire and buffer input
Xoutp match s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 12 fF wire and buffer input

.ends ml_sense
