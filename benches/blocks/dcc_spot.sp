* dcc spot check over eleven codes, included by the corner decks dcc_slow.sp and dcc_fast.sp

.include ../../build/cells/clkbuf.spice
.include ../../build/cells/dcc.spice
.include clk_load.sp
.csparam vdd={vdd}

* bench pair, 15 ps edges behind 100 ohm
.param period=250p edge=15p duty=0.5
Vsupply vdd 0 {vdd}
Vdcc vdd_dcc 0 {vdd}
Vp0 src_p 0 pulse(0 {vdd} 0 {edge} {edge} {duty*period-edge} {period})
Vp180 src_n 0 pulse({vdd} 0 0 {edge} {edge} {duty*period-edge} {period})
Rp0 src_p in_p 100
Rp180 src_n in_n 100

Xbuf_p in_p buf_p vdd 0 clkbuf
Xbuf_n in_n buf_n vdd 0 clkbuf
Xdut buf_p buf_n ckp ckn c5 c4 c3 c2 c1 c0 vdd_dcc 0 dcc
Xload_p ckp vdd 0 clk_load
Xload_n ckn vdd 0 clk_load

Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0

.control
let period = 250e-12
let half = vdd/2
let duty_list = vector(11)*0
let failures = 0
let count = 0
let power_max = 0
let edge_max = 0
let pair_err = 0
let cross_low = 1
let cross_high = 0

foreach code 0 8 16 24 31 32 33 40 48 56 63
  * code bits
  let rest = $code
  let bit5 = floor(rest/32)
  let rest = rest - 32*bit5
  let bit4 = floor(rest/16)
  let rest = rest - 16*bit4
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  alter Vc5 dc = const.vdd*bit5
  alter Vc4 dc = const.vdd*bit4
  alter Vc3 dc = const.vdd*bit3
  alter Vc2 dc = const.vdd*bit2
  alter Vc1 dc = const.vdd*bit1
  alter Vc0 dc = const.vdd*bit0

  tran 1p 1.1n

  * sentinels catch a failed measurement
  let rise = -1
  let fall = -1
  let rise_n = -1
  let fall_n = -1
  let r20 = -1
  let r80 = -1
  let f80 = -1
  let f20 = -1
  let cross_time = -1
  let cross = -1
  let current = 1
  let low_level = 0.2*const.vdd
  let high_level = 0.8*const.vdd
  meas tran rise when v(ckp)=const.half rise=3
  meas tran fall when v(ckp)=const.half fall=3
  meas tran rise_n when v(ckn)=const.half rise=3
  meas tran fall_n when v(ckn)=const.half fall=3
  meas tran r20 when v(ckp)=low_level rise=3
  meas tran r80 when v(ckp)=high_level rise=3
  meas tran f80 when v(ckp)=high_level fall=3
  meas tran f20 when v(ckp)=low_level fall=3
  meas tran cross_time when v(ckp)=v(ckn) rise=3
  if cross_time > 0
    meas tran cross find v(ckp) at=cross_time
  end
  meas tran current avg i(Vdcc) from=500p to=1000p
  if rise < 0 or fall < 0 or rise_n < 0 or fall_n < 0 or r20 < 0 or r80 < 0 or f80 < 0 or f20 < 0 or cross < 0 or current > 0
    echo "code $code: measurement failed"
    let const.failures = const.failures + 1
  else
    let high = fall - rise
    if high < 0
      let high = high + const.period
    end
    let high_n = fall_n - rise_n
    if high_n < 0
      let high_n = high_n + const.period
    end
    let duty = 100*high/const.period
    let pair = abs(100*(high + high_n)/const.period - 100)
    let power = -1e3*current*const.vdd
    let edge_rise = 1e12*(r80 - r20)
    let edge_fall = 1e12*(f20 - f80)
    let index = const.count
    let const.duty_list[index] = duty
    let const.power_max = max(const.power_max, power)
    let const.edge_max = max(const.edge_max, max(edge_rise, edge_fall))
    let const.pair_err = max(const.pair_err, pair)
    let const.cross_low = min(const.cross_low, cross)
    let const.cross_high = max(const.cross_high, cross)
    echo "code $code duty_pct $&duty power_mw $&power rise_ps $&edge_rise fall_ps $&edge_fall cross_v $&cross"
  end
  let const.count = const.count + 1
  destroy all
end

setplot const
if failures > 0
  echo "dcc_spot: $&failures codes failed"
  quit 1
end

let low = duty_list[0] - 50
let high = duty_list[10] - 50
let lsb = (duty_list[10] - duty_list[0])/63
let steps = duty_list[1,10] - duty_list[0,9]
let step_min = vecmin(steps)
let mid = duty_list[5]
echo "dcc_code0_pct = $&low"
echo "dcc_code63_pct = $&high"
echo "dcc_code32_duty_pct = $&mid"
echo "dcc_lsb_pct = $&lsb"
echo "dcc_power_mw = $&power_max"
echo "dcc_edge_max_ps = $&edge_max"
echo "dcc_pair_sum_err_pct = $&pair_err"
echo "dcc_cross_low_v = $&cross_low"
echo "dcc_cross_high_v = $&cross_high"
if step_min <= 0
  echo "dcc_spot: not monotonic over the codes visited"
  quit 1
end
quit 0
.endc
