ristrim delay bench: clock-to-output delay 1 mV beyond the trip point, both edges
* Architecture, Benches (delay): the trip point at code 32 by a binary search (one decision a
* trial, design review R7), then the input alternates trip + 1 mV and trip - 1 mV, changing at
* each falling clock edge, so OUT toggles. Prints delay_ns for OUT rising and for OUT falling:
* the channel's CLK pin at 50 % (rising) to the OUT pin at 50 %.
.include analog/ristrim_analog.sp
.include benches/ristrim_fixture.sp
* the analog top first (design review R5)
xdut inp inn vcmp clk cmp_en cal trim5 trim4 trim3 trim2 trim1 trim0 ftrim4 ftrim3 ftrim2 ftrim1 ftrim0 sr_rst out vdda 0 ristrim_analog
xfix clk_s en_s cal_s t5_s t4_s t3_s t2_s t1_s t0_s vddd 0 0 0 0 srr_s clk cmp_en cal trim5 trim4 trim3 trim2 trim1 trim0 ftrim4 ftrim3 ftrim2 ftrim1 ftrim0 sr_rst out vddd 0 ristrim_fixture
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* bench reference: the common mode, 200 Ohm to the VCM pin; the signal from 1 kOhm in each leg
Vcm cms 0 {vcm}
Rvcm cms vcmp 200
* each leg: half the differential input; a constant during the search, a square wave after
Vdp sp cms PULSE(0 0 5n 50p 50p 4.95n 10n)
Vdn cms sn PULSE(0 0 5n 50p 50p 4.95n 10n)
Rsp sp inp 1k
Rsn sn inn 1k
* the clock: rising edges at 2.5 ns + k 5 ns (50 ps edges); a search decision is read at 4.9 ns
Vclk clk_s 0 PULSE(0 {vddd} 2.5n 50p 50p 2.45n 5n)
* the logic's levels: code 32, CAL = 0, comparator enabled, the SR latch cleared in the first 1 ns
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
* trip searches resolve microvolts on nodes that swing the supply: at the default reltol (1e-3)
* a trip point moved by up to 2 mV between maximum steps of 100 and 50 ps; at 1e-5 by 20 uV
option reltol=1e-5
* vectors made before the first analysis live in the constant plot and outlive each `destroy`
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
* +1 mV for the decisions at 2.5 and 12.5 ns, -1 mV for the one at 7.5 ns (each leg half)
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
