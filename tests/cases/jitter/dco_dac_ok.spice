** DAC cell, cut down: the reference, one bit cell and the output's wire
.subckt dco_dac fine[1] fine[0] en vr vdd vss
Nref vbp vbp vdd vdd pmos_rvt l=40n nfin=128
Rref vbp rr '6.5k *rscale'
Nren rr en vss vss nmos_rvt l=20n nfin=16
Ninp0 fb0 fine[0] vdd vdd pmos_rvt l=20n nfin=1
Ninn0 fb0 fine[0] vss vss nmos_rvt l=20n nfin=1
Nu0 d0 vbp vdd vdd pmos_rvt l=40n nfin=1
Nsw0 vr fb0 d0 vdd pmos_rvt l=20n nfin=1
Cwd0 d0 0 '0.15f *wire*cscale'
Cwvr vr 0 '0.15f *wire*cscale'
.ends dco_dac
