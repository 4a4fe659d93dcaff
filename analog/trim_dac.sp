.subckt trim_dac vrail vss d6 d5 d4 d3 d2 d1 d0 vg

* coarse string
* top and bottom set the range, 0 to 0.55 of vrail
* 23 kohm in all, about 130 uW at tt
xtop vrail t8 vss sky130_fd_pr__res_high_po w=1.41 l=44
xseg7 t8 t7 vss sky130_fd_pr__res_high_po w=1.41 l=5.8
xseg6 t7 t6 vss sky130_fd_pr__res_high_po w=1.41 l=5.8
xseg5 t6 t5 vss sky130_fd_pr__res_high_po w=1.41 l=5.8
xseg4 t5 t4 vss sky130_fd_pr__res_high_po w=1.41 l=5.8
xseg3 t4 t3 vss sky130_fd_pr__res_high_po w=1.41 l=5.8
xseg2 t3 t2 vss sky130_fd_pr__res_high_po w=1.41 l=5.8
xseg1 t2 t1 vss sky130_fd_pr__res_high_po w=1.41 l=5.8
xseg0 t1 t0 vss sky130_fd_pr__res_high_po w=1.41 l=5.8
* widest and short, so code 0 holds vg near vss
xbottom t0 vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* segment ends
* these carry the fine string current of about 4 uA, so 8 um nfets and 32 um pfets,
* both low threshold, keep the share of the top segment lost in them near a tenth
* pfets join from t5 up, where the nfets fade
xbn1_0 t0 d4_b b1_0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn1_1 t1 d4 b1_0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn1_2 t2 d4_b b1_1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn1_3 t3 d4 b1_1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn1_4 t4 d4_b b1_2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn1_5 t5 d4 b1_2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp1_5 t5 d4_b b1_2 vrail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbn1_6 t6 d4_b b1_3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp1_6 t6 d4 b1_3 vrail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbn1_7 t7 d4 b1_3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp1_7 t7 d4_b b1_3 vrail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbn2_0 b1_0 d5_b b2_0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2_1 b1_1 d5 b2_0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn2_2 b1_2 d5_b b2_1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp2_2 b1_2 d5 b2_1 vrail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbn2_3 b1_3 d5 b2_1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp2_3 b1_3 d5_b b2_1 vrail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbn3_0 b2_0 d6_b lo vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn3_1 b2_1 d6 lo vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp3_1 b2_1 d6_b lo vrail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xhn1_0 t1 d4_b h1_0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhn1_1 t2 d4 h1_0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhn1_2 t3 d4_b h1_1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhn1_3 t4 d4 h1_1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhn1_4 t5 d4_b h1_2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhp1_4 t5 d4 h1_2 vrail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xhn1_5 t6 d4 h1_2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhp1_5 t6 d4_b h1_2 vrail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xhn1_6 t7 d4_b h1_3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhp1_6 t7 d4 h1_3 vrail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xhn1_7 t8 d4 h1_3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhp1_7 t8 d4_b h1_3 vrail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xhn2_0 h1_0 d5_b h2_0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhn2_1 h1_1 d5 h2_0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhn2_2 h1_2 d5_b h2_1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhp2_2 h1_2 d5 h2_1 vrail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xhn2_3 h1_3 d5 h2_1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhp2_3 h1_3 d5_b h2_1 vrail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xhn3_0 h2_0 d6_b hi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhn3_1 h2_1 d6 hi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhp3_1 h2_1 d6_b hi vrail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* fine string
* about 1.7 kohm a tap, 17 times a segment, which holds vg under 25 kohm at the corners
* it always spans the selected segment and pulls the other taps toward it,
* so a step across a segment edge is never negative, whatever the mismatch
xfine15 hi u15 vss sky130_fd_pr__res_high_po w=1.41 l=6.3
xfine14 u15 u14 vss sky130_fd_pr__res_high_po w=1.41 l=6.3
xfine13 u14 u13 vss sky130_fd_pr__res_high_po w=1.41 l=6.3
xfine12 u13 u12 vss sky130_fd_pr__res_high_po w=1.41 l=6.3
xfine11 u12 u11 vss sky130_fd_pr__res_high_po w=1.41 l=6.3
xfine10 u11 u10 vss sky130_fd_pr__res_high_po w=1.41 l=6.3
xfine9 u10 u9 vss sky130_fd_pr__res_high_po w=1.41 l=6.3
xfine8 u9 u8 vss sky130_fd_pr__res_high_po w=1.41 l=6.3
xfine7 u8 u7 vss sky130_fd_pr__res_high_po w=1.41 l=6.3
xfine6 u7 u6 vss sky130_fd_pr__res_high_po w=1.41 l=6.3
xfine5 u6 u5 vss sky130_fd_pr__res_high_po w=1.41 l=6.3
xfine4 u5 u4 vss sky130_fd_pr__res_high_po w=1.41 l=6.3
xfine3 u4 u3 vss sky130_fd_pr__res_high_po w=1.41 l=6.3
xfine2 u3 u2 vss sky130_fd_pr__res_high_po w=1.41 l=6.3
xfine1 u2 u1 vss sky130_fd_pr__res_high_po w=1.41 l=6.3
xfine0 u1 lo vss sky130_fd_pr__res_high_po w=1.41 l=6.3

* fine tap
* low-threshold transmission gates, because near half the rail both halves of a
* regular gate are nearly off at ss and -40 C and vg's source impedance reached megohms
xfn1_0 lo d0_b f1_0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp1_0 lo d0 f1_0 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn1_1 u1 d0 f1_0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp1_1 u1 d0_b f1_0 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn1_2 u2 d0_b f1_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp1_2 u2 d0 f1_1 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn1_3 u3 d0 f1_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp1_3 u3 d0_b f1_1 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn1_4 u4 d0_b f1_2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp1_4 u4 d0 f1_2 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn1_5 u5 d0 f1_2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp1_5 u5 d0_b f1_2 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn1_6 u6 d0_b f1_3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp1_6 u6 d0 f1_3 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn1_7 u7 d0 f1_3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp1_7 u7 d0_b f1_3 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn1_8 u8 d0_b f1_4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp1_8 u8 d0 f1_4 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn1_9 u9 d0 f1_4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp1_9 u9 d0_b f1_4 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn1_10 u10 d0_b f1_5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp1_10 u10 d0 f1_5 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn1_11 u11 d0 f1_5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp1_11 u11 d0_b f1_5 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn1_12 u12 d0_b f1_6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp1_12 u12 d0 f1_6 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn1_13 u13 d0 f1_6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp1_13 u13 d0_b f1_6 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn1_14 u14 d0_b f1_7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp1_14 u14 d0 f1_7 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn1_15 u15 d0 f1_7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp1_15 u15 d0_b f1_7 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn2_0 f1_0 d1_b f2_0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp2_0 f1_0 d1 f2_0 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn2_1 f1_1 d1 f2_0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp2_1 f1_1 d1_b f2_0 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn2_2 f1_2 d1_b f2_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp2_2 f1_2 d1 f2_1 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn2_3 f1_3 d1 f2_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp2_3 f1_3 d1_b f2_1 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn2_4 f1_4 d1_b f2_2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp2_4 f1_4 d1 f2_2 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn2_5 f1_5 d1 f2_2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp2_5 f1_5 d1_b f2_2 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn2_6 f1_6 d1_b f2_3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp2_6 f1_6 d1 f2_3 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn2_7 f1_7 d1 f2_3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp2_7 f1_7 d1_b f2_3 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn3_0 f2_0 d2_b f3_0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp3_0 f2_0 d2 f3_0 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn3_1 f2_1 d2 f3_0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp3_1 f2_1 d2_b f3_0 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn3_2 f2_2 d2_b f3_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp3_2 f2_2 d2 f3_1 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn3_3 f2_3 d2 f3_1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp3_3 f2_3 d2_b f3_1 vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn4_0 f3_0 d3_b vg vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp4_0 f3_0 d3 vg vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn4_1 f3_1 d3 vg vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp4_1 f3_1 d3_b vg vrail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit complements
* minimum, on vrail like the ladder
xi6p d6_b d6 vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi6n d6_b d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi5p d5_b d5 vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi5n d5_b d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4p d4_b d4 vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi4n d4_b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p d3_b d3 vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n d3_b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p d2_b d2 vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n d2_b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p d1_b d1 vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n d1_b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0p d0_b d0 vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi0n d0_b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
* coarse taps 20 um to the trees
cw_t0 t0 vss 3f
cw_t1 t1 vss 3f
cw_t2 t2 vss 3f
cw_t3 t3 vss 3f
cw_t4 t4 vss 3f
cw_t5 t5 vss 3f
cw_t6 t6 vss 3f
cw_t7 t7 vss 3f
cw_t8 t8 vss 3f
* coarse tree nodes 10 and 20 um, segment ends 30 um to the fine string
cw_b1_0 b1_0 vss 1.5f
cw_b1_1 b1_1 vss 1.5f
cw_b1_2 b1_2 vss 1.5f
cw_b1_3 b1_3 vss 1.5f
cw_b2_0 b2_0 vss 3f
cw_b2_1 b2_1 vss 3f
cw_h1_0 h1_0 vss 1.5f
cw_h1_1 h1_1 vss 1.5f
cw_h1_2 h1_2 vss 1.5f
cw_h1_3 h1_3 vss 1.5f
cw_h2_0 h2_0 vss 3f
cw_h2_1 h2_1 vss 3f
cw_lo lo vss 4.5f
cw_hi hi vss 4.5f
* fine taps 8 um, fine tree nodes 5 to 20 um
cw_u1 u1 vss 1.2f
cw_u2 u2 vss 1.2f
cw_u3 u3 vss 1.2f
cw_u4 u4 vss 1.2f
cw_u5 u5 vss 1.2f
cw_u6 u6 vss 1.2f
cw_u7 u7 vss 1.2f
cw_u8 u8 vss 1.2f
cw_u9 u9 vss 1.2f
cw_u10 u10 vss 1.2f
cw_u11 u11 vss 1.2f
cw_u12 u12 vss 1.2f
cw_u13 u13 vss 1.2f
cw_u14 u14 vss 1.2f
cw_u15 u15 vss 1.2f
cw_f1_0 f1_0 vss 0.75f
cw_f1_1 f1_1 vss 0.75f
cw_f1_2 f1_2 vss 0.75f
cw_f1_3 f1_3 vss 0.75f
cw_f1_4 f1_4 vss 0.75f
cw_f1_5 f1_5 vss 0.75f
cw_f1_6 f1_6 vss 0.75f
cw_f1_7 f1_7 vss 0.75f
cw_f2_0 f2_0 vss 1.5f
cw_f2_1 f2_1 vss 1.5f
cw_f2_2 f2_2 vss 1.5f
cw_f2_3 f2_3 vss 1.5f
cw_f3_0 f3_0 vss 3f
cw_f3_1 f3_1 vss 3f
* bit lines 40 um along the trees
cw_d6 d6 vss 6f
cw_d6_b d6_b vss 6f
cw_d5 d5 vss 6f
cw_d5_b d5_b vss 6f
cw_d4 d4 vss 6f
cw_d4_b d4_b vss 6f
cw_d3 d3 vss 6f
cw_d3_b d3_b vss 6f
cw_d2 d2 vss 6f
cw_d2_b d2_b vss 6f
cw_d1 d1 vss 6f
cw_d1_b d1_b vss 6f
cw_d0 d0 vss 6f
cw_d0_b d0_b vss 6f
* vg 150 um to the triode gates of the core
cw_vg vg vss 22f
* rail strap 100 um
cw_vrail vrail vss 15f

.ends trim_dac
