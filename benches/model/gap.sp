ristrim model bench, gap: the calibration path's trip point against the signal path's
.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/ristrim_analog.sp
.include @ROOT@/benches/ristrim_fixture.sp
* analog top first
xdut inp inn vcmp clk cmp_en cal trim5 trim4 trim3 trim2 trim1 trim0 ftrim4 ftrim3 ftrim2 ftrim1 ftrim0 sr_rst out vdda 0 ristrim_analog
xfix clk_s en_s cal_s t5_s t4_s t3_s t2_s t1_s t0_s vddd 0 0 0 0 srr_s clk cmp_en cal trim5 trim4 trim3 trim2 trim1 trim0 ftrim4 ftrim3 ftrim2 ftrim1 ftrim0 sr_rst out vddd 0 ristrim_fixture
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* common mode and signal sources
Vcm cms 0 {vcm}
Rvcm cms vcmp 200
Vdp sp cms dc 0
Vdn cms sn dc 0
Rsp sp inp 1k
Rsn sn inn 1k
* calibration path's test current
Igap xdut.xfe.vcmn xdut.xfe.vcmp dc 0
* one rising edge at 2.5 ns
Vclk clk_s 0 PULSE(0 {vddd} 2.5n 50p 50p 2.45n 5n)
* CAL and code set below, SR latch cleared
Ven en_s 0 {vddd}
Vcal cal_s 0 {vddd}
Vt5 t5_s 0 {vddd}
Vt4 t4_s 0 0
Vt3 t3_s 0 0
Vt2 t2_s 0 0
Vt1 t1_s 0 0
Vt0 t0_s 0 0
Vsrr srr_s 0 PWL(0 {vddd} 1n {vddd} 1.05n 0)
.save v(out) v(vdda) v(vddd) v(xdut.xfe.vcmp) v(xdut.xfe.vcmn)
.control
set num_threads=1
* the default reltol moves the trip point by up to 2 mV
option reltol=1e-5
* trips deck's offset and weights, V
let offset = @OFFSET@
let w = vector(6)
let w[0] = @W0@
let w[1] = @W1@
let w[2] = @W2@
let w[3] = @W3@
let w[4] = @W4@
let w[5] = @W5@
let vth = 0
let vh = 0
let rsum = 0
let fingerprint_uv = 0
let c = 0
let b = 32
let j = 0
let n = 0
let pred = 0
let lo0 = 0
let hi0 = 0
let lo = 0
let hi = 0
let x = 0
let d = 0
let movedlo = 0
let movedhi = 0
let found = 0
let tries = 0
let span = 0
let tk = 0
let trials = 0
* fingerprint of the draw
op
let fingerprint_uv = @FINGERPRINT@
echo "fingerprint_uv = $&fingerprint_uv"
let vth = v(vdda)/2
let vh = v(vddd)
destroy
* the legs' resistance
alter Igap dc = 10u
op
let rsum = (v(xdut.xfe.vcmp) - v(xdut.xfe.vcmn))/10u
echo "gap_rsum_ohm = $&rsum"
destroy
alter Igap dc = 0
* search: one decision a bit
while b >= 1
  let c = c + b
  alter Vt5 dc = vh*(floor(c/32) - 2*floor(c/64))
  alter Vt4 dc = vh*(floor(c/16) - 2*floor(c/32))
  alter Vt3 dc = vh*(floor(c/8) - 2*floor(c/16))
  alter Vt2 dc = vh*(floor(c/4) - 2*floor(c/8))
  alter Vt1 dc = vh*(floor(c/2) - 2*floor(c/4))
  alter Vt0 dc = vh*(c - 2*floor(c/2))
  tran 100p 5n
  let trials = trials + 1
  if v(out)[length(v(out))-1] < vth
    let c = c - b
  end
  destroy
  let b = floor(b/2)
end
alter Vt5 dc = vh*(floor(c/32) - 2*floor(c/64))
alter Vt4 dc = vh*(floor(c/16) - 2*floor(c/32))
alter Vt3 dc = vh*(floor(c/8) - 2*floor(c/16))
alter Vt2 dc = vh*(floor(c/4) - 2*floor(c/8))
alter Vt1 dc = vh*(floor(c/2) - 2*floor(c/4))
alter Vt0 dc = vh*(c - 2*floor(c/2))
echo "cal_code = $&c"
* predicted signal trip at c
let pred = offset + w[5]*(floor(c/32) - 2*floor(c/64) - 1)
let n = 0
let b = 1
while n < 5
  let pred = pred + w[n]*(floor(c/b) - 2*floor(c/(2*b)))
  let b = 2*b
  let n = n + 1
end
* j = 0 calibration path, j = 1 signal path
while j < 2
  if j = 0
    let lo0 = -1.3*w[0] - 0.0002
    let hi0 = 0.3*w[0] + 0.0002
  else
    alter Vcal dc = 0
    let lo0 = pred - 0.0003
    let hi0 = pred + 0.0003
  end
  let found = 0
  let tries = 0
  while (found < 1) & (tries < 6)
    let lo = lo0
    let hi = hi0
    let movedlo = 0
    let movedhi = 0
    while hi - lo > 2e-5
      let x = (lo + hi)/2
      if j = 0
        alter Igap dc = x/rsum
      else
        alter Vdp dc = x/2
        alter Vdn dc = x/2
      end
      tran 100p 5n
      let trials = trials + 1
      if v(out)[length(v(out))-1] > vth
        let hi = x
        let movedhi = 1
      else
        let lo = x
        let movedlo = 1
      end
      destroy
    end
    let found = 1
* unmoved edge: check beyond it
    if movedlo < 1
      if j = 0
        alter Igap dc = lo0/rsum
      else
        alter Vdp dc = lo0/2
        alter Vdn dc = lo0/2
      end
      tran 100p 5n
      let trials = trials + 1
      let d = v(out)[length(v(out))-1]
      destroy
      if d > vth
        let span = hi0 - lo0
        let hi0 = lo0
        let lo0 = lo0 - 2*span
        let found = 0
      end
    end
    if movedhi < 1
      if j = 0
        alter Igap dc = hi0/rsum
      else
        alter Vdp dc = hi0/2
        alter Vdn dc = hi0/2
      end
      tran 100p 5n
      let trials = trials + 1
      let d = v(out)[length(v(out))-1]
      destroy
      if d < vth
        let span = hi0 - lo0
        let lo0 = hi0
        let hi0 = hi0 + 2*span
        let found = 0
      end
    end
    let tries = tries + 1
  end
  let tk = 1000*(lo + hi)/2
  if found < 1
    echo "gap: path $&j: no trip point found near $&lo0 to $&hi0 V"
  else
    if j = 0
      echo "cal_trip_mv_code_$&c = $&tk"
    else
      echo "trip_mv_code_$&c = $&tk"
    end
  end
  alter Igap dc = 0
  let j = j + 1
end
echo "gap_trials = $&trials"
.endc
.end
