dcc at typical: binary search for the code that restores 50% from a 45/55 and a 55/45 pair

* corner
.include ../../build/kit/models_TT.inc
.param vdd=0.70 vanode=2.9 rscale=1.0 cscale=1.0 wire_scale=1
.temp 25

.include ../../build/cells/clkbuf.spice
.include ../../build/cells/dcc.spice
.include clk_load.sp
.csparam vdd={vdd}

* bench pair, 15 ps edges behind 100 ohm, P0 high for 45% of the period
.param period=250p edge=15p duty=0.45
Vsupply vdd 0 {vdd}
Vp0 src_p 0 pulse(0 {vdd} 0 {edge} {edge} {duty*period-edge} {period})
Vp180 src_n 0 pulse({vdd} 0 0 {edge} {edge} {duty*period-edge} {period})
Rp0 src_p in_p 100
Rp180 src_n in_n 100

Xbuf_p in_p buf_p vdd 0 clkbuf
Xbuf_n in_n buf_n vdd 0 clkbuf
Xdut buf_p buf_n ckp ckn c5 c4 c3 c2 c1 c0 vdd 0 dcc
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
let failures = 0

foreach input 45 55
  let pulse_width = const.period*$input/100 - 15e-12
  alter @Vp0[pulse] = [ 0 $&vdd 0 15p 15p $&pulse_width 250p ]
  alter @Vp180[pulse] = [ $&vdd 0 0 15p 15p $&pulse_width 250p ]

  * six decisions, most significant bit first, then the neighbour above
  let code = 0
  let weight = 32
  let best_code = -1
  let best_error = 100
  let step = 0
  repeat 8
    if step < 6
      let trial = code + weight
    else
      let trial = min(code + step - 6, 63)
    end
    let rest = trial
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

    let rise = -1
    let fall = -1
    meas tran rise when v(ckp)=const.half rise=3
    meas tran fall when v(ckp)=const.half fall=3
    if rise < 0 or fall < 0
      echo "input $input code $&const.trial: measurement failed"
      let const.failures = const.failures + 1
    else
      let high = fall - rise
      if high < 0
        let high = high + const.period
      end
      let duty = 100*high/const.period
      let shown_code = const.trial
      echo "input $input code $&shown_code duty_pct $&duty"
      if const.step < 6 and duty < 50
        let const.code = const.trial
      end
      if abs(duty - 50) < const.best_error
        let const.best_error = abs(duty - 50)
        let const.best_code = const.trial
      end
    end
    destroy all
    let weight = weight/2
    let step = step + 1
  end

  echo "dcc_restore_code_$input = $&best_code"
  echo "dcc_restore_error_pct_$input = $&best_error"
end

if failures > 0
  echo "dcc_restore: $&failures runs failed"
  quit 1
end
quit 0
.endc

.end
