ristrim_srlatch block bench: set and clear delay, reset, common-mode rise

xdut outp outn sr_rst out vdda 0 ristrim_srlatch

* common-mode rise of a decision
.param vcmr=0.4

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* decisions P P N N P, ramps, P
vp outp_s 0 pwl(0n 0 5n 0 5.08n {vcmr} 5.23n {vcmr} 5.31n {vdd} 7.5n {vdd} 7.58n 0
+ 10n 0 10.08n {vcmr} 10.23n {vcmr} 10.31n {vdd} 12.5n {vdd} 12.58n 0
+ 15n 0 15.08n {vcmr} 15.23n {vcmr} 15.31n 0
+ 20n 0 20.08n {vcmr} 20.23n {vcmr} 20.31n 0
+ 25n 0 25.08n {vcmr} 25.23n {vcmr} 25.31n {vdd} 27.5n {vdd} 27.58n 0
+ 31n 0 33n {0.7*vdd} 33.2n {0.7*vdd} 34n 0
+ 35n 0 35.08n {vcmr} 35.23n {vcmr} 35.31n {vdd} 37.5n {vdd} 37.58n 0
+ 38.5n 0 40.5n {0.7*vdd} 40.7n {0.7*vdd} 41.5n 0)
vn outn_s 0 pwl(0n 0 5n 0 5.08n {vcmr} 5.23n {vcmr} 5.31n 0
+ 10n 0 10.08n {vcmr} 10.23n {vcmr} 10.31n 0
+ 15n 0 15.08n {vcmr} 15.23n {vcmr} 15.31n {vdd} 17.5n {vdd} 17.58n 0
+ 20n 0 20.08n {vcmr} 20.23n {vcmr} 20.31n {vdd} 22.5n {vdd} 22.58n 0
+ 25n 0 25.08n {vcmr} 25.23n {vcmr} 25.31n 0
+ 31n 0 33n {0.7*vdd} 33.2n {0.7*vdd} 34n 0
+ 35n 0 35.08n {vcmr} 35.23n {vcmr} 35.31n 0
+ 38.5n 0 40.5n {0.7*vdd} 40.7n {0.7*vdd} 41.5n 0)
* latch stage output resistance
rp outp_s outp_r 2k
rn outn_s outn_r 2k
* input charge probes
vpp outp_r outp 0
vpn outn_r outn 0

* SR_RST: 0-2 ns, 28-29.5 ns
vrst rst_s 0 pwl(0 {vddd} 2n {vddd} 2.05n 0 28n 0 28.05n {vddd} 29.5n {vddd} 29.55n 0)
xrstb rst_s 0 0 vddd vddd sr_rst sky130_fd_sc_hd__buf_1

* flip-flop and wire load
vfck fck_s 0 pulse(0 {vddd} 2.5n 50p 50p 2.45n 5n)
xfckb fck_s 0 0 vddd vddd fck sky130_fd_sc_hd__buf_1
xff fck out 0 0 vddd vddd ffq sky130_fd_sc_hd__dfxtp_1
cwire out 0 10f

* delays to the ps, charges to the fC
.options reltol=1e-5
.save v(outp) v(outn) v(sr_rst) v(out) v(vdda) i(vpp) i(vpn)

.control
set num_threads=1
tran 50p 43n
let vsup = v(vdda)[0]
let v50 = 0.5*vsup
let v10 = 0.1*vsup
let v90 = 0.9*vsup
* set and clear delays
meas tran tps when v(outp)=$&v50 rise=1 from=4.9n
meas tran tos when v(out)=$&v50 rise=1 from=4.9n
meas tran tnc when v(outn)=$&v50 rise=1 from=14.9n
meas tran toc when v(out)=$&v50 fall=1 from=14.9n
let set_delay_ps = (tos - tps)*1e12
let clear_delay_ps = (toc - tnc)*1e12
echo set_delay_ps = $&set_delay_ps
echo clear_delay_ps = $&clear_delay_ps
meas tran orise trig v(out) val=$&v10 rise=1 from=4.9n targ v(out) val=$&v90 rise=1 from=4.9n
meas tran ofall trig v(out) val=$&v90 fall=1 from=14.9n targ v(out) val=$&v10 fall=1 from=14.9n
let out_rise_ps = orise*1e12
let out_fall_ps = ofall*1e12
echo out_rise_ps = $&out_rise_ps
echo out_fall_ps = $&out_fall_ps
* reset clears OUT
meas tran or1 find v(out) at=1.5n
meas tran or2 find v(out) at=29.4n
let reset_ok = (or1 lt v10) and (or2 lt v10)
echo reset_ok = $&reset_ok
* OUT before each precharge
meas tran od1 find v(out) at=7.4n
meas tran od2 find v(out) at=12.4n
meas tran od3 find v(out) at=17.4n
meas tran od4 find v(out) at=22.4n
meas tran od5 find v(out) at=27.4n
meas tran od6 find v(out) at=37.4n
let decide_ok = (od1 gt v90) and (od2 gt v90) and (od3 lt v10) and (od4 lt v10) and (od5 gt v90) and (od6 gt v90)
echo decide_ok = $&decide_ok
* repeated decision: no glitch
meas tran gmin min v(out) from=10n to=12.5n
meas tran gmax max v(out) from=20n to=22.5n
let glitch_mv = 1000*max(vsup - gmin, gmax)
echo glitch_mv = $&glitch_mv
* common level that moves OUT
meas tran cmax0 max v(out) from=31n to=33.2n
let cm_tol0 = 0.7*vsup
if cmax0 gt v10
  meas tran tcm0 when v(out)=$&v10 rise=1 from=31n
  meas tran vcm0 find v(outp) at=$&tcm0
  let cm_tol0 = vcm0
end
meas tran cmin1 min v(out) from=38.5n to=40.7n
let cm_tol1 = 0.7*vsup
if cmin1 lt v90
  meas tran tcm1 when v(out)=$&v90 fall=1 from=38.5n
  meas tran vcm1 find v(outp) at=$&tcm1
  let cm_tol1 = vcm1
end
let cm_tol_mv = 1000*min(cm_tol0, cm_tol1)
echo cm_tol_mv = $&cm_tol_mv
* input capacitance
meas tran qinp integ i(vpp) from=4.95n to=5.9n
meas tran qinn integ i(vpn) from=14.95n to=15.9n
let cin_outp_ff = qinp/vsup*1e15
let cin_outn_ff = qinn/vsup*1e15
echo cin_outp_ff = $&cin_outp_ff
echo cin_outn_ff = $&cin_outn_ff
.endc
.end
