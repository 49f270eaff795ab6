* angletick: the loop's analog top, hand-written. Two levels:
*   pll_front: reference buffer, TDC clear pulse, PFD, calibration mux and TDC; run (a) of the loop
*              bench closes it with a behavioural DCO and divider.
*   pll_top:   pll_front with the transistor DCO, divider and output buffer; run (b) closes it.
* The logic (SystemVerilog) reads ref, lead, q_c, q_f and drives fine, band, n, en, oe, cal, arm,
* tap_prev and div_rst. Every net between blocks carries 1 fF of wire times {wire}*{cscale}.

.subckt pll_front ref_in div_in ckv arm cal tap_prev ref lead clr q_c[39] q_c[38] q_c[37]
+ q_c[36] q_c[35] q_c[34] q_c[33] q_c[32] q_c[31] q_c[30] q_c[29] q_c[28] q_c[27] q_c[26]
+ q_c[25] q_c[24] q_c[23] q_c[22] q_c[21] q_c[20] q_c[19] q_c[18] q_c[17] q_c[16] q_c[15]
+ q_c[14] q_c[13] q_c[12] q_c[11] q_c[10] q_c[9] q_c[8] q_c[7] q_c[6] q_c[5] q_c[4] q_c[3]
+ q_c[2] q_c[1] q_c[0] q_f[23] q_f[22] q_f[21] q_f[20] q_f[19] q_f[18] q_f[17] q_f[16]
+ q_f[15] q_f[14] q_f[13] q_f[12] q_f[11] q_f[10] q_f[9] q_f[8] q_f[7] q_f[6] q_f[5]
+ q_f[4] q_f[3] q_f[2] q_f[1] q_f[0] vdd vss
* ref_in: the chip's reference clock input; a kit buffer gives the edge every block sees.
Xrefbuf vss vdd ref_in ref BUFx4_ASAP7_75t_R
Cref ref 0 '1f*wire*cscale'
* div_in: the divider's output, through the kit buffer that drives the PFD.
Xdivbuf vss vdd div_in div BUFx2_ASAP7_75t_R
Cdiv div 0 '1f*wire*cscale'
Xclr ref clr vdd vss tdc_clr_gen
Cclr clr 0 '1f*wire*cscale'
Xpfd ref div clr start_p stop_p lead vdd vss pfd
Cstp start_p 0 '1f*wire*cscale'
Csop stop_p 0 '1f*wire*cscale'
Clead lead 0 '1f*wire*cscale'
Xmux start_p stop_p ckv arm cal start stop vdd vss cal_mux
Cst start 0 '1f*wire*cscale'
Cso stop 0 '1f*wire*cscale'
Xtdc start stop clr tap_prev q_c[39] q_c[38] q_c[37] q_c[36] q_c[35] q_c[34] q_c[33]
+ q_c[32] q_c[31] q_c[30] q_c[29] q_c[28] q_c[27] q_c[26] q_c[25] q_c[24] q_c[23] q_c[22]
+ q_c[21] q_c[20] q_c[19] q_c[18] q_c[17] q_c[16] q_c[15] q_c[14] q_c[13] q_c[12] q_c[11]
+ q_c[10] q_c[9] q_c[8] q_c[7] q_c[6] q_c[5] q_c[4] q_c[3] q_c[2] q_c[1] q_c[0] q_f[23]
+ q_f[22] q_f[21] q_f[20] q_f[19] q_f[18] q_f[17] q_f[16] q_f[15] q_f[14] q_f[13] q_f[12]
+ q_f[11] q_f[10] q_f[9] q_f[8] q_f[7] q_f[6] q_f[5] q_f[4] q_f[3] q_f[2] q_f[1] q_f[0]
+ vdd vss tdc
.ends pll_front

.subckt pll_top ref_in en oe cal arm tap_prev div_rst fine[9] fine[8] fine[7] fine[6]
+ fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] band[5] band[4] band[3] band[2] band[1]
+ band[0] n[4] n[3] n[2] n[1] n[0] clk_out ref lead clr div q_c[39] q_c[38] q_c[37]
+ q_c[36] q_c[35] q_c[34] q_c[33] q_c[32] q_c[31] q_c[30] q_c[29] q_c[28] q_c[27] q_c[26]
+ q_c[25] q_c[24] q_c[23] q_c[22] q_c[21] q_c[20] q_c[19] q_c[18] q_c[17] q_c[16] q_c[15]
+ q_c[14] q_c[13] q_c[12] q_c[11] q_c[10] q_c[9] q_c[8] q_c[7] q_c[6] q_c[5] q_c[4] q_c[3]
+ q_c[2] q_c[1] q_c[0] q_f[23] q_f[22] q_f[21] q_f[20] q_f[19] q_f[18] q_f[17] q_f[16]
+ q_f[15] q_f[14] q_f[13] q_f[12] q_f[11] q_f[10] q_f[9] q_f[8] q_f[7] q_f[6] q_f[5]
+ q_f[4] q_f[3] q_f[2] q_f[1] q_f[0] vdd vss
Xdco fine[9] fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ band[5] band[4] band[3] band[2] band[1] band[0] en ckv vdd vss dco
Cckv ckv 0 '1f*wire*cscale'
Xdiv ckv n[4] n[3] n[2] n[1] n[0] div_rst div vdd vss divider
Cdivo div 0 '1f*wire*cscale'
Xob ckv oe clk_out vdd vss outbuf
Xfront ref_in div ckv arm cal tap_prev ref lead clr q_c[39] q_c[38] q_c[37] q_c[36]
+ q_c[35] q_c[34] q_c[33] q_c[32] q_c[31] q_c[30] q_c[29] q_c[28] q_c[27] q_c[26] q_c[25]
+ q_c[24] q_c[23] q_c[22] q_c[21] q_c[20] q_c[19] q_c[18] q_c[17] q_c[16] q_c[15] q_c[14]
+ q_c[13] q_c[12] q_c[11] q_c[10] q_c[9] q_c[8] q_c[7] q_c[6] q_c[5] q_c[4] q_c[3] q_c[2]
+ q_c[1] q_c[0] q_f[23] q_f[22] q_f[21] q_f[20] q_f[19] q_f[18] q_f[17] q_f[16] q_f[15]
+ q_f[14] q_f[13] q_f[12] q_f[11] q_f[10] q_f[9] q_f[8] q_f[7] q_f[6] q_f[5] q_f[4] q_f[3]
+ q_f[2] q_f[1] q_f[0] vdd vss pll_front
.ends pll_top
