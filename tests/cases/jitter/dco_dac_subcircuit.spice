** DAC cell with an instance whose nodes can't be told from its line
.subckt dco_dac fine[1] fine[0] en vr vdd vss
Nref vbp vbp vdd vdd pmos_rvt l=40n nfin=128
Xinv0 fine[0] fb0 vdd vss inv
Nsw0 vr fb0 d0 vdd pmos_rvt l=20n nfin=1
.ends dco_dac
