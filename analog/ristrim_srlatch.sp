* ristrim_srlatch: output SR latch of the ristrim comparator
*
* NOR-type SR latch: OUTP=1 sets OUT=1; OUTN=1 or SR_RST=1 clears it (OUT=0); with both
* inputs at 0 (comparator in precharge) it holds. SR_RST forces OUT=0 while OUTP is low,
* which reset guarantees (CMP_EN=0 holds the comparator in precharge, OUTP=OUTN=0), so the
* state after reset never comes from an operating point.
*
* Form: a cross-coupled inverter pair (Q, QB) with NMOS pull-downs from the inputs: OUTP
* pulls QB low, OUTN and SR_RST pull Q low; OUT is QB inverted. This is the NOR latch
* without the input-gated PMOS of each NOR's series pull-up: the inputs see NMOS gates
* only (about 1.8 fF a pin), and QB rises through one PMOS instead of two in series.
* With static NOR gates at the same pin load, the clear path (OUTN -> Q -> QB -> OUT)
* took 300 ps at slow_cold against the 200 ps budget, QB's series pull-up being limited
* by the 1 um PMOS that OUTP could afford.
* Ratios: each input NMOS overcomes the opposing latch PMOS by 3x (slow_cold) to 2.3x (tt)
* at full gate drive; at a common-mode rise of a few hundred mV the NMOS are barely on,
* and OUT first moves by 10% only at 1.1 to 1.2 V of common level on both inputs.
* No static current: once the latch has flipped, the PMOS facing a held-low node is off.
*
.subckt ristrim_srlatch OUTP OUTN SR_RST OUT VDDA VSSA

* set NMOS: 1.2 um, pulls QB low against MP1 (3x at slow_cold); about 1.8 fF on OUTP
XMNS qb OUTP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* clear NMOS: 1.2 um, same as the set device (equal pin loads for the comparator latch)
XMNR q OUTN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* reset NMOS: 0.6 um, pulls Q low against MP2 (0.6 um PMOS, 3.4x); no speed needed
XMNT q SR_RST VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* inverter Q -> QB, PMOS: 1.4 um, the clear path's QB rise (set fights it: 1.4 keeps 3x)
XMP1 qb q VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* inverter Q -> QB, NMOS: 0.5 um, holds QB low once set (after OUTP returns to 0)
XMN1 qb q VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* inverter QB -> Q, PMOS: 0.6 um, holds Q high; small so that OUTN and SR_RST win easily
XMP2 q qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* inverter QB -> Q, NMOS: 0.42 um (minimum), holds Q low once cleared
XMN2 q qb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter: drives the flip-flop D input and 10 fF of wire, edges of 55-95 ps at
* slow_cold (45-70 ps at tt); its 4.5 um of gate is most of QB's load
* output PMOS: 3 um, OUT rise (set)
XMPO OUT qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* output NMOS: 1.5 um, OUT fall (clear)
XMNO OUT qb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends ristrim_srlatch
