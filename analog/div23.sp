.subckt div23 vdd vss fin fout modin modout p wmod=0.84 wmodn=0.42

* toggle flop
* stage one is a clocked nand of q1b and q2b, so q1 holds low while q2 is high
* the clock device of every first stage sits next to x, because the data pull-ups on the
* supply side would share charge onto x while fin is high and let y leak away at 125 C
* clocked pull-up next to x, no charge sharing onto it
xmp1c x1 fin t1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nand pull-up
xmp1a t1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nand pull-up
xmp1b t1 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two in series, widened
xmn1a x1 q1b u1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two in series, widened
xmn1b u1 q2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* precharge, half a period to do it
xmp1y y1 fin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* evaluate stack, speed path
xmn1x y1 x1 v1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* evaluate stack, speed path
xmn1y v1 fin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives the output inverter
xmp1q q1b y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two in series, speed path
xmn1q q1b y1 w1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two in series, speed path
xmn1w w1 fin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* swallow flop, q2 is high for one input period when p, modin and q1 meet
* clocked pull-up next to x, no charge sharing onto it
xmp2c x2 fin t2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* static select, nand pull-up
xmp2a t2 p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand pull-up
xmp2b t2 modin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand pull-up
xmp2d t2 fout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* modin arrives last, a flop later than fout, so it sits next to x
* three in series, widened
xmn2a x2 modin u2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three in series, widened
xmn2b u2 fout r2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three in series, widened
xmn2d r2 p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge, half a period to do it
xmp2y y2 fin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* evaluate stack, speed path
xmn2x y2 x2 v2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* evaluate stack, speed path
xmn2y v2 fin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives the toggle nand
xmp2q q2b y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two in series, speed path
xmn2q q2b y2 w2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two in series, speed path
xmn2w w2 fin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* modulus flop
* modout is registered on fin, so the modulus never ripples through more than one cell
* wmod and wmodn widen the path that ends modout, set in the cell that drives the first cell
* clocked pull-up next to x, no charge sharing onto it
xmp3c x3 fin t3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nand pull-up
xmp3a t3 modin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand pull-up
xmp3b t3 fout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two in series, widened
xmn3a x3 fout u3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two in series, widened
xmn3b u3 modin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* precharge, half a period to do it
xmp3y y3 fin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* evaluate stack, ends modout
xmn3x y3 x3 v3 vss sky130_fd_pr__nfet_01v8 w={wmod} l=0.15 ad={0.29*wmod} as={0.29*wmod} pd={2*wmod+0.58} ps={2*wmod+0.58}
* evaluate stack, ends modout
xmn3y v3 fin vss vss sky130_fd_pr__nfet_01v8 w={wmod} l=0.15 ad={0.29*wmod} as={0.29*wmod} pd={2*wmod+0.58} ps={2*wmod+0.58}
* drives the modout inverter
xmp3q mb y3 vdd vdd sky130_fd_pr__pfet_01v8 w={wmod} l=0.15 ad={0.29*wmod} as={0.29*wmod} pd={2*wmod+0.58} ps={2*wmod+0.58}
* two in series, speed path
xmn3q mb y3 w3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two in series, speed path
xmn3w w3 fin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* outputs
* clocks the next cell, three flops
xmpo fout q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* clocks the next cell, three flops
xmno fout q1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* p twice n, one or two flop inputs and a wire
xmpm modout mb vdd vdd sky130_fd_pr__pfet_01v8 w={2*wmodn} l=0.15 ad={0.58*wmodn} as={0.58*wmodn} pd={4*wmodn+0.58} ps={4*wmodn+0.58}
* ends modout, which closes the swallow window of the cell before
xmnm modout mb vss vss sky130_fd_pr__nfet_01v8 w={wmodn} l=0.15 ad={0.29*wmodn} as={0.29*wmodn} pd={2*wmodn+0.58} ps={2*wmodn+0.58}

* wire loads, 0.15 fF/um, lengths in um as stated
* fin and fout 12, modin and modout 10, p 8, vdd 36, internal nodes 1 to 6
cw_fin fin vss 1.8f
cw_fout fout vss 1.8f
cw_modin modin vss 1.5f
cw_modout modout vss 1.5f
cw_p p vss 1.2f
cw_vdd vdd vss 5.4f
cw_x1 x1 vss 0.6f
cw_y1 y1 vss 0.45f
cw_q1b q1b vss 0.9f
cw_t1 t1 vss 0.15f
cw_u1 u1 vss 0.15f
cw_v1 v1 vss 0.15f
cw_w1 w1 vss 0.15f
cw_x2 x2 vss 0.6f
cw_y2 y2 vss 0.45f
cw_q2b q2b vss 0.9f
cw_t2 t2 vss 0.15f
cw_u2 u2 vss 0.15f
cw_r2 r2 vss 0.15f
cw_v2 v2 vss 0.15f
cw_w2 w2 vss 0.15f
cw_x3 x3 vss 0.6f
cw_y3 y3 vss 0.45f
cw_mb mb vss 0.45f
cw_t3 t3 vss 0.15f
cw_u3 u3 vss 0.15f
cw_v3 v3 vss 0.15f
cw_w3 w3 vss 0.15f
.ends div23
