* ristrim_frontend: input transmission gates of the ristrim comparator channel
*
* CAL=0: INP->CINP and INN->CINN conduct (signal). CAL=1: VCM->CINP and VCM->CINN
* conduct (calibration, both comparator inputs at the common mode).
* CAL changes once after reset; it is buffered here (CAL -> CALB -> CALD) so that the pin
* loads the driving standard cell with one small inverter and the switch gates get
* edges that do not depend on that cell.
*
* Switch devices. The signals sit at 0.9 to 1.1 V, mid-rail on a 1.62 to 1.98 V supply,
* with the bodies on the rails (NMOS on VSSA, PMOS on VDDA). With that body bias the
* standard nfet_01v8 and pfet_01v8 reach thresholds of 0.7 to 1.0 V (0.96 and 1.0 V at
* slow_cold), above their gate drive (0.72 V and 0.9 V at slow_cold), and conduct only a
* few uA: 0.4 to 4 MOhm.um at slow_cold. The low-threshold devices are used: pfet_01v8_lvt (L >= 0.35 um) carries
* the switch at slow_cold (about 21 kOhm.um there, 10.6 at tt, 7.9 at fast_hot), and
* nfet_01v8_lvt (L = 0.15 um) takes over at the fast corner (3.1 kOhm.um at fast_hot,
* 7.2 at tt, 100 at slow_cold).
*
* Sizing. The switches' width is set by offset, not by settling. At each rising clock edge the
* input pair's sources and drains kick both inputs by a common charge; through two switches of
* unequal resistance (their threshold mismatch at a few hundred mV of overdrive) the common kick
* becomes a differential error at the decision. In calibration it is the calibration switches'
* mismatch that acts, in signal mode the signal switches': the code found in calibration then
* missed the signal's trip point by up to 3.2 mV at slow_cold (8 samples, the bench calgap),
* with 12/0.35 and 4/0.15 um switches. The error falls faster than the width grows (resistance
* and its relative spread both fall): 24/8 um gave up to 1.4 mV, 36/12 um up to 1.0 mV; a longer
* PMOS (24/0.5) was worse (3.7 mV), having more resistance. Settling is (1 kOhm + R_TG) *
* (C_in + C_TG): at 36/12 um R_TG is 0.57 kOhm at slow_cold and 0.12 kOhm at fast_hot, and
* the time constant 0.25-0.29 ns; the differential error 2.5 ns after a step, a kick or CAL
* falling stays under 0.02 mV (block bench); the common-mode error after CAL falls, up to
* 0.15 mV, does not move a decision.
* All four gates are the same device pair, so CINP and CINN see the same switch loading,
* kickback division and CAL injection in calibration as in signal mode, and both legs
* use identical devices in identical order (matched layout intent).
*
.subckt ristrim_frontend INP INN VCM CAL CINP CINN VDDA VSSA

* CAL buffer: CALB and CALD each drive two lvt PMOS and two lvt NMOS gates (about 250 fF
* at 36/12 um); the first decision on the signal comes 1.5 ns (slow_cold) after CALD falls.
* inverter 1 NMOS: 2 um, pin load of one small inverter on the standard cell (about 8 fF)
XMI1N calb CAL VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inverter 1 PMOS: 4 um, CALB rise into 250 fF (turns the VCM PMOS off when CAL falls)
XMI1P calb CAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inverter 2 NMOS: 6 um, CALD fall into 250 fF (this edge turns the signal PMOS on)
XMI2N cald calb VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* inverter 2 PMOS: 12 um, CALD rise into 250 fF (reset; CAL rises only then)
XMI2P cald calb VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Signal switches, on when CAL=0 (PMOS gate CALD low, NMOS gate CALB high).
* P leg PMOS: lvt 36/0.35, about 0.57 kOhm at slow_cold, sized for the cal/signal match (see top)
XMSPP INP cald CINP VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
* P leg NMOS: lvt 12/0.15, carries most of the current at fast_hot, where the PMOS weakens
XMSPN INP calb CINP VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* N leg PMOS: same device as the P leg (matched legs)
XMSNP INN cald CINN VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
* N leg NMOS: same device as the P leg (matched legs)
XMSNN INN calb CINN VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Calibration switches, on when CAL=1 (NMOS gate CALD high, PMOS gate CALB low): the same
* devices as the signal switches. In calibration the differential kickback settles through
* these alone (the 1 kOhm is not in that path); at half the first size (6/0.35 and 2/0.15,
* 3.7 kOhm at slow_cold) a 60 fF input with 8 fF of drain overlap kept 0.17 mV at the decision.
* P leg PMOS: lvt 36/0.35, as the signal switch
XMCPP VCM calb CINP VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
* P leg NMOS: lvt 12/0.15, as the signal switch
XMCPN VCM cald CINP VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* N leg PMOS: same device as the P leg (matched legs)
XMCNP VCM calb CINN VDDA sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
* N leg NMOS: same device as the P leg (matched legs)
XMCNN VCM cald CINN VSSA sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends ristrim_frontend
