* ristrim_core: double-tail dynamic comparator with control transistors, and its 6-bit trim array
*
* First stage (CK high = integrate, CK low = precharge):
*   M1/M2, the input pair, discharge FN/FP; Mt, the NMOS tail, sets their current.
*   Mc1/Mc2, the cross-coupled PMOS control transistors: Mc1 (gate FN) pulls FP back to VDDA and
*   Mc2 (gate FP) pulls FN back, so the node that falls more slowly returns to VDDA and the node
*   difference grows exponentially once the faster node is one PMOS threshold below VDDA.
*   Msw1/Msw2, the NMOS switches under the input pair: the switch under M2 (which discharges FP)
*   is gated by FN, the one under M1 by FP, so the side whose node is pulled back to VDDA has its
*   path to the tail cut and no static current flows after the decision.
* Trim: for bit i, 2^i identical nfet_01v8 gate-capacitor units on FN and 2^i on FP (separate
*   instances through the hierarchy below, never `m`), S/D driven to VSSA (inverted channel, full
*   gate capacitance) or to VDDA (no channel: overlap and depletion only). Bit i = 1 turns its FN
*   units on and its FP units off, bit i = 0 the reverse, so the sum on FN and FP is the same for
*   every code. More capacitance on FN slows FN and moves the trip point up: the input-referred
*   trip point is offset + s*(code - 31.5).
* Latch stage (CKB low = on): PMOS tail Ml, cross-coupled inverters, NMOS devices Mr1/Mr2 gated
*   by FN/FP that hold OUTP/OUTN low while FN/FP are precharged. CINP above CINN: FN falls first,
*   Mr1 releases OUTP, OUTP rises (OUT = 1).
*
* Ports: CINP CINN (inputs from the front end), CK CKB (from the clock driver), TRIM5..TRIM0
* (code, offset-binary, TRIM5 the MSB; logic levels from kit cells on VDDD = VDDA), OUTP OUTN
* (to the SR latch), VDDA VSSA.
* Junction areas: ad = as = W*0.29 um, pd = ps = 2*(W+0.29) um (one diffusion strip each side).

* One trim unit: an nfet_01v8 gate capacitor, gate on the trimmed node, S and D joined. 0.42 um is
* the kit's minimum width; the length, 0.2 um, sets the unit's on/off step (~0.5 fF) against the
* ~100 fF node so that the trim step is ~1 mV at tt (0.15 um gave 0.64 mV, see the design notes).
.subckt ristrim_trimunit G SD VSSA
XMu SD G SD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ristrim_trimunit

* 2^i identical units, each its own instance (own mismatch draw; one model bin for all bits)
.subckt ristrim_trim2 G SD VSSA
Xa G SD VSSA ristrim_trimunit
Xb G SD VSSA ristrim_trimunit
.ends ristrim_trim2
.subckt ristrim_trim4 G SD VSSA
Xa G SD VSSA ristrim_trim2
Xb G SD VSSA ristrim_trim2
.ends ristrim_trim4
.subckt ristrim_trim8 G SD VSSA
Xa G SD VSSA ristrim_trim4
Xb G SD VSSA ristrim_trim4
.ends ristrim_trim8
.subckt ristrim_trim16 G SD VSSA
Xa G SD VSSA ristrim_trim8
Xb G SD VSSA ristrim_trim8
.ends ristrim_trim16
.subckt ristrim_trim32 G SD VSSA
Xa G SD VSSA ristrim_trim16
Xb G SD VSSA ristrim_trim16
.ends ristrim_trim32

* Driver pair of one trim bit, on VDDA: SDN = not TRIM (FN units: on when the bit is 1),
* SDP = TRIM (FP units: off when the bit is 1). Width in proportion to the bit's units (WN = 0.42 um
* a unit-pair of four units, at least the minimum), so every bit's S/D node has the same RC and the
* same bounce while FN/FP fall during integration: an equal-strength driver on all bits made the
* 31->32 carry half a step (see the design notes).
.subckt ristrim_trimdrv TRIM SDN SDP VDDA VSSA wn=0.42 wp=0.84
XMn1 SDN TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp1 SDN TRIM VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMn2 SDP SDN VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp2 SDP SDN VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ristrim_trimdrv

.subckt ristrim_core CINP CINN CK CKB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VDDA VSSA

* --- first stage ---
* Input pair: 32 x 0.2 um (6.4 um2 each: sigma(dVth) of the pair 2.4 mV from the kit's
* mismatch model, against an untrimmed budget of 4 mV); wide so that 100-150 uA a side during
* integration keeps it in moderate inversion (gm/I 20 /V slow_cold, 17 tt, 14 fast_hot at mid-
* integration; design review R3 asks 15, see the design notes):
* the trim step then follows n*kT/q and not the overdrive.
* Drawn as 4 fingers of 8 um with the drain inside (ad/pd of two shared drain strips, three source
* strips): the drain junction is part of the FN/FP capacitance that dilutes the trim step.
XM1 FN CINP SN VSSA sky130_fd_pr__nfet_01v8 w=32 l=0.2 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.16
XM2 FP CINN SP VSSA sky130_fd_pr__nfet_01v8 w=32 l=0.2 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.16
* Switches under the pair: 24 um, minimum length, so that in triode (gate at VDDA) they drop
* ~10 mV and hardly degenerate gm; their dVth reaches the input at about 1/8 (a 10 mV shift moved
* the trip point 1.25 mV). Msw1 (under M1, which discharges FN) is gated by FP and Msw2 (under M2,
* which discharges FP) by FN.
XMsw1 SN FP TAIL VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.16
XMsw2 SP FN TAIL VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.16
* Tail: a small device in triode with its gate at VDDA; its conductance, not the pair's overdrive,
* sets the integration current (~250 uA at tt, ~140 uA at slow_cold) and so the integration time
* T: 2.5/0.3 brings CLK-to-OUTP at 1 mV to ~0.95 ns at slow_cold (1.5/0.3 gave 1.15 ns).
XMt TAIL CK VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
* Precharge: returns FN/FP (~90 fF, and the pair's source nodes through the pair) from 0 to
* VDDA and equalises them to well under 1 mV inside the 2.5 ns low half of CK; with W = 1 um the
* node that had fallen was still 17 mV low at the next decision, a 1 mV memory of the last one.
XMp1 FN CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp2 FP CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Control transistors: strong enough to pull the slower node back to VDDA against one side's
* integration current once the faster node is a threshold down.
XMc1 FP FN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc2 FN FP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Estimated wire load of each intermediate node (trim array routing and the latch input): 5 fF
Cwfn FN VSSA 5f
Cwfp FP VSSA 5f

* --- trim array: bit i, 2^i units on FN (S/D on SDNi) and 2^i on FP (S/D on SDPi) ---
Xd5 TRIM5 SDN5 SDP5 VDDA VSSA ristrim_trimdrv wn=3.36 wp=6.72
Xd4 TRIM4 SDN4 SDP4 VDDA VSSA ristrim_trimdrv wn=1.68 wp=3.36
Xd3 TRIM3 SDN3 SDP3 VDDA VSSA ristrim_trimdrv wn=0.84 wp=1.68
Xd2 TRIM2 SDN2 SDP2 VDDA VSSA ristrim_trimdrv wn=0.42 wp=0.84
Xd1 TRIM1 SDN1 SDP1 VDDA VSSA ristrim_trimdrv wn=0.42 wp=0.84
Xd0 TRIM0 SDN0 SDP0 VDDA VSSA ristrim_trimdrv wn=0.42 wp=0.84
Xtn5 FN SDN5 VSSA ristrim_trim32
Xtn4 FN SDN4 VSSA ristrim_trim16
Xtn3 FN SDN3 VSSA ristrim_trim8
Xtn2 FN SDN2 VSSA ristrim_trim4
Xtn1 FN SDN1 VSSA ristrim_trim2
Xtn0 FN SDN0 VSSA ristrim_trimunit
Xtp5 FP SDP5 VSSA ristrim_trim32
Xtp4 FP SDP4 VSSA ristrim_trim16
Xtp3 FP SDP3 VSSA ristrim_trim8
Xtp2 FP SDP2 VSSA ristrim_trim4
Xtp1 FP SDP1 VSSA ristrim_trim2
Xtp0 FP SDP0 VSSA ristrim_trimunit
* Dummy units at both ends of each node's row (layout edge matching); all terminals at VSSA,
* so they load neither node.
Xdn1 VSSA VSSA VSSA ristrim_trimunit
Xdn2 VSSA VSSA VSSA ristrim_trimunit
Xdp1 VSSA VSSA VSSA ristrim_trimunit
Xdp2 VSSA VSSA VSSA ristrim_trimunit

* --- latch stage ---
* Its devices are twice the area they first had: with 0.5/0.15 and 1/0.15 um devices the latch's
* own mismatch, referred through the first stage's gain, gave most of an untrimmed sigma of
* 6.7 mV at slow_cold (offset bench, 30 samples). Four times the area gave 3.4 mV but 163 uA of
* supply current (channel bench, tt): the tail turns on while FN/FP are still high, so a
* crowbar current flows through Ml, Mlp and Mr until FN/FP fall, in proportion to their size.
* PMOS tail: supplies the regeneration current of the latch once FN/FP have fallen.
XMl LT CKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Cross-coupled inverters: OUTP = not OUTN; PMOS 2 um, NMOS 1 um; the load is the SR latch
* (~2 fF a pin).
XMlp1 OUTP OUTN LT VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMln1 OUTP OUTN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlp2 OUTN OUTP LT VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMln2 OUTN OUTP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Reset/input devices: hold OUTP/OUTN low while FN/FP are high; 1 um puts ~1.3 fF of gate on
* each of FN/FP.
XMr1 OUTP FN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2 OUTN FP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ristrim_core
