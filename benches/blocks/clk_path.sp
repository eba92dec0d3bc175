clocking at typical: four phases through the buffers and both dcc at mid-code, duty and quadrature

* corner
.include ../../build/kit/models_TT.inc
.param vdd=0.70 vanode=2.9 rscale=1.0 cscale=1.0 wire_scale=1
.temp 25

.include ../../build/cells/clkbuf.spice
.include ../../build/cells/dcc.spice
.include ../../lane/clocking.sp
.include clk_load.sp
.csparam vdd={vdd}

* bench phases, 15 ps edges behind 100 ohm, started as a divide-by-two leaves reset
.param period=250p edge=15p
Vsupply vdd 0 {vdd}
Vclk vdd_clk 0 {vdd}
V0 src0 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
V90 src90 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
V180 src180 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
V270 src270 0 pulse({vdd} 0 {period/4} {edge} {edge} {period/2-edge} {period})
R0 src0 in0 100
R90 src90 in90 100
R180 src180 in180 100
R270 src270 in270 100

* both codes at 32
Xclocking in0 in90 in180 in270 vdd 0 0 0 0 0 vdd 0 0 0 0 0 p0 p90 p180 p270 vdd_clk 0 clocking
Xload0 p0 vdd 0 clk_load
Xload90 p90 vdd 0 clk_load
Xload180 p180 vdd 0 clk_load
Xload270 p270 vdd 0 clk_load

.control
tran 1p 1.4n

let period = 250e-12
let ui = period/4
let half = const.vdd/2
let low_level = 0.2*const.vdd
let high_level = 0.8*const.vdd
let failures = 0

* sentinels catch a failed measurement
let current = 1
let in_rise = -1
let next0 = -1
meas tran current avg i(Vclk) from=500p to=1000p
meas tran in_rise when v(in0)=half rise=4
meas tran next0 when v(p0)=half rise=5
if current > 0 or in_rise < 0 or next0 < 0
  let failures = failures + 1
end

* fourth period of every phase
let rises = vector(5)*0
let duties = vector(4)*0
let edges = vector(8)*0
let index = 0
foreach phase p0 p90 p180 p270
  let rise = -1
  let fall = -1
  let r20 = -1
  let r80 = -1
  let f80 = -1
  let f20 = -1
  meas tran rise when v($phase)=half rise=4
  meas tran fall when v($phase)=half fall=4
  meas tran r20 when v($phase)=low_level rise=4
  meas tran r80 when v($phase)=high_level rise=4
  meas tran f80 when v($phase)=high_level fall=4
  meas tran f20 when v($phase)=low_level fall=4
  if rise < 0 or fall < 0 or r20 < 0 or r80 < 0 or f80 < 0 or f20 < 0
    echo "$phase: measurement failed"
    let failures = failures + 1
  else
    let high = fall - rise
    if high < 0
      let high = high + period
    end
    let rises[index] = rise
    let duties[index] = 100*high/period
    let edges[2*index] = 1e12*(r80 - r20)
    let edges[2*index + 1] = 1e12*(f20 - f80)
    let shown_duty = duties[index]
    let shown_rise = 1e12*(r80 - r20)
    let shown_fall = 1e12*(f20 - f80)
    echo "$phase duty_pct $&shown_duty rise_ps $&shown_rise fall_ps $&shown_fall"
  end
  let index = index + 1
end
if failures > 0
  echo "clk_path: measurement failed"
  quit 1
end

* rising-edge spacing against one UI
let rises[4] = next0
let spacing = 1e12*(rises[1,4] - rises[0,3])
let spacing_error = spacing - 1e12*ui
let quad_error = vecmax(abs(spacing_error))
let duty_error = vecmax(abs(duties - 50))
let edge_max = vecmax(edges)
let delay = 1e12*(rises[0] - in_rise)
let power = -1e3*current*const.vdd
let gap = 0
foreach pair p0_p90 p90_p180 p180_p270 p270_p0
  let shown_spacing = spacing[gap]
  echo "$pair spacing_ps $&shown_spacing"
  let gap = gap + 1
end
echo "clk_quadrature_error_ps = $&quad_error"
echo "clk_duty_error_pct = $&duty_error"
echo "clk_edge_max_ps = $&edge_max"
echo "clk_delay_ps = $&delay"
echo "clk_power_mw = $&power"
quit 0
.endc

.end
