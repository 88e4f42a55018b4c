# ristrim

ristrim is a self-calibrating clocked comparator channel on SKY130 (1.62-1.98 V, -20 to 85 C,
200 MHz) for the column-parallel SAR converters of an image sensor, where the comparator's
residual offset and noise set the dark floor. A double-tail dynamic comparator with
cross-coupled PMOS control transistors on its intermediate nodes (and NMOS switches under the
input pair that cut the static current they would cause) is trimmed at start-up by a 6-bit
binary-weighted array of switched nfet gate capacitors on those nodes. A SystemVerilog state
machine finds the code by a binary search with a 16-decision majority vote on each bit, with
both inputs shorted to the common mode, then freezes it until the next reset.

## Block diagram

```
             VCM ─────────────┐
INP ──1k──┐                   │ CAL (inputs to VCM)
INN ──1k──┤  ristrim_frontend ├─ CINP/CINN ─┐
          └───────────────────┘             │            TRIM[5:0]
CLK ──┬─ ristrim_clkdrv ── CK, CKB ──────── ristrim_core ───────────────┐
      │      ▲ CMP_EN                       │ OUTP/OUTN                 │
EN ───┤      │                        ristrim_srlatch ── OUT ───────────┼──► OUT
RST_N─┤  ristrim_cal (SystemVerilog, negedge CLK) ◄── OUT (decision)    │
      └─►  binary search, 16-vote majority ── TRIM[5:0], CAL, CMP_EN, SR_RST
                                          ──► DONE, TRIM[5:0] (outputs)
```

## Results

RESULTS_TABLE

## Commands

- `make sim`: the whole channel on transistors at the typical corner, with the logic in
  d_cosim: reset, calibration, the ramp; prints cal_done, cal_cycles, trim_code,
  residual_offset_mv and idd_ua.
- `make check`: the measurement scripts' pytest tests, the logic's Icarus bench, then
  `signoff run` on each configuration in signoff/, then the pending list (CI runs this).

The project needs **`signoff`**, its sign-off tool, on the PATH (it is not part of this
repository; `signoff help` describes it). Its last line is the verdict, and only `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with
its reason. ngspice 45 with XSPICE's d_cosim and Icarus's ivlng library, Icarus Verilog 13,
Python 3 with numpy and pytest, and the SKY130 kit under `$PDK_ROOT` are needed too; `.ci/run`
installs the Python packages.

## Interface notes

- After reset release with EN high, DONE rises at the 101st falling clock edge (100 to 101
  periods); each falling edge with the comparator stopped (EN low) adds one. Limit: 120 cycles.
- DONE never falls and TRIM never changes until the next reset. OUT is a decision on the signal
  at every falling edge with DONE = 1, except after EN has restarted the comparator: then OUT is
  the signal's from the falling edge that follows the third rising edge after EN rose (two to
  three rising edges, depending on EN's phase; logic bench, tests/logic).
- During calibration OUT carries the votes; in reset OUT = 0, DONE = 0, TRIM = 32.

## Files

| Folder | What |
|---|---|
| analog/ | one block a file: ristrim_frontend, ristrim_clkdrv, ristrim_core, ristrim_srlatch; ristrim_analog wires them |
| rtl/ | ristrim_cal.sv (calibration logic), ristrim_cal_cosim.sv (its d_cosim wrapper), rtl.mk |
| benches/ | ngspice decks: channel, offset, trim, delay, noise (and benches/blocks/ for each block alone); the measurement scripts in Python |
| tests/ | pytest tests of the measurement scripts, the logic bench (tests/logic), planted faults (tests/faults) |
| signoff/ | ristrim.toml (kind models), the locked limits' copy, pending |
| doc/ | design_review.rst: cases of the second review of the plan |
| DESIGN-NOTES.md | each design failure met, its cause and fix; the review table |
