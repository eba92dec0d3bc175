* Output stage capacitance on pad A, termination removed

* corner (typical; slow: SS 0.665 2.755 1.15 1.15 85, fast: FF 0.735 3.045 0.85 0.85 0)
.include ../../build/kit/models_TT.inc
.param vdd=0.70 vanode=2.9 rscale=1.0 cscale=1.0 wire_scale=1
.temp 25

.include ../../build/cells/tapsel.spice
.include ../../build/cells/predrv.spice
.include ../../build/cells/txseg.spice
.include ../../build/cells/idac_mod.spice
.include ../../build/cells/idac_bias.spice
.include ../../build/cells/vcasc.spice
.include ../../lane/outstage.sp

* The termination is left open so that pad A sees the stage alone.
.subckt term pada padb ct vss
.ends term

Vdd vdd 0 {vdd}
Vanode vanode 0 {vanode}
Iref 0 iref 100u

* static data; steer selects pad A (1) or pad B (0)
.param steer=0
Vmain main_src 0 {vdd*steer}
Vmainb mainb_src 0 {vdd*(1-steer)}
Rmain main_src main 100
Rmainb mainb_src mainb 100
Vpost post 0 {vdd*steer}
Vpostb postb 0 {vdd*(1-steer)}

* modulation code 63, bias code 0, post code 3, data enabled, pads at 1.0 V
Vmod mod 0 {vdd}
Vtap tap 0 {vdd}
Vidle idle 0 0
Vpada pada 0 dc 1.0 ac 1
Vpadb padb 0 1.0
Xout main mainb post postb mod mod mod mod mod mod 0 0 0 0 0 0 0 0 tap tap idle iref pada padb vanode vdd 0 outstage

.control
ac lin 8 1e9 8e9
let cpad = -imag(i(vpada)) / (2 * pi * frequency)
let cpad_ff = cpad * 1e15
print frequency cpad_ff
let pad_a_off_ff = mean(cpad_ff)
alterparam steer=1
reset
ac lin 8 1e9 8e9
let cpad = -imag(i(vpada)) / (2 * pi * frequency)
let cpad_ff = cpad * 1e15
print frequency cpad_ff
let pad_a_on_ff = mean(cpad_ff)
print pad_a_off_ff pad_a_on_ff
.endc
.end
