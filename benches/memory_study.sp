ristrim memory study: the decision memory at codes 0, 32, 63 and with its causes taken apart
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
* each leg: the trial (dc) plus the first decision's input (pwl), both set by alter
Vdp sp xp dc 0
Vqp xp cms PWL(0 0 1 0)
Vdn xn sn dc 0
Vqn cms xn PWL(0 0 1 0)
* the source at the pins (1 kOhm, or 1 mOhm: stiff)
Rsp sp inp 1k
Rsn sn inn 1k
* the source straight onto the core's inputs (open, or 1 mOhm: front end and pins overridden)
Rbp sp xdut.cinp 1e12
Rbn sn xdut.cinn 1e12
* clock: rising at 2.5 ns + k 5 ns
Vclk clk_s 0 PULSE(0 {vddd} 2.5n 50p 50p 2.45n 5n)
* CAL = 0; CMP_EN, the code and SR_RST set by alter
Ven en_s 0 PWL(0 {vddd} 1 {vddd})
Vcal cal_s 0 0
Vt5 t5_s 0 {vddd}
Vt4 t4_s 0 0
Vt3 t3_s 0 0
Vt2 t2_s 0 0
Vt1 t1_s 0 0
Vt0 t0_s 0 0
Vsrr srr_s 0 PWL(0 {vddd} 1n {vddd} 1.05n 0)
.save v(out) v(vdda) v(vddd)
.control
set num_threads=1
option reltol=1e-5
* variants: code; source at the pins (Ohm); source on the core's inputs (Ohm); clock edges
* skipped (CMP_EN low) between the two decisions; SR latch cleared between them (1)
let nv = 14
let vcode = 0*vector(14) + 32
let vrs = 0*vector(14) + 1000
let vrb = 0*vector(14) + 1e12
let vskip = 0*vector(14)
let vclr = 0*vector(14)
let vcode[1] = 0
let vcode[2] = 63
let vrs[3] = 1e-3
let vrb[4] = 1e-3
let vskip[5] = 1
let vskip[6] = 3
let vclr[7] = 1
let vrb[8] = 1e-3
let vclr[8] = 1
let vrb[9] = 1e-3
let vskip[9] = 1
let vcode[10] = 0
let vrb[10] = 1e-3
let vcode[11] = 0
let vskip[11] = 3
let vcode[12] = 63
let vrb[12] = 1e-3
let vcode[13] = 63
let vskip[13] = 3
let vth = 0
let vh = 0
let iv = 0
let c = 0
let m = 0
let pre = 0
let tstop = 0
let ten = 0
let ten2 = 0
let lo = 0
let hi = 0
let x = 0
let n = 0
let d1 = 0
let q = 0
let ok = 1
let rs = 0
let rb = 0
let sk = 0
let cl = 0
let trips = vector(3)
op
let vth = v(vdda)/2
let vh = v(vddd)
destroy
while iv < nv
  let c = vcode[iv]
  let rs = vrs[iv]
  let rb = vrb[iv]
  let sk = vskip[iv]
  let cl = vclr[iv]
  let ok = 1
  alter Vt5 dc = vh*(floor(c/32) - 2*floor(c/64))
  alter Vt4 dc = vh*(floor(c/16) - 2*floor(c/32))
  alter Vt3 dc = vh*(floor(c/8) - 2*floor(c/16))
  alter Vt2 dc = vh*(floor(c/4) - 2*floor(c/8))
  alter Vt1 dc = vh*(floor(c/2) - 2*floor(c/4))
  alter Vt0 dc = vh*(c - 2*floor(c/2))
  alter Rsp resistance = rs
  alter Rsn resistance = rs
  alter Rbp resistance = rb
  alter Rbn resistance = rb
* CMP_EN low from 5.5 ns for sk periods (the edges at 7.5 ns ... skipped)
  if sk > 0
    let ten = 5.5e-9 + 5e-9*sk
    let ten2 = ten + 50e-12
    alter @Ven[pwl] = [ 0 $&vh 5.5n $&vh 5.55n 0 $&ten 0 $&ten2 $&vh ]
  else
    alter @Ven[pwl] = [ 0 $&vh 1 $&vh ]
  end
* SR_RST high from 5.5 to 6.5 ns: OUT cleared before the second decision
  if cl > 0
    alter @Vsrr[pwl] = [ 0 $&vh 1n $&vh 1.05n 0 5.5n 0 5.55n $&vh 6.5n $&vh 6.55n 0 ]
  else
    alter @Vsrr[pwl] = [ 0 $&vh 1n $&vh 1.05n 0 ]
  end
* mode 0: a first decision (edge 2.5 ns, read 4.9 ns); 1 and 2: the decision after one on
* +20 mV or -20 mV (input removed at 4 ns), read 2.4 ns after its edge; 20 halvings
  let m = 0
  while m < 3
    let pre = 0
    let tstop = 4.9e-9
    if m > 0
      let pre = trips[0]/1000 + 0.02*(3 - 2*m)
      let tstop = 9.9e-9 + 5e-9*sk
    end
    let lo = -0.04
    let hi = 0.04
    let n = -2
    while n < 20
      let x = (lo + hi)/2
      if n = -2
        let x = lo
      end
      if n = -1
        let x = hi
      end
      alter Vdp dc = x/2
      alter Vdn dc = x/2
      let q = 0
      if m > 0
        let q = (pre - x)/2
      end
      alter @Vqp[pwl] = [ 0 $&q 4n $&q 4.05n 0 ]
      alter @Vqn[pwl] = [ 0 $&q 4n $&q 4.05n 0 ]
      tran 100p $&tstop
      if m > 0
        let d1 = v(out)[floor(mean(time lt 4.9e-9)*length(time) + 0.5)]
        if (m = 1) & (d1 < vth)
          let ok = 0
        end
        if (m = 2) & (d1 > vth)
          let ok = 0
        end
      end
      if n = -2
        if v(out)[length(v(out))-1] > vth
          let ok = 0
        end
      end
      if n = -1
        if v(out)[length(v(out))-1] < vth
          let ok = 0
        end
      end
      if n > -1
        if v(out)[length(v(out))-1] > vth
          let hi = x
        else
          let lo = x
        end
      end
      destroy
      let n = n + 1
    end
    let trips[m] = 1000*(lo + hi)/2
    let m = m + 1
  end
  let t0 = trips[0]
  let t1 = trips[1]
  let t2 = trips[2]
  let mem = 1e3*(t2 - t1)/2
  echo "memory_study: variant $&iv ok $&ok code $&c source_ohm $&rs core_source_ohm $&rb skipped $&sk sr_cleared $&cl trip_first_mv $&t0 trip_after_one_mv $&t1 trip_after_zero_mv $&t2 memory_repeat_uv $&mem"
  let iv = iv + 1
end
.endc
.end
