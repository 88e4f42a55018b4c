* ristrim_clkdrv: gated clock driver of the ristrim comparator
*
* CK = CLK and CMP_EN, CKB its complement. CMP_EN changes only while CLK is low, so the
* gate makes no glitch; CMP_EN=0 holds CK low and CKB high (comparator in precharge).
* Static CMOS only: no current but the switching charge (and leakage).
*
* Structure: a NAND2 (N = not(CLK and CMP_EN)) followed by
*   CK  = inverter of N    (drives the first-stage tail and precharge gates, 30 fF + wire)
*   CKB = N through an always-on transmission gate (drives the latch-stage tail, 12 fF + wire)
* The transmission gate stands in for the inverter's delay, so CK rising and CKB falling
* leave N at the same time and cross within a few ps at tt.
*
* Sizing. The CLK pin is driven by a kit clock buffer (clkbuf_4) whose hvt pull-up slows
* by about 5 ps a fF at slow_cold, so the pin load is kept near 21 fF and the chain is two
* stages: NAND (pin) -> CK inverter (about 40 fF of gate) -> CK (35 fF + own drain).
* The evaluation edge (CLK rising) goes NMOS (NAND pull-down) then PMOS (CK pull-up),
* so the NAND's clock NMOS is wide and the CK inverter is skewed towards its PMOS
* (PMOS gives about 110 uA/um at slow_cold against 380 for NMOS).
* CMP_EN is static while CLK toggles, so its series NMOS is made wide (its gate loads only
* CMP_EN) and its parallel PMOS minimum (it only holds N high while gated).
*
.subckt ristrim_clkdrv CLK CMP_EN CK CKB VDDA VSSA

* NAND2, clock NMOS next to the output (the late input): 10 um, pulls N (about 45 fF)
* down; wider only adds pin load (8 to 12 um move the delay by 2 ps). Standard threshold:
* an lvt device here leaked about 0.1 uA/um at tt through every precharge phase
* (CLK low, CMP_EN high)
XMNC n CLK x VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NAND2, enable NMOS at the rail: 20 um, static gate, so width costs only CMP_EN load;
* its series resistance is then a small part of the pull-down's
XMNE x CMP_EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* NAND2, clock PMOS: 6 um, N rise (precharge edge); kept small, it is half of the pin load
XMPC n CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* NAND2, enable PMOS: 1 um, only holds N high while gated (no edge to make)
XMPE n CMP_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND2, stack-node PMOS: 1 um, holds x at VDDA while gated, so that the first clock edge
* after CMP_EN falls does not share x's charge with N (that dipped CKB by 0.2 V)
XMPX x CMP_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CK inverter PMOS: 20 um, CK rise into 35 fF + own drain, about 50 ps 10-90% at slow_cold;
* wider adds N load and no speed (the CLK pin edge then dominates)
XMIP CK n VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* CK inverter NMOS: 5 um, CK fall of about 60 ps at slow_cold (NMOS about 3.4x stronger a um)
XMIN CK n VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CKB transmission gate, always on: its R times the 17 fF of CKB matches the CK inverter's
* delay (skew within a few ps at tt); larger would load N and slow CK.
* TG NMOS: 2 um, passes the falling edge (evaluation, with CK rising); its size sets the
* skew and CKB's fall (1.5 um: skew 0 but CKB fall 80 ps at slow_cold; 3 um: CKB 16 ps early)
XMTN CKB VDDA n VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* TG PMOS: 2 um, passes the rising edge and holds CKB at VDDA while gated
XMTP CKB VSSA n VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ristrim_clkdrv
