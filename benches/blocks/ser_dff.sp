Retime flop dff: clock-to-q, setup and hold

* corner
.include ../../build/kit/models_TT.inc
.param vdd=0.7 vanode=2.9 rscale=1 cscale=1 wire_scale=1
.temp 25

.include ../../build/cells/dff.spice

* data starts at level0, crosses to level1 at cross1 and to level2 at cross2 (ps)
.param level0=0 level1=1 level2=1 cross1=275 cross2=1000

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vclk clk_src 0 pulse(0 {vdd} 117.5p 15p 15p 110p 250p)
rclk clk_src clk 100
vd d_src 0 pwl(0 {level0*vdd} {cross1*1p-7.5p} {level0*vdd} {cross1*1p+7.5p} {level1*vdd}
+ {cross2*1p-7.5p} {level1*vdd} {cross2*1p+7.5p} {level2*vdd})
rd d_src d 100

xdut d clk q qb vdd 0 dff

* a retime flop drives one lane of the main and of the post mux4
.subckt mux4_lane in vdd vss
N1 true in vdd vdd pmos_lvt l=20n nfin=6
N2 true in vss vss nmos_lvt l=20n nfin=6
N3 comp in vdd vdd pmos_lvt l=20n nfin=2
N4 comp in vss vss nmos_lvt l=20n nfin=2
C1 true vss 1f
C2 comp vss 0.5f
C3 in vss 0.15f
.ends
xmain q vdd 0 mux4_lane
xpost q vdd 0 mux4_lane

.save v(clk) v(d) v(q) v(qb) v(half)

.control
* Scalars live in shell variables because every tran opens a new plot.
* The capture edge is the second clock rise, at 375 ps.
set edge = 375
set steps = 9

* clock-to-q with 100 ps of setup
alterparam level0 = 0
alterparam level1 = 1
alterparam cross1 = 275
reset
tran 0.5p 600p
let halfv = v(half)[0]
set half = $&halfv
let tcq = -1
meas tran tcq trig v(clk) val=$half rise=2 targ v(q) val=$half td=350p rise=1
set tcq_rise = $&tcq
alterparam level0 = 1
alterparam level1 = 0
reset
tran 0.5p 600p
let tcq = -1
meas tran tcq trig v(clk) val=$half rise=2 targ v(q) val=$half td=350p fall=1
set tcq_fall = $&tcq
if $tcq_rise < 0 or $tcq_fall < 0
  echo ERROR clock-to-q not measured
  quit 1
end

* setup: the latest data crossing before the edge that keeps clock-to-q within 10%
alterparam cross2 = 1000
foreach value 1 0
  set fail = -20
  set pass = 100
  set k = 0
  while $k < $steps
    let x = ($fail + $pass) / 2
    set trial = $&x
    let x = $edge - $trial
    alterparam cross1 = $&x
    let x = 1 - $value
    alterparam level0 = $&x
    alterparam level1 = $value
    alterparam level2 = $value
    reset
    tran 0.5p 600p
    let final = -1
    meas tran final find v(q) at=600p
    let moved = (final gt $half) eq $value
    let delay = 1
    if moved and $value = 1
      meas tran delay trig v(clk) val=$half rise=2 targ v(q) val=$half td=350p rise=1
    end
    if moved and $value = 0
      meas tran delay trig v(clk) val=$half rise=2 targ v(q) val=$half td=350p fall=1
    end
    let limit = $value * 1.1 * $tcq_rise + (1 - $value) * 1.1 * $tcq_fall
    if delay > 0 and delay < limit
      set pass = $trial
    else
      set fail = $trial
    end
    let x = $k + 1
    set k = $&x
  end
  set setup_$value = $pass
end

* hold: the earliest data crossing after the edge that leaves the captured value in place
alterparam cross1 = 200
foreach value 1 0
  set fail = -40
  set pass = 60
  set k = 0
  while $k < $steps
    let x = ($fail + $pass) / 2
    set trial = $&x
    let x = $edge + $trial
    alterparam cross2 = $&x
    let x = 1 - $value
    alterparam level0 = $&x
    alterparam level2 = $&x
    alterparam level1 = $value
    reset
    tran 0.5p 600p
    let final = -1
    meas tran final find v(q) at=600p
    let kept = (final gt $half) eq $value
    let delay = 1
    if kept and $value = 1
      meas tran delay trig v(clk) val=$half rise=2 targ v(q) val=$half td=350p rise=1
    end
    if kept and $value = 0
      meas tran delay trig v(clk) val=$half rise=2 targ v(q) val=$half td=350p fall=1
    end
    let limit = $value * 1.1 * $tcq_rise + (1 - $value) * 1.1 * $tcq_fall
    if delay > 0 and delay < limit
      set pass = $trial
    else
      set fail = $trial
    end
    let x = $k + 1
    set k = $&x
  end
  set hold_$value = $pass
end

* results in ps; the _1 and _0 figures are for a captured 1 and 0
let x = $tcq_rise * 1e12
echo tcq_rise_ps = $&x
let x = $tcq_fall * 1e12
echo tcq_fall_ps = $&x
echo setup_1_ps = $setup_1
echo setup_0_ps = $setup_0
echo hold_1_ps = $hold_1
echo hold_0_ps = $hold_0
quit 0
.endc

.end
