ristrim model bench, noise: input-referred noise during integration (.noise estimate)
.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/ristrim_analog.sp
* analog top first
xdut inp inn vcmp clk cmp_en cal t5 t4 t3 t2 t1 t0 vddd 0 0 0 0 srr out vdda 0 ristrim_analog
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* noiseless legs and VCM
Vcm cms 0 {vcm}
Rvcm cms vcmp 200 noisy=0
* test source, set to the balance
Vdin cms sx dc 0 ac 1
Rsp sx inp 1k noisy=0
Rsn cms inn 1k noisy=0
* CLK high for .noise, one edge for T
Vclk clk 0 dc {vddd} PULSE(0 {vddd} 1n 50p 50p 2.45n 5n)
* code 32, CAL = 0, SR_RST low
Ven cmp_en 0 {vddd}
Vcal cal 0 0
Vt5 t5 0 {vddd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vsrr srr 0 0
* FN/FP holds, open in the transient
Vhfn hfn 0 dc {vdd}
Vhfp hfp 0 dc {vdd}
Rhfn hfn xdut.xco.fn 1e12 noisy=0
Rhfp hfp xdut.xco.fp 1e12 noisy=0
* noiseless current sense, 1 kOhm
Hsense isense 0 poly(2) Vhfn Vhfp 0 1000 -1000
* |Vtp|: control PMOS size, 0.1 uA W/L
Xref nref nref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Iref nref 0 dc 0.571u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the default reltol moves the balance by millivolts
option reltol=1e-5
* made before any plot: they survive destroy
let vtp = 0
let vlevel = 0
let tint = 0
let g0 = 0
let rt = 1000
let rsrc = 1000
let fingerprint_uv = 0
let lo = -0.04
let hi = 0.04
let x = 0
let n = 0
let dlo = 0
let dhi = 0
let d = 0
let found = 0
* fingerprint of the draw
op
let fingerprint_uv = @FINGERPRINT@
echo "fingerprint_uv = $&fingerprint_uv"
let vtp = v(vdda) - v(nref)
let vlevel = v(vdda) - vtp
echo "noise: |Vtp| = $&vtp V (the control PMOS, lvt 2/0.35, at 0.1 uA W/L)"
destroy
* first stage's balance: FN - FP late in CK high
let x = -lo
alter Vdin dc = $&x
tran 50p 3.3n
let dlo = v(xdut.xco.fn)[length(v(xdut.xco.fn))-1] - v(xdut.xco.fp)[length(v(xdut.xco.fp))-1]
destroy
let x = -hi
alter Vdin dc = $&x
tran 50p 3.3n
let dhi = v(xdut.xco.fn)[length(v(xdut.xco.fn))-1] - v(xdut.xco.fp)[length(v(xdut.xco.fp))-1]
destroy
if (dlo > 0) & (dhi < 0)
  while n < 12
    let x = -(lo + hi)/2
    alter Vdin dc = $&x
    tran 50p 3.3n
    let d = v(xdut.xco.fn)[length(v(xdut.xco.fn))-1] - v(xdut.xco.fp)[length(v(xdut.xco.fp))-1]
    if d > 0
      let lo = -x
    else
      let hi = -x
    end
    destroy
    let n = n + 1
  end
  let x = -(lo + hi)/2
  alter Vdin dc = $&x
  let x = -1000*x
  echo "noise: first-stage balance at $&x mV"
* T: CK to FN/FP common mode down by |Vtp|
  tran 50p 3n
  meas tran tck when v(xdut.ck)=$&vlevel rise=1
  let fcm = (v(xdut.xco.fn) + v(xdut.xco.fp))/2
  let fsplit = 1000*(v(xdut.xco.fn) - v(xdut.xco.fp))
  meas tran tcm when fcm=$&vlevel fall=1
  meas tran split find fsplit at=$&tcm
  let tint = tcm - tck
  let found = 1
  echo "noise: FN - FP at T = $&split mV"
  destroy
else
  echo "noise: FN - FP $&dlo V at -40 mV, $&dhi V at +40 mV: no balance, no T"
end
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
if found > 0
  echo "noise_tint = $&tint"
end
echo "noise_rt = $&rt"
echo "noise_rsrc = $&rsrc"
.endc
.end
