** ring cell, cut down: the ring's inverters, one band switch and the restorer's input
.subckt dco_ring vr band[5] band[4] band[3] band[2] band[1] band[0] ckv vdd vss
Nrp1 n2 n1 vr vr pmos_rvt l=40n nfin=300
Nrn1 n2 n1 vss vss nmos_rvt l=40n nfin=240
Nrp2 n3 n2 vr vr pmos_rvt l=40n nfin=300
Nrn2 n3 n2 vss vss nmos_rvt l=40n nfin=240
Nrp3 n1 n3 vr vr pmos_rvt l=40n nfin=300
Nrn3 n1 n3 vss vss nmos_rvt l=40n nfin=240
Cf1 n1 vss '60f *cscale'
Cb1_0 n1 n1_m0 '4.25f *cscale'
Nsw1_0 n1_m0 band[0] vss vss nmos_rvt l=20n nfin=4
Cc n1 x1i '4f *cscale'
.ends dco_ring
