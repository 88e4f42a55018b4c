ristrim_clkdrv block bench: clock gating, CK delay and edges, CK/CKB skew

xdut clk_pin cmp_en ck ckb vdda 0 ristrim_clkdrv

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* 200 MHz through a kit clock buffer
vclk clk_s 0 pulse(0 {vddd} 1n 50p 50p 2.45n 5n)
xclkb clk_s 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
* CLK pin charge probe
vclkp clk clk_pin 0
* CMP_EN: up at 3.6 ns, down at 18.6 ns
ven en_s 0 pwl(0 0 3.6n 0 3.65n {vddd} 18.6n {vddd} 18.65n 0)
xenb en_s 0 0 vddd vddd cmp_en sky130_fd_sc_hd__buf_1

* core gates and wire
cck ck 0 35f
cckb ckb 0 17f

* delays to the ps, charges to the fC
.options reltol=1e-5
.save v(clk) v(cmp_en) v(ck) v(ckb) v(vdda) i(vdda) i(vclkp)

.control
set num_threads=1
tran 50p 36n
let vsup = v(vdda)[0]
let v50 = 0.5*vsup
let v10 = 0.1*vsup
let v90 = 0.9*vsup
* second clocked pulse (11 ns)
meas tran tclkr when v(clk)=$&v50 rise=1 from=10.5n
meas tran tckr when v(ck)=$&v50 rise=1 from=10.5n
meas tran tckbf when v(ckb)=$&v50 fall=1 from=10.5n
meas tran tclkf when v(clk)=$&v50 fall=1 from=13n
meas tran tckf when v(ck)=$&v50 fall=1 from=13n
meas tran tckbr when v(ckb)=$&v50 rise=1 from=13n
meas tran ckr trig v(ck) val=$&v10 rise=1 from=10.5n targ v(ck) val=$&v90 rise=1 from=10.5n
meas tran ckf trig v(ck) val=$&v90 fall=1 from=13n targ v(ck) val=$&v10 fall=1 from=13n
meas tran ckbf trig v(ckb) val=$&v90 fall=1 from=10.5n targ v(ckb) val=$&v10 fall=1 from=10.5n
meas tran ckbr trig v(ckb) val=$&v10 rise=1 from=13n targ v(ckb) val=$&v90 rise=1 from=13n
let ck_delay_ps = (tckr - tclkr)*1e12
let ck_fall_delay_ps = (tckf - tclkf)*1e12
let ckb_skew_ps = abs(tckbf - tckr)*1e12
let ckb_skew_fall_ps = abs(tckbr - tckf)*1e12
let ck_rise_ps = ckr*1e12
let ck_fall_ps = ckf*1e12
let ckb_fall_ps = ckbf*1e12
let ckb_rise_ps = ckbr*1e12
echo ck_delay_ps = $&ck_delay_ps
echo ck_fall_delay_ps = $&ck_fall_delay_ps
echo ckb_skew_ps = $&ckb_skew_ps
echo ckb_skew_fall_ps = $&ckb_skew_fall_ps
echo ck_rise_ps = $&ck_rise_ps
echo ck_fall_ps = $&ck_fall_ps
echo ckb_fall_ps = $&ckb_fall_ps
echo ckb_rise_ps = $&ckb_rise_ps
* gated: CK low, CKB high
meas tran ckmax1 max v(ck) from=0.5n to=3.5n
meas tran ckbmin1 min v(ckb) from=0.5n to=3.5n
meas tran ckmax2 max v(ck) from=20n to=36n
meas tran ckbmin2 min v(ckb) from=20n to=36n
let ckmax = max(ckmax1, ckmax2)
let ckbmin = min(ckbmin1, ckbmin2)
let ck_hold_ok = (ckmax lt v10) and (ckbmin gt v90)
echo ck_hold_ok = $&ck_hold_ok
* first pulse after CMP_EN (6 ns)
meas tran ckmaxp max v(ck) from=6n to=8.5n
meas tran ckbminp min v(ckb) from=6n to=8.5n
let ck_pulse_ok = (ckmaxp gt v90) and (ckbminp lt v10)
echo ck_pulse_ok = $&ck_pulse_ok
* CLK pin capacitance
meas tran qpin integ i(vclkp) from=10.9n to=11.8n
let clk_cin_ff = qpin/vsup*1e15
echo clk_cin_ff = $&clk_cin_ff
* VDDA charge a cycle, current gated
meas tran qcyc integ i(vdda) from=10n to=15n
meas tran qoff integ i(vdda) from=25n to=35n
let q_cycle_fc = -qcyc*1e15
let idd_gated_na = -qoff/10e-9*1e9
echo q_cycle_fc = $&q_cycle_fc
echo idd_gated_na = $&idd_gated_na
.endc
.end
