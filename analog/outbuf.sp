.subckt outbuf vdd vss in out

* tapered chain
* p twice n for a mid-rail threshold
xmp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* min width, light load on the ring
xmn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* taper of about three
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* taper of about three
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* taper of about three
xmp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* taper of about three
xmn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched rise and fall at the load
xmp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* drives 100 fF plus the divider clock
xmn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* wire loads, 0.15 fF/um
cw_in in vss 3f
cw_n1 n1 vss 0.75f
cw_n2 n2 vss 1.2f
cw_n3 n3 vss 1.8f
cw_out out vss 9f
cw_vdd vdd vss 4.5f
.ends outbuf
