.subckt coarse_bank a_p a_n b_p b_n c4 c3 c2 c1 c0 vdd vss

* bit drivers
* minimum
xn_c4_n c4_n c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_c4_n c4_n c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, drives the gates of four switches
xn_c4_g c4_g c4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_c4_g c4_g c4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xn_c3_n c3_n c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_c3_n c3_n c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, drives the gates of four switches
xn_c3_g c3_g c3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_c3_g c3_g c3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xn_c2_n c2_n c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_c2_n c2_n c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, drives the gates of four switches
xn_c2_g c2_g c2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_c2_g c2_g c2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xn_c1_n c1_n c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_c1_n c1_n c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, drives the gates of four switches
xn_c1_g c1_g c1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_c1_g c1_g c1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xn_c0_n c0_n c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_c0_n c0_n c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, drives the gates of four switches
xn_c0_g c0_g c0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_c0_g c0_g c0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* a_p units
* 16 units in one plate, and 0.3 um2 more for the junction of its restore
xc_a_p_4 a_p x_a_p_4 sky130_fd_pr__cap_mim_m3_1 w=11.263 l=11.263
* on resistance scaled with the plate
xs_a_p_4 x_a_p_4 c4_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* restore, minimum: the off plate follows its ring node and never forward-biases the switch
xr_a_p_4 x_a_p_4 c4_n a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 8 units in one plate, and 0.3 um2 more for the junction of its restore
xc_a_p_3 a_p x_a_p_3 sky130_fd_pr__cap_mim_m3_1 w=7.93 l=7.93
* on resistance scaled with the plate
xs_a_p_3 x_a_p_3 c3_g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* restore, minimum: the off plate follows its ring node and never forward-biases the switch
xr_a_p_3 x_a_p_3 c3_n a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 4 units in one plate, and 0.3 um2 more for the junction of its restore
xc_a_p_2 a_p x_a_p_2 sky130_fd_pr__cap_mim_m3_1 w=5.577 l=5.577
* on resistance scaled with the plate
xs_a_p_2 x_a_p_2 c2_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* restore, minimum: the off plate follows its ring node and never forward-biases the switch
xr_a_p_2 x_a_p_2 c2_n a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 units in one plate, and 0.3 um2 more for the junction of its restore
xc_a_p_1 a_p x_a_p_1 sky130_fd_pr__cap_mim_m3_1 w=3.919 l=3.919
* on resistance scaled with the plate
xs_a_p_1 x_a_p_1 c1_g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* restore, minimum: the off plate follows its ring node and never forward-biases the switch
xr_a_p_1 x_a_p_1 c1_n a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 unit in one plate, and 0.3 um2 more for the junction of its restore
xc_a_p_0 a_p x_a_p_0 sky130_fd_pr__cap_mim_m3_1 w=2.755 l=2.755
* on resistance scaled with the plate
xs_a_p_0 x_a_p_0 c0_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* restore, minimum: the off plate follows its ring node and never forward-biases the switch
xr_a_p_0 x_a_p_0 c0_n a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* a_n units
* matched
xc_a_n_4 a_n x_a_n_4 sky130_fd_pr__cap_mim_m3_1 w=11.263 l=11.263
* matched
xs_a_n_4 x_a_n_4 c4_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched
xr_a_n_4 x_a_n_4 c4_n a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xc_a_n_3 a_n x_a_n_3 sky130_fd_pr__cap_mim_m3_1 w=7.93 l=7.93
* matched
xs_a_n_3 x_a_n_3 c3_g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched
xr_a_n_3 x_a_n_3 c3_n a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xc_a_n_2 a_n x_a_n_2 sky130_fd_pr__cap_mim_m3_1 w=5.577 l=5.577
* matched
xs_a_n_2 x_a_n_2 c2_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched
xr_a_n_2 x_a_n_2 c2_n a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xc_a_n_1 a_n x_a_n_1 sky130_fd_pr__cap_mim_m3_1 w=3.919 l=3.919
* matched
xs_a_n_1 x_a_n_1 c1_g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched
xr_a_n_1 x_a_n_1 c1_n a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xc_a_n_0 a_n x_a_n_0 sky130_fd_pr__cap_mim_m3_1 w=2.755 l=2.755
* matched
xs_a_n_0 x_a_n_0 c0_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xr_a_n_0 x_a_n_0 c0_n a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* b_p units
* matched
xc_b_p_4 b_p x_b_p_4 sky130_fd_pr__cap_mim_m3_1 w=11.263 l=11.263
* matched
xs_b_p_4 x_b_p_4 c4_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched
xr_b_p_4 x_b_p_4 c4_n b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xc_b_p_3 b_p x_b_p_3 sky130_fd_pr__cap_mim_m3_1 w=7.93 l=7.93
* matched
xs_b_p_3 x_b_p_3 c3_g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched
xr_b_p_3 x_b_p_3 c3_n b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xc_b_p_2 b_p x_b_p_2 sky130_fd_pr__cap_mim_m3_1 w=5.577 l=5.577
* matched
xs_b_p_2 x_b_p_2 c2_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched
xr_b_p_2 x_b_p_2 c2_n b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xc_b_p_1 b_p x_b_p_1 sky130_fd_pr__cap_mim_m3_1 w=3.919 l=3.919
* matched
xs_b_p_1 x_b_p_1 c1_g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched
xr_b_p_1 x_b_p_1 c1_n b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xc_b_p_0 b_p x_b_p_0 sky130_fd_pr__cap_mim_m3_1 w=2.755 l=2.755
* matched
xs_b_p_0 x_b_p_0 c0_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xr_b_p_0 x_b_p_0 c0_n b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* b_n units
* matched
xc_b_n_4 b_n x_b_n_4 sky130_fd_pr__cap_mim_m3_1 w=11.263 l=11.263
* matched
xs_b_n_4 x_b_n_4 c4_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched
xr_b_n_4 x_b_n_4 c4_n b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xc_b_n_3 b_n x_b_n_3 sky130_fd_pr__cap_mim_m3_1 w=7.93 l=7.93
* matched
xs_b_n_3 x_b_n_3 c3_g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched
xr_b_n_3 x_b_n_3 c3_n b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xc_b_n_2 b_n x_b_n_2 sky130_fd_pr__cap_mim_m3_1 w=5.577 l=5.577
* matched
xs_b_n_2 x_b_n_2 c2_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched
xr_b_n_2 x_b_n_2 c2_n b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xc_b_n_1 b_n x_b_n_1 sky130_fd_pr__cap_mim_m3_1 w=3.919 l=3.919
* matched
xs_b_n_1 x_b_n_1 c1_g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched
xr_b_n_1 x_b_n_1 c1_n b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xc_b_n_0 b_n x_b_n_0 sky130_fd_pr__cap_mim_m3_1 w=2.755 l=2.755
* matched
xs_b_n_0 x_b_n_0 c0_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xr_b_n_0 x_b_n_0 c0_n b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads at 0.15 fF/um on met2
* ring nodes along the bank, 30 um
cw_a_p a_p vss 4.5f
cw_a_n a_n vss 4.5f
cw_b_p b_p vss 4.5f
cw_b_n b_n vss 4.5f
* bit inputs and gate lines across the four rows, 20 um and 40 um
cw_c4 c4 vss 3f
cw_c4_n c4_n vss 0.3f
cw_c4_g c4_g vss 6f
cw_c3 c3 vss 3f
cw_c3_n c3_n vss 0.3f
cw_c3_g c3_g vss 6f
cw_c2 c2 vss 3f
cw_c2_n c2_n vss 0.3f
cw_c2_g c2_g vss 6f
cw_c1 c1 vss 3f
cw_c1_n c1_n vss 0.3f
cw_c1_g c1_g vss 6f
cw_c0 c0 vss 3f
cw_c0_n c0_n vss 0.3f
cw_c0_g c0_g vss 6f
* plate to switch, 2 um
cw_x_a_p_4 x_a_p_4 vss 0.3f
cw_x_a_p_3 x_a_p_3 vss 0.3f
cw_x_a_p_2 x_a_p_2 vss 0.3f
cw_x_a_p_1 x_a_p_1 vss 0.3f
cw_x_a_p_0 x_a_p_0 vss 0.3f
cw_x_a_n_4 x_a_n_4 vss 0.3f
cw_x_a_n_3 x_a_n_3 vss 0.3f
cw_x_a_n_2 x_a_n_2 vss 0.3f
cw_x_a_n_1 x_a_n_1 vss 0.3f
cw_x_a_n_0 x_a_n_0 vss 0.3f
cw_x_b_p_4 x_b_p_4 vss 0.3f
cw_x_b_p_3 x_b_p_3 vss 0.3f
cw_x_b_p_2 x_b_p_2 vss 0.3f
cw_x_b_p_1 x_b_p_1 vss 0.3f
cw_x_b_p_0 x_b_p_0 vss 0.3f
cw_x_b_n_4 x_b_n_4 vss 0.3f
cw_x_b_n_3 x_b_n_3 vss 0.3f
cw_x_b_n_2 x_b_n_2 vss 0.3f
cw_x_b_n_1 x_b_n_1 vss 0.3f
cw_x_b_n_0 x_b_n_0 vss 0.3f
* supply share, 60 um
cw_vdd vdd vss 9f
.ends coarse_bank
