ristrim calgap bench: the signal's trip point at the code that calibration finds
* The calibration finds its code with both comparator inputs at VCM through the front end's
* calibration legs; the signal reaches the comparator through the signal switches and the
* 1 kOhm source. Whatever differs between the two paths (the switches' mismatch acting on the
* input pair's kick; the input impedance through which the kick of FN and FP feeds back) is an
* offset that the code does not remove. This deck runs the search of
* the calibration logic on transistors, without its votes (a noiseless transient gives the same
* decision every time): CAL = 1, code 32, each bit from 5 down kept if one decision is 1. Then
* CAL = 0, the code held, and a binary search of the signal's trip point (design review R7).
* Prints cal_code, cal_trip_signed_mv and cal_trip_mv (its magnitude): a few seconds a sample,
* against minutes for the channel bench.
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
Vdp sp cms dc 0
Vdn cms sn dc 0
Rsp sp inp 1k
Rsn sn inn 1k
* the clock: one rising edge at 2.5 ns (50 ps edges); the decision is read at 4.9 ns
Vclk clk_s 0 PULSE(0 {vddd} 2.5n 50p 50p 2.45n 5n)
* the logic's levels: CAL = 1 and the code set by the search below, comparator enabled, the SR
* latch cleared in the first 1 ns
Ven en_s 0 {vddd}
Vcal cal_s 0 {vddd}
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
* trip searches resolve microvolts on nodes that swing the supply: at the default reltol (1e-3)
* a trip point moved by up to 2 mV between maximum steps of 100 and 50 ps; at 1e-5 by 20 uV
option reltol=1e-5
* vectors made before the first analysis live in the constant plot and outlive each `destroy`
let vth = 0
let vh = 0
let c = 0
let b = 32
let lo = -0.04
let hi = 0.04
let x = 0
let n = 0
let dlo = 0
let dhi = 0
op
let vth = v(vdda)/2
let vh = v(vddd)
destroy
* calibration: one decision a bit, keep the bit when the decision is 1
while b >= 1
  let c = c + b
  alter Vt5 dc = vh*(floor(c/32) - 2*floor(c/64))
  alter Vt4 dc = vh*(floor(c/16) - 2*floor(c/32))
  alter Vt3 dc = vh*(floor(c/8) - 2*floor(c/16))
  alter Vt2 dc = vh*(floor(c/4) - 2*floor(c/8))
  alter Vt1 dc = vh*(floor(c/2) - 2*floor(c/4))
  alter Vt0 dc = vh*(c - 2*floor(c/2))
  tran 100p 5n
  if v(out)[length(v(out))-1] < vth
    let c = c - b
  end
  destroy
  let b = floor(b/2)
end
alter Vt5 dc = vh*(floor(c/32) - 2*floor(c/64))
alter Vt4 dc = vh*(floor(c/16) - 2*floor(c/32))
alter Vt3 dc = vh*(floor(c/8) - 2*floor(c/16))
alter Vt2 dc = vh*(floor(c/4) - 2*floor(c/8))
alter Vt1 dc = vh*(floor(c/2) - 2*floor(c/4))
alter Vt0 dc = vh*(c - 2*floor(c/2))
echo "cal_code = $&c"
* signal mode at that code: the ends must give 0 and 1, then the binary search
alter Vcal dc = 0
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
if (dlo < vth) & (dhi > vth)
  while n < 14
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
  let x = 1000*(lo + hi)/2
  echo "cal_trip_signed_mv = $&x"
  let x = abs(x)
  echo "cal_trip_mv = $&x"
else
  echo "calgap: trip point outside +-40 mV (OUT $&dlo V at -40 mV, $&dhi V at +40 mV): no value"
end
.endc
.end
