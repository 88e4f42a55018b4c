ristrim noise bench: input-referred noise of the first stage during integration (.noise estimate)
* Architecture, Benches (noise), design review R6. ngspice has no periodic noise analysis and its
* devices are silent in transient, so this is an estimate from .noise:
* - the core alone, code 32, its latch outputs loaded by the SR latch (its next stage);
* - inputs at VCM through the bench's 1 kOhm legs made noiseless (noisy=0): their share is
*   computed apart by the post script;
* - a transient at zero input gives the integration time T: CK rising (50 %) until FN and FP have
*   fallen by one PMOS threshold (|Vtp| of a kit pfet of the control transistors' size at
*   0.1 uA W/L), when the control transistors start to regenerate;
* - then CK is held high and FN/FP are held at their mid-integration level, VDDA - |Vtp|/2, by
*   sources on the inner nodes; the differential current into them is read by a noiseless
*   transresistance (a current-controlled source) of noise_rt ohms;
* - .ac gives the low-frequency transconductance G(0); .noise the output density, written to
*   noise.dat; benches/noise_measure.py computes sigma^2 = Int S_i(f) sinc^2(pi f T) df / G(0)^2.
.include analog/ristrim_core.sp
.include analog/ristrim_srlatch.sp
* the block under test first (design review R5)
xdut cinp cinn ck ckb t5 t4 t3 t2 t1 t0 vdda 0 0 0 0 outp outn vdda 0 ristrim_core
xsr outp outn srr out vdda 0 ristrim_srlatch
Vdda vdda 0 {vdd}
Vcm cms 0 {vcm}
* the differential test source sits in the INP leg; both legs are the bench's 1 kOhm, noiseless
Vdin cms sx dc 0 ac 1
Rsp sx cinp 1k noisy=0
Rsn cms cinn 1k noisy=0
* CK/CKB: DC levels of the integration state for .op/.ac/.noise; one rising edge at 1 ns (50 ps)
* for the transient that measures T
Vck ck 0 dc {vdd} PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
Vckb ckb 0 dc 0 PULSE({vdd} 0 1n 50p 50p 2.45n 5n)
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vsrr srr 0 0
* holding sources on FN/FP, open (1 TOhm) for the transient, closed (1 mOhm) for .noise
Vhfn hfn 0 dc {vdd}
Vhfp hfp 0 dc {vdd}
Rhfn hfn xdut.fn 1e12 noisy=0
Rhfp hfp xdut.fp 1e12 noisy=0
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
op
let vtp = v(vdda) - v(nref)
let vlevel = v(vdda) - vtp
echo "noise: |Vtp| = $&vtp V (kit pfet 2/0.15 at 0.1 uA W/L)"
destroy
tran 50p 3n
meas tran tck when v(ck)=$&vlevel rise=1
let vcross = v(vdda)[0] - vtp
meas tran tfn when v(xdut.fn)=$&vcross fall=1
meas tran tfp when v(xdut.fp)=$&vcross fall=1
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
