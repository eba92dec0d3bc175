dcc spot check at fast: duty, power, edges and crossing over eleven codes

* corner
.include ../../build/kit/models_FF.inc
.param vdd=0.735 vanode=3.045 rscale=0.85 cscale=0.85 wire_scale=1
.temp 0

.include dcc_spot.sp
.end
