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
* matched
xn_c3_n c3_n c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_c3_n c3_n c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_c3_g c3_g c3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_c3_g c3_g c3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_c2_n c2_n c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_c2_n c2_n c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_c2_g c2_g c2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_c2_g c2_g c2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_c1_n c1_n c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_c1_n c1_n c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_c1_g c1_g c1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_c1_g c1_g c1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_c0_n c0_n c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_c0_n c0_n c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_c0_g c0_g c0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_c0_g c0_g c0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* a_p units
* 8 copies of the 4.01 um unit, two coarse steps each; m copies the plate and
* mult gives the kit's mismatch of that many plates
xc_a_p_4 a_p x_a_p_4 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=8 mult=8
* a minimum finger a step, so every bit has the same rc and junction share
xs_a_p_4 x_a_p_4 c4_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
* restore, a minimum finger a plate: the off plates follow their ring node and never
* forward-bias the switch, every plate settles as fast after a band change, and the
* restores' own load steps binary with the plates
xr_a_p_4 x_a_p_4 c4_n a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* 4 copies
xc_a_p_3 a_p x_a_p_3 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=4 mult=4
* 8 fingers
xs_a_p_3 x_a_p_3 c3_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* matched
xr_a_p_3 x_a_p_3 c3_n a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
* 2 copies
xc_a_p_2 a_p x_a_p_2 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=2 mult=2
* 4 fingers
xs_a_p_2 x_a_p_2 c2_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
* matched
xr_a_p_2 x_a_p_2 c2_n a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
* 1 copy
xc_a_p_1 a_p x_a_p_1 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01
* 2 fingers
xs_a_p_1 x_a_p_1 c1_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
* matched
xr_a_p_1 x_a_p_1 c1_n a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one plate of half the unit's area and 3 % more for its whole restore finger; its
* perimeter moves it by about 3 % of a step over the cap corners, and a smaller unit
* would spread the whole range further
xc_a_p_0 a_p x_a_p_0 sky130_fd_pr__cap_mim_m3_1 w=2.84 l=2.84
* 1 finger
xs_a_p_0 x_a_p_0 c0_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one finger, as bit 1, so every carry sees as many restores leave as join
xr_a_p_0 x_a_p_0 c0_n a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* a_n units
* matched
xc_a_n_4 a_n x_a_n_4 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=8 mult=8
* matched
xs_a_n_4 x_a_n_4 c4_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
* matched
xr_a_n_4 x_a_n_4 c4_n a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* matched
xc_a_n_3 a_n x_a_n_3 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=4 mult=4
* matched
xs_a_n_3 x_a_n_3 c3_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* matched
xr_a_n_3 x_a_n_3 c3_n a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
* matched
xc_a_n_2 a_n x_a_n_2 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=2 mult=2
* matched
xs_a_n_2 x_a_n_2 c2_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
* matched
xr_a_n_2 x_a_n_2 c2_n a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
* matched
xc_a_n_1 a_n x_a_n_1 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01
* matched
xs_a_n_1 x_a_n_1 c1_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
* matched
xr_a_n_1 x_a_n_1 c1_n a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xc_a_n_0 a_n x_a_n_0 sky130_fd_pr__cap_mim_m3_1 w=2.84 l=2.84
* matched
xs_a_n_0 x_a_n_0 c0_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xr_a_n_0 x_a_n_0 c0_n a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* b_p units
* matched
xc_b_p_4 b_p x_b_p_4 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=8 mult=8
* matched
xs_b_p_4 x_b_p_4 c4_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
* matched
xr_b_p_4 x_b_p_4 c4_n b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* matched
xc_b_p_3 b_p x_b_p_3 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=4 mult=4
* matched
xs_b_p_3 x_b_p_3 c3_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* matched
xr_b_p_3 x_b_p_3 c3_n b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
* matched
xc_b_p_2 b_p x_b_p_2 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=2 mult=2
* matched
xs_b_p_2 x_b_p_2 c2_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
* matched
xr_b_p_2 x_b_p_2 c2_n b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
* matched
xc_b_p_1 b_p x_b_p_1 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01
* matched
xs_b_p_1 x_b_p_1 c1_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
* matched
xr_b_p_1 x_b_p_1 c1_n b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xc_b_p_0 b_p x_b_p_0 sky130_fd_pr__cap_mim_m3_1 w=2.84 l=2.84
* matched
xs_b_p_0 x_b_p_0 c0_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xr_b_p_0 x_b_p_0 c0_n b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* b_n units
* matched
xc_b_n_4 b_n x_b_n_4 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=8 mult=8
* matched
xs_b_n_4 x_b_n_4 c4_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
* matched
xr_b_n_4 x_b_n_4 c4_n b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* matched
xc_b_n_3 b_n x_b_n_3 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=4 mult=4
* matched
xs_b_n_3 x_b_n_3 c3_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* matched
xr_b_n_3 x_b_n_3 c3_n b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
* matched
xc_b_n_2 b_n x_b_n_2 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01 m=2 mult=2
* matched
xs_b_n_2 x_b_n_2 c2_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
* matched
xr_b_n_2 x_b_n_2 c2_n b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
* matched
xc_b_n_1 b_n x_b_n_1 sky130_fd_pr__cap_mim_m3_1 w=4.01 l=4.01
* matched
xs_b_n_1 x_b_n_1 c1_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
* matched
xr_b_n_1 x_b_n_1 c1_n b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xc_b_n_0 b_n x_b_n_0 sky130_fd_pr__cap_mim_m3_1 w=2.84 l=2.84
* matched
xs_b_n_0 x_b_n_0 c0_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xr_b_n_0 x_b_n_0 c0_n b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads at 0.15 fF/um on met2
* ring nodes across the bank, 45 um
cw_a_p a_p vss 6.75f
cw_a_n a_n vss 6.75f
cw_b_p b_p vss 6.75f
cw_b_n b_n vss 6.75f
* bit inputs and gate lines across the four arrays, 20 um and 60 um
cw_c4 c4 vss 3f
cw_c4_n c4_n vss 0.3f
cw_c4_g c4_g vss 9f
cw_c3 c3 vss 3f
cw_c3_n c3_n vss 0.3f
cw_c3_g c3_g vss 9f
cw_c2 c2 vss 3f
cw_c2_n c2_n vss 0.3f
cw_c2_g c2_g vss 9f
cw_c1 c1 vss 3f
cw_c1_n c1_n vss 0.3f
cw_c1_g c1_g vss 9f
cw_c0 c0 vss 3f
cw_c0_n c0_n vss 0.3f
cw_c0_g c0_g vss 9f
* bottom plates to the switch, 2 um a coarse step
cw_x_a_p_4 x_a_p_4 vss 4.8f
cw_x_a_p_3 x_a_p_3 vss 2.4f
cw_x_a_p_2 x_a_p_2 vss 1.2f
cw_x_a_p_1 x_a_p_1 vss 0.6f
cw_x_a_p_0 x_a_p_0 vss 0.3f
cw_x_a_n_4 x_a_n_4 vss 4.8f
cw_x_a_n_3 x_a_n_3 vss 2.4f
cw_x_a_n_2 x_a_n_2 vss 1.2f
cw_x_a_n_1 x_a_n_1 vss 0.6f
cw_x_a_n_0 x_a_n_0 vss 0.3f
cw_x_b_p_4 x_b_p_4 vss 4.8f
cw_x_b_p_3 x_b_p_3 vss 2.4f
cw_x_b_p_2 x_b_p_2 vss 1.2f
cw_x_b_p_1 x_b_p_1 vss 0.6f
cw_x_b_p_0 x_b_p_0 vss 0.3f
cw_x_b_n_4 x_b_n_4 vss 4.8f
cw_x_b_n_3 x_b_n_3 vss 2.4f
cw_x_b_n_2 x_b_n_2 vss 1.2f
cw_x_b_n_1 x_b_n_1 vss 0.6f
cw_x_b_n_0 x_b_n_0 vss 0.3f
* supply share, 60 um
cw_vdd vdd vss 9f
.ends coarse_bank
