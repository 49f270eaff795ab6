* divider: the loop's programmable divider, ckv / n with n = 8..31 (the loop uses 10..16).
* A modular chain of four div23 cells (Vaucher): cell i divides its input by 2, and by 3 once in
* a division cycle when p_i = n[i]; the ratio is 16 + 8*p3 + 4*p2 + 2*p1 + p0. Range extension for
* n = 8..15: with n[4] = 0, mod_in of cell 2 is held high, so cell 2 ends the cycle itself and cell 3
* is out of the count (ratio 8 + 4*n[2] + 2*n[1] + n[0]; n[3] is then 1 by the range).
* div = mod_out of cell 0, M0: high for one ckv period a cycle, its rising edge retimed by ckv in
* cell 0 (one flip-flop from ckv). It crosses to the front end, whose kit BUFx2 drives the PFD.
* rst (high) puts every cell in the state right after an output edge (all Q1 = 0, all M = 1): div is
* high while rst is high, falls on the first ckv edge after rst falls, and the first div rising edge
* comes on the n-th ckv rising edge after rst falls. Release rst away from a ckv rising edge; hold
* the PFD in reset while rst is high (div rises when rst rises).
* Nets inside the divider are local: 0.15 fF of wire each. The 1 fF wires on ckv and div, which
* cross blocks, are the top level's.
* Size: 142 transistors (four div23 of 34, and 6 in the two kit cells). The div bench (schematic,
* fmax found by raising the input until a division fails) reads 15.0 GHz at tt, 10.25 at ss and
* 21.75 at ff at n = 10 and 16. ckv rising edge to div rising edge after the front end's kit BUFx2:
* 54 ps at tt, 79 ps at ss, 37 ps at ff.
.subckt divider ckv n[4] n[3] n[2] n[1] n[0] rst div vdd vss
* cell 0 runs at ckv (up to 1.1x the DCO's top); cells 1..3 at ckv/2, /4, /8 or slower
X0 ckv n[0] mi0 rst f0 div vdd vss div23
X1 f0 n[1] mi1 rst f1 mi0 vdd vss div23
X2 f1 n[2] mi2 rst f2 mi1 vdd vss div23
X3 f2 n[3] vdd rst f3 mo3 vdd vss div23
* range extension: mi2 = mo3 | !n[4] = NAND(!mo3, n[4]); the smallest kit cells, since mi2 has a
* whole period of cell 2's input (four ckv periods or more) to settle
Xe1 vss vdd mo3 mo3b INVxp33_ASAP7_75t_R
Xe2 vss vdd mo3b n[4] mi2 NAND2xp33_ASAP7_75t_R
Cw1 f0 0 '0.15f*wire*cscale'
Cw2 f1 0 '0.15f*wire*cscale'
Cw3 f2 0 '0.15f*wire*cscale'
Cw4 f3 0 '0.15f*wire*cscale'
Cw5 mi0 0 '0.15f*wire*cscale'
Cw6 mi1 0 '0.15f*wire*cscale'
Cw7 mi2 0 '0.15f*wire*cscale'
Cw8 mo3 0 '0.15f*wire*cscale'
Cw9 mo3b 0 '0.15f*wire*cscale'
Cw10 rst 0 '0.15f*wire*cscale'
.ends divider
