ristrim_frontend block bench: input settling and switch resistance

xdut inp inn vcm cal cinp cinn vdda 0 ristrim_frontend

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* +4 mV, then -6 mV at 18.5 ns
vinp inp_s 0 pwl(0 {vcm+0.002} 18.5n {vcm+0.002} 18.6n {vcm-0.003})
vinn inn_s 0 pwl(0 {vcm-0.002} 18.5n {vcm-0.002} 18.6n {vcm+0.003})
rinp inp_s inp 1k
rinn inn_s inn 1k
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 200

* 200 MHz through a kit clock buffer
vclk clk_s 0 pulse(0 {vddd} 1n 50p 50p 2.45n 5n)
xclkb clk_s 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4

* CAL falls at 13.5 ns
vcald cald_s 0 pwl(0 {vddd} 12n {vddd} 12.05n 0)
xcaldb cald_s 0 0 vddd vddd cal_d sky130_fd_sc_hd__buf_1
xclkn clk 0 0 vddd vddd clk_n sky130_fd_sc_hd__clkinv_1
xcalff clk_n cal_d 0 0 vddd vddd cal_q sky130_fd_sc_hd__dfxtp_1
xcalb cal_q 0 0 vddd vddd cal sky130_fd_sc_hd__buf_1

* input pair load and kick
cgp cinp 0 40f
cgn cinn 0 40f
xkick clk 0 0 vdda vdda drp sky130_fd_sc_hd__inv_1
ckp cinp drp 5f
ckn cinn vdda 5f

* switch resistance: 2 uA copies
xr0 r0inp r0inn r0vcm 0 r0cinp r0cinn vdda 0 ristrim_frontend
xr1 r1inp r1inn r1vcm vdda r1cinp r1cinn vdda 0 ristrim_frontend
vr0p r0inp 0 {vcm}
vr0n r0inn 0 {vcm}
vr0c r0vcm 0 {vcm}
vr1p r1inp 0 {vcm}
vr1n r1inn 0 {vcm}
vr1c r1vcm 0 {vcm}
ir0p r0cinp 0 2u
ir0n r0cinn 0 2u
ir1p r1cinp 0 2u
ir1n r1cinn 0 2u

* input time constant: 10 mV step
xr2 r2inp r2inn r2vcm 0 r2cinp r2cinn vdda 0 ristrim_frontend
vr2s r2s 0 pwl(0 {vcm} 1n {vcm} 1.01n {vcm+0.01})
rr2 r2s r2inp 1k
vr2n r2inn 0 {vcm}
vr2c r2vcm 0 {vcm}
cr2p r2cinp 0 45f
cr2n r2cinn 0 45f

* the default reltol scatters the levels by 0.1 mV
.options reltol=1e-5
.save v(r2cinp) v(r2vcm) v(inp_s) v(inn_s) v(vcm_s) v(cinp) v(cinn) v(cal) v(clk) v(r0inp) v(r0cinp) v(r0cinn) v(r1vcm) v(r1cinp) v(r1cinn) v(xdut.cald)

.control
set num_threads=1
tran 50p 28n
* switch resistances
meas tran vs0p find v(r0cinp) at=0.5n
meas tran vs0n find v(r0cinn) at=0.5n
meas tran vs1p find v(r1cinp) at=0.5n
meas tran vs1n find v(r1cinn) at=0.5n
meas tran vsrc find v(r0inp) at=0.5n
let rsp = (vsrc - vs0p)/2e-6
let rsn = (vsrc - vs0n)/2e-6
let rcp = (vsrc - vs1p)/2e-6
let rcn = (vsrc - vs1n)/2e-6
let r_tg_ohm = max(rsp, rsn)
let r_tg_cal_ohm = max(rcp, rcn)
let tg_leg_diff_pct = 100*abs(rsp - rsn)/r_tg_ohm
echo r_tg_ohm = $&r_tg_ohm
echo r_tg_cal_ohm = $&r_tg_cal_ohm
echo tg_leg_diff_pct = $&tg_leg_diff_pct
let r2d = v(r2cinp) - v(r2vcm)
meas tran t63 when r2d=0.00632 rise=1 from=1n
let tau_ps = (t63 - 1.005e-9)*1e12
echo tau_ps = $&tau_ps
* settling errors at the decisions
let ep = v(cinp) - v(inp_s)
let en = v(cinn) - v(inn_s)
let ed = ep - en
let cp = v(cinp) - v(vcm_s)
let cn = v(cinn) - v(vcm_s)
let cd = cp - cn
meas tran c1p find cp at=11n
meas tran c1n find cn at=11n
meas tran c1d find cd at=11n
meas tran f1p find ep at=16n
meas tran f1n find en at=16n
meas tran f1d find ed at=16n
meas tran s1p find ep at=21n
meas tran s1n find en at=21n
meas tran s1d find ed at=21n
meas tran s2p find ep at=26n
meas tran s2n find en at=26n
meas tran s2d find ed at=26n
let settle_cal_mv = 1000*max(max(abs(c1p), abs(c1n)), abs(c1d))
let settle_first_mv = 1000*max(max(abs(f1p), abs(f1n)), abs(f1d))
let settle_step_mv = 1000*max(max(max(abs(s1p), abs(s1n)), abs(s1d)), max(max(abs(s2p), abs(s2n)), abs(s2d)))
let settle_err_mv = max(max(settle_cal_mv, settle_first_mv), settle_step_mv)
echo settle_cal_mv = $&settle_cal_mv
echo settle_first_mv = $&settle_first_mv
echo settle_step_mv = $&settle_step_mv
echo settle_err_mv = $&settle_err_mv
let settle_diff_mv = 1000*max(max(abs(c1d), abs(f1d)), max(abs(s1d), abs(s2d)))
echo settle_diff_mv = $&settle_diff_mv
* CAL edge to first decision
meas tran tcal when v(xdut.cald)=v(vcm_s) fall=1 from=13n
let cal_window_ns = (16e-9 - tcal)*1e9
echo cal_window_ns = $&cal_window_ns
.endc
.end
