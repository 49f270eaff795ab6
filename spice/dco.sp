* --------------------------------------------------------------------------------------------------
* dco.sp: digitally controlled oscillator, ring and current DAC
* --------------------------------------------------------------------------------------------------
* Fine code up raises the frequency, band up lowers it (band 0 is the top band). While en is low
* the DAC's output is off and vr sits at vss, but its reference and filter stay biased, so every
* deck that runs this cell starts the DAC at rest with its filter charged.
.subckt dco fine[9] fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ band[5] band[4] band[3] band[2] band[1] band[0] en ckv vdd vss
Xdac fine[9] fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] en vr
+ vdd vss dco_dac
Xring vr band[5] band[4] band[3] band[2] band[1] band[0] ckv vdd vss dco_ring
* vr between the cells
Cvr vr 0 '1f*wire*cscale'
.ends dco
