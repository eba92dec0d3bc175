* Output stage headroom: steered current and stack voltages against pad voltage

* corner (typical; slow: SS 0.665 2.755 1.15 1.15 85, fast: FF 0.735 3.045 0.85 0.85 0)
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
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

* static data: every segment on the main tap, steering to pad A
Vmain main_src 0 {vdd}
Vmainb mainb_src 0 0
Rmain main_src main 100
Rmainb mainb_src mainb 100
Vpost post 0 0
Vpostb postb 0 {vdd}

* modulation code 63, bias code 0, post code 0, data enabled
Xout main mainb post postb vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 iref pada padb vanode vdd 0 outstage

Vpada pada 0 1.0
Vpadb padb 0 1.0

.control
dc vpada 0.3 1.4 0.01
let isteer = -i(vpada)
meas dc i_pad_1v0 find isteer at=1.0
meas dc i_pad_0v35 find isteer at=0.35
meas dc i_pad_0v30 find isteer at=0.3
meas dc i_pad_1v35 find isteer at=1.35
let ratio_0v35 = i_pad_0v35 / i_pad_1v0
print ratio_0v35

* on side of one segment, pad A swept
let p = v(pada)
let mid = v(xout.xseg_main.mid_a)
let tail = v(xout.xseg_main.tail)
let low = v(xout.xseg_main.tail_low)
let vc = v(xout.vcasc)
let vt = v(xout.vtail)
let gp = v(xout.gp_main)
meas dc mid_at_0v35 find mid at=0.35
meas dc tail_at_0v35 find tail at=0.35
meas dc mid_at_1v35 find mid at=1.35
meas dc tail_at_1v35 find tail at=1.35
let casc_vds = abs(p - mid)
let casc_vgs = abs(vc - mid)
let casc_vgd = abs(vc - p)
let sw_vds = abs(mid - tail)
let window = (p ge 0.349) & (p le 1.351)
let on_cascode_vds_max = vecmax(window * casc_vds)
let on_cascode_vgs_max = vecmax(window * casc_vgs)
let on_cascode_vgd_max = vecmax(window * casc_vgd)
let on_switch_vds_max = vecmax(window * sw_vds)
print on_cascode_vds_max on_cascode_vgs_max on_cascode_vgd_max on_switch_vds_max
print vc[0] vt[0] gp[0]

* off side of one segment, pad B swept
dc vpadb 0.3 1.4 0.01
let p = v(padb)
let mid = v(xout.xseg_main.mid_b)
let tail = v(xout.xseg_main.tail)
let vc = v(xout.vcasc)
let gn = v(xout.gn_main)
let window = (p ge 0.349) & (p le 1.351)
let off_cascode_vds_max = vecmax(window * abs(p - mid))
let off_switch_vds_max = vecmax(window * abs(mid - tail))
let off_switch_vgd_max = vecmax(window * abs(gn - mid))
meas dc mid_off_at_1v35 find mid at=1.35
meas dc mid_off_at_0v35 find mid at=0.35
print off_cascode_vds_max off_switch_vds_max off_switch_vgd_max gn[0]
.endc
.end
