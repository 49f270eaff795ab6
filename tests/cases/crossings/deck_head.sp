* run at {process}, {vdd} V, {temp} C
.include /opt/pdk/asap7/models/ngspice/7nm_{PROCESS}.pm
.option seed=1 
.temp {temp}
.param vdd={vdd}
.param cscale={cscale}
.param rscale={rscale}
.param wire=1.0
.param vt_sigma_1fin=0.02
.include cells.spice
