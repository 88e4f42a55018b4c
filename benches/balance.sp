ristrim balance bench: a ramp of 5 uV a decision about the trip point at code 32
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
* each leg: the trip point (dc, set by alter) plus the ramp, 0 over the first cycle, then
* -200 uV at the rising edge at 7.5 ns to +200 uV at 407.5 ns: 81 decisions 5 uV apart
Vdp sp xp dc 0
Vrp xp cms PWL(0 0 5.5n 0 6n -100u 7.5n -100u 407.5n 100u)
Vdn xn sn dc 0
Vrn cms xn PWL(0 0 5.5n 0 6n -100u 7.5n -100u 407.5n 100u)
Rsp sp inp 1k
Rsn sn inn 1k
* differential input probe (bench only)
Evin vin 0 sp sn 1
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
.save v(out) v(vdda) v(clk) v(vin) v(xdut.outp) v(xdut.outn)
.control
set num_threads=1
* search and ramp at 1e-5: the ramp at 1e-4 turned 10 uV (two steps) away at slow_cold
option reltol=1e-5
set wr_singlescale
set wr_vecnames
let vth = 0
let lo = -0.04
let hi = 0.04
let dlo = 0
let dhi = 0
let x = 0
let n = 0
let trip = 0
op
let vth = v(vdda)/2
destroy
* trip point of a first decision (rising edge at 2.5 ns, OUT read at 4.9 ns): 20 halvings
alter Vdp dc = lo/2
alter Vdn dc = lo/2
tran 100p 4.9n
let dlo = v(out)[length(v(out))-1]
destroy
alter Vdp dc = hi/2
alter Vdn dc = hi/2
tran 100p 4.9n
let dhi = v(out)[length(v(out))-1]
destroy
if (dlo < vth) & (dhi > vth)
  while n < 20
    let x = (lo + hi)/2
    alter Vdp dc = x/2
    alter Vdn dc = x/2
    tran 100p 4.9n
    if v(out)[length(v(out))-1] > vth
      let hi = x
    else
      let lo = x
    end
    destroy
    let n = n + 1
  end
  let trip = 1000*(lo + hi)/2
  echo "trip_mv = $&trip"
* the ramp about it; the last decision's period ends at 412.5 ns
  let x = (lo + hi)/2
  alter Vdp dc = x/2
  alter Vdn dc = x/2
  tran 100p 412n
  wrdata balance.dat v(clk) v(out) v(vin) v(xdut.outp) v(xdut.outn)
else
  echo "balance: trip point outside +-40 mV (OUT $&dlo V at -40 mV, $&dhi V at +40 mV): no ramp"
end
.endc
.end
