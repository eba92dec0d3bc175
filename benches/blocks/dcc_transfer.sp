dcc transfer at typical: ckp_out duty against all 64 codes from a 50% pair

* corner
.include ../../build/kit/models_TT.inc
.param vdd=0.70 vanode=2.9 rscale=1.0 cscale=1.0 wire_scale=1
.temp 25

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
let duty_list = vector(64)*0
let pair_list = vector(64)*0
let power_list = vector(64)*0
let failures = 0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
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
  let current = 1
  meas tran rise when v(ckp)=const.half rise=3
  meas tran fall when v(ckp)=const.half fall=3
  meas tran rise_n when v(ckn)=const.half rise=3
  meas tran fall_n when v(ckn)=const.half fall=3
  meas tran current avg i(Vdcc) from=500p to=1000p
  if rise < 0 or fall < 0 or rise_n < 0 or fall_n < 0 or current > 0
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
    let index = $code
    let const.duty_list[index] = 100*high/const.period
    let const.pair_list[index] = 100*(high + high_n)/const.period - 100
    let const.power_list[index] = -1e3*current*const.vdd
    let shown = 100*high/const.period
    echo "code $code duty_pct $&shown"
  end
  destroy all
end

setplot const
if failures > 0
  echo "dcc_transfer: $&failures codes failed"
  quit 1
end

* range, step and monotonicity
let steps = duty_list[1,63] - duty_list[0,62]
let low = duty_list[0] - 50
let high = duty_list[63] - 50
let lsb = (duty_list[63] - duty_list[0])/63
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let mid = duty_list[32]
let power_max = vecmax(power_list)
let pair_err = vecmax(abs(pair_list))
echo "dcc_code0_pct = $&low"
echo "dcc_code63_pct = $&high"
echo "dcc_code32_duty_pct = $&mid"
echo "dcc_lsb_pct = $&lsb"
echo "dcc_step_min_pct = $&step_min"
echo "dcc_step_max_pct = $&step_max"
echo "dcc_pair_sum_err_pct = $&pair_err"
echo "dcc_power_mw = $&power_max"
if step_min <= 0
  echo "dcc_transfer: not monotonic"
  quit 1
end
quit 0
.endc

.end
