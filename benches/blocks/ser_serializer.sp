Serializer: PRBS7 through the 8:4 retimer and both 4:1 muxes, CK2 at 50, 45 and 55% duty

* corner
.include ../../build/kit/models_TT.inc
.param vdd=0.7 vanode=2.9 rscale=1 cscale=1 wire_scale=1
.temp 25

.include ../../build/cells/dff.spice
.include ../../build/cells/mux2.spice
.include ../../build/cells/mux4.spice
.include ../../lane/serializer.sp
.include ../../build/kit/DFFHQNx1_ASAP7_75t_R.sp

.param duty=0.5

* Without a shunt the operating point with eight kit flops fails at 0 C. 10 Gohm per node moves
* no figure. KLU and gear as in the lane deck: with the default solver the first 1.9 ns at typical
* took 2.7 times as long (wall time on a shared machine).
.options rshunt=1e10 klu method=gear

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

* CK2 falls at 218.75 ps mod 500 ps whatever the duty, so the duty moves only its rise
vck2 ck2_src 0 pulse(0 {vdd} {711.25p-duty*500p} 15p 15p {duty*500p-15p} 500p)
vck2b ck2b_src 0 pulse({vdd} 0 {711.25p-duty*500p} 15p 15p {duty*500p-15p} 500p)
rck2 ck2_src ck2 100
rck2b ck2b_src ck2b 100

* 16:8 stage: byte n is launched on the CK2 rise near 468.75 ps + 500n
* The kit flop has only QN, so its D is fed the complement of each bit.
vbyte0 byte0 0 pwl(0 {vdd*1} 1711.25p {vdd*1} 1726.25p {vdd*0} 2211.25p {vdd*0} 2226.25p {vdd*1}
+ 2711.25p {vdd*1} 2726.25p {vdd*0} 3211.25p {vdd*0} 3226.25p {vdd*1} 4711.25p {vdd*1} 4726.25p
+ {vdd*0} 6711.25p {vdd*0} 6726.25p {vdd*1} 7711.25p {vdd*1} 7726.25p {vdd*0} 8211.25p {vdd*0}
+ 8226.25p {vdd*1})
vbyte1 byte1 0 pwl(0 {vdd*1} 1711.25p {vdd*1} 1726.25p {vdd*0} 2211.25p {vdd*0} 2226.25p {vdd*1}
+ 2711.25p {vdd*1} 2726.25p {vdd*0} 3711.25p {vdd*0} 3726.25p {vdd*1} 4711.25p {vdd*1} 4726.25p
+ {vdd*0} 6211.25p {vdd*0} 6226.25p {vdd*1} 6711.25p {vdd*1} 6726.25p {vdd*0} 7211.25p {vdd*0}
+ 7226.25p {vdd*1} 7711.25p {vdd*1} 7726.25p {vdd*0} 8211.25p {vdd*0} 8226.25p {vdd*1})
vbyte2 byte2 0 pwl(0 {vdd*1} 1211.25p {vdd*1} 1226.25p {vdd*0} 3711.25p {vdd*0} 3726.25p {vdd*1}
+ 4211.25p {vdd*1} 4226.25p {vdd*0} 4711.25p {vdd*0} 4726.25p {vdd*1} 6711.25p {vdd*1} 6726.25p
+ {vdd*0} 8211.25p {vdd*0} 8226.25p {vdd*1})
vbyte3 byte3 0 pwl(0 {vdd*1} 1711.25p {vdd*1} 1726.25p {vdd*0} 2211.25p {vdd*0} 2226.25p {vdd*1}
+ 3211.25p {vdd*1} 3226.25p {vdd*0} 3711.25p {vdd*0} 3726.25p {vdd*1} 4711.25p {vdd*1} 4726.25p
+ {vdd*0} 5711.25p {vdd*0} 5726.25p {vdd*1} 6211.25p {vdd*1} 6226.25p {vdd*0} 7211.25p {vdd*0}
+ 7226.25p {vdd*1} 7711.25p {vdd*1} 7726.25p {vdd*0} 8211.25p {vdd*0} 8226.25p {vdd*1})
vbyte4 byte4 0 pwl(0 {vdd*1} 711.25p {vdd*1} 726.25p {vdd*0} 1711.25p {vdd*0} 1726.25p {vdd*1}
+ 2211.25p {vdd*1} 2226.25p {vdd*0} 4211.25p {vdd*0} 4226.25p {vdd*1} 4711.25p {vdd*1} 4726.25p
+ {vdd*0} 5711.25p {vdd*0} 5726.25p {vdd*1} 7211.25p {vdd*1} 7226.25p {vdd*0} 8211.25p {vdd*0}
+ 8226.25p {vdd*1})
vbyte5 byte5 0 pwl(0 {vdd*1} 711.25p {vdd*1} 726.25p {vdd*0} 1211.25p {vdd*0} 1226.25p {vdd*1}
+ 2211.25p {vdd*1} 2226.25p {vdd*0} 2711.25p {vdd*0} 2726.25p {vdd*1} 3211.25p {vdd*1} 3226.25p
+ {vdd*0} 4711.25p {vdd*0} 4726.25p {vdd*1} 5211.25p {vdd*1} 5226.25p {vdd*0} 6711.25p {vdd*0}
+ 6726.25p {vdd*1} 7711.25p {vdd*1} 7726.25p {vdd*0})
vbyte6 byte6 0 pwl(0 {vdd*0} 711.25p {vdd*0} 726.25p {vdd*1} 1711.25p {vdd*1} 1726.25p {vdd*0}
+ 2211.25p {vdd*0} 2226.25p {vdd*1} 2711.25p {vdd*1} 2726.25p {vdd*0} 3211.25p {vdd*0} 3226.25p
+ {vdd*1} 3711.25p {vdd*1} 3726.25p {vdd*0} 4211.25p {vdd*0} 4226.25p {vdd*1} 4711.25p {vdd*1}
+ 4726.25p {vdd*0} 8211.25p {vdd*0} 8226.25p {vdd*1})
vbyte7 byte7 0 pwl(0 {vdd*1} 3211.25p {vdd*1} 3226.25p {vdd*0} 3711.25p {vdd*0} 3726.25p {vdd*1}
+ 6211.25p {vdd*1} 6226.25p {vdd*0} 7211.25p {vdd*0} 7226.25p {vdd*1})
rb0 byte0 byte0_in 100
rb1 byte1 byte1_in 100
rb2 byte2 byte2_in 100
rb3 byte3 byte3_in 100
rb4 byte4 byte4_in 100
rb5 byte5 byte5_in 100
rb6 byte6 byte6_in 100
rb7 byte7 byte7_in 100
xk0 0 vdd ck2 byte0_in d0 DFFHQNx1_ASAP7_75t_R
xk1 0 vdd ck2 byte1_in d1 DFFHQNx1_ASAP7_75t_R
xk2 0 vdd ck2 byte2_in d2 DFFHQNx1_ASAP7_75t_R
xk3 0 vdd ck2 byte3_in d3 DFFHQNx1_ASAP7_75t_R
xk4 0 vdd ck2 byte4_in d4 DFFHQNx1_ASAP7_75t_R
xk5 0 vdd ck2 byte5_in d5 DFFHQNx1_ASAP7_75t_R
xk6 0 vdd ck2 byte6_in d6 DFFHQNx1_ASAP7_75t_R
xk7 0 vdd ck2 byte7_in d7 DFFHQNx1_ASAP7_75t_R

vdd_ser vdd_ser 0 {vdd}
xdut d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b p0 p90 p180 p270 main mainb post postb vdd_ser 0 serializer

* transistor copy of 32 tap-select inputs on each output
.subckt tap_inputs in vdd vss
N1 out in vdd vdd pmos_lvt l=20n nfin=2 m=32
N2 out in vss vss nmos_lvt l=20n nfin=2 m=32
C1 in vss 4.8f
C2 out vss 4.8f
.ends
xload_main main vdd 0 tap_inputs
xload_mainb mainb vdd 0 tap_inputs
xload_post post vdd 0 tap_inputs
xload_postb postb vdd 0 tap_inputs

.save v(main) v(mainb) v(post) v(postb) v(half) i(vdd_ser)
.save v(ck2) v(ck2b) v(p0) v(p90) v(p180) v(p270)
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.save v(xdut.w4) v(xdut.w5) v(xdut.w6) v(xdut.w7)
.save v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel2_b) v(xdut.sel3)
.save v(xdut.next0) v(xdut.next1) v(xdut.next2) v(xdut.next3)
.save v(xdut.lane0) v(xdut.lane1) v(xdut.lane2) v(xdut.lane3)

.control
* Bit j of the PRBS leaves main in the UI that starts at 1000 ps + j UI, plus the mux delay,
* and leaves post one UI later.
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0
set bits = 136
set ui = 62.5e-12
set first = 1000e-12
set stop = 9.7n
set outs = ( main post )

* register inputs, their clocks and the clock edge that ends the hold window
set dnets = ( d0 d1 d2 d3 d4 d5 d6 d7 xdut.w4 xdut.w5 xdut.w6 xdut.w7 ck2 ck2 xdut.sel1 xdut.sel2_b xdut.next0 xdut.next1 xdut.next2 xdut.next3 xdut.lane0 xdut.lane1 xdut.lane2 xdut.lane3 )
set cnets = ( ck2b ck2b ck2b ck2b ck2b ck2b ck2b ck2b ck2 ck2 ck2 ck2 p90 p180 p270 p0 p270 p0 p90 p180 p0 p90 p180 p270 )
set hedge = ( rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise rise fall fall fall fall )
set group = ( 1 1 1 1 1 1 1 1 2 2 2 2 3 3 3 3 4 4 4 4 5 5 5 5 )
set gnames = ( w u sel retime slot )
set items = 24

foreach case 50 45 55
  let x = $case / 100
  alterparam duty = $&x
  reset
  tran 1p $stop
  let x = v(half)[0]
  set half = $&x

  * eyes and bit check on main and post
  foreach k 1 2
    set out = $outs[$k]
    let above = v($out) gt $half
    let last = length(above) - 1
    let steps = above[1,last] - above[0,last-1]
    let x = floor(mean(abs(steps)) * last + 0.5)
    set crossings = $&x
    if $crossings < 40
      echo ERROR $out has too few crossings
      quit 1
    end
    let tx = vector($crossings)
    set n = 1
    while $n <= $crossings
      let t = -1
      meas tran t when v($out)=$half cross=$n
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
    let eye = ($ui - vecmax(phase) + vecmin(phase)) * 1e12
    let late = $k - 1
    set errors = 0
    set j = 0
    while $j < $bits
      let t = $first + delay + ($j + late + 0.5) * $ui
      let level = -1
      meas tran level find v($out) at=$&t
      if level < -0.5
        echo ERROR $out not sampled
        quit 1
      end
      let wrong = (level gt $half) ne sent[$j]
      let x = $errors + wrong
      set errors = $&x
      let x = $j + 1
      set j = $&x
    end
    let x = delay * 1e12
    echo {$out}_delay_ps_d$case = $&x
    echo {$out}_eye_ps_d$case = $&eye
    echo {$out}_errors_d$case = $errors
  end
  echo bits_compared_d$case = $bits

  * setup and hold windows at every register and mux slot
  let worst_setup = vector(6) * 0 + 1
  let worst_hold = vector(6) * 0 + 1
  set i = 1
  while $i <= $items
    set dnet = $dnets[$i]
    set cnet = $cnets[$i]
    set edge = $hedge[$i]
    set g = $group[$i]
    let above = v($dnet) gt $half
    let last = length(above) - 1
    let steps = above[1,last] - above[0,last-1]
    let x = floor(mean(abs(steps)) * last + 0.5)
    set crossings = $&x
    if $crossings < 2
      echo ERROR $dnet never toggles
      quit 1
    end
    let td = vector($crossings)
    set n = 1
    while $n <= $crossings
      let t = -1
      meas tran t when v($dnet)=$half cross=$n
      let x = $n - 1
      let td[x] = t
      let x = $n + 1
      set n = $&x
    end
    let above = v($cnet) gt $half
    let steps = above[1,last] - above[0,last-1]
    let x = floor(mean(abs(steps)) * last / 2 - 0.5)
    set edges = $&x
    set n = 1
    while $n <= $edges
      let tr = -1
      let th = -1
      meas tran tr when v($cnet)=$half rise=$n
      meas tran th when v($cnet)=$half $edge=$n
      if tr > 1.5n and th < $stop - 0.6n
        let before = td - tr
        let mask = before lt 0
        let setup = 0 - vecmax(before * mask - (1 - mask))
        let after = td - th
        let mask = after gt 0
        let hold = vecmin(after * mask + (1 - mask))
        if setup < worst_setup[$g]
          let worst_setup[$g] = setup
        end
        if hold < worst_hold[$g]
          let worst_hold[$g] = hold
        end
      end
      let x = $n + 1
      set n = $&x
    end
    let x = $i + 1
    set i = $&x
  end
  foreach g 1 2 3 4 5
    set name = $gnames[$g]
    let x = worst_setup[$g] * 1e12
    echo {$name}_setup_ps_d$case = $&x
    let x = worst_hold[$g] * 1e12
    echo {$name}_hold_ps_d$case = $&x
  end

  * serializer supply alone, outputs included
  let power = -1
  meas tran power avg i(vdd_ser) from=1.5n to=9.5n
  let x = 0 - power * 2 * $half * 1e3
  echo power_mw_d$case = $&x
end
quit 0
.endc

.end
