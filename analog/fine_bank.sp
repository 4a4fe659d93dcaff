.subckt fine_bank a_p a_n b_p b_n f7 f6 f5 f4 f3 f2 f1 f0 vdd vss

* bit drivers
* minimum
xn_f7_n f7_n f7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_f7_n f7_n f7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, drives the gates of four switches
xn_f7_g f7_g f7_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_f7_g f7_g f7_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xn_f6_n f6_n f6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_f6_n f6_n f6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, drives the gates of four switches
xn_f6_g f6_g f6_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_f6_g f6_g f6_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xn_f5_n f5_n f5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_f5_n f5_n f5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, drives the gates of four switches
xn_f5_g f5_g f5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_f5_g f5_g f5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xn_f4_n f4_n f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_f4_n f4_n f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, drives the gates of four switches
xn_f4_g f4_g f4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_f4_g f4_g f4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xn_f3_n f3_n f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_f3_n f3_n f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, drives the gates of four switches
xn_f3_g f3_g f3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_f3_g f3_g f3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xn_f2_n f2_n f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_f2_n f2_n f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, drives the gates of four switches
xn_f2_g f2_g f2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_f2_g f2_g f2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xn_f1_n f1_n f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_f1_n f1_n f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, drives the gates of four switches
xn_f1_g f1_g f1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_f1_g f1_g f1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xn_f0_n f0_n f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_f0_n f0_n f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, drives the gates of four switches
xn_f0_g f0_g f0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
xp_f0_g f0_g f0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* a_p bridge
* bridge and shunt set the step, the shunt smaller by the switch junctions it already sees
xbr_a_p a_p m_a_p sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
xsh_a_p m_a_p vss sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
* about 100 kohm to the ring node, far above the bridge's impedance, holds the bridged node
* at the ring's dc level; left floating it swung below vss and charged up over microseconds
xrm_a_p m_a_p a_p vss sky130_fd_pr__res_xhigh_po w=0.69 l=35
* 32 units, and 0.32 um2 more for the junction of its restore
xu_a_p_7 m_a_p y_a_p_7 sky130_fd_pr__cap_mim_m3_1 w=6.38 l=6.38
* scaled with its plate, so every bit keeps the same rc and junction share
xs_a_p_7 y_a_p_7 f7_g vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
* restore, minimum: the off unit follows the bridged node
xr_a_p_7 y_a_p_7 f7_n m_a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 16 units, and 0.32 um2 more for the junction of its restore
xu_a_p_6 m_a_p y_a_p_6 sky130_fd_pr__cap_mim_m3_1 w=4.486 l=4.486
* scaled with its plate
xs_a_p_6 y_a_p_6 f6_g vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
* restore, minimum: the off unit follows the bridged node
xr_a_p_6 y_a_p_6 f6_n m_a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 8 units, and 0.32 um2 more for the junction of its restore
xu_a_p_5 m_a_p y_a_p_5 sky130_fd_pr__cap_mim_m3_1 w=3.154 l=3.154
* scaled with its plate
xs_a_p_5 y_a_p_5 f5_g vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* restore, minimum: the off unit follows the bridged node
xr_a_p_5 y_a_p_5 f5_n m_a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 4 units, and 0.32 um2 more for the junction of its restore
xu_a_p_4 m_a_p y_a_p_4 sky130_fd_pr__cap_mim_m3_1 w=2.223 l=2.223
* scaled with its plate
xs_a_p_4 y_a_p_4 f4_g vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* restore, minimum: the off unit follows the bridged node
xr_a_p_4 y_a_p_4 f4_n m_a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 units, and 0.32 um2 more for the junction of its restore
xu_a_p_3 m_a_p y_a_p_3 sky130_fd_pr__cap_mim_m3_1 w=1.581 l=1.581
* scaled with its plate
xs_a_p_3 y_a_p_3 f3_g vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* restore, minimum: the off unit follows the bridged node
xr_a_p_3 y_a_p_3 f3_n m_a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 unit, and 0.32 um2 more for the junction of its restore
xu_a_p_2 m_a_p y_a_p_2 sky130_fd_pr__cap_mim_m3_1 w=1.149 l=1.149
* small
xs_a_p_2 y_a_p_2 f2_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* restore, minimum: the off unit follows the bridged node
xr_a_p_2 y_a_p_2 f2_n m_a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one unit over a shunt, for a quarter and a half step
* no restore here, because it would put the shunt straight on the bridged node when off
xu_a_p_1 m_a_p y_a_p_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xus_a_p_1 y_a_p_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
* small
xs_a_p_1 y_a_p_1 f1_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_a_p_0 m_a_p y_a_p_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xus_a_p_0 y_a_p_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97
* small, its junction is part of the step
xs_a_p_0 y_a_p_0 f0_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* a_n bridge
* matched
xbr_a_n a_n m_a_n sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
xsh_a_n m_a_n vss sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
* matched
xrm_a_n m_a_n a_n vss sky130_fd_pr__res_xhigh_po w=0.69 l=35
* matched
xu_a_n_7 m_a_n y_a_n_7 sky130_fd_pr__cap_mim_m3_1 w=6.38 l=6.38
* matched
xs_a_n_7 y_a_n_7 f7_g vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
* matched
xr_a_n_7 y_a_n_7 f7_n m_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_a_n_6 m_a_n y_a_n_6 sky130_fd_pr__cap_mim_m3_1 w=4.486 l=4.486
* matched
xs_a_n_6 y_a_n_6 f6_g vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
* matched
xr_a_n_6 y_a_n_6 f6_n m_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_a_n_5 m_a_n y_a_n_5 sky130_fd_pr__cap_mim_m3_1 w=3.154 l=3.154
* matched
xs_a_n_5 y_a_n_5 f5_g vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* matched
xr_a_n_5 y_a_n_5 f5_n m_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_a_n_4 m_a_n y_a_n_4 sky130_fd_pr__cap_mim_m3_1 w=2.223 l=2.223
* matched
xs_a_n_4 y_a_n_4 f4_g vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matched
xr_a_n_4 y_a_n_4 f4_n m_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_a_n_3 m_a_n y_a_n_3 sky130_fd_pr__cap_mim_m3_1 w=1.581 l=1.581
* matched
xs_a_n_3 y_a_n_3 f3_g vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xr_a_n_3 y_a_n_3 f3_n m_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_a_n_2 m_a_n y_a_n_2 sky130_fd_pr__cap_mim_m3_1 w=1.149 l=1.149
* matched
xs_a_n_2 y_a_n_2 f2_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xr_a_n_2 y_a_n_2 f2_n m_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_a_n_1 m_a_n y_a_n_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xus_a_n_1 y_a_n_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
* matched
xs_a_n_1 y_a_n_1 f1_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_a_n_0 m_a_n y_a_n_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xus_a_n_0 y_a_n_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97
* matched
xs_a_n_0 y_a_n_0 f0_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* b_p bridge
* matched
xbr_b_p b_p m_b_p sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
xsh_b_p m_b_p vss sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
* matched
xrm_b_p m_b_p b_p vss sky130_fd_pr__res_xhigh_po w=0.69 l=35
* matched
xu_b_p_7 m_b_p y_b_p_7 sky130_fd_pr__cap_mim_m3_1 w=6.38 l=6.38
* matched
xs_b_p_7 y_b_p_7 f7_g vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
* matched
xr_b_p_7 y_b_p_7 f7_n m_b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_b_p_6 m_b_p y_b_p_6 sky130_fd_pr__cap_mim_m3_1 w=4.486 l=4.486
* matched
xs_b_p_6 y_b_p_6 f6_g vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
* matched
xr_b_p_6 y_b_p_6 f6_n m_b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_b_p_5 m_b_p y_b_p_5 sky130_fd_pr__cap_mim_m3_1 w=3.154 l=3.154
* matched
xs_b_p_5 y_b_p_5 f5_g vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* matched
xr_b_p_5 y_b_p_5 f5_n m_b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_b_p_4 m_b_p y_b_p_4 sky130_fd_pr__cap_mim_m3_1 w=2.223 l=2.223
* matched
xs_b_p_4 y_b_p_4 f4_g vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matched
xr_b_p_4 y_b_p_4 f4_n m_b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_b_p_3 m_b_p y_b_p_3 sky130_fd_pr__cap_mim_m3_1 w=1.581 l=1.581
* matched
xs_b_p_3 y_b_p_3 f3_g vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xr_b_p_3 y_b_p_3 f3_n m_b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_b_p_2 m_b_p y_b_p_2 sky130_fd_pr__cap_mim_m3_1 w=1.149 l=1.149
* matched
xs_b_p_2 y_b_p_2 f2_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xr_b_p_2 y_b_p_2 f2_n m_b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_b_p_1 m_b_p y_b_p_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xus_b_p_1 y_b_p_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
* matched
xs_b_p_1 y_b_p_1 f1_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_b_p_0 m_b_p y_b_p_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xus_b_p_0 y_b_p_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97
* matched
xs_b_p_0 y_b_p_0 f0_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* b_n bridge
* matched
xbr_b_n b_n m_b_n sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
xsh_b_n m_b_n vss sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
* matched
xrm_b_n m_b_n b_n vss sky130_fd_pr__res_xhigh_po w=0.69 l=35
* matched
xu_b_n_7 m_b_n y_b_n_7 sky130_fd_pr__cap_mim_m3_1 w=6.38 l=6.38
* matched
xs_b_n_7 y_b_n_7 f7_g vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
* matched
xr_b_n_7 y_b_n_7 f7_n m_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_b_n_6 m_b_n y_b_n_6 sky130_fd_pr__cap_mim_m3_1 w=4.486 l=4.486
* matched
xs_b_n_6 y_b_n_6 f6_g vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
* matched
xr_b_n_6 y_b_n_6 f6_n m_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_b_n_5 m_b_n y_b_n_5 sky130_fd_pr__cap_mim_m3_1 w=3.154 l=3.154
* matched
xs_b_n_5 y_b_n_5 f5_g vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* matched
xr_b_n_5 y_b_n_5 f5_n m_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_b_n_4 m_b_n y_b_n_4 sky130_fd_pr__cap_mim_m3_1 w=2.223 l=2.223
* matched
xs_b_n_4 y_b_n_4 f4_g vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matched
xr_b_n_4 y_b_n_4 f4_n m_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_b_n_3 m_b_n y_b_n_3 sky130_fd_pr__cap_mim_m3_1 w=1.581 l=1.581
* matched
xs_b_n_3 y_b_n_3 f3_g vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xr_b_n_3 y_b_n_3 f3_n m_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_b_n_2 m_b_n y_b_n_2 sky130_fd_pr__cap_mim_m3_1 w=1.149 l=1.149
* matched
xs_b_n_2 y_b_n_2 f2_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xr_b_n_2 y_b_n_2 f2_n m_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_b_n_1 m_b_n y_b_n_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xus_b_n_1 y_b_n_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
* matched
xs_b_n_1 y_b_n_1 f1_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xu_b_n_0 m_b_n y_b_n_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xus_b_n_0 y_b_n_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97
* matched
xs_b_n_0 y_b_n_0 f0_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads at 0.15 fF/um on met2
* ring node to its bridge, 20 um
cw_a_p a_p vss 3f
cw_a_n a_n vss 3f
cw_b_p b_p vss 3f
cw_b_n b_n vss 3f
* bridged node across its row, 20 um
cw_m_a_p m_a_p vss 3f
cw_m_a_n m_a_n vss 3f
cw_m_b_p m_b_p vss 3f
cw_m_b_n m_b_n vss 3f
* bit inputs and gate lines across the four rows, 20 um and 30 um
cw_f7 f7 vss 3f
cw_f7_n f7_n vss 0.3f
cw_f7_g f7_g vss 4.5f
cw_f6 f6 vss 3f
cw_f6_n f6_n vss 0.3f
cw_f6_g f6_g vss 4.5f
cw_f5 f5 vss 3f
cw_f5_n f5_n vss 0.3f
cw_f5_g f5_g vss 4.5f
cw_f4 f4 vss 3f
cw_f4_n f4_n vss 0.3f
cw_f4_g f4_g vss 4.5f
cw_f3 f3 vss 3f
cw_f3_n f3_n vss 0.3f
cw_f3_g f3_g vss 4.5f
cw_f2 f2 vss 3f
cw_f2_n f2_n vss 0.3f
cw_f2_g f2_g vss 4.5f
cw_f1 f1 vss 3f
cw_f1_n f1_n vss 0.3f
cw_f1_g f1_g vss 4.5f
cw_f0 f0 vss 3f
cw_f0_n f0_n vss 0.3f
cw_f0_g f0_g vss 4.5f
* plate to switch, 1 um
cw_y_a_p_7 y_a_p_7 vss 0.15f
cw_y_a_p_6 y_a_p_6 vss 0.15f
cw_y_a_p_5 y_a_p_5 vss 0.15f
cw_y_a_p_4 y_a_p_4 vss 0.15f
cw_y_a_p_3 y_a_p_3 vss 0.15f
cw_y_a_p_2 y_a_p_2 vss 0.15f
cw_y_a_p_1 y_a_p_1 vss 0.15f
cw_y_a_p_0 y_a_p_0 vss 0.15f
cw_y_a_n_7 y_a_n_7 vss 0.15f
cw_y_a_n_6 y_a_n_6 vss 0.15f
cw_y_a_n_5 y_a_n_5 vss 0.15f
cw_y_a_n_4 y_a_n_4 vss 0.15f
cw_y_a_n_3 y_a_n_3 vss 0.15f
cw_y_a_n_2 y_a_n_2 vss 0.15f
cw_y_a_n_1 y_a_n_1 vss 0.15f
cw_y_a_n_0 y_a_n_0 vss 0.15f
cw_y_b_p_7 y_b_p_7 vss 0.15f
cw_y_b_p_6 y_b_p_6 vss 0.15f
cw_y_b_p_5 y_b_p_5 vss 0.15f
cw_y_b_p_4 y_b_p_4 vss 0.15f
cw_y_b_p_3 y_b_p_3 vss 0.15f
cw_y_b_p_2 y_b_p_2 vss 0.15f
cw_y_b_p_1 y_b_p_1 vss 0.15f
cw_y_b_p_0 y_b_p_0 vss 0.15f
cw_y_b_n_7 y_b_n_7 vss 0.15f
cw_y_b_n_6 y_b_n_6 vss 0.15f
cw_y_b_n_5 y_b_n_5 vss 0.15f
cw_y_b_n_4 y_b_n_4 vss 0.15f
cw_y_b_n_3 y_b_n_3 vss 0.15f
cw_y_b_n_2 y_b_n_2 vss 0.15f
cw_y_b_n_1 y_b_n_1 vss 0.15f
cw_y_b_n_0 y_b_n_0 vss 0.15f
* supply share, 60 um
cw_vdd vdd vss 9f
.ends fine_bank
