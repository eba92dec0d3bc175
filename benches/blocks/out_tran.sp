* Output stage transient: idle floor into PRBS7 data through the far end

* corner (typical; slow: SS 0.665 2.755 1.15 1.15 85, fast: FF 0.735 3.045 0.85 0.85 0)
.include ../../build/kit/models_TT.inc
.param vdd=0.70 vanode=2.9 rscale=1.0 cscale=1.0 wire_scale=1
.temp 25

* codes: modulation 63 (11 mA), post tap 3, bias 0
.param modcode=63 postcode=3 biascode=0

.include ../../build/cells/tapsel.spice
.include ../../build/cells/predrv.spice
.include ../../build/cells/txseg.spice
.include ../../build/cells/idac_mod.spice
.include ../../build/cells/idac_bias.spice
.include ../../build/cells/vcasc.spice
.include ../../build/cells/term.spice
.include ../../lane/outstage.sp
.include ../farend.sp
.include out_prbs7.sp

Vdd vdd 0 {vdd}
Vanode vanode 0 {vanode}
Iref 0 iref 100u

* data from the two 4:1 muxes, post one UI behind main
Xmain main_src out_prbs7_true
Xmainb mainb_src out_prbs7_comp
Xpost post_src out_prbs7_true delay=62.5p
Xpostb postb_src out_prbs7_comp delay=62.5p
Rmain main_src main 100
Rmainb mainb_src mainb 100
Rpost post_src post 100
Rpostb postb_src postb 100

* idle released at 2 ns
Vidle idle_src 0 pwl(0 {vdd} 2n {vdd} 2.015n 0)
Ridle idle_src idle 1k

* static codes, each from a 1 kohm logic output
Vm5 mod5_src 0 {vdd*floor(modcode/32)}
Rm5 mod5_src mod5 1k
Vm4 mod4_src 0 {vdd*(floor(modcode/16)-2*floor(modcode/32))}
Rm4 mod4_src mod4 1k
Vm3 mod3_src 0 {vdd*(floor(modcode/8)-2*floor(modcode/16))}
Rm3 mod3_src mod3 1k
Vm2 mod2_src 0 {vdd*(floor(modcode/4)-2*floor(modcode/8))}
Rm2 mod2_src mod2 1k
Vm1 mod1_src 0 {vdd*(floor(modcode/2)-2*floor(modcode/4))}
Rm1 mod1_src mod1 1k
Vm0 mod0_src 0 {vdd*(modcode-2*floor(modcode/2))}
Rm0 mod0_src mod0 1k
Vb5 bias5_src 0 {vdd*floor(biascode/32)}
Rb5 bias5_src bias5 1k
Vb4 bias4_src 0 {vdd*(floor(biascode/16)-2*floor(biascode/32))}
Rb4 bias4_src bias4 1k
Vb3 bias3_src 0 {vdd*(floor(biascode/8)-2*floor(biascode/16))}
Rb3 bias3_src bias3 1k
Vb2 bias2_src 0 {vdd*(floor(biascode/4)-2*floor(biascode/8))}
Rb2 bias2_src bias2 1k
Vb1 bias1_src 0 {vdd*(floor(biascode/2)-2*floor(biascode/4))}
Rb1 bias1_src bias1 1k
Vb0 bias0_src 0 {vdd*(biascode-2*floor(biascode/2))}
Rb0 bias0_src bias0 1k
Vt3 tap3_src 0 {vdd*floor(postcode/8)}
Rt3 tap3_src tap3 1k
Vt2 tap2_src 0 {vdd*(floor(postcode/4)-2*floor(postcode/8))}
Rt2 tap2_src tap2 1k
Vt1 tap1_src 0 {vdd*(floor(postcode/2)-2*floor(postcode/4))}
Rt1 tap1_src tap1 1k
Vt0 tap0_src 0 {vdd*(postcode-2*floor(postcode/2))}
Rt0 tap0_src tap0 1k

Xout main mainb post postb mod5 mod4 mod3 mod2 mod1 mod0 bias5 bias4 bias3 bias2 bias1 bias0
+ tap3 tap2 tap1 tap0 idle iref pada padb vanode vdd 0 outstage
Xfar pada padb vanode farend

.tran 1.25p 10n
.options maxstep=1p

.control
run
write out_tran.raw

* laser and replica currents, idle floor and data
let ilaser = i(v.xfar.xlaser.vjunc)
let ireplica = i(v.xfar.xreplica.vjunc)
meas tran idle_laser avg ilaser from=1.5n to=2n
meas tran idle_replica avg ireplica from=1.5n to=2n
meas tran data_laser_max max ilaser from=3n to=10n
meas tran data_laser_min min ilaser from=3n to=10n
meas tran data_laser_avg avg ilaser from=3n to=10n
meas tran pada_min min v(pada) from=0 to=10n
meas tran pada_max max v(pada) from=0 to=10n
meas tran padb_min min v(padb) from=0 to=10n
meas tran padb_max max v(padb) from=0 to=10n
meas tran ivdd avg i(vdd) from=3n to=10n
meas tran ivanode avg i(vanode) from=3n to=10n
let idle_laser_ma = idle_laser * 1e3
let idle_replica_ma = idle_replica * 1e3
let data_laser_avg_ma = data_laser_avg * 1e3
let vdd_power_mw = -ivdd * v(vdd)[0] * 1e3
let vanode_power_mw = -ivanode * v(vanode)[0] * 1e3
print idle_laser_ma idle_replica_ma data_laser_avg_ma vdd_power_mw vanode_power_mw
print pada_min pada_max padb_min padb_max

* junction eye: every bit from 3 ns on, sampled at each of 50 phases a UI
* over a latency of 1 to 5 UI; the time step is UI/50 after linearize
let ij = i(v.xfar.xlaser.vjunc)
linearize ij
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
let nph = 50
let k0 = 48
let best = -1
let bestlat = 0
let lat = 50
repeat 200
  let lo1 = 1
  let hi0 = -1
  let k = k0
  repeat 100
    let val = ij[k * nph + lat]
    if bits[k - 127 * floor(k / 127)] > 0.5
      if val < lo1
        let lo1 = val
      end
    else
      if val > hi0
        let hi0 = val
      end
    end
    let k = k + 1
  end
  if lo1 - hi0 > best
    let best = lo1 - hi0
    let bestlat = lat
  end
  let lat = lat + 1
end
let eye_height_ma = best * 1e3
let eye_latency_ui = bestlat / nph
print eye_height_ma eye_latency_ui
.endc
.end
