ristrim supply bench: VDDA current with the comparator stopped and running, at codes 0, 32 and 63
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
* +-50 mV: OUT toggles
Vdp sp cms PULSE(25m -25m 5n 50p 50p 4.95n 10n)
Vdn cms sn PULSE(25m -25m 5n 50p 50p 4.95n 10n)
Rsp sp inp 1k
Rsn sn inn 1k
* 200 MHz clock
Vclk clk_s 0 PULSE(0 {vddd} 2.5n 50p 50p 2.45n 5n)
* CMP_EN rises at 61 ns
Ven en_s 0 PWL(0 0 61n 0 61.05n {vddd})
* code set below, CAL = 0, SR latch cleared
Vcal cal_s 0 0
Vt5 t5_s 0 0
Vt4 t4_s 0 0
Vt3 t3_s 0 0
Vt2 t2_s 0 0
Vt1 t1_s 0 0
Vt0 t0_s 0 0
Vsrr srr_s 0 PWL(0 {vddd} 1n {vddd} 1.05n 0)
.save v(out) v(vddd) vdda#branch
.control
set num_threads=1
option reltol=1e-4
* made before any plot: they survive destroy
let vh = 0
let codes = vector(3)
let codes[0] = 0
let codes[1] = 32
let codes[2] = 63
let k = 0
let c = 0
let istop = 0
let irun = 0
op
let vh = v(vddd)
destroy
while k < 3
  let c = codes[k]
  alter Vt5 dc = vh*(floor(c/32) - 2*floor(c/64))
  alter Vt4 dc = vh*(floor(c/16) - 2*floor(c/32))
  alter Vt3 dc = vh*(floor(c/8) - 2*floor(c/16))
  alter Vt2 dc = vh*(floor(c/4) - 2*floor(c/8))
  alter Vt1 dc = vh*(floor(c/2) - 2*floor(c/4))
  alter Vt0 dc = vh*(c - 2*floor(c/2))
  tran 100p 120n
  meas tran istop_a avg vdda#branch from=20n to=60n
  meas tran irun_a avg vdda#branch from=80n to=120n
  let istop = -1e6*istop_a
  let irun = -1e6*irun_a
  echo "idd_stop_ua_code$&c = $&istop"
  echo "idd_run_ua_code$&c = $&irun"
  destroy
  let k = k + 1
end
.endc
.end
