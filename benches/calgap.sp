ristrim calgap bench: the signal's trip point at the code that calibration finds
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
Vdp sp cms dc 0
Vdn cms sn dc 0
Rsp sp inp 1k
Rsn sn inn 1k
* one rising edge at 2.5 ns
Vclk clk_s 0 PULSE(0 {vddd} 2.5n 50p 50p 2.45n 5n)
* CAL = 1, code from the search, SR latch cleared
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
* the default reltol moves the trip point by up to 2 mV
option reltol=1e-5
* made before any plot: they survive destroy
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
* search: one decision a bit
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
* signal trip at that code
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
