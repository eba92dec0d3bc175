* Modulation DAC full scale and its bias nodes at one operating point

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
.include ../../build/cells/term.spice
.include ../../lane/outstage.sp

Vdd vdd 0 {vdd}
Vanode vanode 0 {vanode}
Iref 0 iref 100u

* static data, every segment on the main tap steering to pad A
Vmain main_src 0 {vdd}
Vmainb mainb_src 0 0
Rmain main_src main 100
Rmainb mainb_src mainb 100
Vpost post 0 0
Vpostb postb 0 {vdd}

* modulation code 63, bias code 0, post code 0, data enabled, pads at 1.0 V
Vmod mod 0 {vdd}
Vidle idle 0 0
Vpada pada 0 1.0
Vpadb padb 0 1.0
Xout main mainb post postb mod mod mod mod mod mod 0 0 0 0 0 0 0 0 0 0 idle iref pada padb vanode vdd 0 outstage

.control
op
let mod_full_scale_ma = -(i(vpada) + i(vpadb)) * 1e3
let vtail_v = v(xout.vtail)
let tail_v = v(xout.xseg_main.tail)
let gate_v = v(xout.gp_main)
let vcasc_v = v(xout.vcasc)
let diode_drain_v = v(xout.xmod.vtail_sw)
let diode_ua = @n.xout.xmod.n80[ids] * 1e6
print mod_full_scale_ma vtail_v tail_v diode_drain_v gate_v vcasc_v diode_ua
.endc
.end
