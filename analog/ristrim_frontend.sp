* ristrim_frontend: input transmission gates of the ristrim comparator channel
.subckt ristrim_frontend INP INN VCM CAL CINP CINN VDDA VSSA

* CAL buffer
* 2/4 um: the CAL pin's load, one small inverter (about 8 fF)
XMI1N cab CAL VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1P cab CAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8/16 um: CALD into about 400 fF of switch gates
XMI2N cald cab VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2P cald cab VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 8/16 um: CALB into about 380 fF of switch gates
XMI3N calb cald VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI3P calb cald VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* signal switches, on when CAL = 0
* lvt 60/0.35 um: 0.35 kOhm at slow_cold; the width holds the threshold mismatch's gap
XMSPP INP cald CINP VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
* lvt 6/0.3 um: subthreshold at slow_cold, where a wider or shorter one adds mismatch
XMSPN INP calb CINP VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* N leg: the P leg's devices
XMSNP INN cald CINN VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMSNN INN calb CINN VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* calibration legs, on when CAL = 1
* high_po 8/12 um: 0.53 kOhm at tt, the source's share of the input impedance
XRCP VCM vcmp VSSA sky130_fd_pr__res_high_po w=8 l=12
XRCN VCM vcmn VSSA sky130_fd_pr__res_high_po w=8 l=12
* the signal switches' devices
XMCPP vcmp calb CINP VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMCPN vcmp cald CINP VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* N leg: the P leg's devices
XMCNP vcmn calb CINN VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMCNN vcmn cald CINN VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends ristrim_frontend
