Quarter-rate mux4: bit check and eye with lanes changing late before their slot

* corner
.include ../../build/kit/models_TT.inc
.param vdd=0.7 vanode=2.9 rscale=1 cscale=1 wire_scale=1
.temp 25

.include ../../build/cells/mux4.spice

* each lane changes lag ps after the phase edge one slot before its own
.param lag=25

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* quarter-rate phases, P0 rising at 250 ps and every 250 ps after, started as a divide-by-two
* leaves reset (P0 and P90 low, P180 and P270 high)
vp0 p0_src 0 pulse(0 {vdd} 242.5p 15p 15p 110p 250p)
vp90 p90_src 0 pulse(0 {vdd} 305p 15p 15p 110p 250p)
vp180 p180_src 0 pulse({vdd} 0 242.5p 15p 15p 110p 250p)
vp270 p270_src 0 pulse({vdd} 0 305p 15p 15p 110p 250p)
rp0 p0_src p0 100
rp90 p90_src p90 100
rp180 p180_src p180 100
rp270 p270_src p270 100

* PRBS7, bit j in lane j mod 4
vlane0 lane0_src 0 pwl(0 {vdd*0} {937.5p+lag*1p-7.5p} {vdd*0} {937.5p+lag*1p+7.5p} {vdd*1}
+ {1187.5p+lag*1p-7.5p} {vdd*1} {1187.5p+lag*1p+7.5p} {vdd*0} {1437.5p+lag*1p-7.5p} {vdd*0}
+ {1437.5p+lag*1p+7.5p} {vdd*1} {1937.5p+lag*1p-7.5p} {vdd*1} {1937.5p+lag*1p+7.5p} {vdd*0}
+ {2437.5p+lag*1p-7.5p} {vdd*0} {2437.5p+lag*1p+7.5p} {vdd*1} {3187.5p+lag*1p-7.5p} {vdd*1}
+ {3187.5p+lag*1p+7.5p} {vdd*0} {3437.5p+lag*1p-7.5p} {vdd*0} {3437.5p+lag*1p+7.5p} {vdd*1}
+ {3687.5p+lag*1p-7.5p} {vdd*1} {3687.5p+lag*1p+7.5p} {vdd*0})
rlane0 lane0_src lane0 100
vlane1 lane1_src 0 pwl(0 {vdd*0} {1000p+lag*1p-7.5p} {vdd*0} {1000p+lag*1p+7.5p} {vdd*1}
+ {1250p+lag*1p-7.5p} {vdd*1} {1250p+lag*1p+7.5p} {vdd*0} {1750p+lag*1p-7.5p} {vdd*0}
+ {1750p+lag*1p+7.5p} {vdd*1} {2000p+lag*1p-7.5p} {vdd*1} {2000p+lag*1p+7.5p} {vdd*0}
+ {2500p+lag*1p-7.5p} {vdd*0} {2500p+lag*1p+7.5p} {vdd*1} {3000p+lag*1p-7.5p} {vdd*1}
+ {3000p+lag*1p+7.5p} {vdd*0} {3250p+lag*1p-7.5p} {vdd*0} {3250p+lag*1p+7.5p} {vdd*1}
+ {3750p+lag*1p-7.5p} {vdd*1} {3750p+lag*1p+7.5p} {vdd*0})
rlane1 lane1_src lane1 100
vlane2 lane2_src 0 pwl(0 {vdd*0} {562.5p+lag*1p-7.5p} {vdd*0} {562.5p+lag*1p+7.5p} {vdd*1}
+ {812.5p+lag*1p-7.5p} {vdd*1} {812.5p+lag*1p+7.5p} {vdd*0} {1312.5p+lag*1p-7.5p} {vdd*0}
+ {1312.5p+lag*1p+7.5p} {vdd*1} {1562.5p+lag*1p-7.5p} {vdd*1} {1562.5p+lag*1p+7.5p} {vdd*0}
+ {1812.5p+lag*1p-7.5p} {vdd*0} {1812.5p+lag*1p+7.5p} {vdd*1} {2562.5p+lag*1p-7.5p} {vdd*1}
+ {2562.5p+lag*1p+7.5p} {vdd*0} {2812.5p+lag*1p-7.5p} {vdd*0} {2812.5p+lag*1p+7.5p} {vdd*1}
+ {3562.5p+lag*1p-7.5p} {vdd*1} {3562.5p+lag*1p+7.5p} {vdd*0})
rlane2 lane2_src lane2 100
vlane3 lane3_src 0 pwl(0 {vdd*0} {1875p+lag*1p-7.5p} {vdd*0} {1875p+lag*1p+7.5p} {vdd*1}
+ {2125p+lag*1p-7.5p} {vdd*1} {2125p+lag*1p+7.5p} {vdd*0} {3375p+lag*1p-7.5p} {vdd*0}
+ {3375p+lag*1p+7.5p} {vdd*1} {3875p+lag*1p-7.5p} {vdd*1} {3875p+lag*1p+7.5p} {vdd*0})
rlane3 lane3_src lane3 100

xdut lane0 lane1 lane2 lane3 p0 p90 p180 p270 out outb vdd 0 mux4

* transistor copy of 32 tap-select inputs on each output
.subckt tap_inputs in vdd vss
N1 out in vdd vdd pmos_lvt l=20n nfin=2 m=32
N2 out in vss vss nmos_lvt l=20n nfin=2 m=32
C1 in vss 4.8f
C2 out vss 4.8f
.ends
xload_out out vdd 0 tap_inputs
xload_outb outb vdd 0 tap_inputs

.save v(out) v(outb) v(half) v(lane0) v(p0)

.control
* Bit j leaves out in the UI that starts at 250 ps + j UI, plus the mux delay.
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0
set bits = 60
set ui = 62.5e-12
set first = 250e-12
set stop = 4.15n

foreach lag 25 45 55 65
  alterparam lag = $lag
  reset
  tran 1p $stop
  let x = v(half)[0]
  set half = $&x

  let above = v(out) gt $half
  let last = length(above) - 1
  let steps = above[1,last] - above[0,last-1]
  let x = floor(mean(abs(steps)) * last + 0.5)
  set crossings = $&x
  if $crossings < 20
    echo ERROR out has too few crossings
    quit 1
  end
  let tx = vector($crossings)
  set n = 1
  while $n <= $crossings
    let t = -1
    meas tran t when v(out)=$half cross=$n
    let x = $n - 1
    let tx[x] = t
    let x = $n + 1
    set n = $&x
  end
  let late = tx gt $first
  let tx = tx * late + vecmax(tx) * (1 - late)
  let phase = tx - $first - $ui * floor((tx - $first) / $ui)
  let delay = phase[0]
  let centred = tx - $first - delay + $ui / 2
  let phase = centred - $ui * floor(centred / $ui) - $ui / 2
  let spread = (vecmax(phase) - vecmin(phase)) * 1e12

  set errors = 0
  set j = 0
  while $j < $bits
    let t = $first + delay + ($j + 0.5) * $ui
    let level = -1
    let levelb = -1
    meas tran level find v(out) at=$&t
    meas tran levelb find v(outb) at=$&t
    let wrong = ((level gt $half) ne sent[$j]) or ((levelb gt $half) eq sent[$j])
    let x = $errors + wrong
    set errors = $&x
    let x = $j + 1
    set j = $&x
  end
  echo spread_ps_lag$lag = $&spread
  echo errors_lag$lag = $errors
end
echo bits_compared = $bits
quit 0
.endc

.end
