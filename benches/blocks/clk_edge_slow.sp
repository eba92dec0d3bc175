clkbuf at slow: output edge, delay and power into the dcc input

* corner
.include ../../build/kit/models_SS.inc
.param vdd=0.665 vanode=2.755 rscale=1.15 cscale=1.15 wire_scale=1
.temp 85

.include ../../build/cells/clkbuf.spice
.include ../../build/cells/dcc.spice
.include clk_load.sp
.csparam vdd={vdd}

* bench pair, 15 ps edges behind 100 ohm
.param period=250p edge=15p
Vbuf vdd_buf 0 {vdd}
Vsupply vdd 0 {vdd}
Vp0 src_p 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Vp180 src_n 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
Rp0 src_p in_p 100
Rp180 src_n in_n 100

Xbuf_p in_p buf_p vdd_buf 0 clkbuf
Xbuf_n in_n buf_n vdd_buf 0 clkbuf
Xdcc buf_p buf_n ckp ckn vdd 0 0 0 0 0 vdd 0 dcc
Xload_p ckp vdd 0 clk_load
Xload_n ckn vdd 0 clk_load

.control
tran 1p 1.1n

let low_level = 0.2*const.vdd
let high_level = 0.8*const.vdd
let half = const.vdd/2
let r20 = -1
let r80 = -1
let f80 = -1
let f20 = -1
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
let current = 1
meas tran r20 when v(buf_p)=low_level rise=3
meas tran r80 when v(buf_p)=high_level rise=3
meas tran f80 when v(buf_p)=high_level fall=3
meas tran f20 when v(buf_p)=low_level fall=3
meas tran in_rise when v(in_p)=half rise=3
meas tran in_fall when v(in_p)=half fall=3
meas tran out_rise when v(buf_p)=half rise=3
meas tran out_fall when v(buf_p)=half fall=3
meas tran current avg i(Vbuf) from=500p to=1000p
if r20 < 0 or r80 < 0 or f80 < 0 or f20 < 0 or in_rise < 0 or in_fall < 0 or out_rise < 0 or out_fall < 0 or current > 0
  echo "clk_edge_slow: measurement failed"
  quit 1
end

let rise_ps = 1e12*(r80 - r20)
let fall_ps = 1e12*(f20 - f80)
let delay_rise_ps = 1e12*(out_rise - in_rise)
let delay_fall_ps = 1e12*(out_fall - in_fall)
let power_uw = -1e6*current*const.vdd/2
echo "clkbuf_rise_ps = $&rise_ps"
echo "clkbuf_fall_ps = $&fall_ps"
echo "clkbuf_delay_rise_ps = $&delay_rise_ps"
echo "clkbuf_delay_fall_ps = $&delay_fall_ps"
echo "clkbuf_power_uw = $&power_uw"
if rise_ps > 15 or fall_ps > 15
  echo "clk_edge_slow: edge above 15 ps"
  quit 1
end
quit 0
.endc

.end
