* ristrim_core, extracted by Magic: its devices (the wiring capacitors left out)
.subckt ristrim_core CINP CINN CK CKB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VDDA VSSA
X0 VSSA fp OUTN VSSA sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X1 fp CINN sp VSSA sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.2
X2 fn CINP sn VSSA sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.2
X3 OUTP fn VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X4 sdn0 fn sdn0 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.3654 ps=4.26 w=0.42 l=0.22
X5 VDDA TRIM5 sdn5 VDDA sky130_fd_pr__pfet_01v8 ad=0.9744 pd=7.3 as=0.4872 ps=3.65 w=3.36 l=0.15
X6 sdn4 fn sdn4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=2.5578 ps=28.08 w=0.42 l=0.22
X7 sdn5 TRIM5 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.4872 pd=3.65 as=0.9744 ps=7.3 w=3.36 l=0.15
X8 sdn3 TRIM3 VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X9 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=4.5066 ps=50.8 w=0.42 l=0.22
X10 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=4.5066 ps=50.8 w=0.42 l=0.22
X11 sdn3 fn sdn3 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=1.3398 ps=15.04 w=0.42 l=0.22
X12 sdn4 fn sdn4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X13 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X14 sdn2 TRIM2 VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X15 sn fp tail VSSA sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=0.15
X16 sdp4 fp sdp4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=2.5578 ps=28.08 w=0.42 l=0.22
X17 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X18 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X19 sdn1 TRIM1 VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X20 sdp3 fp sdp3 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=1.3398 ps=15.04 w=0.42 l=0.22
X21 lt CKB VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X22 sdn1 fn sdn1 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.4872 ps=5.68 w=0.42 l=0.22
X23 tail fn sp VSSA sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.15
X24 sdp2 fp sdp2 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.7308 ps=8.52 w=0.42 l=0.22
X25 VSSA sdn0 sdp0 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X26 VDDA sdn1 sdp1 VDDA sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X27 VSSA TRIM5 sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.4872 pd=3.94 as=0.2436 ps=1.97 w=1.68 l=0.15
X28 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X29 VDDA sdn3 sdp3 VDDA sky130_fd_pr__pfet_01v8 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 w=1.68 l=0.15
X30 sdn5 TRIM5 VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.2436 pd=1.97 as=0.4872 ps=3.94 w=1.68 l=0.15
X31 sdp4 fp sdp4 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.22
X32 tail fp sn VSSA sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=0.15
X33 tail CK VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=0.3
X34 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X35 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X36 VSSA sdn2 sdp2 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X37 VDDA fn fp VDDA sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X38 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X39 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X40 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X41 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X42 sdn0 TRIM0 VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X43 sn CINP fn VSSA sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=0.2
X44 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X45 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X46 sdn4 fn sdn4 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.22
X47 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=24.215 ps=191.94 w=8 l=0.2
X48 sdn4 fn sdn4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X49 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X50 sdp2 fp sdp2 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X51 sdn2 fn sdn2 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.7308 ps=8.52 w=0.42 l=0.22
X52 sdn4 fn sdn4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X53 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X54 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X55 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X56 sdp4 fp sdp4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X57 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X58 sdp4 fp sdp4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X59 sdn3 fn sdn3 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X60 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X61 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X62 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.22
X63 VDDA sdn5 sdp5 VDDA sky130_fd_pr__pfet_01v8 ad=0.9744 pd=7.3 as=0.4872 ps=3.65 w=3.36 l=0.15
X64 sdp5 sdn5 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.4872 pd=3.65 as=0.9744 ps=7.3 w=3.36 l=0.15
X65 tail fp sn VSSA sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.15
X66 VSSA sdn3 sdp3 VSSA sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X67 sdn4 fn sdn4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X68 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X69 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X70 sdn3 fn sdn3 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X71 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0 ps=0 w=6 l=0.15
X72 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X73 sdn4 TRIM4 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.9744 pd=7.3 as=0.9744 ps=7.3 w=3.36 l=0.15
X74 sdp4 fp sdp4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X75 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X76 sdp3 fp sdp3 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X77 sdp3 fp sdp3 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.22
X78 VSSA sdn5 sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.4872 pd=3.94 as=0.2436 ps=1.97 w=1.68 l=0.15
X79 sdp5 sdn5 VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.2436 pd=1.97 as=0.4872 ps=3.94 w=1.68 l=0.15
X80 sdp0 fp sdp0 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.3654 ps=4.26 w=0.42 l=0.22
X81 sdn4 fn sdn4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X82 sdn4 fn sdn4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X83 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X84 OUTN OUTP VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X85 sdp4 fp sdp4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X86 fn fp VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X87 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X88 sdp4 fp sdp4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X89 VSSA OUTN OUTP VSSA sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X90 fp CINN sp VSSA sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.2
X91 sdn4 TRIM4 VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 w=1.68 l=0.15
X92 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X93 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.22
X94 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X95 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X96 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X97 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X98 VSSA sdn1 sdp1 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X99 sdn2 fn sdn2 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X100 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=0 ps=0 w=8 l=0.2
X101 sdn4 fn sdn4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X102 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X103 sdp2 fp sdp2 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X104 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X105 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X106 sdn4 fn sdn4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X107 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X108 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X109 sdp4 fp sdp4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X110 sdp1 fp sdp1 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.4872 ps=5.68 w=0.42 l=0.22
X111 sp fn tail VSSA sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.15
X112 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X113 sdp4 fp sdp4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X114 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X115 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X116 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.22
X117 sdn3 fn sdn3 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.22
X118 OUTN OUTP lt VDDA sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X119 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X120 sdn4 fn sdn4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X121 sp fn tail VSSA sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.15
X122 sdp1 fp sdp1 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X123 sdp4 fp sdp4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X124 VDDA sdn4 sdp4 VDDA sky130_fd_pr__pfet_01v8 ad=0.9744 pd=7.3 as=0.9744 ps=7.3 w=3.36 l=0.15
X125 VDDA CKB lt VDDA sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X126 sp CINN fp VSSA sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=0.2
X127 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.22
X128 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X129 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X130 sdn2 TRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X131 sdn3 fn sdn3 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X132 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X133 sdn3 fn sdn3 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X134 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X135 sdn1 TRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X136 sdp3 fp sdp3 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X137 sdp3 fp sdp3 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X138 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.22
X139 sdn4 fn sdn4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X140 sdn3 fn sdn3 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X141 sdn4 fn sdn4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X142 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X143 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X144 VDDA sdn0 sdp0 VDDA sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X145 VSSA sdn4 sdp4 VSSA sky130_fd_pr__nfet_01v8 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 w=1.68 l=0.15
X146 sn fp tail VSSA sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.15
X147 sdp4 fp sdp4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X148 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X149 sdp4 fp sdp4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X150 sdp3 fp sdp3 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X151 VDDA CK fp VDDA sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X152 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.22
X153 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.22
X154 sdn1 fn sdn1 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X155 fn CK VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X156 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.22
X157 VDDA sdn2 sdp2 VDDA sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X158 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X159 sdp2 fp sdp2 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.22
X160 sp CINN fp VSSA sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=0.2
X161 sn CINP fn VSSA sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=0.2
X162 sdn0 TRIM0 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X163 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X164 sdn2 fn sdn2 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.22
X165 sdn4 fn sdn4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X166 lt OUTN OUTP VDDA sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X167 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.22
X168 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X169 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X170 sdn3 TRIM3 VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 w=1.68 l=0.15
X171 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X172 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X173 sdp4 fp sdp4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X174 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X175 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X176 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X177 sdn4 fn sdn4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X178 sdn4 fn sdn4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X179 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.22
X180 sdn2 fn sdn2 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X181 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0 ps=0 w=6 l=0.15
X182 sdp4 fp sdp4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X183 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X184 sdp4 fp sdp4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X185 fn CINP sn VSSA sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=0.2
X186 sdp4 fp sdp4 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X187 sdp3 fp sdp3 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X188 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X189 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X190 sdn3 fn sdn3 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X191 sdn5 fn sdn5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X192 tail fn sp VSSA sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.15
X193 sdp5 fp sdp5 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
X194 sdp3 fp sdp3 VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.22
.ends ristrim_core
