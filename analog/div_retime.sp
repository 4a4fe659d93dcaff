.subckt div_retime vdd vss ck d q

* tspc flop on the rising clock edge, clock device next to x as in div23
* input pull-up, light load on m1
xmpd t d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clocked pull-up next to x, no charge sharing onto it
xmpc x ck t vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pull-down, light load on m1
xmnd x d vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* precharge, half a period to do it
xmpy y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* evaluate stack, speed path
xmnx y x v vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* evaluate stack, speed path
xmny v ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives the output inverter
xmpq qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two in series, speed path
xmnq qb y w vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two in series, speed path
xmnw w ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output driver
* p twice n, drives the bbpd clock and a wire
xmpo q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives the bbpd clock and a wire
xmno q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, 0.15 fF/um, lengths in um as stated
* ck 10, d 20, q 40 to the bbpd, vdd 15, internal nodes 1 to 4
cw_ck ck vss 1.5f
cw_d d vss 3f
cw_q q vss 6f
cw_vdd vdd vss 2.25f
cw_t t vss 0.15f
cw_x x vss 0.6f
cw_y y vss 0.45f
cw_v v vss 0.15f
cw_qb qb vss 0.6f
cw_w w vss 0.15f
.ends div_retime
