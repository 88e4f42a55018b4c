ristrim model bench, delay: clock-to-output 1 mV beyond the trip point at code 32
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
* trip + 1 mV, then trip - 1 mV
Vdp sp cms PULSE(@VHI@ @VLO@ 5n 50p 50p 4.95n 10n)
Vdn cms sn PULSE(@VHI@ @VLO@ 5n 50p 50p 4.95n 10n)
Rsp sp inp 1k
Rsn sn inn 1k
* rising at 2.5 ns + k 5 ns
Vclk clk_s 0 PULSE(0 {vddd} 2.5n 50p 50p 2.45n 5n)
* code 32, CAL = 0, SR latch cleared
Ven en_s 0 {vddd}
Vcal cal_s 0 0
Vt5 t5_s 0 {vddd}
Vt4 t4_s 0 0
Vt3 t3_s 0 0
Vt2 t2_s 0 0
Vt1 t1_s 0 0
Vt0 t0_s 0 0
Vsrr srr_s 0 PWL(0 {vddd} 1n {vddd} 1.05n 0)
.save v(out) v(vdda) v(clk)
.control
set num_threads=1
option reltol=1e-5
let vth = 0
let fingerprint_uv = 0
tran 100p 10n
* fingerprint of the draw
let fingerprint_uv = @FINGERPRINT@
echo "fingerprint_uv = $&fingerprint_uv"
let vth = v(vdda)[0]/2
meas tran delay_rise trig v(clk) val=$&vth rise=1 targ v(out) val=$&vth rise=1
* OUT before each next edge
meas tran out_end1 find v(out) at=7.4n
meas tran out_end2 find v(out) at=9.9n
if out_end1 > vth
  meas tran delay_fall trig v(clk) val=$&vth rise=2 targ v(out) val=$&vth fall=1
else
* first decision fell back
  meas tran reversal trig v(clk) val=$&vth rise=1 targ v(out) val=$&vth fall=1
end
.endc
.end
