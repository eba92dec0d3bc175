* Output stage DAC transfer: total tail against mod code, idle floor, bias DAC codes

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

Vm5 mod5 0 0
Vm4 mod4 0 0
Vm3 mod3 0 0
Vm2 mod2 0 0
Vm1 mod1 0 0
Vm0 mod0 0 0
Vb5 bias5 0 0
Vb4 bias4 0 0
Vb3 bias3 0 0
Vb2 bias2 0 0
Vb1 bias1 0 0
Vb0 bias0 0 0
Vidle idle 0 0

* pads held at 1.0 V
Vpada pada 0 1.0
Vpadb padb 0 1.0

Xout main mainb post postb mod5 mod4 mod3 mod2 mod1 mod0 bias5 bias4 bias3 bias2 bias1 bias0
+ 0 0 0 0 idle iref pada padb vanode vdd 0 outstage

.control
let vdd = @vdd[dc]
let total = vector(64)
let bias = vector(64)
let floor = vector(2)
let levels = vector(8)
let bias_edges = vector(3)

* modulation DAC, idle low, every code
let code = 0
repeat 64
  alter vm0 dc = vdd * (code - 2 * floor(code / 2))
  alter vm1 dc = vdd * (floor(code / 2) - 2 * floor(code / 4))
  alter vm2 dc = vdd * (floor(code / 4) - 2 * floor(code / 8))
  alter vm3 dc = vdd * (floor(code / 8) - 2 * floor(code / 16))
  alter vm4 dc = vdd * (floor(code / 16) - 2 * floor(code / 32))
  alter vm5 dc = vdd * floor(code / 32)
  op
  let total[code] = -(i(vpada) + i(vpadb))
  let code = code + 1
end
let total_ma = total * 1e3
print total_ma
let mod_min_step_ua = vecmin(total[1,63] - total[0,62]) * 1e6
let mod_full_scale_ma = total[63] * 1e3
print mod_min_step_ua mod_full_scale_ma

* predriver levels and bias nodes at code 63
let levels[0] = v(xout.gp_main)
let levels[1] = v(xout.gn_main)
let levels[2] = v(xout.gp_main) - v(xout.gn_main)
let levels[3] = v(xout.vtail)
let levels[4] = v(xout.vbias)
let levels[5] = v(xout.vcasc)
let levels[6] = v(xout.xmod.pref)
let levels[7] = -i(vdd) * 1e3
print levels

* idle floor at codes 0 and 63
alter vidle dc = vdd
alter vm0 dc = 0
alter vm1 dc = 0
alter vm2 dc = 0
alter vm3 dc = 0
alter vm4 dc = 0
alter vm5 dc = 0
op
let floor[0] = -(i(vpada) + i(vpadb))
alter vm0 dc = vdd
alter vm1 dc = vdd
alter vm2 dc = vdd
alter vm3 dc = vdd
alter vm4 dc = vdd
alter vm5 dc = vdd
op
let floor[1] = -(i(vpada) + i(vpadb))
let idle_floor_ma = floor * 1e3
print idle_floor_ma

* bias DAC with the modulation off, current into pad A at every code
alter vidle dc = 0
alter vm0 dc = 0
alter vm1 dc = 0
alter vm2 dc = 0
alter vm3 dc = 0
alter vm4 dc = 0
alter vm5 dc = 0
let code = 0
repeat 64
  alter vb0 dc = vdd * (code - 2 * floor(code / 2))
  alter vb1 dc = vdd * (floor(code / 2) - 2 * floor(code / 4))
  alter vb2 dc = vdd * (floor(code / 4) - 2 * floor(code / 8))
  alter vb3 dc = vdd * (floor(code / 8) - 2 * floor(code / 16))
  alter vb4 dc = vdd * (floor(code / 16) - 2 * floor(code / 32))
  alter vb5 dc = vdd * floor(code / 32)
  op
  let bias[code] = -i(vpada)
  let code = code + 1
end
let bias_ma = bias * 1e3
print bias_ma
let bias_min_step_ua = vecmin(bias[1,63] - bias[0,62]) * 1e6
let bias_a_minus_b_ua = (bias[63] + i(vpadb)) * 1e6
print bias_min_step_ua bias_a_minus_b_ua

* bias DAC at full code with both pads at 0.35 V and at 1.35 V
alter vpada dc = 0.35
alter vpadb dc = 0.35
op
let bias_edges[0] = -i(vpada)
alter vpada dc = 1.35
alter vpadb dc = 1.35
op
let bias_edges[1] = -i(vpada)
let bias_edges[2] = v(pada) - v(xout.xbias.mid_a)
let bias_edges_ma = bias_edges * 1e3
print bias_edges_ma

* cascode gate against VANODE
dc vanode 2.755 3.045 0.145
print v(xout.vcasc)
.endc
.end
