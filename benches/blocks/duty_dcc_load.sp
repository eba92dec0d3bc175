duty filter load on the dcc outputs at slow: edge and duty with and without the detector

* corner
.include ../../build/kit/models_SS.inc
.param vdd=0.665 vanode=2.755 rscale=1.15 cscale=1.15 wire_scale=1
.temp 85

.include ../../build/cells/clkbuf.spice
.include ../../build/cells/dcc.spice
.include ../../build/cells/dutyfilt.spice
.include ../../build/cells/dutycmp.spice
.include clk_load.sp
.csparam vdd={vdd}

* bench pair, 15 ps edges behind 100 ohm, into two equal chains at code 32
.param period=250p edge=15p
Vsupply vdd 0 {vdd}
Vp0 src_p 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Vp180 src_n 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
Rp0 src_p in_p 100
Rp180 src_n in_n 100
Vcode_high high 0 {vdd}

* chain with the detector
Xbuf_p in_p buf_p vdd 0 clkbuf
Xbuf_n in_n buf_n vdd 0 clkbuf
Xdcc buf_p buf_n ckp ckn high 0 0 0 0 0 vdd 0 dcc
Xload_p ckp vdd 0 clk_load
Xload_n ckn vdd 0 clk_load
Xfilter ckp ckn avgp avgn 0 dutyfilt
Xcomparator avgp avgn 0 0 out vdd 0 dutycmp

* chain without it
Xbare_buf_p in_p bare_buf_p vdd 0 clkbuf
Xbare_buf_n in_n bare_buf_n vdd 0 clkbuf
Xbare_dcc bare_buf_p bare_buf_n bare_p bare_n high 0 0 0 0 0 vdd 0 dcc
Xbare_load_p bare_p vdd 0 clk_load
Xbare_load_n bare_n vdd 0 clk_load

* filters start at half the supply
.ic v(xfilter.midp)={vdd/2} v(xfilter.midn)={vdd/2} v(avgp)={vdd/2} v(avgn)={vdd/2}

.control
tran 1p 3n
let half = vdd/2
let low_level = 0.2*vdd
let high_level = 0.8*vdd
let failures = 0
foreach node ckp bare_p
  let r20 = -1
  let r80 = -1
  let f80 = -1
  let f20 = -1
  let rise = -1
  let fall = -1
  meas tran r20 when v($node)=low_level rise=8
  meas tran r80 when v($node)=high_level rise=8
  meas tran f80 when v($node)=high_level fall=8
  meas tran f20 when v($node)=low_level fall=8
  meas tran rise when v($node)=half rise=8
  meas tran fall when v($node)=half fall=8
  if r20 < 0 or r80 < 0 or f80 < 0 or f20 < 0 or rise < 0 or fall < 0
    echo "duty_dcc_load: measurement on $node failed"
    let failures = failures + 1
  else
    let high = fall - rise
    if high < 0
      let high = high + 250e-12
    end
    let duty_$node = 100*high/250e-12
    let rise_$node = 1e12*(r80 - r20)
    let fall_$node = 1e12*(f20 - f80)
  end
end
if failures > 0
  quit 1
end
let duty_shift = duty_ckp - duty_bare_p
let rise_added = rise_ckp - rise_bare_p
let fall_added = fall_ckp - fall_bare_p
echo "information: loaded rise $&rise_ckp ps, fall $&fall_ckp ps, duty $&duty_ckp %"
echo "information: bare rise $&rise_bare_p ps, fall $&fall_bare_p ps, duty $&duty_bare_p %"
echo "dcc_load_duty_shift_pct = $&duty_shift"
echo "dcc_load_rise_added_ps = $&rise_added"
echo "dcc_load_fall_added_ps = $&fall_added"
quit 0
.endc
.end
