* ristrim_clkdrv: gated clock driver, CK = CLK and CMP_EN, CKB its complement
.subckt ristrim_clkdrv CLK CMP_EN CK CKB VDDA VSSA

* NAND2, clock NMOS at the output
* 10 um: pulls N (~45 fF) down; standard Vt (lvt leaked 0.1 uA/um)
XMNC n CLK x VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NAND2, enable NMOS at the rail
* 20 um: static gate, costs only CMP_EN load
XMNE x CMP_EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* NAND2, clock PMOS
* 6 um: N rise; half of the CLK pin load
XMPC n CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* NAND2, enable PMOS
* 1 um: only holds N high while gated
XMPE n CMP_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold x high while gated: without it the first edge shares x's charge with n
XMPX x CMP_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CK inverter
* PMOS 20 um: CK rise ~50 ps at slow_cold into 35 fF
XMIP CK n VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* NMOS 5 um: CK fall ~60 ps at slow_cold
XMIN CK n VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CKB transmission gate, always on
* NMOS 2 um: CKB falls with CK rising (1.5 um: 80 ps fall; 3 um: 16 ps early)
XMTN CKB VDDA n VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS 2 um: CKB rise; holds CKB high while gated
XMTP CKB VSSA n VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ristrim_clkdrv
