.subckt mmd vdd vss ck p2 p1 p0 div

* modulus chain, the last cell always swallows
xcell0 vdd vss ck f1 m1 m0 p0 div23
* m1 must fall within a few gate delays of f1 rising, or the first cell sees modin and fout
* high together once more and swallows a second pulse, so the second cell drives it harder
xcell1 vdd vss f1 f2 m2 m1 p1 div23 wmod=1.26 wmodn=1
xcell2 vdd vss f2 f3 vdd m2 p2 div23

* retime on the dco clock
* m1 is taken rather than f3 because it settles two flop delays after ck, the same path the
* first cell already needs, while f3 ripples through three
xretime vdd vss ck m1 div div_retime

* wire loads, 0.15 fF/um, lengths in um as stated
* ck 10, cell outputs 10, m1 20 to the retime flop, m0 and f3 2 as they end at the cell
cw_ck ck vss 1.5f
cw_f1 f1 vss 1.5f
cw_f2 f2 vss 1.5f
cw_f3 f3 vss 0.3f
cw_m0 m0 vss 0.3f
cw_m1 m1 vss 3f
cw_m2 m2 vss 1.5f
cw_p2 p2 vss 3f
cw_p1 p1 vss 3f
cw_p0 p0 vss 3f
cw_div div vss 6f
cw_vdd vdd vss 6f
.ends mmd
