ristrim delay against overdrive: clock to OUT from 3 nV to 100 mV beyond the trip point
.include analog/ristrim_analog.sp
.include benches/ristrim_fixture.sp
* analog top first
xdut inp inn vcmp clk cmp_en cal trim5 trim4 trim3 trim2 trim1 trim0 ftrim4 ftrim3 ftrim2 ftrim1 ftrim0 sr_rst out vdda 0 ristrim_analog
xfix clk_s en_s cal_s t5_s t4_s t3_s t2_s t1_s t0_s vddd 0 0 0 0 srr_s clk cmp_en cal trim5 trim4 trim3 trim2 trim1 trim0 ftrim4 ftrim3 ftrim2 ftrim1 ftrim0 sr_rst out vddd 0 ristrim_fixture
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* common mode through 200 Ohm
Vcm cms 0 {vcm}
Rvcm cms vcmp 200
* trip (dc) plus overdrive (pulse)
Vdp sp xp dc 0
Vqp xp cms PULSE(0 0 5n 50p 50p 4.95n 10n)
Vdn xn sn dc 0
Vqn cms xn PULSE(0 0 5n 50p 50p 4.95n 10n)
Rsp sp inp 1k
Rsn sn inn 1k
* rising at 2.5 ns + k 5 ns
Vclk clk_s 0 PULSE(0 {vddd} 2.5n 50p 50p 2.45n 5n)
* code 32, CAL = 0, SR latch cleared
Ven en_s 0 {vddd}
Vcal cal_s 0 0
Vt5 t5_s 0 {vddd}
Vt4 t4_s 0 0
Vt3 t3_s 0 0
Vt2 t2_s 0 0
Vt1 t1_s 0 0
Vt0 t0_s 0 0
Vsrr srr_s 0 PWL(0 {vddd} 1n {vddd} 1.05n 0)
.save v(out) v(vdda) v(clk)
.control
set num_threads=1
option reltol=1e-5
let vth = 0
let lo = -0.04
let hi = 0.04
let dlo = 0
let dhi = 0
let x = 0
let n = 0
let k = 0
let od = 0
let h = 0
let tr = 0
let tf = 0
* overdrives, V
let ods = vector(14)
let ods[0] = 3e-9
let ods[1] = 1e-8
let ods[2] = 1e-7
let ods[3] = 1e-6
let ods[4] = 1e-5
let ods[5] = 1e-4
let ods[6] = 1e-3
let ods[7] = 2e-3
let ods[8] = 5e-3
let ods[9] = 1e-2
let ods[10] = 2e-2
let ods[11] = 5e-2
let ods[12] = 1e-1
let ods[13] = 3e-4
op
let vth = v(vdda)/2
destroy
* trip point to 5 pV
alter Vdp dc = lo/2
alter Vdn dc = lo/2
tran 20p 7.4n
let dlo = v(out)[length(v(out))-1]
destroy
alter Vdp dc = hi/2
alter Vdn dc = hi/2
tran 20p 7.4n
let dhi = v(out)[length(v(out))-1]
destroy
if (dlo < vth) & (dhi > vth)
  while n < 34
    let x = (lo + hi)/2
    alter Vdp dc = x/2
    alter Vdn dc = x/2
    tran 20p 7.4n
    if v(out)[length(v(out))-1] > vth
      let hi = x
    else
      let lo = x
    end
    destroy
    let n = n + 1
  end
  let x = 1e3*(lo + hi)/2
  echo "trip_mv = $&x"
  let x = 1e9*(hi - lo)
  echo "trip_bracket_nv = $&x"
  alter Vdp dc = hi/2
  alter Vdn dc = hi/2
  while k < length(ods)
    let od = ods[k]
    let h = od/2
    if od < 1e-3
* above the trip by od
      alter @Vqp[pulse] = [ $&h $&h 5n 50p 50p 4.95n 10n ]
      alter @Vqn[pulse] = [ $&h $&h 5n 50p 50p 4.95n 10n ]
      tran 20p 7.4n
      meas tran tr trig v(clk) val=$&vth rise=1 targ v(out) val=$&vth rise=1
      meas tran os find v(out) at=5n
      meas tran of find v(out) at=7.35n
      let tr = tr*1e9
      let x = od*1e3
      echo "overdrive: od_mv = $&x rise_ns = $&tr"
      echo "balance: above by $&x mV: OUT $&os V at the sampling edge (5 ns), $&of V at 7.35 ns"
      destroy
* below the trip by od
      alter Vdp dc = lo/2
      alter Vdn dc = lo/2
      alter @Vqp[pulse] = [ -$&h -$&h 5n 50p 50p 4.95n 10n ]
      alter @Vqn[pulse] = [ -$&h -$&h 5n 50p 50p 4.95n 10n ]
      tran 20p 7.4n
      meas tran os find v(out) at=5n
      meas tran of find v(out) at=7.35n
      echo "balance: below by $&x mV: OUT $&os V at the sampling edge (5 ns), $&of V at 7.35 ns"
      alter Vdp dc = hi/2
      alter Vdn dc = hi/2
    else
* rise, fall, rise
      alter @Vqp[pulse] = [ $&h -$&h 5n 50p 50p 4.95n 10n ]
      alter @Vqn[pulse] = [ $&h -$&h 5n 50p 50p 4.95n 10n ]
      tran 20p 15n
      meas tran tr trig v(clk) val=$&vth rise=1 targ v(out) val=$&vth rise=1
      meas tran tf trig v(clk) val=$&vth rise=2 targ v(out) val=$&vth fall=1
      let tr = tr*1e9
      let tf = tf*1e9
      let x = od*1e3
      echo "overdrive: od_mv = $&x rise_ns = $&tr fall_ns = $&tf"
    end
    destroy
    let k = k + 1
  end
else
  echo "delay_overdrive: trip point outside +-40 mV (OUT $&dlo V at -40 mV, $&dhi V at +40 mV): no value"
end
.endc
.end
