* ristrim_fixture: the bench side of every ristrim deck (architecture, Benches), instantiated
* after the analog top so that it does not move the channel's mismatch draw (design review R5).
* - CLK: the bench clock (50 ps edges) through a kit clock buffer, as a clock tree would deliver it;
* - the logic's outputs (CMP_EN, CAL, TRIM5..TRIM0, FTRIM4..FTRIM0, SR_RST): each through a kit
*   buffer on VDDD;
* - OUT: loaded by a kit flip-flop's D input and 10 fF of wire.
* Ports: *_S are the bench's (or the logic's) drives, the others the channel's pins.
.subckt ristrim_fixture CLK_S CMP_EN_S CAL_S T5_S T4_S T3_S T2_S T1_S T0_S F4_S F3_S F2_S F1_S F0_S
+ SR_RST_S CLK CMP_EN CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FTRIM4 FTRIM3 FTRIM2 FTRIM1 FTRIM0
+ SR_RST OUT VDDD VSSD
Xclk CLK_S VSSD VSSD VDDD VDDD CLK sky130_fd_sc_hd__clkbuf_4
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
* the flip-flop that takes OUT in the converter's logic; its clock is the channel clock
Xff CLK OUT VSSD VSSD VDDD VDDD QFF sky130_fd_sc_hd__dfxtp_1
Cwout OUT VSSD 10f
.ends ristrim_fixture
