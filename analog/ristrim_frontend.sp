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
* Sizing. Settling is (1 kOhm + R_TG) * (C_in + C_TG): the switch's own channel and
* junction capacitance loads the input, and the lvt PMOS's R*C per unit width is fixed
* (about 64 ps at slow_cold), so the settling time constant has a flat minimum
* (about 0.23 ns at slow_cold, 0.16 at tt, 0.14 at fast_hot) at Wp of 10 to 16 um;
* Wp = 12 um is taken, with
* the NMOS at Wn = 4 um (more NMOS adds capacitance faster than it helps at slow_cold).
* All four gates are the same device pair, so CINP and CINN see the same switch loading,
* kickback division and CAL injection in calibration as in signal mode, and both legs
* use identical devices in identical order (matched layout intent).
*
.subckt ristrim_frontend INP INN VCM CAL CINP CINN VDDA VSSA

* CAL buffer: CALB and CALD each drive two lvt PMOS and two lvt NMOS gates (about 90 fF);
* at slow_cold CALB rises in 0.28 ns and CALD falls in 0.10 ns (10-90%).
* inverter 1 NMOS: 1 um, pin load of one small inverter on the standard cell
XMI1N calb CAL VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter 1 PMOS: 2 um, CALB rise into 90 fF (turns the VCM PMOS off when CAL falls)
XMI1P calb CAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inverter 2 NMOS: 2 um, CALD fall into 90 fF (this edge turns the signal PMOS on)
XMI2N cald calb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inverter 2 PMOS: 4 um, CALD rise into 90 fF (reset; CAL rises only then)
XMI2P cald calb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Signal switches, on when CAL=0 (PMOS gate CALD low, NMOS gate CALB high).
* P leg PMOS: lvt 12/0.35, about 1.8 kOhm at slow_cold, settling-time optimum (see top)
XMSPP INP cald CINP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* P leg NMOS: lvt 4/0.15, about 0.8 kOhm at fast_hot, where the PMOS weakens least
XMSPN INP calb CINP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* N leg PMOS: same device as the P leg (matched legs)
XMSNP INN cald CINN VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* N leg NMOS: same device as the P leg (matched legs)
XMSNN INN calb CINN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Calibration switches, on when CAL=1 (NMOS gate CALD high, PMOS gate CALB low): the same
* devices as the signal switches. In calibration the differential kickback settles through
* these alone (the 1 kOhm is not in that path); at half size (6/0.35 and 2/0.15, 3.7 kOhm at
* slow_cold) a 60 fF input with 8 fF of drain overlap kept 0.17 mV at the decision.
* P leg PMOS: lvt 12/0.35, as the signal switch
XMCPP VCM calb CINP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* P leg NMOS: lvt 4/0.15, as the signal switch
XMCPN VCM cald CINP VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* N leg PMOS: same device as the P leg (matched legs)
XMCNP VCM calb CINN VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* N leg NMOS: same device as the P leg (matched legs)
XMCNN VCM cald CINN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ristrim_frontend
