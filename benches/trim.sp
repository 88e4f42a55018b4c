ristrim trim bench: trip points across the code range, the trim step and its major carries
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
* common mode and signal sources
Vcm cms 0 {vcm}
Rvcm cms vcmp 200
Vdp sp cms dc 0
Vdn cms sn dc 0
Rsp sp inp 1k
Rsn sn inn 1k
* one rising edge at 2.5 ns
Vclk clk_s 0 PULSE(0 {vddd} 2.5n 50p 50p 2.45n 5n)
* code set below, CAL = 0, SR latch cleared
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
* made before any plot: they survive destroy
let vth = 0
let vh = 0
* (main, fine) codes: the main code's range at fine 16, then the fine code's range at main 32
let codes = vector(12)
let fines = vector(12)
let codes[0] = 0
let codes[1] = 15
let codes[2] = 16
let codes[3] = 31
let codes[4] = 32
let codes[5] = 47
let codes[6] = 48
let codes[7] = 63
let codes[8] = 32
let codes[9] = 32
let codes[10] = 32
let codes[11] = 32
let fines = 0*fines + 16
let fines[8] = 0
let fines[9] = 8
let fines[10] = 24
let fines[11] = 31
let trips = vector(12)
let ok = 1
let k = 0
let c = 0
let f = 0
let lo = 0
let hi = 0
let x = 0
let n = 0
let dlo = 0
let dhi = 0
let tk = 0
op
let vh = v(vddd)
let vth = v(vdda)/2
destroy
while k < 12
  let c = codes[k]
  let f = fines[k]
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
  let lo = -0.1
  let hi = 0.1
  alter Vdp dc = lo/2
  alter Vdn dc = lo/2
  tran 100p 5n
  let dlo = v(out)[length(v(out))-1]
  destroy
  alter Vdp dc = hi/2
  alter Vdn dc = hi/2
  tran 100p 5n
  let dhi = v(out)[length(v(out))-1]
  destroy
  if (dlo > vth) | (dhi < vth)
    echo "trim: code $&c fine $&f: trip point outside +-100 mV (OUT $&dlo V at -100 mV, $&dhi V at +100 mV)"
    let ok = 0
  end
  let n = 0
  while n < 16
    let x = (lo + hi)/2
    alter Vdp dc = x/2
    alter Vdn dc = x/2
    tran 100p 5n
    if v(out)[length(v(out))-1] > vth
      let hi = x
    else
      let lo = x
    end
    destroy
    let n = n + 1
  end
  let trips[k] = 1000*(lo + hi)/2
  let tk = trips[k]
  if k < 8
    echo "trip_mv_code_$&c = $&tk"
  else
    echo "trip_mv_fine_$&f = $&tk"
  end
  let k = k + 1
end
if ok > 0
  let s_avg = (trips[7] - trips[0])/63
  let s15 = trips[2] - trips[1]
  let s31 = trips[4] - trips[3]
  let s47 = trips[6] - trips[5]
  let s_fine = (trips[11] - trips[8])/31
  let r_fine = s_fine/s_avg
  echo "trim_step_mv = $&s_avg"
  echo "trim_step_mv = $&s15"
  echo "trim_step_mv = $&s31"
  echo "trim_step_mv = $&s47"
  echo "fine_step_mv = $&s_fine"
  echo "fine_ratio = $&r_fine"
else
  echo "trim: a trip point lay outside the search range: no trim_step_mv, fine_step_mv or fine_ratio"
end
.endc
.end
