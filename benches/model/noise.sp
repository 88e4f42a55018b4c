ristrim model bench, noise: input-referred noise during integration (.noise estimate)
* The noise bench's method (design review R6) on the analog top of this sample: CAL = 0, code 32,
* the bench's legs noiseless; a transient gives the integration time T, then CK is held high and
* FN/FP at their mid-integration level, and .ac and .noise give G(0) and the output density.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/ristrim_analog.sp
* the analog top first (design review R5)
xdut inp inn vcmp clk cmp_en cal t5 t4 t3 t2 t1 t0 vddd 0 0 0 0 srr out vdda 0 ristrim_analog
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* the differential test source in the INP leg; the bench's legs and VCM feed noiseless
Vcm cms 0 {vcm}
Rvcm cms vcmp 200 noisy=0
Vdin cms sx dc 0 ac 1
Rsp sx inp 1k noisy=0
Rsn cms inn 1k noisy=0
* CLK: high for .op/.ac/.noise (CK high, CKB low); one rising edge at 1 ns for the transient
Vclk clk 0 dc {vddd} PULSE(0 {vddd} 1n 50p 50p 2.45n 5n)
* the logic's levels: comparator enabled, CAL = 0, code 32, SR latch not cleared
Ven cmp_en 0 {vddd}
Vcal cal 0 0
Vt5 t5 0 {vddd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vsrr srr 0 0
* holding sources on FN/FP, open (1 TOhm) for the transient, closed (1 mOhm) for .noise
Vhfn hfn 0 dc {vdd}
Vhfp hfp 0 dc {vdd}
Rhfn hfn xdut.xco.fn 1e12 noisy=0
Rhfp hfp xdut.xco.fp 1e12 noisy=0
* noiseless transresistance: v(isense) = 1000 * (I(Vhfn) - I(Vhfp))
Hsense isense 0 poly(2) Vhfn Vhfp 0 1000 -1000
* |Vtp| reference: a kit pfet of the control transistors' size, diode-connected at 0.1 uA * W/L
Xref nref nref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Iref nref 0 dc 1.333u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vtp = 0
let vlevel = 0
let tint = 0
let g0 = 0
let rt = 1000
let rsrc = 1000
let fingerprint_uv = 0
* fingerprint of the mismatch draw at the first operating point (design review R5)
op
let fingerprint_uv = @FINGERPRINT@
echo "fingerprint_uv = $&fingerprint_uv"
let vtp = v(vdda) - v(nref)
let vlevel = v(vdda) - vtp
echo "noise: |Vtp| = $&vtp V (kit pfet 2/0.15 at 0.1 uA W/L)"
destroy
tran 50p 3n
meas tran tck when v(xdut.ck)=$&vlevel rise=1
let vcross = v(vdda)[0] - vtp
meas tran tfn when v(xdut.xco.fn)=$&vcross fall=1
meas tran tfp when v(xdut.xco.fp)=$&vcross fall=1
let tint = (tfn + tfp)/2 - tck
destroy
* the integration state: FN/FP at VDDA - |Vtp|/2, CK high, CKB low
let vmid = vlevel + vtp/2
alter Vhfn dc = vmid
alter Vhfp dc = vmid
alter Rhfn resistance = 1e-3
alter Rhfp resistance = 1e-3
ac lin 1 1k 1k
let g0 = mag(v(isense))/rt
destroy
noise v(isense) Vdin dec 20 1k 1e12
setplot noise1
wrdata noise.dat onoise_spectrum
echo "noise_g0 = $&g0"
echo "noise_tint = $&tint"
echo "noise_rt = $&rt"
echo "noise_rsrc = $&rsrc"
.endc
.end
