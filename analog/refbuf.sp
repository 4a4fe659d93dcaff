.subckt refbuf vdd vss in out

* two inverters
* p twice n for a mid-rail threshold
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* small input load on the pad net
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* p twice n for equal edges
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* drives the detector and logic clock
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* wire loads, 0.15 fF/um
cw_in in vss 4.5f
cw_mid mid vss 0.75f
cw_out out vss 12f
cw_vdd vdd vss 2.25f
.ends refbuf
