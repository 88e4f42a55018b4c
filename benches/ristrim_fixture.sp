* ristrim_fixture: clock buffer, logic buffers, OUT load
* clock tree's buffer
.subckt ristrim_fixture CLK_S CMP_EN_S CAL_S T5_S T4_S T3_S T2_S T1_S T0_S F4_S F3_S F2_S F1_S F0_S
+ SR_RST_S CLK CMP_EN CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FTRIM4 FTRIM3 FTRIM2 FTRIM1 FTRIM0
+ SR_RST OUT VDDD VSSD
Xclk CLK_S VSSD VSSD VDDD VDDD CLK sky130_fd_sc_hd__clkbuf_4
* logic outputs on VDDD
Xen CMP_EN_S VSSD VSSD VDDD VDDD CMP_EN sky130_fd_sc_hd__buf_1
Xcal CAL_S VSSD VSSD VDDD VDDD CAL sky130_fd_sc_hd__buf_1
Xt5 T5_S VSSD VSSD VDDD VDDD TRIM5 sky130_fd_sc_hd__buf_1
Xt4 T4_S VSSD VSSD VDDD VDDD TRIM4 sky130_fd_sc_hd__buf_1
Xt3 T3_S VSSD VSSD VDDD VDDD TRIM3 sky130_fd_sc_hd__buf_1
Xt2 T2_S VSSD VSSD VDDD VDDD TRIM2 sky130_fd_sc_hd__buf_1
Xt1 T1_S VSSD VSSD VDDD VDDD TRIM1 sky130_fd_sc_hd__buf_1
Xt0 T0_S VSSD VSSD VDDD VDDD TRIM0 sky130_fd_sc_hd__buf_1
Xf4 F4_S VSSD VSSD VDDD VDDD FTRIM4 sky130_fd_sc_hd__buf_1
Xf3 F3_S VSSD VSSD VDDD VDDD FTRIM3 sky130_fd_sc_hd__buf_1
Xf2 F2_S VSSD VSSD VDDD VDDD FTRIM2 sky130_fd_sc_hd__buf_1
Xf1 F1_S VSSD VSSD VDDD VDDD FTRIM1 sky130_fd_sc_hd__buf_1
Xf0 F0_S VSSD VSSD VDDD VDDD FTRIM0 sky130_fd_sc_hd__buf_1
Xsr SR_RST_S VSSD VSSD VDDD VDDD SR_RST sky130_fd_sc_hd__buf_1
* converter's flip-flop and wire
Xff CLK OUT VSSD VSSD VDDD VDDD QFF sky130_fd_sc_hd__dfxtp_1
Cwout OUT VSSD 10f
.ends ristrim_fixture
