# ristrim

ristrim is a self-calibrating clocked comparator channel on SKY130 (1.62-1.98 V, -20 to 85 C,
200 MHz) for the column-parallel SAR converters of an image sensor, where the comparator's
residual offset and noise set the dark floor. A double-tail dynamic comparator with
cross-coupled PMOS control transistors on its intermediate nodes (and NMOS switches under the
input pair that cut the static current they would cause) is trimmed at start-up by a 6-bit
binary-weighted array of switched nfet gate capacitors on those nodes. Its latch stage is held
reset until the first stage has split, so the first stage alone decides: no decision is
overturned later in its cycle. A second, fine array of the same units (5 bits, half the step)
sits beside the main one for a tracking loop that is not built yet; its pins FTRIM[4:0] on the
analog top are held at the middle code. A SystemVerilog state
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

Figures from `bash .ci/run` in a clean clone of the reworked core (held latch, compact floor plan,
fine array at its middle code), on 8 cores with other runs beside it: `signoff run
signoff/ristrim.toml` gave every row below as listed, 2357 s wall and 14646 s CPU; its verdict
was SIGNOFF FAIL because the model bench could not find the logic image in a clone under a folder
with capitals in its name (ngspice lowers the case of the d_cosim model's strings; mended since,
DESIGN-NOTES item 69), and the three rows that the reworked core misses stand in
`signoff/pending`. `signoff run signoff/ristrim_core.toml` (DRC, LVS, extraction, core_trim_step,
the layout fault) is listed below. A second clean-clone `.ci/run` on the mended commit (6c36fea) ran its spec checks to the same figures, every row met but the three in pending, the model row included (0-1 LSB in all 12 runs); it was still running its faults and the core configuration when this was written. The
comparator core is **extracted** from its drawn layout (Magic, capacitance only) in every bench;
the front end, clock driver and SR latch are **schematics** with junction areas and estimated wire
loads, which is why signoff words each status "on the schematic". The model row compares the
real-number **model** with the transistors. Corners: tt (tt, 1.8 V, 27 C, vcm 1.0 V), slow_cold
(ss, 1.62 V, -20 C, vcm 0.9 V), fast_hot (ff, 1.98 V, 85 C, vcm 1.1 V); "8 samples" are
fixed-seed mismatch samples at each corner.

| Row (specification) | Limit | Result: slow_cold / tt / fast_hot | Bench | Status |
|---|---|---|---|---|
| Calibration completes, typical | = 1 | tt: 1 | channel, tt | met |
| Residual offset after trim, typical | <= 1.5 mV | tt: 0.14 mV | channel, tt | met |
| Cycles from reset release to DONE | <= 120 | 113 in all 24 runs | channel, 8 samples | met |
| Residual offset after trim, every corner | <= 2 mV | worst 0.42 / 0.70 / 0.86 mV | channel, 8 samples | met |
| Analog supply current after calibration: mean over the specification's residual-offset ramp, within 3 mV of the trip point | <= 150 uA | tt: 146.1 uA (145.9-146.2 over 8 samples) | channel | met |
| Untrimmed offset sigma at code 32 | <= 8 mV | 2.02 / 2.09 / 2.11 mV | offset, 30 samples | met |
| Trim step, average and major carries | 0.6-1.4 mV | 0.646-0.659 / 0.977-0.989 / 1.199-1.222 mV | trim | met (extracted core) |
| Clock-to-output delay, 1 mV, both edges | <= 1.5 ns | 1.398 / 0.929 / 0.751 ns | delay | met (extracted core) |
| Input-referred noise, .noise estimate | <= 600 uV | 190 / 263 / 539 uV | noise | met (extracted first stage) |
| Stretch: delay | <= 1.0 ns | 1.398 / 0.929 / 0.751 ns | delay | missed at slow_cold (gates nothing) |
| Stretch: noise | <= 400 uV | 190 / 263 / 539 uV | noise | missed at fast_hot (gates nothing) |
| Model and transistors, same code | <= 1 LSB | 0-1 / 0-1 / 0 LSB (4 samples; the second clean-clone run) | model | met |
| Logic bench failures; unknown outputs after reset | 0; 0 | 0; 0 (Icarus bench around the model, 463 checks) | logic | met |
| Flow: route violations, setup and hold slack | 0; >= 0; >= 0 | 0; 0.13 ns; 0.18 ns | flow | met |
| Drawn core: DRC, LVS, trim step extracted | 0; match; 0.6-1.4 mV | 0 errors; match; 0.646-1.222 mV (SIGNOFF PASS, 250 s wall, 695 s CPU; the layout fault caught) | ristrim_core.toml | met |

The project's own rows, from the same run:

| Row (project) | Limit | Result: slow_cold / tt / fast_hot | Bench |
|---|---|---|---|
| Decisions overturned within their cycle, channel ramp | 0 | 0 in all 24 runs | channel, 8 samples |
| Decisions undecided at the sampling edge, channel ramp | 0 | **1** in slow_cold sample 5, 0 in the other 23 runs (pending) | channel, 8 samples |
| Fine ramp (81 decisions 5 uV apart): overturned; undecided | 0; 0 | 0 / 0 / 0; **1** / 0 / 0 (pending); at ff, 1.98 V, 85 C, vcm 0.9 V: 0; 0 | balance |
| Decision memory at code 32 | <= 50 uV | **151 / 136 / 135 uV** (pending) | memory |
| Delay at 1 mV in every mismatch sample | <= 1.5 ns | worst 1.447 / 0.939 / 0.756 ns | delay, 8 samples |
| Supply current in every tt mismatch sample | <= 150 uA | 145.9-146.2 uA | channel, 8 samples |
| Fine step over the main step | 0.4-0.6 | 0.497 / 0.498 / 0.498 | trim |
| Signal trip point at the code that the calibration's search finds (no votes, no noise) | <= 2 mV | worst 0.53 / 0.90 / 1.01 mV (8 samples) | calgap |
| Delay at ss, 1.62 V, 85 C (crossing) | <= 1.5 ns | 1.365 / 1.444 ns (both edges) | delay |
| Trim step at ff, 85 C, 1.62 V, vcm 1.1 V (crossing) | 0.6-1.4 mV | 1.309-1.358 mV | trim |
| Trim step at ff, 1.98 V, 85 C, vcm 0.9 V (crossing, design review R3) | 0.6-1.4 mV | 0.748-0.754 mV | trim |
| Front end: differential settling error at a decision | <= 0.1 mV | 0.045 / 0.050 / 0.045 mV | frontend |
| Clock driver: CLK pin to CK | <= 100 ps | 97.1 / 60.5 / 45.8 ps | clkdrv |
| Clock driver: CK held while disabled | = 1 | 1 / 1 / 1 | clkdrv |
| SR latch: set / clear delay | <= 200 ps | 129 / 97 / 79 ps; 169 / 122 / 98 ps | srlatch |
| SR latch: SR_RST clears OUT | = 1 | 1 / 1 / 1 | srlatch |
| Logic: rising edges from EN rising to the first decision on the signal, worst phase | <= 3 | 3 | logic |

The reworked core against the one before it (same benches, extracted): the untrimmed offset at
slow_cold 2.38 mV over 100 samples (5.52 mV before; the range of 31.5 steps covers 8.5 sigma),
no decision overturned (up to 98 of 152 in a channel ramp before), the supply current's spread
over the tt samples 0.3 uA (15 uA before), FN and FP wiring 16.3 fF (21.9 fF before), a decision
memory of 135-151 uV (87-101 uV before), noise 190-539 uV (139-229 uV before; T now ends at the
low-threshold control PMOS's threshold, DESIGN-NOTES item 68).

Outside CI, before the rework: `make record` (the model, 2000 seeded noisy calibrations a corner
with the extracted core's mismatch record) gives a worst residual offset of 0.98 / 0.87 / 1.10 mV and
none above 2 mV; `make mc` (100 samples a corner, extracted core) gives an untrimmed offset
sigma of 5.52 / 2.49 / 2.52 mV and a calgap worst of 0.91 / 0.92 / 0.99 mV (DESIGN-NOTES,
Mismatch depth and Residual offset over noisy calibrations).

Planted faults, each caught in the same run: in circuits, tests/faults/trim_unit_length.patch
(the trim unit's length typed 0.52 um for 0.22 um in the core's schematic and layout script
alike: the trim step leaves its window) and tests/faults/srlatch_output_length.patch (the SR
latch's output PMOS typed 1.5 um long for 0.15 um: the delay, a parameter of the model, leaves
its limit at slow_cold); in the layout, tests/faults/trim_driver_row.patch (bits 4 and 5's
drivers on each other's units: LVS); in the logic, tests/faults/logic_majority_threshold.patch (a
bit kept at 8 of 16 votes: the logic bench). The crossings of the ranges, the mismatch records
and every design failure are in DESIGN-NOTES.md; the open items are listed in `signoff/pending`,
which `make check` prints. The core's layout, generated from the GDS by layout/ristrim_core_png.py:

![ristrim_core layout](doc/ristrim_core_layout.png)

## Commands

- `make` (`make all`): the logic image for d_cosim and the core's GDS, build/gds/ristrim_core.gds,
  from layout/ristrim_core.py run by `$PYTHON_EXE` (KLayout's Python); `make layout-png` redraws
  doc/ristrim_core_layout.png from it.
- `make sim`: the whole channel on transistors at the typical corner, with the logic in
  d_cosim: reset, calibration, the ramp; prints cal_done, cal_cycles, trim_code,
  residual_offset_mv and idd_ua. It builds the logic image and the core's GDS first, so it runs
  in a fresh clone as well (3 to 6 minutes).
- `make check`: the measurement scripts' pytest tests, the logic's Icarus bench around the model, then
  `signoff run` on each configuration in signoff/, then the pending list (CI runs this).
- `make flow`: the calibration logic through the stock OpenROAD flow on sky130hd
  (flow/run.sh, about 2 minutes on 2 threads, everything under build/flow/); prints the route
  and DRC violations and the worst setup and hold slack at the slow and fast corners.
- `make datasheet` (outside CI, about 10 minutes on 3 cores): `make record`, the overdrive and
  kickback benches at the three corners (build/datasheet/), then doc/datasheet_plots.py draws
  the datasheet's curves into doc/ from them, from the record and from the last `make check`
  (build/signoff/ristrim) and `make mc`; without those two it stops before its runs. It needs
  matplotlib.
- `make mc` (outside CI, about 100 minutes on 2 cores): the offset and calgap benches with 100
  fixed-seed mismatch samples at each corner, and calgap at slow_cold with vcm 1.1 V, each run in
  its own folder under build/mc/; then `benches/mc_summary.py` prints mean, sigma and worst of
  offset_mv and cal_trip_signed_mv for each run, and the calibration gap's sigma (the record's
  variance less the quantisation's, step^2/12, with the trim step of that corner).
- `make offset-groups` (outside CI, OG_CORNER = slow_cold, OG_SAMPLES = 30, OG_JOBS = 2; about
  37 minutes on 2 cores): the offset bench with the core extracted, then once more for each
  device group with that group's mismatch scaled to 1e-3 (benches/study/offset_groups.py writes
  copies of the cells and a configuration a group under build/offset_groups/CORNER_SAMPLES/cells/;
  OG_GROUPS names the groups); prints each group's share of the untrimmed offset's variance
  (DESIGN-NOTES, Untrimmed offset by device group).
- `make trim-crossings` (outside CI, TX_JOBS = 4; 5 to 9 minutes of one core a crossing): the
  trim bench at the 24 crossings of the ranges (the process and passives of slow_cold, tt or
  fast_hot; VDDA = VDDD at 1.62 or 1.98 V; -20 or 85 C; vcm 0.9 or 1.1 V), each run in its own
  folder under build/trim_crossings/; then `benches/trim_crossings.py` prints each crossing's
  least and greatest trim step, fine ratio and decisions, the least and greatest step over all
  crossings with their crossings, and how many lie outside 0.6-1.4 mV (also in
  build/trim_crossings/table.md). A crossing whose search failed, or whose signoff run exits
  non-zero (a trim row unmet there), fails the target.
- `make model`: the real-number model's one-calibration runner, build/model/ristrim_model_cal.vvp
  (`vvp -n build/model/ristrim_model_cal.vvp +offset_mv=... +w0_mv=... +w5_mv=... +gap_mv=...
  +noise_uv=... +delay_ns=... +seed=...`); prints model_code, model_cycles and model_residual_mv.
- `make record` (outside CI, about 25 s): 2000 seeded noisy calibrations of the model at each
  corner, each beside the noiseless search of the same die, in build/record/; then
  `benches/model_record.py` prints the residual offset's spread and the vote errors' share
  (DESIGN-NOTES, Residual offset over noisy calibrations).

The project needs **`signoff`**, its sign-off tool, on the PATH (it is not part of this
repository; `signoff help` describes it). Its last line is the verdict, and only `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with
its reason. ngspice 45 with XSPICE's d_cosim and Icarus's ivlng library, Icarus Verilog 13,
Python 3 with numpy and pytest, KLayout's Python (`$PYTHON_EXE`, with the klayout module),
Magic and netgen, Yosys, OpenROAD and KLayout with the OpenROAD flow's scripts under
`$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT` are needed too; `.ci/run` installs the
Python packages and fails when a tool is missing.

## Interface notes

- After reset release with EN high, DONE rises at the 113th falling clock edge (112 to 113
  periods); each falling edge with the comparator stopped (EN low) adds one. Limit: 120 cycles.
- DONE is a flag that rises once; it settles within two periods of the falling edge that sets it
  (up to about 0.9 ns after the next rising edge at the logic's slow corner), so take it through
  a synchroniser or read it one period late.
- DONE never falls and TRIM never changes until the next reset. OUT is a decision on the signal
  at every falling edge with DONE = 1, except after EN has restarted the comparator: then OUT is
  the signal's from the falling edge that follows the third rising edge after EN rose (two to
  three rising edges, depending on EN's phase; logic bench, tests/logic).
- TRIM at 0 or 63 marks a channel whose untrimmed offset may lie outside the trim range (the
  search then ends on the range's edge, and the residual offset is not bounded by the step).
  With 5 sigma + |mean| of the untrimmed offset (100 samples a corner, extracted) at 12.1 / 12.6 /
  12.8 mV, the range of 31.5 steps (20.3 / 30.8 / 37.8 mV) covers 8.5 / 12.3 / 14.8 sigma at
  slow_cold / tt / fast_hot.
- The fine array's pins FTRIM[4:0] (analog top) must be held at 16 (FTRIM4 high) until a
  tracking loop drives them; every bench holds them there through kit cells on VDDD.
- During calibration OUT carries the votes; in reset OUT = 0, DONE = 0, TRIM = 32. The logic
  registers OUT at the falling edge after each decision and counts that registered vote one edge
  later; the decision taken while a bit's last vote is counted (old code) and the one half a
  period after TRIM changed (too soon for the new code) are not counted, so bit 5 takes 17
  clocked decisions and bits 4 to 0 take 18, of which 16 count.
- The calibration assumes the specification's source, 1 kOhm in each input leg, and a VCM
  reference of 200 Ohm per channel held at the clock rate: at slow_cold the gap between the
  calibrated code and the signal's trip point moves by about 0.5 mV per kOhm of source error and
  by up to 0.8 mV per kOhm of VCM impedance (schematic, 4 samples; design review, cases 3-4).
- Each decision draws charge through the source into the pins and its precharge returns it
  (21-39 fC differential and 14-22 fC common mode through 1 kOhm; datasheet, Kickback at the
  inputs). What is left at the next decision moves its trip point towards the last decision by
  135-151 uV at code 32 (87-101 uV before the rework), and is gone at tt when a clock edge is
  skipped between two decisions. A capacitor DAC that samples through 1 kOhm while the
  comparator is clocked keeps the last kick's residue when its switches open, 4.9-6.3 mV
  differential and 3.1-3.7 mV common mode on 1 pF a side (kickback bench, extracted reworked
  core): stop the comparator (EN low) while the DAC samples.
- VDDD and VDDA are one supply (1.62-1.98 V) on two pins: the logic's outputs and the clock
  arrive at VDDD levels and drive PMOS gates on VDDA. With VDDD 0.1 V below VDDA the analog
  current rises by at most 2.3 uA at ff, 85 C and not measurably at tt; VDDD at 1.62 V under a
  1.98 V VDDA costs up to 58 uA (supply bench, schematic; DESIGN-NOTES, Crossings of the ranges).

## Files

| Folder | What |
|---|---|
| analog/ | one block a file: ristrim_frontend, ristrim_clkdrv, ristrim_core, ristrim_srlatch; ristrim_analog wires them |
| rtl/ | ristrim_cal.sv (calibration logic), ristrim_cal_cosim.sv (its d_cosim wrapper), rtl.mk |
| model/ | ristrim_model.sv (real-number model of the channel around rtl/ristrim_cal.sv), ristrim_model_cal.sv (one calibration, `make model`), ristrim_model_record.sv (many calibrations, `make record`), model.mk |
| benches/ | ngspice decks: channel, offset, trim, delay, noise, calgap, balance (a fine ramp about the trip point), memory (the decision memory), trim_late, delay_overdrive and kickback for the datasheet, memory_study (the memory's cause, outside CI) (and benches/blocks/ for each block alone); the measurement scripts in Python, mc_summary.py for `make mc` and model_record.py for `make record`; model_bench.py, the model bench, with its decks in benches/model/ |
| tests/ | pytest tests of the measurement scripts and of the model's runner, the logic bench around the model (tests/logic), planted faults (tests/faults), recorded-style reports for the flow bench (tests/cases/flow) and logs of the model bench's decks (tests/cases/model) |
| flow/ | run.sh (the logic through the stock OpenROAD flow), config.mk, ristrim_cal.sdc, post_cts.tcl, final_slack.tcl, flow_figures.py (the flow bench's figures from its reports) |
| layout/ | ristrim_core.py (the core drawn with klayout.db; `make layout` writes build/gds/ristrim_core.gds), ristrim_core_png.py (the picture) |
| signoff/ | ristrim.toml (kind models, every row of the specification), ristrim_core.toml (kind analog, the drawn core), the locked limits' copies, pending |
| doc/ | datasheet.md (the reference manual with its results), design.md (design description), design_review.rst (review cases), datasheet_plots.py and the curves it draws (trip_vs_code, delay_vs_overdrive, offset_hist, calgap_hist, residual_hist .png), ristrim_core_layout.png (generated from the GDS by layout/ristrim_core_png.py) |
| DESIGN-NOTES.md | each design failure met, its cause and fix; the mismatch record, the crossings, the review table |
