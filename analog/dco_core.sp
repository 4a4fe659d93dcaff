.subckt dco_core vrail vss en vg pb a_p a_n b_p b_n

* delay inverters
* minimum length, the ss speed target needs it
xn_b_p d_b_p a_p vss vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18
* twice the nfet for equal edges
xp_b_p d_b_p a_p vrail vrail sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 ad=6.264 as=6.264 pd=43.78 ps=43.78
* matched
xn_b_n d_b_n a_n vss vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18
* matched
xp_b_n d_b_n a_n vrail vrail sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 ad=6.264 as=6.264 pd=43.78 ps=43.78
* matched
xn_a_n d_a_n b_p vss vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18
* matched
xp_a_n d_a_n b_p vrail vrail sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 ad=6.264 as=6.264 pd=43.78 ps=43.78
* matched
xn_a_p d_a_p b_n vss vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18
* matched
xp_a_p d_a_p b_n vrail vrail sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 ad=6.264 as=6.264 pd=43.78 ps=43.78

* resistor-triode loads
* with the node load it sets the delay
xr_b_p d_b_p b_p vss sky130_fd_pr__res_high_po w=1.35 l=1.06
* short, so the triode fet dominates the branch
xrs_b_p d_b_p s_b_p vss sky130_fd_pr__res_high_po w=1.35 l=0.2
* wide, so vg moves the pushing through zero
xt_b_p t_b_p vg s_b_p vrail sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 ad=6.264 as=6.264 pd=43.78 ps=43.78
* matched
xrt_b_p t_b_p b_p vss sky130_fd_pr__res_high_po w=1.35 l=0.2
* matched
xr_b_n d_b_n b_n vss sky130_fd_pr__res_high_po w=1.35 l=1.06
* matched
xrs_b_n d_b_n s_b_n vss sky130_fd_pr__res_high_po w=1.35 l=0.2
* matched
xt_b_n t_b_n vg s_b_n vrail sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 ad=6.264 as=6.264 pd=43.78 ps=43.78
* matched
xrt_b_n t_b_n b_n vss sky130_fd_pr__res_high_po w=1.35 l=0.2
* matched
xr_a_n d_a_n a_n vss sky130_fd_pr__res_high_po w=1.35 l=1.06
* matched
xrs_a_n d_a_n s_a_n vss sky130_fd_pr__res_high_po w=1.35 l=0.2
* matched
xt_a_n t_a_n vg s_a_n vrail sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 ad=6.264 as=6.264 pd=43.78 ps=43.78
* matched
xrt_a_n t_a_n a_n vss sky130_fd_pr__res_high_po w=1.35 l=0.2
* matched
xr_a_p d_a_p a_p vss sky130_fd_pr__res_high_po w=1.35 l=1.06
* matched
xrs_a_p d_a_p s_a_p vss sky130_fd_pr__res_high_po w=1.35 l=0.2
* matched
xt_a_p t_a_p vg s_a_p vrail sky130_fd_pr__pfet_01v8 w=21.6 l=0.15 ad=6.264 as=6.264 pd=43.78 ps=43.78
* matched
xrt_a_p t_a_p a_p vss sky130_fd_pr__res_high_po w=1.35 l=0.2

* latches
* against the load it sets the pushing null
xln_a_n a_n a_p vss vss sky130_fd_pr__nfet_01v8 w=7.43 l=0.15 ad=2.155 as=2.155 pd=15.44 ps=15.44
* twice the nfet
xlp_a_n a_n a_p vrail vrail sky130_fd_pr__pfet_01v8 w=14.85 l=0.15 ad=4.306 as=4.306 pd=30.28 ps=30.28
* matched
xln_a_p a_p a_n vss vss sky130_fd_pr__nfet_01v8 w=7.43 l=0.15 ad=2.155 as=2.155 pd=15.44 ps=15.44
* matched
xlp_a_p a_p a_n vrail vrail sky130_fd_pr__pfet_01v8 w=14.85 l=0.15 ad=4.306 as=4.306 pd=30.28 ps=30.28
* matched
xln_b_n b_n b_p vss vss sky130_fd_pr__nfet_01v8 w=7.43 l=0.15 ad=2.155 as=2.155 pd=15.44 ps=15.44
* matched
xlp_b_n b_n b_p vrail vrail sky130_fd_pr__pfet_01v8 w=14.85 l=0.15 ad=4.306 as=4.306 pd=30.28 ps=30.28
* matched
xln_b_p b_p b_n vss vss sky130_fd_pr__nfet_01v8 w=7.43 l=0.15 ad=2.155 as=2.155 pd=15.44 ps=15.44
* matched
xlp_b_p b_p b_n vrail vrail sky130_fd_pr__pfet_01v8 w=14.85 l=0.15 ad=4.306 as=4.306 pd=30.28 ps=30.28

* start hold
* minimum
xn_enb enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_enb enb en vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* overpowers the ring through its load
xhold_a_p a_p enb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* overpowers the ring through its load
xhold_a_n a_n en vrail vrail sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* proportional capacitor
* minimum
xn_pbn pbn pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_pbn pbn pb vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* smallest mim
xcp_a b_p pmid sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* divider shunt, sized for the step
xcp_b pmid vss sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28
* small, its drain adds to the shunt
xsw_p pmid pbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads at 0.15 fF/um on met2
* stages side by side, ring nodes cross the core and run on to the banks, 90 um each
cw_a_p a_p vss 13.5f
cw_a_n a_n vss 13.5f
cw_b_p b_p vss 13.5f
cw_b_n b_n vss 13.5f
* driver to load, 8 um
cw_d_a_p d_a_p vss 1.2f
cw_d_a_n d_a_n vss 1.2f
cw_d_b_p d_b_p vss 1.2f
cw_d_b_n d_b_n vss 1.2f
* inside the triode branch, 4 um
cw_s_a_p s_a_p vss 0.6f
cw_t_a_p t_a_p vss 0.6f
cw_s_a_n s_a_n vss 0.6f
cw_t_a_n t_a_n vss 0.6f
cw_s_b_p s_b_p vss 0.6f
cw_t_b_p t_b_p vss 0.6f
cw_s_b_n s_b_n vss 0.6f
cw_t_b_n t_b_n vss 0.6f
* gate bias along all four loads, 60 um
cw_vg vg vss 9f
* rail grid share, 100 um
cw_vrail vrail vss 15f
* control inputs and local nets, 20 um and 5 um
cw_en en vss 3f
cw_pb pb vss 3f
cw_enb enb vss 0.8f
cw_pbn pbn vss 0.8f
cw_pmid pmid vss 0.4f
.ends dco_core
