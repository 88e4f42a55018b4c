* ristrim_srlatch: output SR latch, OUTP sets, OUTN or SR_RST clears
.subckt ristrim_srlatch OUTP OUTN SR_RST OUT VDDA VSSA

* set NMOS
* 1.2 um: beats MP1 3x at slow_cold; ~1.8 fF on OUTP
XMNS qb OUTP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* clear NMOS
* 1.2 um: as the set device, equal pin loads
XMNR q OUTN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* reset NMOS
* 0.6 um: beats MP2 3.4x; no speed needed
XMNT q SR_RST VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* inverter Q to QB
* PMOS 1.4 um: QB rise on clear, still 3x under the set NMOS
XMP1 qb q VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* NMOS 0.5 um: holds QB low once set
XMN1 qb q VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* inverter QB to Q
* PMOS 0.6 um: small, so OUTN and SR_RST win easily
XMP2 q qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* NMOS 0.42 um (minimum): holds Q low once cleared
XMN2 q qb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter
* PMOS 3 um: OUT rise into flip-flop D and 10 fF, 55-95 ps at slow_cold
XMPO OUT qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* NMOS 1.5 um: OUT fall
XMNO OUT qb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends ristrim_srlatch
