ristrim model bench, trips: the signal path's trip points at code 32 and with each bit flipped
.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/ristrim_analog.sp
.include @ROOT@/benches/ristrim_fixture.sp
* analog top first
xdut inp inn vcmp clk cmp_en cal trim5 trim4 trim3 trim2 trim1 trim0 ftrim4 ftrim3 ftrim2 ftrim1 ftrim0 sr_rst out vdda 0 ristrim_analog
xfix clk_s en_s cal_s t5_s t4_s t3_s t2_s t1_s t0_s vddd 0 0 0 0 srr_s clk cmp_en cal trim5 trim4 trim3 trim2 trim1 trim0 ftrim4 ftrim3 ftrim2 ftrim1 ftrim0 sr_rst out vddd 0 ristrim_fixture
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
Vsrr srr_s 0 PWL(0 {vddd} 1n {vddd} 1.05n 0)
.save v(out) v(vdda) v(vddd)
.control
set num_threads=1
* the default reltol moves the trip point by up to 2 mV
option reltol=1e-5
* made before any plot: they survive destroy
let vth = 0
let vh = 0
let fingerprint_uv = 0
* codes 32, 33, 34, 36, 40, 48, 0
let codes = vector(7)
let codes[0] = 32
let codes[1] = 33
let codes[2] = 34
let codes[3] = 36
let codes[4] = 40
let codes[5] = 48
let codes[6] = 0
let trips = vector(7)
let w = vector(6)
let k = 0
let c = 0
let lo0 = 0
let hi0 = 0
let lo = 0
let hi = 0
let x = 0
let d = 0
let movedlo = 0
let movedhi = 0
let found = 0
let tries = 0
let span = 0
let wpred = 0
let n = 0
let tk = 0
let ok = 1
let trials = 0
* fingerprint of the draw
op
let fingerprint_uv = @FINGERPRINT@
echo "fingerprint_uv = $&fingerprint_uv"
let vth = v(vdda)/2
let vh = v(vddd)
destroy
while k < 7
  let c = codes[k]
  alter Vt5 dc = vh*(floor(c/32) - 2*floor(c/64))
  alter Vt4 dc = vh*(floor(c/16) - 2*floor(c/32))
  alter Vt3 dc = vh*(floor(c/8) - 2*floor(c/16))
  alter Vt2 dc = vh*(floor(c/4) - 2*floor(c/8))
  alter Vt1 dc = vh*(floor(c/2) - 2*floor(c/4))
  alter Vt0 dc = vh*(c - 2*floor(c/2))
* bracket about the predicted trip
  if k = 0
    let lo0 = -0.02
    let hi0 = 0.02
  end
  if k = 1
    let lo0 = trips[0] + 0.0003
    let hi0 = trips[0] + 0.002
  end
  if k > 1
    let wpred = w[0]
    let n = 0
    while n < k - 1
      let wpred = wpred + w[n]
      let n = n + 1
    end
    if k < 6
      let lo0 = trips[0] + 0.96*wpred - 0.0002
      let hi0 = trips[0] + 1.04*wpred + 0.0002
    else
      let lo0 = trips[0] - 1.04*wpred - 0.0002
      let hi0 = trips[0] - 0.96*wpred + 0.0002
    end
  end
  let found = 0
  let tries = 0
  while (found < 1) & (tries < 6)
    let lo = lo0
    let hi = hi0
    let movedlo = 0
    let movedhi = 0
    while hi - lo > 2e-5
      let x = (lo + hi)/2
      alter Vdp dc = x/2
      alter Vdn dc = x/2
      tran 100p 5n
      let trials = trials + 1
      if v(out)[length(v(out))-1] > vth
        let hi = x
        let movedhi = 1
      else
        let lo = x
        let movedlo = 1
      end
      destroy
    end
    let found = 1
* unmoved edge: check beyond it
    if movedlo < 1
      alter Vdp dc = lo0/2
      alter Vdn dc = lo0/2
      tran 100p 5n
      let trials = trials + 1
      let d = v(out)[length(v(out))-1]
      destroy
      if d > vth
        let span = hi0 - lo0
        let hi0 = lo0
        let lo0 = lo0 - 2*span
        let found = 0
      end
    end
    if movedhi < 1
      alter Vdp dc = hi0/2
      alter Vdn dc = hi0/2
      tran 100p 5n
      let trials = trials + 1
      let d = v(out)[length(v(out))-1]
      destroy
      if d < vth
        let span = hi0 - lo0
        let lo0 = hi0
        let hi0 = hi0 + 2*span
        let found = 0
      end
    end
    let tries = tries + 1
  end
  let trips[k] = (lo + hi)/2
  let tk = 1000*trips[k]
  if found < 1
    echo "trips: code $&c: no trip point found near $&lo0 to $&hi0 V"
    let ok = 0
  else
    echo "trip_mv_code_$&c = $&tk"
  end
  if (k > 0) & (k < 6)
    let w[k-1] = trips[k] - trips[0]
  end
  if k = 6
    let w[5] = trips[0] - trips[6]
  end
  let k = k + 1
end
echo "trips_trials = $&trials"
if ok < 1
  echo "trips: a trip point was not found"
end
.endc
.end
