ristrim memory bench: trip points of a decision after a 1 and after a 0, at code 32
.include analog/ristrim_analog.sp
.include benches/ristrim_fixture.sp
* the analog top first (design review R5)
xdut inp inn vcmp clk cmp_en cal trim5 trim4 trim3 trim2 trim1 trim0 ftrim4 ftrim3 ftrim2 ftrim1 ftrim0 sr_rst out vdda 0 ristrim_analog
xfix clk_s en_s cal_s t5_s t4_s t3_s t2_s t1_s t0_s vddd 0 0 0 0 srr_s clk cmp_en cal trim5 trim4 trim3 trim2 trim1 trim0 ftrim4 ftrim3 ftrim2 ftrim1 ftrim0 sr_rst out vddd 0 ristrim_fixture
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* common mode through 200 Ohm
Vcm cms 0 {vcm}
Rvcm cms vcmp 200
* each leg: the trial (dc, set by alter) plus the first decision's input (pwl, set by alter)
Vdp sp xp dc 0
Vqp xp cms PWL(0 0 1 0)
Vdn xn sn dc 0
Vqn cms xn PWL(0 0 1 0)
Rsp sp inp 1k
Rsn sn inn 1k
* clock: rising at 2.5 ns + k 5 ns
Vclk clk_s 0 PULSE(0 {vddd} 2.5n 50p 50p 2.45n 5n)
* code 32, CAL = 0, SR latch cleared in the first 1 ns
Ven en_s 0 {vddd}
Vcal cal_s 0 0
Vt5 t5_s 0 {vddd}
Vt4 t4_s 0 0
Vt3 t3_s 0 0
Vt2 t2_s 0 0
Vt1 t1_s 0 0
Vt0 t0_s 0 0
Vsrr srr_s 0 PWL(0 {vddd} 1n {vddd} 1.05n 0)
.save v(out) v(vdda)
.control
set num_threads=1
option reltol=1e-5
let vth = 0
let m = 0
let pre = 0
let tstop = 0
let lo = 0
let hi = 0
let x = 0
let n = 0
let d1 = 0
let q = 0
let ok = 1
let trips = vector(3)
op
let vth = v(vdda)/2
destroy
* mode 0: a first decision (rising edge at 2.5 ns, OUT read at 4.9 ns); modes 1 and 2: the
* decision at 7.5 ns (read at 9.9 ns) after one at 2.5 ns on +20 mV (a 1) or -20 mV (a 0),
* the first input removed 1.5 ns after its edge, 3.5 ns (ten input time constants) before
* the second; 20 halvings of +-40 mV (0.08 uV)
while m < 3
  let pre = 0
  let tstop = 4.9e-9
  if m = 1
    let pre = trips[0]/1000 + 0.02
    let tstop = 9.9e-9
  end
  if m = 2
    let pre = trips[0]/1000 - 0.02
    let tstop = 9.9e-9
  end
  let lo = -0.04
  let hi = 0.04
  let n = -2
  while n < 20
    let x = (lo + hi)/2
    if n = -2
      let x = lo
    end
    if n = -1
      let x = hi
    end
    alter Vdp dc = x/2
    alter Vdn dc = x/2
    let q = 0
    if m > 0
      let q = (pre - x)/2
    end
    alter @Vqp[pwl] = [ 0 $&q 4n $&q 4.05n 0 ]
    alter @Vqn[pwl] = [ 0 $&q 4n $&q 4.05n 0 ]
    tran 100p $&tstop
    if m > 0
      let d1 = v(out)[floor(mean(time lt 4.9e-9)*length(time) + 0.5)]
      if (m = 1) & (d1 < vth)
        let ok = 0
      end
      if (m = 2) & (d1 > vth)
        let ok = 0
      end
    end
    if n = -2
      if v(out)[length(v(out))-1] > vth
        let ok = 0
      end
    end
    if n = -1
      if v(out)[length(v(out))-1] < vth
        let ok = 0
      end
    end
    if n > -1
      if v(out)[length(v(out))-1] > vth
        let hi = x
      else
        let lo = x
      end
    end
    destroy
    let n = n + 1
  end
  let trips[m] = 1000*(lo + hi)/2
  let m = m + 1
end
if ok > 0
  let t0 = trips[0]
  let t1 = trips[1]
  let t2 = trips[2]
  let mem = 1e3*abs(t1 - t2)/2
  let rep = 1e3*(t2 - t1)/2
  let shift = 1e3*((t1 + t2)/2 - t0)
  echo "trip_first_mv = $&t0"
  echo "trip_after_one_mv = $&t1"
  echo "trip_after_zero_mv = $&t2"
  echo "memory_repeat_uv = $&rep"
  echo "after_decision_shift_uv = $&shift"
  echo "memory_uv = $&mem"
else
  echo "memory: a trip point outside +-40 mV, or a first decision other than its input's: no value"
end
.endc
.end
