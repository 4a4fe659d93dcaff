.subckt dco_core vrail vss en vg pb pe2 pe1 pe0 a_p a_n b_p b_n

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
* with the node load it sets the delay, about 545 ohm at a modelled width
xr_b_p d_b_p b_p vss sky130_fd_pr__res_high_po w=1.41 l=1.16
* widest modelled width at the kit's least length of 0.5 um, about 100 ohm, so the fet sets the branch
xrs_b_p d_b_p s_b_p vss sky130_fd_pr__res_high_po w=5.73 l=0.5
* sized with the latch so that vg nulls the pushing inside the dac's range at every corner,
* and 15.3 rather than 15 um keeps the branch's conductance at the tt null with 0.5 um resistors
xt_b_p t_b_p vg s_b_p vrail sky130_fd_pr__pfet_01v8 w=15.3 l=0.15 ad=4.437 as=4.437 pd=31.18 ps=31.18
* matched
xrt_b_p t_b_p b_p vss sky130_fd_pr__res_high_po w=5.73 l=0.5
* matched
xr_b_n d_b_n b_n vss sky130_fd_pr__res_high_po w=1.41 l=1.16
* matched
xrs_b_n d_b_n s_b_n vss sky130_fd_pr__res_high_po w=5.73 l=0.5
* matched
xt_b_n t_b_n vg s_b_n vrail sky130_fd_pr__pfet_01v8 w=15.3 l=0.15 ad=4.437 as=4.437 pd=31.18 ps=31.18
* matched
xrt_b_n t_b_n b_n vss sky130_fd_pr__res_high_po w=5.73 l=0.5
* matched
xr_a_n d_a_n a_n vss sky130_fd_pr__res_high_po w=1.41 l=1.16
* matched
xrs_a_n d_a_n s_a_n vss sky130_fd_pr__res_high_po w=5.73 l=0.5
* matched
xt_a_n t_a_n vg s_a_n vrail sky130_fd_pr__pfet_01v8 w=15.3 l=0.15 ad=4.437 as=4.437 pd=31.18 ps=31.18
* matched
xrt_a_n t_a_n a_n vss sky130_fd_pr__res_high_po w=5.73 l=0.5
* matched
xr_a_p d_a_p a_p vss sky130_fd_pr__res_high_po w=1.41 l=1.16
* matched
xrs_a_p d_a_p s_a_p vss sky130_fd_pr__res_high_po w=5.73 l=0.5
* matched
xt_a_p t_a_p vg s_a_p vrail sky130_fd_pr__pfet_01v8 w=15.3 l=0.15 ad=4.437 as=4.437 pd=31.18 ps=31.18
* matched
xrt_a_p t_a_p a_p vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* latches
* against the load it sets the pushing null, and 7.6 um centres that null between
* fast devices with slow passives and fast, hot devices at low supply
xln_a_n a_n a_p vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78
* twice the nfet
xlp_a_n a_n a_p vrail vrail sky130_fd_pr__pfet_01v8 w=15.2 l=0.15 ad=4.408 as=4.408 pd=30.98 ps=30.98
* matched
xln_a_p a_p a_n vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78
* matched
xlp_a_p a_p a_n vrail vrail sky130_fd_pr__pfet_01v8 w=15.2 l=0.15 ad=4.408 as=4.408 pd=30.98 ps=30.98
* matched
xln_b_n b_n b_p vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78
* matched
xlp_b_n b_n b_p vrail vrail sky130_fd_pr__pfet_01v8 w=15.2 l=0.15 ad=4.408 as=4.408 pd=30.98 ps=30.98
* matched
xln_b_p b_p b_n vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 ad=2.204 as=2.204 pd=15.78 ps=15.78
* matched
xlp_b_p b_p b_n vrail vrail sky130_fd_pr__pfet_01v8 w=15.2 l=0.15 ad=4.408 as=4.408 pd=30.98 ps=30.98

* start hold
* minimum
xn_enb enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_enb enb en vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* overpowers the ring through its load
xhold_a_p a_p enb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* overpowers the ring through its load
xhold_a_n a_n en vrail vrail sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* proportional units
* a disabled unit holds its switch open, the state pb high gives, so the band search
* (prop = 0) and every pb-high state put the same load on the ring
* minimum, static
xn_pen2 pen2 pe2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, static
xp_pen2 pen2 pe2 vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_pen1 pen1 pe1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_pen1 pen1 pe1 vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_pen0 pen0 pe0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_pen0 pen0 pe0 vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* unit gate drives, nor of pb and the inverted enable
* minimum, four switch gates settle well inside half a reference cycle
xn_g4_pb g4 pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xn_g4_pe g4 pen2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pair at twice the nfet
xp_g4_pe s_g4 pen2 vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pair at twice the nfet
xp_g4_pb g4 pb s_g4 vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_g2_pb g2 pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xn_g2_pe g2 pen1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_g2_pe s_g2 pen1 vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xp_g2_pb g2 pb s_g2 vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_g1_pb g1 pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xn_g1_pe g1 pen0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_g1_pe s_g1 pen0 vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xp_g1_pb g1 pb s_g1 vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* unit legs
* every leg is the same, so the units are binary by count
* the four-leg unit has a leg on each ring node, the two-leg unit sits on a_p and a_n,
* the one-leg unit on b_p, and a dummy leg held open on b_n, so each node carries two legs
* series pair of 1.4 um mims, near one 1 um mim in value with less spread over the cap corners
xca_a_p_4 a_p x_a_p_4 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* matched
xcb_a_p_4 x_a_p_4 m_a_p_4 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* minimum, held off, its junction gives the mid node a dc path
xk_a_p_4 x_a_p_4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* divider shunt of 25 smallest mims, sized for 48 ppm a leg at tt and 672 MHz; small mims move
* with the cap corner more than one plate, so the step, about the pair squared over the shunt,
* moves about 20 % there rather than 40 %
xsh_a_p_4 m_a_p_4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=25
* four times minimum, holds the shunt at vss through the ring's edges
xsw_a_p_4 m_a_p_4 g4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matched
xca_a_n_4 a_n x_a_n_4 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* matched
xcb_a_n_4 x_a_n_4 m_a_n_4 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* matched
xk_a_n_4 x_a_n_4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xsh_a_n_4 m_a_n_4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=25
* matched
xsw_a_n_4 m_a_n_4 g4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matched
xca_b_p_4 b_p x_b_p_4 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* matched
xcb_b_p_4 x_b_p_4 m_b_p_4 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* matched
xk_b_p_4 x_b_p_4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xsh_b_p_4 m_b_p_4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=25
* matched
xsw_b_p_4 m_b_p_4 g4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matched
xca_b_n_4 b_n x_b_n_4 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* matched
xcb_b_n_4 x_b_n_4 m_b_n_4 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* matched
xk_b_n_4 x_b_n_4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xsh_b_n_4 m_b_n_4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=25
* matched
xsw_b_n_4 m_b_n_4 g4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matched
xca_a_p_2 a_p x_a_p_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* matched
xcb_a_p_2 x_a_p_2 m_a_p_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* matched
xk_a_p_2 x_a_p_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xsh_a_p_2 m_a_p_2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=25
* matched
xsw_a_p_2 m_a_p_2 g2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matched
xca_a_n_2 a_n x_a_n_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* matched
xcb_a_n_2 x_a_n_2 m_a_n_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* matched
xk_a_n_2 x_a_n_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xsh_a_n_2 m_a_n_2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=25
* matched
xsw_a_n_2 m_a_n_2 g2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matched
xca_b_p_1 b_p x_b_p_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* matched
xcb_b_p_1 x_b_p_1 m_b_p_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* matched
xk_b_p_1 x_b_p_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xsh_b_p_1 m_b_p_1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=25
* matched
xsw_b_p_1 m_b_p_1 g1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matched
xca_b_n_d b_n x_b_n_d sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* matched
xcb_b_n_d x_b_n_d m_b_n_d sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* matched
xk_b_n_d x_b_n_d vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xsh_b_n_d m_b_n_d vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=25
* matched, gate on vss
xsw_b_n_d m_b_n_d vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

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
cw_pe2 pe2 vss 3f
cw_pe1 pe1 vss 3f
cw_pe0 pe0 vss 3f
cw_enb enb vss 0.8f
cw_pen2 pen2 vss 0.8f
cw_pen1 pen1 vss 0.8f
cw_pen0 pen0 vss 0.8f
* nor stack nodes, 1 um
cw_s_g4 s_g4 vss 0.2f
cw_s_g2 s_g2 vss 0.2f
cw_s_g1 s_g1 vss 0.2f
* unit gate lines to the legs, 60 um round the four nodes, 30 um over the a stage, 5 um
cw_g4 g4 vss 9f
cw_g2 g2 vss 4.5f
cw_g1 g1 vss 0.8f
* mid node of the pair, 1.5 um, and plate to switch, 3 um
cw_x_a_p_4 x_a_p_4 vss 0.2f
cw_x_a_n_4 x_a_n_4 vss 0.2f
cw_x_b_p_4 x_b_p_4 vss 0.2f
cw_x_b_n_4 x_b_n_4 vss 0.2f
cw_x_a_p_2 x_a_p_2 vss 0.2f
cw_x_a_n_2 x_a_n_2 vss 0.2f
cw_x_b_p_1 x_b_p_1 vss 0.2f
cw_x_b_n_d x_b_n_d vss 0.2f
cw_m_a_p_4 m_a_p_4 vss 0.4f
cw_m_a_n_4 m_a_n_4 vss 0.4f
cw_m_b_p_4 m_b_p_4 vss 0.4f
cw_m_b_n_4 m_b_n_4 vss 0.4f
cw_m_a_p_2 m_a_p_2 vss 0.4f
cw_m_a_n_2 m_a_n_2 vss 0.4f
cw_m_b_p_1 m_b_p_1 vss 0.4f
cw_m_b_n_d m_b_n_d vss 0.4f
.ends dco_core
