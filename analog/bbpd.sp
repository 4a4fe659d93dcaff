.subckt bbpd vdd vss ref div bb

* local clocks for the sampler
* p twice n for a mid-rail threshold
xmpd1 dn div vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* local clock inverter
xmnd1 dn div vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* p twice n for equal edges
xmpd2 dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* local clock inverter
xmnd2 dp dn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* sampler master, open while div is low
* input gate, small load on ref
xmnsm1 ref dn sm vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* input gate, small load on ref
xmpsm1 ref dp sm vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* strong forward inverter for regeneration
xmpsm2 smb sm vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* strong forward inverter for regeneration
xmnsm2 smb sm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* weak keeper, no memory of the last decision
xmpsm3 smf smb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak keeper, no memory of the last decision
xmnsm3 smf smb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper gate, min width
xmnsm4 smf dp sm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper gate, min width
xmpsm4 smf dn sm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sampler slave
* passes the master state
xmnss1 smb dp ss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* passes the master state
xmpss1 smb dn ss vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* drives the retiming input
xmpss2 ssb ss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* drives the retiming input
xmnss2 ssb ss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* weak keeper
xmpss3 ssf ssb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak keeper
xmnss3 ssf ssb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper gate, min width
xmnss4 ssf dn ss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper gate, min width
xmpss4 ssf dp ss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* local clocks for the retiming flop, which closes on the falling edge of ref
* p twice n for a mid-rail threshold
xmpr1 rn ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* local clock inverter
xmnr1 rn ref vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* p twice n for equal edges
xmpr2 rp rn vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* local clock inverter
xmnr2 rp rn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* retiming master, open while ref is high
* input gate
xmnrm1 ssb rp rm vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* input gate
xmprm1 ssb rn rm vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* strong forward inverter
xmprm2 rmb rm vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* strong forward inverter
xmnrm2 rmb rm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* weak keeper
xmprm3 rmf rmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak keeper
xmnrm3 rmf rmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper gate, min width
xmnrm4 rmf rn rm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper gate, min width
xmprm4 rmf rp rm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* retiming slave
* passes the master state
xmnrs1 rmb rn rs vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* passes the master state
xmprs1 rmb rp rs vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* forward inverter
xmprs2 rsb rs vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* forward inverter
xmnrs2 rsb rs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* weak keeper
xmprs3 rsf rsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak keeper
xmnrs3 rsf rsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper gate, min width
xmnrs4 rsf rp rs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper gate, min width
xmprs4 rsf rn rs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver
* p twice n for equal edges
xmpo bb rs vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* drives pb and a logic input
xmno bb rs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads, 0.15 fF/um
cw_ref ref vss 3f
cw_div div vss 3f
cw_bb bb vss 6f
cw_vdd vdd vss 4.5f
cw_dn dn vss 0.9f
cw_dp dp vss 1.5f
cw_sm sm vss 0.45f
cw_smb smb vss 0.6f
cw_smf smf vss 0.45f
cw_ss ss vss 0.45f
cw_ssb ssb vss 1.2f
cw_ssf ssf vss 0.45f
cw_rn rn vss 0.9f
cw_rp rp vss 1.5f
cw_rm rm vss 0.45f
cw_rmb rmb vss 0.6f
cw_rmf rmf vss 0.45f
cw_rs rs vss 0.45f
cw_rsb rsb vss 0.3f
cw_rsf rsf vss 0.45f
.ends bbpd
