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
* matched
xn_f6_n f6_n f6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_f6_n f6_n f6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_f6_g f6_g f6_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_f6_g f6_g f6_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_f5_n f5_n f5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_f5_n f5_n f5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_f5_g f5_g f5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_f5_g f5_g f5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_f4_n f4_n f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_f4_n f4_n f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_f4_g f4_g f4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_f4_g f4_g f4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_f3_n f3_n f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_f3_n f3_n f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_f3_g f3_g f3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_f3_g f3_g f3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_f2_n f2_n f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_f2_n f2_n f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_f2_g f2_g f2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_f2_g f2_g f2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_f1_n f1_n f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_f1_n f1_n f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_f1_g f1_g f1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_f1_g f1_g f1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_f0_n f0_n f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_f0_n f0_n f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xn_f0_g f0_g f0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xp_f0_g f0_g f0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* a_p bridge
* bridge, sized for the fine span against the coarse step
xbr_a_p a_p m_a_p sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
* about 10 kohm to the ring node holds the bridged node at the ring's dc level; left floating it
* swung below vss and charged up over microseconds, and 100 kohm took some 30 ns to recover
* from the charge that a carry moves. res_high_po, because a short res_xhigh_po bends with
* its voltage and let Newton settle on false operating points
xrm_a_p m_a_p a_p vss sky130_fd_pr__res_high_po w=0.35 l=8.6
* 8 plates of the 1.1 um unit; m copies the plate and mult gives the kit's mismatch
xu_a_p_7 m_a_p y_a_p_7 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8 mult=8
* a minimum finger for every plate
xs_a_p_7 y_a_p_7 f7_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* restore, minimum: the off plates follow the bridged node
xr_a_p_7 y_a_p_7 f7_n m_a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* on with the bit and open at its source, so every state of the bit carries one channel and
* junction at the bridged node; wider than the restore, whose side at the plates also counts
xd_a_p_7 m_a_p f7_g o_a_p_7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 4 plates
xu_a_p_6 m_a_p y_a_p_6 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4 mult=4
* 4 fingers
xs_a_p_6 y_a_p_6 f6_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
* matched
xr_a_p_6 y_a_p_6 f6_n m_a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xd_a_p_6 m_a_p f6_g o_a_p_6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 plates
xu_a_p_5 m_a_p y_a_p_5 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2 mult=2
* 2 fingers
xs_a_p_5 y_a_p_5 f5_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
* matched
xr_a_p_5 y_a_p_5 f5_n m_a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xd_a_p_5 m_a_p f5_g o_a_p_5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1 plate
xu_a_p_4 m_a_p y_a_p_4 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* 1 finger
xs_a_p_4 y_a_p_4 f4_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xr_a_p_4 y_a_p_4 f4_n m_a_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xd_a_p_4 m_a_p f4_g o_a_p_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one unit over a shunt of unit plates gives a half step; no restore here, because it would
* put the shunt straight on the bridged node
xu_a_p_3 m_a_p y_a_p_3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* shunt of 0.968 units
xus_a_p_3 y_a_p_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08
* scaled with the shunt it shorts, so the switch's rc stays small at ss
xs_a_p_3 y_a_p_3 f3_g vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* one unit over its shunt, a quarter step
xu_a_p_2 m_a_p y_a_p_2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* shunt of 2.93 units
xus_a_p_2 y_a_p_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2 mult=2
* the odd part of the shunt
xus2_a_p_2 y_a_p_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.055 l=1.055
* scaled with its shunt
xs_a_p_2 y_a_p_2 f2_g vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* one unit over its shunt, an eighth step
xu_a_p_1 m_a_p y_a_p_1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* shunt of 7.125 units
xus_a_p_1 y_a_p_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=6 mult=6
* the odd part of the shunt
xus2_a_p_1 y_a_p_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.176 l=1.176
* scaled with its shunt
xs_a_p_1 y_a_p_1 f1_g vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* one unit over its shunt, a sixteenth step
xu_a_p_0 m_a_p y_a_p_0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* shunt of 15.25 units
xus_a_p_0 y_a_p_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=14 mult=14
* the odd part of the shunt
xus2_a_p_0 y_a_p_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.248 l=1.248
* scaled with its shunt
xs_a_p_0 y_a_p_0 f0_g vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* a_n bridge
* matched
xbr_a_n a_n m_a_n sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
* matched
xrm_a_n m_a_n a_n vss sky130_fd_pr__res_high_po w=0.35 l=8.6
* matched
xu_a_n_7 m_a_n y_a_n_7 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8 mult=8
* matched
xs_a_n_7 y_a_n_7 f7_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* matched
xr_a_n_7 y_a_n_7 f7_n m_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xd_a_n_7 m_a_n f7_g o_a_n_7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched
xu_a_n_6 m_a_n y_a_n_6 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4 mult=4
* matched
xs_a_n_6 y_a_n_6 f6_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
* matched
xr_a_n_6 y_a_n_6 f6_n m_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xd_a_n_6 m_a_n f6_g o_a_n_6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched
xu_a_n_5 m_a_n y_a_n_5 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2 mult=2
* matched
xs_a_n_5 y_a_n_5 f5_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
* matched
xr_a_n_5 y_a_n_5 f5_n m_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xd_a_n_5 m_a_n f5_g o_a_n_5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched
xu_a_n_4 m_a_n y_a_n_4 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* matched
xs_a_n_4 y_a_n_4 f4_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xr_a_n_4 y_a_n_4 f4_n m_a_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xd_a_n_4 m_a_n f4_g o_a_n_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched
xu_a_n_3 m_a_n y_a_n_3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* matched
xus_a_n_3 y_a_n_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08
* matched
xs_a_n_3 y_a_n_3 f3_g vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xu_a_n_2 m_a_n y_a_n_2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* matched
xus_a_n_2 y_a_n_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2 mult=2
* matched
xus2_a_n_2 y_a_n_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.055 l=1.055
* matched
xs_a_n_2 y_a_n_2 f2_g vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matched
xu_a_n_1 m_a_n y_a_n_1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* matched
xus_a_n_1 y_a_n_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=6 mult=6
* matched
xus2_a_n_1 y_a_n_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.176 l=1.176
* matched
xs_a_n_1 y_a_n_1 f1_g vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matched
xu_a_n_0 m_a_n y_a_n_0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* matched
xus_a_n_0 y_a_n_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=14 mult=14
* matched
xus2_a_n_0 y_a_n_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.248 l=1.248
* matched
xs_a_n_0 y_a_n_0 f0_g vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* b_p bridge
* matched
xbr_b_p b_p m_b_p sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
* matched
xrm_b_p m_b_p b_p vss sky130_fd_pr__res_high_po w=0.35 l=8.6
* matched
xu_b_p_7 m_b_p y_b_p_7 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8 mult=8
* matched
xs_b_p_7 y_b_p_7 f7_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* matched
xr_b_p_7 y_b_p_7 f7_n m_b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xd_b_p_7 m_b_p f7_g o_b_p_7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched
xu_b_p_6 m_b_p y_b_p_6 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4 mult=4
* matched
xs_b_p_6 y_b_p_6 f6_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
* matched
xr_b_p_6 y_b_p_6 f6_n m_b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xd_b_p_6 m_b_p f6_g o_b_p_6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched
xu_b_p_5 m_b_p y_b_p_5 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2 mult=2
* matched
xs_b_p_5 y_b_p_5 f5_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
* matched
xr_b_p_5 y_b_p_5 f5_n m_b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xd_b_p_5 m_b_p f5_g o_b_p_5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched
xu_b_p_4 m_b_p y_b_p_4 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* matched
xs_b_p_4 y_b_p_4 f4_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xr_b_p_4 y_b_p_4 f4_n m_b_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xd_b_p_4 m_b_p f4_g o_b_p_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched
xu_b_p_3 m_b_p y_b_p_3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* matched
xus_b_p_3 y_b_p_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08
* matched
xs_b_p_3 y_b_p_3 f3_g vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xu_b_p_2 m_b_p y_b_p_2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* matched
xus_b_p_2 y_b_p_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2 mult=2
* matched
xus2_b_p_2 y_b_p_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.055 l=1.055
* matched
xs_b_p_2 y_b_p_2 f2_g vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matched
xu_b_p_1 m_b_p y_b_p_1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* matched
xus_b_p_1 y_b_p_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=6 mult=6
* matched
xus2_b_p_1 y_b_p_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.176 l=1.176
* matched
xs_b_p_1 y_b_p_1 f1_g vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matched
xu_b_p_0 m_b_p y_b_p_0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* matched
xus_b_p_0 y_b_p_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=14 mult=14
* matched
xus2_b_p_0 y_b_p_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.248 l=1.248
* matched
xs_b_p_0 y_b_p_0 f0_g vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* b_n bridge
* matched
xbr_b_n b_n m_b_n sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
* matched
xrm_b_n m_b_n b_n vss sky130_fd_pr__res_high_po w=0.35 l=8.6
* matched
xu_b_n_7 m_b_n y_b_n_7 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8 mult=8
* matched
xs_b_n_7 y_b_n_7 f7_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* matched
xr_b_n_7 y_b_n_7 f7_n m_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xd_b_n_7 m_b_n f7_g o_b_n_7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched
xu_b_n_6 m_b_n y_b_n_6 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4 mult=4
* matched
xs_b_n_6 y_b_n_6 f6_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
* matched
xr_b_n_6 y_b_n_6 f6_n m_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xd_b_n_6 m_b_n f6_g o_b_n_6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched
xu_b_n_5 m_b_n y_b_n_5 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2 mult=2
* matched
xs_b_n_5 y_b_n_5 f5_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
* matched
xr_b_n_5 y_b_n_5 f5_n m_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xd_b_n_5 m_b_n f5_g o_b_n_5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched
xu_b_n_4 m_b_n y_b_n_4 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* matched
xs_b_n_4 y_b_n_4 f4_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xr_b_n_4 y_b_n_4 f4_n m_b_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched
xd_b_n_4 m_b_n f4_g o_b_n_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched
xu_b_n_3 m_b_n y_b_n_3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* matched
xus_b_n_3 y_b_n_3 vss sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08
* matched
xs_b_n_3 y_b_n_3 f3_g vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched
xu_b_n_2 m_b_n y_b_n_2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* matched
xus_b_n_2 y_b_n_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2 mult=2
* matched
xus2_b_n_2 y_b_n_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.055 l=1.055
* matched
xs_b_n_2 y_b_n_2 f2_g vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matched
xu_b_n_1 m_b_n y_b_n_1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* matched
xus_b_n_1 y_b_n_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=6 mult=6
* matched
xus2_b_n_1 y_b_n_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.176 l=1.176
* matched
xs_b_n_1 y_b_n_1 f1_g vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matched
xu_b_n_0 m_b_n y_b_n_0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
* matched
xus_b_n_0 y_b_n_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=14 mult=14
* matched
xus2_b_n_0 y_b_n_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.248 l=1.248
* matched
xs_b_n_0 y_b_n_0 f0_g vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* wire loads at 0.15 fF/um on met2
* ring node to its bridge, 20 um
cw_a_p a_p vss 3f
cw_a_n a_n vss 3f
cw_b_p b_p vss 3f
cw_b_n b_n vss 3f
* bridged node across its array, 30 um
cw_m_a_p m_a_p vss 4.5f
cw_m_a_n m_a_n vss 4.5f
cw_m_b_p m_b_p vss 4.5f
cw_m_b_n m_b_n vss 4.5f
* bit inputs and gate lines across the four arrays, 20 um and 30 um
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
* plates to the switch, 1 um a plate
cw_y_a_p_7 y_a_p_7 vss 1.2f
cw_y_a_p_6 y_a_p_6 vss 0.6f
cw_y_a_p_5 y_a_p_5 vss 0.3f
cw_y_a_p_4 y_a_p_4 vss 0.15f
cw_y_a_p_3 y_a_p_3 vss 0.3f
cw_y_a_p_2 y_a_p_2 vss 0.6f
cw_y_a_p_1 y_a_p_1 vss 1.2f
cw_y_a_p_0 y_a_p_0 vss 2.4f
cw_y_a_n_7 y_a_n_7 vss 1.2f
cw_y_a_n_6 y_a_n_6 vss 0.6f
cw_y_a_n_5 y_a_n_5 vss 0.3f
cw_y_a_n_4 y_a_n_4 vss 0.15f
cw_y_a_n_3 y_a_n_3 vss 0.3f
cw_y_a_n_2 y_a_n_2 vss 0.6f
cw_y_a_n_1 y_a_n_1 vss 1.2f
cw_y_a_n_0 y_a_n_0 vss 2.4f
cw_y_b_p_7 y_b_p_7 vss 1.2f
cw_y_b_p_6 y_b_p_6 vss 0.6f
cw_y_b_p_5 y_b_p_5 vss 0.3f
cw_y_b_p_4 y_b_p_4 vss 0.15f
cw_y_b_p_3 y_b_p_3 vss 0.3f
cw_y_b_p_2 y_b_p_2 vss 0.6f
cw_y_b_p_1 y_b_p_1 vss 1.2f
cw_y_b_p_0 y_b_p_0 vss 2.4f
cw_y_b_n_7 y_b_n_7 vss 1.2f
cw_y_b_n_6 y_b_n_6 vss 0.6f
cw_y_b_n_5 y_b_n_5 vss 0.3f
cw_y_b_n_4 y_b_n_4 vss 0.15f
cw_y_b_n_3 y_b_n_3 vss 0.3f
cw_y_b_n_2 y_b_n_2 vss 0.6f
cw_y_b_n_1 y_b_n_1 vss 1.2f
cw_y_b_n_0 y_b_n_0 vss 2.4f
* supply share, 60 um
cw_vdd vdd vss 9f
.ends fine_bank
