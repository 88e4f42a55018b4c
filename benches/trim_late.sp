ristrim trim-late bench: the trip point after a code change shortly before the decision
.param tlead=1.5n
.param ref=0
.param up=1
.include analog/ristrim_analog.sp
* block copies, dropped by signoff
.include analog/ristrim_frontend.sp
.include analog/ristrim_clkdrv.sp
.include analog/ristrim_core.sp
.include analog/ristrim_srlatch.sp
.include benches/ristrim_fixture.sp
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
* CAL = 0, SR latch cleared
Ven en_s 0 {vddd}
Vcal cal_s 0 0
Vsrr srr_s 0 PWL(0 {vddd} 1n {vddd} 1.05n 0)
* code 31 to 32 (up) or back, early (ref) or late
Vt5 t5_s 0 PWL(0 {vddd*(1-up)} {ref*0.2n+(1-ref)*(2.5n-tlead)} {vddd*(1-up)} {ref*0.2n+(1-ref)*(2.5n-tlead)+50p} {vddd*up})
Vt4 t4_s 0 PWL(0 {vddd*up} {ref*0.2n+(1-ref)*(2.5n-tlead)} {vddd*up} {ref*0.2n+(1-ref)*(2.5n-tlead)+50p} {vddd*(1-up)})
Vt3 t3_s 0 PWL(0 {vddd*up} {ref*0.2n+(1-ref)*(2.5n-tlead)} {vddd*up} {ref*0.2n+(1-ref)*(2.5n-tlead)+50p} {vddd*(1-up)})
Vt2 t2_s 0 PWL(0 {vddd*up} {ref*0.2n+(1-ref)*(2.5n-tlead)} {vddd*up} {ref*0.2n+(1-ref)*(2.5n-tlead)+50p} {vddd*(1-up)})
Vt1 t1_s 0 PWL(0 {vddd*up} {ref*0.2n+(1-ref)*(2.5n-tlead)} {vddd*up} {ref*0.2n+(1-ref)*(2.5n-tlead)+50p} {vddd*(1-up)})
Vt0 t0_s 0 PWL(0 {vddd*up} {ref*0.2n+(1-ref)*(2.5n-tlead)} {vddd*up} {ref*0.2n+(1-ref)*(2.5n-tlead)+50p} {vddd*(1-up)})
.save v(out) v(vdda) v(vddd) v(clk) v(trim0)
.control
set num_threads=1
* the default reltol moves the trip point by up to 2 mV
option reltol=1e-5
* made before any plot: they survive destroy
let vth = 0
let vh = 0
let lead = 0
let trips = vector(4)
let k = 0
let lo = 0
let hi = 0
let x = 0
let n = 0
let dlo = 0
let dhi = 0
let ok = 1
let err = 0
op
let vth = v(vdda)/2
let vh = v(vddd)/2
destroy
* k: ref up, late up, ref down, late down
while k < 4
  if k < 2
    alterparam up = 1
  else
    alterparam up = 0
  end
  if (k = 0) | (k = 2)
    alterparam ref = 1
  else
    alterparam ref = 0
  end
  reset
  let lo = -0.1
  let hi = 0.1
  alter Vdp dc = lo/2
  alter Vdn dc = lo/2
  tran 20p 5n
  let dlo = v(out)[length(v(out))-1]
  if k = 1
    meas tran tsw0 when v(trim0)=vh fall=1
    meas tran tck when v(clk)=vh rise=1
    let lead = (tck - tsw0)*1e9
    echo "lead_ns = $&lead"
  end
  destroy
  alter Vdp dc = hi/2
  alter Vdn dc = hi/2
  tran 100p 5n
  let dhi = v(out)[length(v(out))-1]
  destroy
  if (dlo > vth) | (dhi < vth)
    echo "trim_late: search $&k: trip point outside +-100 mV"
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
  let k = k + 1
end
if ok > 0
  let err = trips[1] - trips[0]
  echo "late_trip_err_mv = $&err"
  let err = trips[3] - trips[2]
  echo "late_trip_err_mv = $&err"
else
  echo "trim_late: a trip point lay outside the search range: no late_trip_err_mv"
end
.endc
.end
