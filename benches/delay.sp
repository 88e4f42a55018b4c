ristrim delay bench: clock-to-output delay 1 mV beyond the trip point, both edges
.include analog/ristrim_analog.sp
.include benches/ristrim_fixture.sp
* analog top first
xdut inp inn vcmp clk cmp_en cal trim5 trim4 trim3 trim2 trim1 trim0 ftrim4 ftrim3 ftrim2 ftrim1 ftrim0 sr_rst out vdda 0 ristrim_analog
xfix clk_s en_s cal_s t5_s t4_s t3_s t2_s t1_s t0_s vddd 0 0 0 0 srr_s clk cmp_en cal trim5 trim4 trim3 trim2 trim1 trim0 ftrim4 ftrim3 ftrim2 ftrim1 ftrim0 sr_rst out vddd 0 ristrim_fixture
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* common mode and signal sources
Vcm cms 0 {vcm}
Rvcm cms vcmp 200
* search level, then a square wave
Vdp sp cms PULSE(0 0 5n 50p 50p 4.95n 10n)
Vdn cms sn PULSE(0 0 5n 50p 50p 4.95n 10n)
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
* the default reltol moves the trip point by up to 2 mV
option reltol=1e-5
* made before any plot: they survive destroy
let vth = 0
let lo = -0.04
let hi = 0.04
let dlo = 0
let dhi = 0
let x = 0
let n = 0
let a = 0
let b = 0
op
let vth = v(vdda)/2
destroy
let x = lo/2
alter @Vdp[pulse] = [ $&x $&x 5n 50p 50p 4.95n 10n ]
alter @Vdn[pulse] = [ $&x $&x 5n 50p 50p 4.95n 10n ]
tran 100p 5n
let dlo = v(out)[length(v(out))-1]
destroy
let x = hi/2
alter @Vdp[pulse] = [ $&x $&x 5n 50p 50p 4.95n 10n ]
alter @Vdn[pulse] = [ $&x $&x 5n 50p 50p 4.95n 10n ]
tran 100p 5n
let dhi = v(out)[length(v(out))-1]
destroy
if (dlo < vth) & (dhi > vth)
  while n < 14
    let x = (lo + hi)/4
    alter @Vdp[pulse] = [ $&x $&x 5n 50p 50p 4.95n 10n ]
    alter @Vdn[pulse] = [ $&x $&x 5n 50p 50p 4.95n 10n ]
    tran 100p 5n
    if v(out)[length(v(out))-1] > vth
      let hi = 2*x
    else
      let lo = 2*x
    end
    destroy
    let n = n + 1
  end
  let x = 1000*(lo + hi)/2
  echo "delay: trip point at code 32: $&x mV"
* trip + 1 mV, - 1 mV, + 1 mV
  let a = ((lo + hi)/2 + 0.001)/2
  let b = ((lo + hi)/2 - 0.001)/2
  alter @Vdp[pulse] = [ $&a $&b 5n 50p 50p 4.95n 10n ]
  alter @Vdn[pulse] = [ $&a $&b 5n 50p 50p 4.95n 10n ]
  tran 100p 15n
  meas tran delay_rise trig v(clk) val=$&vth rise=1 targ v(out) val=$&vth rise=1
  meas tran delay_fall trig v(clk) val=$&vth rise=2 targ v(out) val=$&vth fall=1
  meas tran delay_rise2 trig v(clk) val=$&vth rise=3 targ v(out) val=$&vth rise=2
  let d1 = delay_rise*1e9
  let d2 = delay_fall*1e9
  let d3 = delay_rise2*1e9
  echo "delay: second rising edge $&d3 ns"
  echo "delay_ns = $&d1"
  echo "delay_ns = $&d2"
else
  echo "delay: trip point outside +-40 mV (OUT $&dlo V at -40 mV, $&dhi V at +40 mV): no value"
end
.endc
.end
