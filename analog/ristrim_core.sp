* ristrim_core: double-tail comparator with control transistors, 6-bit trim array and fine trim array

* trim unit: gate capacitor, S and D joined; its own island, gate shared along a column
* 0.42/0.20 um: running step 0.636-1.351 mV over the 24 crossings (extracted)
.subckt ristrim_trimunit G SD VSSA
XMu SD G SD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ristrim_trimunit

* 2^i units, each its own instance (own mismatch draw)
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

* trim bit driver: SDN = not TRIM, SDP = TRIM
* width with the bit's units: equal RC on every S/D node (an equal driver halved the 31->32 carry)
.subckt ristrim_trimdrv TRIM SDN SDP VDDA VSSA wn=0.42 wp=0.84
XMn1 SDN TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp1 SDN TRIM VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMn2 SDP SDN VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp2 SDP SDN VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ristrim_trimdrv

* fine bit 0 driver: SDN = not TRIM (its FP unit is always on)
.subckt ristrim_trimdrvn TRIM SDN VDDA VSSA wn=0.42 wp=0.84
XMn1 SDN TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp1 SDN TRIM VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ristrim_trimdrvn

.subckt ristrim_core CINP CINN CK CKB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ FTRIM4 FTRIM3 FTRIM2 FTRIM1 FTRIM0 OUTP OUTN VDDA VSSA

* input pair
* 32/0.2 um, 4 fingers, drains inside: 2.4 mV sigma(dVth), gm/I 14-20 /V, half the drain junction
XM1 FN CINP SN VSSA sky130_fd_pr__nfet_01v8 w=32 l=0.2 nf=4 ad=4.64 as=9.28 pd=33.16 ps=66.32
XM2 FP CINN SP VSSA sky130_fd_pr__nfet_01v8 w=32 l=0.2 nf=4 ad=4.64 as=9.28 pd=33.16 ps=66.32

* switches under the pair, gated crosswise
* 16/0.15 um: less gate on FN/FP (24 um: 154 uA at tt with the held latch)
XMsw1 SN FP TAIL VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMsw2 SP FN TAIL VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* dummy fingers, ends of the pair and of the switch rows
XMd1 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd2 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd3 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd4 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, in triode
* 6.5/0.3 um: integration fast enough for the held latch (5.5 um: 1.52 ns at slow_cold)
XMt TAIL CK VSSA VSSA sky130_fd_pr__nfet_01v8 w=6.5 l=0.3 ad=1.885 as=1.885 pd=13.58 ps=13.58

* precharge
* 3 um: FN/FP level within the low half of CK (1 um left a 1 mV memory)
XMp1 FN CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp2 FP CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* control transistors
* lvt 2/0.35 um: regenerate at the stall level, 0.72 V at slow_cold
XMc1 FP FN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc2 FN FP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim drivers
* NMOS 0.42 um a four units, at least the minimum; PMOS twice
Xd5 TRIM5 SDN5 SDP5 VDDA VSSA ristrim_trimdrv wn=3.36 wp=6.72
Xd4 TRIM4 SDN4 SDP4 VDDA VSSA ristrim_trimdrv wn=1.68 wp=3.36
Xd3 TRIM3 SDN3 SDP3 VDDA VSSA ristrim_trimdrv wn=0.84 wp=1.68
Xd2 TRIM2 SDN2 SDP2 VDDA VSSA ristrim_trimdrv wn=0.42 wp=0.84
Xd1 TRIM1 SDN1 SDP1 VDDA VSSA ristrim_trimdrv wn=0.42 wp=0.84
Xd0 TRIM0 SDN0 SDP0 VDDA VSSA ristrim_trimdrv wn=0.42 wp=0.84

* trim units on FN
Xtn5 FN SDN5 VSSA ristrim_trim32
Xtn4 FN SDN4 VSSA ristrim_trim16
Xtn3 FN SDN3 VSSA ristrim_trim8
Xtn2 FN SDN2 VSSA ristrim_trim4
Xtn1 FN SDN1 VSSA ristrim_trim2
Xtn0 FN SDN0 VSSA ristrim_trimunit

* trim units on FP
Xtp5 FP SDP5 VSSA ristrim_trim32
Xtp4 FP SDP4 VSSA ristrim_trim16
Xtp3 FP SDP3 VSSA ristrim_trim8
Xtp2 FP SDP2 VSSA ristrim_trim4
Xtp1 FP SDP1 VSSA ristrim_trim2
Xtp0 FP SDP0 VSSA ristrim_trimunit

* fine trim drivers: bit j > 0 as a main bit of 2^(j-1) units, bit 0 on FN only
Xf4 FTRIM4 SDNF4 SDPF4 VDDA VSSA ristrim_trimdrv wn=0.84 wp=1.68
Xf3 FTRIM3 SDNF3 SDPF3 VDDA VSSA ristrim_trimdrv wn=0.42 wp=0.84
Xf2 FTRIM2 SDNF2 SDPF2 VDDA VSSA ristrim_trimdrv wn=0.42 wp=0.84
Xf1 FTRIM1 SDNF1 SDPF1 VDDA VSSA ristrim_trimdrv wn=0.42 wp=0.84
Xf0 FTRIM0 SDNF0 VDDA VSSA ristrim_trimdrvn wn=0.42 wp=0.84

* fine trim units on FN: (FN on) - (FP on) = f - 16, half a main step a code
Xtfn4 FN SDNF4 VSSA ristrim_trim8
Xtfn3 FN SDNF3 VSSA ristrim_trim4
Xtfn2 FN SDNF2 VSSA ristrim_trim2
Xtfn1 FN SDNF1 VSSA ristrim_trimunit
Xtfn0 FN SDNF0 VSSA ristrim_trimunit

* fine trim units on FP; bit 0's always on: 8 a side on at the middle code 16
Xtfp4 FP SDPF4 VSSA ristrim_trim8
Xtfp3 FP SDPF3 VSSA ristrim_trim4
Xtfp2 FP SDPF2 VSSA ristrim_trim2
Xtfp1 FP SDPF1 VSSA ristrim_trimunit
Xtfp0 FP VSSA VSSA ristrim_trimunit

* dummy units, both ends of each of the 20 rows a side (40 a side)
Xdn1 VSSA VSSA VSSA ristrim_trim32
Xdn2 VSSA VSSA VSSA ristrim_trim8
Xdp1 VSSA VSSA VSSA ristrim_trim32
Xdp2 VSSA VSSA VSSA ristrim_trim8

* latch tail
* 1.5 um: weaker than Mr at the stall, so the latch waits
XMl LT CKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16

* cross-coupled inverters
* 2 um / 1 um: twice the area for offset; four times cost 163 uA
XMlp1 OUTP OUTN LT VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMln1 OUTP OUTN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMlp2 OUTN OUTP LT VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMln2 OUTN OUTP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58

* reset devices, gated by FN/FP: hold the latch
* lvt 5/0.15 um: on at the stall, off once FN/FP split (1 um svt reversed)
XMr1 OUTP FN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMr2 OUTN FP VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ristrim_core
