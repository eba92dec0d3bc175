dcc spot check at slow: duty, power, edges and crossing over eleven codes

* corner
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.param vdd=0.665 vanode=2.755 rscale=1.15 cscale=1.15 wire_scale=1
.temp 85

.include dcc_spot.sp
.end
