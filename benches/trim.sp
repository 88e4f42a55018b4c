ristrim trim bench: running trip points across the code range, the trim step and its major carries
.include analog/ristrim_analog.sp
* block copies, dropped by signoff
.include analog/ristrim_frontend.sp
.include analog/ristrim_clkdrv.sp
.include analog/ristrim_core.sp
.include analog/ristrim_srlatch.sp
.include benches/ristrim_fixture.sp
* analog top first
xdut inp inn vcmp clk cmp_en cal trim5 trim4 trim3 trim2 trim1 trim0 ftrim4 ftrim3 ftrim2 ftrim1 ftrim0 sr_rst out vdda 0 ristrim_analog
xfix clk_s en_s cal_s t5_s t4_s t3_s t2_s t1_s t0_s f4_s f3_s f2_s f1_s f0_s srr_s clk cmp_en cal trim5 trim4 trim3 trim2 trim1 trim0 ftrim4 ftrim3 ftrim2 ftrim1 ftrim0 sr_rst out vddd 0 ristrim_fixture
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* common mode and signal sources; each leg's pwl set by alter, 50 ps edges
Vcm cms 0 {vcm}
Rvcm cms vcmp 200
Vdp sp cms PWL(0 0 1 0)
Vdn cms sn PWL(0 0 1 0)
Rsp sp inp 1k
Rsn sn inn 1k
* 200 MHz: rising at 2.5 ns + k 5 ns
Vclk clk_s 0 PULSE(0 {vddd} 2.5n 50p 50p 2.45n 5n)
* code set below, CAL = 0, SR latch cleared in the first 1 ns
Ven en_s 0 {vddd}
Vcal cal_s 0 0
Vt5 t5_s 0 {vddd}
Vt4 t4_s 0 0
Vt3 t3_s 0 0
Vt2 t2_s 0 0
Vt1 t1_s 0 0
Vt0 t0_s 0 0
Vf4 f4_s 0 {vddd}
Vf3 f3_s 0 0
Vf2 f2_s 0 0
Vf1 f1_s 0 0
Vf0 f0_s 0 0
Vsrr srr_s 0 PWL(0 {vddd} 1n {vddd} 1.05n 0)
.save v(out) v(vdda) v(vddd)
.control
set num_threads=1
* the default reltol moves the trip point by up to 2 mV
option reltol=1e-5
* made before any plot
let vth = 0
let vh = 0
* points (main, fine) in an order that keeps the input's steps between points small: main 32,
* 63, 0, 15, 16 at fine 16, fine 0 and 8 at main 32, main 31, fine 24 and 31, main 47 and 48
let codes = 0*vector(12) + 32
let fines = 0*vector(12) + 16
let codes[1] = 63
let codes[2] = 0
let codes[3] = 15
let codes[4] = 16
let fines[5] = 0
let fines[6] = 8
let codes[7] = 31
let fines[8] = 24
let fines[9] = 31
let codes[10] = 47
let codes[11] = 48
let trips = 0*vector(12)
let mems = 0*vector(12)
* neighbouring point of each: 0 of 63, 16 of 15, 48 of 47, the others of 32 (15 and 47: below)
let ko = 0*vector(12)
let ko[2] = 1
let ko[4] = 3
let ko[11] = 10
* search constants (V): bound on T0 - T1 at the first two points, then its spread about a
* neighbouring point's (a carry's partner: dcp); widening of a bracket
let mg = 2e-3
let dm = 80e-6
let dcp = 60e-6
let wx = 0.25e-3
let ok = 1
let k = 0
let kk = 0
let dref = 0
let c = 0
let f = 0
let s = 0
let wlo = 0
let whi = 0
let res = 0
let dlo = 0
let dhi = 0
let lo1 = 0
let hi1 = 0
let lo0 = 0
let hi0 = 0
let g1l = 0
let g1h = 0
let g0l = 0
let g0h = 0
let nx = 0
let np = 0
let wk = 0
let fe = 0
let u = 0
let x = 0
let xold = 0
let d = 0
let p = 0
let first = 0
let done = 0
let redo = 0
let started = 0
let tr = 4.95e-9
let tn = 0
let t1 = 0
let a = 0
let b = 0
let nd = 0
let tk = 0
let mk = 0
op
let vh = v(vddd)
let vth = v(vdda)/2
destroy
* one transient at 200 MHz, paused at each decision (50 ps before the falling edge, where the
* logic samples OUT): OUT read, the next input (and code) set, resumed
while (k < 12) & (ok > 0)
  let c = codes[k]
  let f = fines[k]
  * window (V), resolution, and bound on T0 - T1 about a neighbouring point's (none at the
  * first two points; codes 15 and 47 between code 32's and the nearer end's, as the memory
  * falls towards the ends; a carry's partner and code 31 nearer)
  let dlo = -mg
  let dhi = mg
  let kk = ko[k]
  let dref = mems[kk]
  if k = 3
    let dref = mems[0] + (mems[2] - mems[0])*16.5/31.5
  end
  if k = 10
    let dref = mems[0] + (mems[1] - mems[0])*15.5/31.5
  end
  if k > 1
    let dlo = dref - dm
    let dhi = dref + dm
  end
  if (k = 4) | (k = 7) | (k = 11)
    let dlo = dref - dcp
    let dhi = dref + dcp
  end
  let res = 6e-6
  if (k = 1) | (k = 2) | (k = 5) | (k = 6) | (k = 8) | (k = 9)
    let res = 16e-6
  end
  if k = 0
    let wlo = -64e-3
    let whi = 64e-3
  end
  if k = 1
    let wlo = trips[0] + 31*0.2e-3
    let whi = trips[0] + 31*3.2e-3
  end
  if k = 2
    let wlo = trips[0] - (trips[1] - trips[0])*32/31 - 3e-3
    let whi = trips[0] - (trips[1] - trips[0])*32/31 + 3e-3
  end
  if k = 3
    let s = (trips[1] - trips[2])/63
    let wlo = trips[2] + 15*s - 1.5e-3
    let whi = trips[2] + 15*s + 1.5e-3
  end
  if (k = 4) | (k = 11)
    let wlo = trips[k - 1] - 0.5*s
    let whi = trips[k - 1] + 2.5*s
  end
  if k = 5
    let wlo = trips[0] - 16*0.6*s
    let whi = trips[0] - 16*0.4*s
  end
  if k = 6
    let wlo = (trips[5] + trips[0])/2 - 1e-3
    let whi = (trips[5] + trips[0])/2 + 1e-3
  end
  if k = 7
    let wlo = trips[0] - 2.5*s
    let whi = trips[0] + 0.5*s
  end
  if k = 8
    let wlo = trips[0] + (trips[0] - trips[5])/2 - 1e-3
    let whi = trips[0] + (trips[0] - trips[5])/2 + 1e-3
  end
  if k = 9
    let wlo = trips[0] + 15*(trips[0] - trips[5])/16 - 1.5e-3
    let whi = trips[0] + 15*(trips[0] - trips[5])/16 + 1.5e-3
  end
  if k = 10
    let wlo = trips[0] + 15*s - 1.5e-3
    let whi = trips[0] + 15*s + 1.5e-3
  end
  if redo > 0
    let dlo = -mg
    let dhi = mg
  end
  * the code, changed with the next input
  alter Vt5 dc = vh*(floor(c/32) - 2*floor(c/64))
  alter Vt4 dc = vh*(floor(c/16) - 2*floor(c/32))
  alter Vt3 dc = vh*(floor(c/8) - 2*floor(c/16))
  alter Vt2 dc = vh*(floor(c/4) - 2*floor(c/8))
  alter Vt1 dc = vh*(floor(c/2) - 2*floor(c/4))
  alter Vt0 dc = vh*(c - 2*floor(c/2))
  alter Vf4 dc = vh*(floor(f/16) - 2*floor(f/32))
  alter Vf3 dc = vh*(floor(f/8) - 2*floor(f/16))
  alter Vf2 dc = vh*(floor(f/4) - 2*floor(f/8))
  alter Vf1 dc = vh*(floor(f/2) - 2*floor(f/4))
  alter Vf0 dc = vh*(f - 2*floor(f/2))
  * T1, T0: the trip points after a 1 and after a 0, each bracketed; g: a bound set by a decision
  let lo1 = wlo
  let hi1 = whi
  let lo0 = wlo
  let hi0 = whi
  let g1l = 0
  let g1h = 0
  let g0l = 0
  let g0h = 0
  let nx = 0
  let np = 0
  let wk = wx
  let fe = 2*res
  let x = (wlo + whi)/2
  * a point's first decisions only set the context of the next: one, three after an input step
  * over 1 mV, five over 5 mV (the input's slow settling, design notes, item 70)
  let first = 1
  if abs((wlo + whi)/2 - xold) > 1e-3
    let first = 3
  end
  if abs((wlo + whi)/2 - xold) > 5e-3
    let first = 5
  end
  let done = 0
  while done = 0
    * next input: from the falling edge, 50 ps
    let b = x/2
    if started = 0
      alter @Vdp[pwl] = [ 0 $&b 1 $&b ]
      alter @Vdn[pwl] = [ 0 $&b 1 $&b ]
      stop when time > $&tr
      tran 100p 4u
      let started = 1
    else
      let tn = tr + 50e-12
      let t1 = tn + 50e-12
      let a = xold/2
      alter @Vdp[pwl] = [ 0 $&a $&tn $&a $&t1 $&b ]
      alter @Vdn[pwl] = [ 0 $&a $&tn $&a $&t1 $&b ]
      delete all
      let tr = tr + 5e-9
      stop when time > $&tr
      resume
    end
    let xold = x
    let nd = nd + 1
    if time[length(time)-1] < tr
      echo "trim: the transient ended before decision $&nd"
      let ok = 0
    end
    let d = 0
    if v(out)[length(v(out))-1] > vth
      let d = 1
    end
    * a decision after a 1 bounds T1, and T0 through dlo <= T0 - T1 <= dhi; after a 0 the reverse;
    * none once its context's bracket is closed (a filler)
    let u = 0
    if (first = 0) & (((p = 1) & (hi1 - lo1 > res)) | ((p = 0) & (hi0 - lo0 > res)))
      let u = 1
    end
    if (u = 1) & (p = 1) & (d = 1)
      if x < hi1
        let hi1 = x
        let g1h = 1
      end
      if x + dhi < hi0
        let hi0 = x + dhi
        let g0h = 0
      end
    end
    if (u = 1) & (p = 1) & (d = 0)
      if x > lo1
        let lo1 = x
        let g1l = 1
      end
      if x + dlo > lo0
        let lo0 = x + dlo
        let g0l = 0
      end
    end
    if (u = 1) & (p = 0) & (d = 1)
      if x < hi0
        let hi0 = x
        let g0h = 1
      end
      if x - dlo < hi1
        let hi1 = x - dlo
        let g1h = 0
      end
    end
    if (u = 1) & (p = 0) & (d = 0)
      if x > lo0
        let lo0 = x
        let g0l = 1
      end
      if x - dhi > lo1
        let lo1 = x - dhi
        let g1l = 0
      end
    end
    if first > 0
      let first = first - 1
    end
    let p = d
    * a bracket closed on a bound that no decision of its own context set: widened there, twice
    * as far each time
    if (hi1 - lo1 <= res) & (g1h = 0)
      let hi1 = lo1 + wk
      let wk = 2*wk
      let nx = nx + 1
    end
    if (hi1 - lo1 <= res) & (g1l = 0)
      let lo1 = hi1 - wk
      let wk = 2*wk
      let nx = nx + 1
    end
    if (hi0 - lo0 <= res) & (g0h = 0)
      let hi0 = lo0 + wk
      let wk = 2*wk
      let nx = nx + 1
    end
    if (hi0 - lo0 <= res) & (g0l = 0)
      let lo0 = hi0 - wk
      let wk = 2*wk
      let nx = nx + 1
    end
    let np = np + 1
    if nx > 8
      echo "trim: code $&c fine $&f: no trip point within its window and 8 widenings"
      let ok = 0
    end
    if np > 120
      echo "trim: code $&c fine $&f: no trip point after 120 decisions"
      let ok = 0
    end
    * next: the search that the last decision's context serves, or a filler just outside the
    * closed bracket, four times further each time it repeats
    if (hi1 - lo1 <= res) & (hi0 - lo0 <= res)
      let done = 1
    end
    if p = 1
      let x = (lo1 + hi1)/2
      if hi1 - lo1 <= res
        let x = lo1 - fe
        let fe = 4*fe
      else
        let fe = 2*res
      end
    else
      let x = (lo0 + hi0)/2
      if hi0 - lo0 <= res
        let x = hi0 + fe
        let fe = 4*fe
      else
        let fe = 2*res
      end
    end
    if first > 0
      let x = (wlo + whi)/2
    end
    if ok = 0
      let done = 1
    end
  end
  * running trip point: the mean of T1 and T0; a bound on T0 - T1 that held the result is redone
  let trips[k] = (lo1 + hi1 + lo0 + hi0)/4
  let mems[k] = (lo0 + hi0 - lo1 - hi1)/2
  let redo = 0
  if ((mems[k] < dlo + res) | (mems[k] > dhi - res)) & (dhi < mg)
    let redo = 1
  end
  if (mems[k] < 2*res - mg) | (mems[k] > mg - 2*res)
    echo "trim: code $&c fine $&f: trip points after a 1 and after a 0 more than 2 mV apart"
    let ok = 0
  end
  if redo = 0
    let tk = 1000*trips[k]
    let mk = 1e6*mems[k]/2
    if f = 16
      echo "trip_mv_code_$&c = $&tk"
      echo "memory_uv_code_$&c = $&mk"
    else
      echo "trip_mv_fine_$&f = $&tk"
      echo "memory_uv_fine_$&f = $&mk"
    end
    let k = k + 1
  end
end
echo "trim_decisions = $&nd"
if ok > 0
  let s_avg = 1000*(trips[1] - trips[2])/63
  let s15 = 1000*(trips[4] - trips[3])
  let s31 = 1000*(trips[0] - trips[7])
  let s47 = 1000*(trips[11] - trips[10])
  let s_fine = 1000*(trips[9] - trips[5])/31
  let r_fine = s_fine/s_avg
  echo "trim_step_mv = $&s_avg"
  echo "trim_step_mv = $&s15"
  echo "trim_step_mv = $&s31"
  echo "trim_step_mv = $&s47"
  echo "fine_step_mv = $&s_fine"
  echo "fine_ratio = $&r_fine"
else
  echo "trim: no trim_step_mv, fine_step_mv or fine_ratio"
end
.endc
.end
