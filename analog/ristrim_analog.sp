* ristrim_analog: analog top of one channel, the four blocks and the wires between them
.subckt ristrim_analog INP INN VCM CLK CMP_EN CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ FTRIM4 FTRIM3 FTRIM2 FTRIM1 FTRIM0 SR_RST OUT VDDA VSSA
Xfe INP INN VCM CAL CINP CINN VDDA VSSA ristrim_frontend
Xck CLK CMP_EN CK CKB VDDA VSSA ristrim_clkdrv
Xco CINP CINN CK CKB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FTRIM4 FTRIM3 FTRIM2 FTRIM1 FTRIM0
+ OUTP OUTN VDDA VSSA ristrim_core
Xsr OUTP OUTN SR_RST OUT VDDA VSSA ristrim_srlatch

* estimated wire loads, ~0.1 fF/um
* front end to input pair, ~30 um each
Cwcinp CINP VSSA 3f
Cwcinn CINN VSSA 3f
* clock driver to tails and precharge, ~50 um each
Cwck CK VSSA 5f
Cwckb CKB VSSA 5f
* latch outputs to SR latch, ~20 um each
Cwoutp OUTP VSSA 2f
Cwoutn OUTN VSSA 2f
.ends ristrim_analog
