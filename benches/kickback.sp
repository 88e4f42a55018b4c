ristrim kickback: differential disturbance at the input pins during a decision and at the next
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
* the specification's source: 1 kOhm in each leg; the input held (set by alter)
Vdp sp cms dc 0
Vdn cms sn dc 0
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
.save v(out) v(inp) v(inn) v(sp) v(sn) v(clk) v(vdda) v(xdut.cinp) v(xdut.cinn)
.control
set num_threads=1
option reltol=1e-5
let vth = 0
let k = 0
let vin = vector(3)
let vin[0] = 0.02
let vin[1] = -0.02
let vin[2] = 0
op
let vth = v(vdda)/2
destroy
* decisions at 2.5 ... 22.5 ns; the fourth (17.5 ns) is measured, and what is left of it at the
* fifth (22.5 ns); left is signed: positive pushes the next decision towards 1
while k < 3
  let x = vin[k]/2
  alter Vdp dc = x
  alter Vdn dc = x
  tran 50p 25n
  let e = (v(inp) - v(inn)) - (v(sp) - v(sn))
  let ec = (v(xdut.cinp) - v(xdut.cinn)) - (v(sp) - v(sn))
  meas tran t0 when v(clk)=$&vth rise=4
  meas tran t1 when v(clk)=$&vth rise=5
  meas tran ep max e from=$&t0 to=$&t1
  meas tran en min e from=$&t0 to=$&t1
  meas tran cp max ec from=$&t0 to=$&t1
  meas tran cn min ec from=$&t0 to=$&t1
  meas tran el find e at=$&t1
  meas tran cl find ec at=$&t1
  let pk = 1e3*max(abs(ep), abs(en))
  let pkc = 1e3*max(abs(cp), abs(cn))
  let lf = 1e6*el
  let lfc = 1e6*cl
  let x = 1e3*vin[k]
  echo "kickback: vin_mv = $&x pins_peak_mv = $&pk pins_left_uv = $&lf comparator_peak_mv = $&pkc comparator_left_uv = $&lfc"
  echo "kick_peak_mv = $&pk"
  let lf = abs(lf)
  echo "kick_left_uv = $&lf"
  destroy
  let k = k + 1
end
.endc
.end
