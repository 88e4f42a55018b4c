ristrim kickback: disturbance and charge at the input pins during a decision, its precharge and the next decision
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
Rsp sp ap 1k
Rsn sn an 1k
* a sampling capacitor on each pin (1 pF, or 1 aF: none) and the switch that leaves it floating
Ssp ap inp swc 0 sampler
Ssn an inn swc 0 sampler
Cfp inp 0 1a
Cfn inn 0 1a
Vsw swc 0 PWL(0 1 1 1)
.model sampler sw(vt=0.5 vh=0 ron=1m roff=1e15)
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
.save v(out) v(inp) v(inn) v(sp) v(sn) v(ap) v(an) v(clk) v(vdda) v(xdut.cinp) v(xdut.cinn)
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
* fifth (22.5 ns); left is signed: positive pushes the next decision towards 1.
* Charge into each pin through its 1 kOhm, over the decision (rising CLK edge to falling) and
* over the precharge (falling edge to the next rising one), in fC; diff = p - n, cm = (p + n)/2
while k < 3
  let x = vin[k]/2
  alter Vdp dc = x
  alter Vdn dc = x
  tran 50p 25n
  let e = (v(inp) - v(inn)) - (v(sp) - v(sn))
  let ec = (v(xdut.cinp) - v(xdut.cinn)) - (v(sp) - v(sn))
  let ip = (v(sp) - v(ap))/1000
  let in = (v(sn) - v(an))/1000
  meas tran t0 when v(clk)=$&vth rise=4
  meas tran tf when v(clk)=$&vth fall=4
  meas tran t1 when v(clk)=$&vth rise=5
  meas tran ep max e from=$&t0 to=$&t1
  meas tran en min e from=$&t0 to=$&t1
  meas tran cp max ec from=$&t0 to=$&t1
  meas tran cn min ec from=$&t0 to=$&t1
  meas tran el find e at=$&t1
  meas tran cl find ec at=$&t1
  meas tran qdp integ ip from=$&t0 to=$&tf
  meas tran qdn integ in from=$&t0 to=$&tf
  meas tran qpp integ ip from=$&tf to=$&t1
  meas tran qpn integ in from=$&tf to=$&t1
  let pk = 1e3*max(abs(ep), abs(en))
  let pkc = 1e3*max(abs(cp), abs(cn))
  let lf = 1e6*el
  let lfc = 1e6*cl
  let x = 1e3*vin[k]
  let qdd = 1e15*(qdp - qdn)
  let qdc = 1e15*(qdp + qdn)/2
  let qpd = 1e15*(qpp - qpn)
  let qpc = 1e15*(qpp + qpn)/2
  echo "kickback: vin_mv = $&x pins_peak_mv = $&pk pins_left_uv = $&lf comparator_peak_mv = $&pkc comparator_left_uv = $&lfc"
  echo "kickback_charge: vin_mv = $&x decision_diff_fc = $&qdd decision_cm_fc = $&qdc precharge_diff_fc = $&qpd precharge_cm_fc = $&qpc"
  echo "kick_peak_mv = $&pk"
  let lf = abs(lf)
  echo "kick_left_uv = $&lf"
  destroy
  let k = k + 1
end
* Floating inputs, as a SAR's top plates: 1 pF on each pin, charged through the source while
* the comparator runs, then the switches open at 17.3 ns, 0.2 ns before the fourth decision.
* kept: what the capacitors hold against the source when they open (a differential error, and
* its common mode). Charge into each pin over the fourth decision and its precharge: -1 pF times
* the pin's voltage step (the pin's own capacitance, tens of fF, left out)
alter Cfp capacitance = 1e-12
alter Cfn capacitance = 1e-12
alter @Vsw[pwl] = [ 0 1 17.3n 1 17.35n 0 ]
let k = 0
while k < 3
  let x = vin[k]/2
  alter Vdp dc = x
  alter Vdn dc = x
  tran 50p 25n
  let e = (v(inp) - v(inn)) - (v(sp) - v(sn))
  let ecm = (v(inp) + v(inn))/2 - (v(sp) + v(sn))/2
  meas tran t0 when v(clk)=$&vth rise=4
  meas tran tf when v(clk)=$&vth fall=4
  meas tran t1 when v(clk)=$&vth rise=5
  meas tran ks find e at=17.3n
  meas tran kc find ecm at=17.3n
  meas tran vp0 find v(inp) at=$&t0
  meas tran vn0 find v(inn) at=$&t0
  meas tran vpf find v(inp) at=$&tf
  meas tran vnf find v(inn) at=$&tf
  meas tran vp1 find v(inp) at=$&t1
  meas tran vn1 find v(inn) at=$&t1
  let x = 1e3*vin[k]
  let kd = 1e6*ks
  let kcm = 1e6*kc
  let qdd = -1e3*((vpf - vp0) - (vnf - vn0))
  let qdc = -1e3*((vpf - vp0) + (vnf - vn0))/2
  let qpd = -1e3*((vp1 - vpf) - (vn1 - vnf))
  let qpc = -1e3*((vp1 - vpf) + (vn1 - vnf))/2
  echo "kickback_floating: vin_mv = $&x kept_diff_uv = $&kd kept_cm_uv = $&kcm decision_diff_fc = $&qdd decision_cm_fc = $&qdc precharge_diff_fc = $&qpd precharge_cm_fc = $&qpc"
  destroy
  let k = k + 1
end
.endc
.end
