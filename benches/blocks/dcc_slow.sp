dcc spot check at slow: duty, power, edges and crossing over eleven codes

* corner
.include ../../build/kit/models_SS.inc
.param vdd=0.665 vanode=2.755 rscale=1.15 cscale=1.15 wire_scale=1
.temp 85

.include dcc_spot.sp
.end
