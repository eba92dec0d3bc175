* Tap select and predriver slice: levels, swing, delay and overshoot into one segment

* corner (typical; slow: SS 0.665 2.755 1.15 1.15 85, fast: FF 0.735 3.045 0.85 0.85 0)
.include ../../build/kit/models_TT.inc
.param vdd=0.70 vanode=2.9 rscale=1.0 cscale=1.0 wire_scale=1
.temp 25

.include ../../build/cells/tapsel.spice
.include ../../build/cells/predrv.spice
.include ../../build/cells/txseg.spice
.include ../../build/cells/idac_mod.spice
.include ../../build/cells/vcasc.spice
.include out_prbs7.sp

Vdd vdd 0 {vdd}
Vanode vanode 0 {vanode}
Iref 0 iref 100u

Xmain main_src out_prbs7_true
Xmainb mainb_src out_prbs7_comp
Xpost post_src out_prbs7_true delay=62.5p
Xpostb postb_src out_prbs7_comp delay=62.5p
Rmain main_src main 100
Rmainb mainb_src mainb 100
Rpost post_src post 100
Rpostb postb_src postb 100

* idle released at 1 ns
Vidle idle_src 0 pwl(0 {vdd} 1n {vdd} 1.015n 0)
Ridle idle_src idle 1k

* one slice on the main tap and one on the post tap, each into one segment
Xselm main mainb postb post 0 selp_m seln_m vdd 0 tapsel
Xdrvm selp_m seln_m idle gp_m gn_m vbias vdd 0 predrv
Xsegm gp_m gn_m vcasc vtail pada padb 0 txseg
Xselp main mainb postb post vdd selp_p seln_p vdd 0 tapsel
Xdrvp selp_p seln_p idle gp_p gn_p vbias vdd 0 predrv
Xsegp gp_p gn_p vcasc vtail pada padb 0 txseg

* bias at code 63
Xmod vdd vdd vdd vdd vdd vdd iref vtail vbias vdd 0 idac_mod
Xcasc vanode vcasc vdd 0 vcasc
Vpada pada 0 0.9
Vpadb padb 0 0.9

.tran 0.5p 3n
.options maxstep=0.5p

.control
run
write out_slice.raw
meas tran swing_hi avg v(gp_m) from=1.5n to=3n
let diff_m = v(gp_m) - v(gn_m)
let diff_p = v(gp_p) - v(gn_p)
meas tran diff_max max diff_m from=1.3n to=3n
meas tran diff_min min diff_m from=1.3n to=3n
meas tran gp_low min v(gp_m) from=1.3n to=3n
meas tran gp_high max v(gp_m) from=1.3n to=3n
.endc
.end
