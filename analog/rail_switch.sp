.subckt rail_switch vdd vss vrail s1 s0

* header segments
* base segment always on, sets the lower level
xbase vrail vss vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=38
* middle step, about 20 mV less drop at the ring's 4 mA
xmiddle vrail s0_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=21
* upper step, another 20 mV
xupper vrail s1_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=62

* step inverters
* slow edges are welcome on the header gates
xs0p s0_b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0n s0_b s0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1p s1_b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n s1_b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* rail decoupling
* about 100 pF of gate under 20 pF of mim on the same 100 um square,
* which holds the ring's ripple on vrail near 1 mV
xdecap vss vrail vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=200
xdecmim vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11

* wire loads
* vdd and vrail as 150 um straps along the header
cw_vdd vdd vss 22f
cw_vrail vrail vss 22f
* step inputs 50 um from the logic edge
cw_s1 s1 vss 7f
cw_s0 s0 vss 7f
* gate straps across the header segments, 60 and 150 um
cw_s0_b s0_b vss 9f
cw_s1_b s1_b vss 22f

.ends rail_switch
