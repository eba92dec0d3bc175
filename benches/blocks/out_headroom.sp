* Output stage headroom: steered current and stack voltages against pad voltage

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

* static data: every segment on the main tap, steering to pad A
Vmain main_src 0 {vdd}
Vmainb mainb_src 0 0
Rmain main_src main 100
Rmainb mainb_src mainb 100
Vpost post 0 0
Vpostb postb 0 {vdd}

* modulation code 63, bias code 0, post code 0, data enabled
Vmod mod 0 {vdd}
Vbias bias 0 0
Xout main mainb post postb mod mod mod mod mod mod bias bias bias bias bias bias 0 0 0 0 0 iref pada padb vanode vdd 0 outstage

* Pad B follows pad A, so the termination between them carries no current and each pad
* source reads its own stack alone.
Vpada pada 0 1.0
Epadb padb 0 pada 0 1

.control
dc vpada 0.3 1.4 0.01
let isteer = -i(vpada)
let ioff = -i(epadb)
meas dc i_pad_1v0 find isteer at=1.0
meas dc i_pad_0v35 find isteer at=0.35
meas dc i_pad_0v30 find isteer at=0.3
meas dc i_pad_1v35 find isteer at=1.35
meas dc i_off_1v35 find ioff at=1.35
let ratio_0v35 = i_pad_0v35 / i_pad_1v0
print ratio_0v35

* on side of the main group, pad A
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
* The pad's top follows VANODE: 1.35 V at 3.045 V
let top = 1.35 * v(vanode)[0] / 3.045
let window = (p ge 0.349) & (p le top + 0.001)
let on_cascode_vds_max = vecmax(window * abs(p - mid))
let on_cascode_vgs_max = vecmax(window * abs(vc - mid))
let on_cascode_vgd_max = vecmax(window * abs(vc - p))
let on_switch_vds_max = vecmax(window * abs(mid - tail))
print on_cascode_vds_max on_cascode_vgs_max on_cascode_vgd_max on_switch_vds_max
print vc[0] vt[0] gp[0] top

* off side of the main group, pad B
let p = v(padb)
let midoff = v(xout.xseg_main.mid_b)
let gn = v(xout.gn_main)
let off_cascode_vds_max = vecmax(window * abs(p - midoff))
let off_cascode_vgd_max = vecmax(window * abs(vc - p))
let off_switch_vds_max = vecmax(window * abs(midoff - tail))
let off_switch_vgd_max = vecmax(window * abs(gn - midoff))
meas dc mid_off_at_1v35 find midoff at=1.35
meas dc mid_off_at_0v35 find midoff at=0.35
print off_cascode_vds_max off_cascode_vgd_max off_switch_vds_max off_switch_vgd_max gn[0]

* bias DAC at code 63 with both pads swept, the modulation DAC off
let vddval = @vdd[dc]
alter vbias dc = vddval
alter vmod dc = 0
dc vpada 0.3 1.4 0.01
let ibias = -i(vpada)
let p = v(pada)
let top = 1.35 * v(vanode)[0] / 3.045
let window = (p ge 0.349) & (p le top + 0.001)
meas dc bias_ma_0v35 find ibias at=0.35
meas dc bias_ma_1v35 find ibias at=1.35
let bmid = v(xout.xbias.mid_a)
let blow = v(xout.xbias.low_a)
let bias_cascode_vds_max = vecmax(window * abs(p - bmid))
let bias_cascode_vgd_max = vecmax(window * abs(v(xout.vcasc) - p))
let bias_second_vds_max = vecmax(window * abs(bmid - blow))
print bias_cascode_vds_max bias_cascode_vgd_max bias_second_vds_max
.endc
.end
