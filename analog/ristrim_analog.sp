* ristrim_analog: the analog top of one ristrim channel. Wires the four blocks; the benches
* .include this file (it is not a cell of its own in the sign-off configuration).
*
*   INP/INN --ristrim_frontend-- CINP/CINN --ristrim_core-- OUTP/OUTN --ristrim_srlatch-- OUT
*   CLK, CMP_EN --ristrim_clkdrv-- CK/CKB --^        TRIM5..TRIM0 --^        SR_RST --^
*   CAL --ristrim_frontend (inputs to VCM during calibration)
*
* Ports: INP INN VCM (signal and common mode), CLK (200 MHz), CMP_EN CAL TRIM5..TRIM0 SR_RST
* (from the calibration logic through kit cells on VDDD), OUT (decision), VDDA VSSA.
* Estimated wire loads, one capacitor a net between blocks (the core's own FN/FP estimates are
* inside ristrim_core); figures are metal-1/2 routes of the lengths the floor plan implies at
* about 0.1 fF/um.
.subckt ristrim_analog INP INN VCM CLK CMP_EN CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SR_RST OUT VDDA VSSA
Xfe INP INN VCM CAL CINP CINN VDDA VSSA ristrim_frontend
Xck CLK CMP_EN CK CKB VDDA VSSA ristrim_clkdrv
Xco CINP CINN CK CKB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VDDA VSSA ristrim_core
Xsr OUTP OUTN SR_RST OUT VDDA VSSA ristrim_srlatch
* front end to input pair: ~30 um each, matched
Cwcinp CINP VSSA 3f
Cwcinn CINN VSSA 3f
* clock driver to the first-stage tail and precharge gates (~50 um) and to the latch tail (~50 um)
Cwck CK VSSA 5f
Cwckb CKB VSSA 5f
* latch outputs to the SR latch: ~20 um each
Cwoutp OUTP VSSA 2f
Cwoutn OUTN VSSA 2f
.ends ristrim_analog
