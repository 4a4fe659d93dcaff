.subckt ring_load vdd vss in

* first stage of outbuf
* as outbuf's first pfet
xmp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* as outbuf's first nfet
xmn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, the load of the first
* as outbuf's second pfet, so n1 swings with the same edges
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* as outbuf's second nfet
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* wire loads, 0.15 fF/um, as in outbuf
cw_in in vss 3f
cw_n1 n1 vss 0.75f
cw_n2 n2 vss 1.2f
cw_vdd vdd vss 1.5f
.ends ring_load
