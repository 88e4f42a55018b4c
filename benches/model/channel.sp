ristrim model bench, channel: reset and calibration with the logic running, to DONE
.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/ristrim_analog.sp
.include @ROOT@/benches/ristrim_fixture.sp
* analog top first
xdut inp inn vcmp clk cmp_en cal trim5 trim4 trim3 trim2 trim1 trim0 ftrim4 ftrim3 ftrim2 ftrim1 ftrim0 sr_rst out vdda 0 ristrim_analog
xfix clk_s en_s cal_s t5_s t4_s t3_s t2_s t1_s t0_s vddd 0 0 0 0 srr_s clk cmp_en cal trim5 trim4 trim3 trim2 trim1 trim0 ftrim4 ftrim3 ftrim2 ftrim1 ftrim0 sr_rst out vddd 0 ristrim_fixture
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
* the channel bench's input
Vcm cms 0 {vcm}
Rvcm cms vcmp 200
Vdp sp cms PWL(0 -1.5m 635n -1.5m 1385n 1.5m)
Vdn cms sn PWL(0 -1.5m 635n -1.5m 1385n 1.5m)
Rsp sp inp 1k
Rsn sn inn 1k
* 200 MHz clock
Vclk clk_s 0 PULSE(0 {vddd} 2.5n 50p 50p 2.45n 5n)
* RST_N released at 11 ns
Vrst rst_n 0 PWL(0 0 11n 0 11.05n {vddd})
Ven en_pin 0 {vddd}
* calibration logic in d_cosim
* logic image by a relative path: ngspice lowers the case of this string
.model ucal d_cosim simulation="ivlng" delay=10p sim_args=["@LOGIC@"]
.model adcb adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p)
.model dacb dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1e-15 t_rise=30p t_fall=30p)
Aadc [clk rst_n en_pin out] [dclk drst den dout] adcb
Acal [dclk drst den dout] [ddone dt5 dt4 dt3 dt2 dt1 dt0 dcal den_o dsrr] ucal
Adac [ddone dt5 dt4 dt3 dt2 dt1 dt0 dcal den_o dsrr] [done_s t5_s t4_s t3_s t2_s t1_s t0_s cal_s en_s srr_s] dacb
Xdone done_s 0 0 vddd vddd done sky130_fd_sc_hd__buf_1
.save v(clk) v(done) v(rst_n) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.control
set num_threads=1
* reltol as the channel bench
option reltol=1e-4
set wr_singlescale
set wr_vecnames
let fingerprint_uv = 0
* no op first: the Icarus image runs once
tran 100p @TSTOP@
* fingerprint of the draw
let fingerprint_uv = @FINGERPRINT@
echo "fingerprint_uv = $&fingerprint_uv"
wrdata channel.dat v(clk) v(done) v(rst_n) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
