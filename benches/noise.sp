ristrim noise bench: input-referred noise of the first stage during integration (.noise estimate)
.include analog/ristrim_core.sp
.include analog/ristrim_srlatch.sp
* core first, SR latch load
xdut cinp cinn ck ckb t5 t4 t3 t2 t1 t0 vdda 0 0 0 0 outp outn vdda 0 ristrim_core
xsr outp outn srr out vdda 0 ristrim_srlatch
Vdda vdda 0 {vdd}
Vcm cms 0 {vcm}
* test source, noiseless 1 kOhm legs
Vdin cms sx dc 0 ac 1
Rsp sx cinp 1k noisy=0
Rsn cms cinn 1k noisy=0
* CK high for .noise, one edge for T
Vck ck 0 dc {vdd} PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
Vckb ckb 0 dc 0 PULSE({vdd} 0 1n 50p 50p 2.45n 5n)
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vsrr srr 0 0
* FN/FP holds, open in the transient
Vhfn hfn 0 dc {vdd}
Vhfp hfp 0 dc {vdd}
Rhfn hfn xdut.fn 1e12 noisy=0
Rhfp hfp xdut.fp 1e12 noisy=0
* noiseless current sense, 1 kOhm
Hsense isense 0 poly(2) Vhfn Vhfp 0 1000 -1000
* |Vtp|: control PMOS size, 0.1 uA W/L
Xref nref nref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Iref nref 0 dc 0.571u
* FN/FP common mode, for T
Bcm fcm 0 V=(v(xdut.fn)+v(xdut.fp))/2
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
echo "noise: |Vtp| = $&vtp V (the control PMOS, lvt 2/0.35, at 0.1 uA W/L)"
destroy
tran 50p 3n
meas tran tck when v(ck)=$&vlevel rise=1
let vcross = v(vdda)[0] - vtp
meas tran tfcm when v(fcm)=$&vcross fall=1
let tint = tfcm - tck
destroy
* FN/FP held at VDDA - |Vtp|/2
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
