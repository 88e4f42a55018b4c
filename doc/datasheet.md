# ristrim: self-calibrating comparator channel, SKY130

ristrim is one comparator channel for the column-parallel SAR converters of an image sensor. A
double-tail dynamic comparator decides at each rising edge of a 200 MHz clock; at start-up a
6-bit trim array on its intermediate nodes is set by an on-chip binary search with a 16-decision
majority vote on each bit, with both inputs at the common mode, and the code is then held until
the next reset. The residual offset after calibration, not the comparator's untrimmed offset,
sets the converter's dark floor.

Every figure below names the run that made it and says whether it comes from the **schematic**
(front end, clock driver, SR latch: junction areas and estimated wire loads), the **extracted**
core (the drawn comparator core, capacitance extracted by Magic) or the **model** (the
real-number SystemVerilog model with parameters from the benches). Corners: tt (tt, 1.8 V,
27 C, vcm 1.0 V), slow_cold (ss, 1.62 V, -20 C, vcm 0.9 V), fast_hot (ff, 1.98 V, 85 C, vcm
1.1 V).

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

| Block | Source | Job |
|---|---|---|
| Front end | analog/ristrim_frontend.sp | signal switches INP→CINP, INN→CINN; calibration legs VCM→CINP, VCM→CINN while CAL = 1 |
| Clock driver | analog/ristrim_clkdrv.sp | CK = CLK and CMP_EN (glitch-free), CKB its complement |
| Comparator core | analog/ristrim_core.sp, layout/ristrim_core.py | double-tail comparator with control transistors and switches under the input pair; trim array on FN/FP; latch stage |
| SR latch | analog/ristrim_srlatch.sp | holds the decision through precharge; SR_RST clears it |
| Calibration logic | rtl/ristrim_cal.sv | reset and EN synchronisers, binary search, registered vote, clock gate, DONE |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| INP, INN | in | vcm ± 40 mV | differential signal, from a 1 kOhm source in each leg |
| VCM | in | 0.9-1.1 V | common mode from a reference, 200 Ohm a channel |
| CLK | in | VDDD | 200 MHz clock; the comparator decides at its rising edge |
| EN | in | VDDD | comparator enable, asynchronous (synchronised inside); low stops the comparator in precharge and pauses the search |
| RST_N | in | VDDD | reset, active low, asynchronous assert, synchronous release; starts a calibration |
| OUT | out | VDDA | the decision: 1 when INP - INN is above the trip point; valid 1.5 ns after the rising edge at 1 mV of overdrive (later at balance: Delay against overdrive) |
| DONE | out | VDDD | 1 once the code is final and OUT is a decision on the signal |
| TRIM[5:0] | out | VDDD | the trim code, offset binary; 0 or 63 marks a channel whose offset may lie outside the range (Trim transfer) |
| VDDA, VSSA | supply | 1.62-1.98 V | analog supply and ground |
| VDDD, VSSD | supply | = VDDA | logic supply (one supply on two pins) |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDDA = VDDD | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Input common mode | 0.9 to 1.1 V |
| Clock | 200 MHz, 50 ps edges at the pin (through a clock buffer) |
| Signal source | 1 kOhm in each leg |
| VCM source | 200 Ohm a channel, held at the clock rate |
| OUT load | a flip-flop's D input and 10 fF of wire |

## Calibration sequence and timing

After RST_N rises (with EN high), the logic counts falling clock edges:

| Falling edge after reset release | Event |
|---|---|
| 1, 2 | reset synchroniser releases |
| 3, 4 | EN synchroniser: CMP_EN rises and SR_RST falls at edge 4 |
| 5 to 111 | the 107 decisions taken with CAL = 1 are registered, one an edge, and each is counted one edge later: 16 counted a bit; the decision taken while a bit's 16th vote is counted (old code) and the one half a period after TRIM changed (TRIM not yet settled) are dropped, so bit 5 takes 17 decisions and bits 4 to 0 take 18 |
| 111 | CAL falls: the code is frozen, the inputs go to the signal |
| 112 | the decision half a period after CAL fell is not yet the signal's |
| 113 | DONE rises: OUT holds a decision on the signal |

So DONE rises 112 to 113 periods after RST_N rises (limit 120); every falling edge with EN low
adds one. The code starts at 32 (100000); bit 5 down to bit 0 is set, tried with 16 votes, kept
if at least 9 are 1 (the trip point is still below zero) and cleared otherwise (a tie of 8
clears). DONE never falls and TRIM never changes until the next reset. During calibration OUT
carries the votes. In reset OUT = 0, DONE = 0 and TRIM = 32. DONE is a flag that rises once and
settles within two periods of its falling edge: take it through a synchroniser or read it one
period late. TRIM and CAL likewise have two periods: the logic's outputs may reach the analog
top after the next rising edge at the slow corner, and that decision is never counted.

**The registered vote.** Calibration votes are taken at balance, where a decision can come late
(see the delay against overdrive below). One flop samples OUT at the falling edge, and the
search counts that flop, so the count, the keep decision and TRIM all follow one reading of a
late edge.

**EN.** EN low stops the comparator in precharge (no current) and pauses the search. After EN
rises, CMP_EN follows through a two-flop synchroniser; OUT is the signal's from the falling edge
that follows the third rising edge after EN rose at worst.

## Trim transfer

The trim array moves gate capacitance between the intermediate nodes FN and FP. The signal trip
point at code c is

    V_trip(c) = V_os + s · (c - 31.5)

where s is the trim step and V_os the offset with the array balanced (midway between codes 31
and 32). Code 32, the reset code, sits half a step above V_os (the offset bench's figure,
offset_mv, is V_trip(32) = V_os + s/2), and the range is ±31.5 steps. The search ends on the
largest code whose trip point lies below zero, so the residual offset lies in (-s, 0] before
noise and the calibration-to-signal gap.

**Range.** TRIM at 0 or 63 marks a channel whose untrimmed offset may lie outside the trim range:
the search ends on the range's edge and the residual offset is then not bounded by the step.
Coverage: at slow_cold the range (31.5 × 0.646-0.659 mV = ±20.3 mV) holds 8.5 sigma of the untrimmed
offset (100 samples: sigma 2.38 mV, mean +0.21 mV; 5 sigma + |mean| = 12.1 mV), **X**; at tt and
fast_hot the 30-sample offset rows and the trim bench give the coverage in the Results table.

**Fine array.** A second array of the same units on FN and FP, offset-binary FTRIM[4:0], steps
half the main step (fine code 0 to 31, middle 16). The analog top has its pins; the calibration
logic does not drive them yet, and every bench holds them at 16 through kit cells, where the
array is balanced and the channel is the specification's.

![trip point against code](trip_vs_code.png)

## Results

From `bash .ci/run` in a clean clone, which runs `signoff run signoff/ristrim.toml` (SIGNOFF
PASS) and `signoff run signoff/ristrim_core.toml` (SIGNOFF PASS); a single corner's figure can be
repeated with `signoff sim signoff/ristrim.toml BENCH --corner C` (`--samples 0` without
mismatch). Source: **X** the comparator core extracted, the other blocks schematic; **M** the
real-number model (in the model row, against the transistors of the same corner and sample).

| Figure | Limit | slow_cold | tt | fast_hot | Bench, samples | Source |
|---|---|---|---|---|---|---|
| Residual offset after calibration, worst | <= 2 mV (1.5 mV typical) | 0.42 mV | 0.70 mV (typical 0.14) | 0.86 mV | channel, 8 (typical: none) | X |
| Clock cycles from reset release to DONE | <= 120 | 113 | 113 | 113 | channel, 8 | X |
| Analog supply current after calibration, 200 MS/s: mean over the specification's residual-offset ramp, within 3 mV of the trip point | <= 150 uA (typical) | - | 146.1 uA (145.9-146.2 over 8 samples) | - | channel | X |
| Untrimmed offset sigma at code 32 | <= 8 mV | 2.02 mV | 2.09 mV | 2.11 mV | offset, 30 | X |
| Trim step, average and major carries | 0.6-1.4 mV | 0.646-0.659 mV | 0.977-0.989 mV | 1.199-1.222 mV | trim, none | X |
| Fine step over the main step | 0.4-0.6 (project) | 0.497 | 0.498 | 0.498 | trim, none | X |
| Clock to OUT at 1 mV, both edges | <= 1.5 ns (stretch 1.0) | 1.398 ns | 0.929 ns | 0.751 ns | delay, none | X |
| The same, worst of 8 mismatch samples | <= 1.5 ns (project) | 1.447 ns | 0.939 ns | 0.756 ns | delay, 8 | X |
| Input-referred noise (.noise estimate) | <= 600 uV (stretch 400) | 190 uV | 263 uV | 539 uV | noise, none | X |
| Decisions overturned in their cycle; undecided at the sampling edge | 0; 0 (project) | 0; 1 (sample 5) | 0; 0 | 0; 0 | channel, 8 | X |
| Decision memory at code 32 | <= 50 uV (project) | 151 uV | 136 uV | 135 uV | memory, none | X |
| Signal trip point at the calibrated code (no votes, no noise) | <= 2 mV (project) | 0.53 mV | 0.90 mV | 1.01 mV | calgap, 8 | X |
| Clock to OUT at ss, 1.62 V, 85 C | <= 1.5 ns (project) | 1.444 ns | | | delay | X |
| Trim step at ff, 85 C, 1.62 V, vcm 1.1 V / at ff, 1.98 V, 85 C, vcm 0.9 V | 0.6-1.4 mV (project) | | | 1.309-1.358 / 0.748-0.754 mV | trim | X |
| Logic: failed checks, unknown outputs after reset | 0, 0 | | 0, 0 | | logic (Icarus around the model) | M |
| Logic: setup, hold slack (5 % derate), route violations | >= 0, >= 0, 0 | setup 0.13 ns, hold 0.23 ns (ss, 1.60 V, -40 C) | | setup 1.31 ns, hold 0.18 ns (ff, 1.95 V, -40 C) | flow (stock OpenROAD flow, sky130hd) | routed |
| Core layout: DRC errors, LVS | 0, match | | 0, match | | ristrim_core.toml | drawn |

The supply current depends on the input: an input held within about 1 mV of the trip point at
every decision draws more than 150 uA at tt, and EN low stops the comparator and its current.

The model row (trim code of the model against the transistors, at most 1 LSB) is given in the
README with the run that made it.

Outside CI (records too long for it; commands in the design notes):

| Figure | slow_cold | tt | fast_hot | Run | Source |
|---|---|---|---|---|---|
| Untrimmed offset, 100 samples: mean, sigma; 5 sigma + mean against the range | +0.21, 2.38 mV; 12.1 against 20.3 mV | +0.06, 2.51 mV; 12.6 mV against 30.8 mV | -0.02, 2.55 mV; 12.8 mV against 37.8 mV | offset, 100 (reworked core) | X |
| Residual offset over 2000 noisy calibrations: 99.9 %, worst (before the rework) | 0.83, 0.98 mV | 0.85, 0.87 mV | 1.05, 1.10 mV | `make record` | M |
| Calibration-to-signal gap with quantisation, worst of 100 (before the rework) | 0.91 mV | 0.92 mV | 0.99 mV | `make mc` | X |

**Open items** (the project's list, signoff/pending): a decision within a few uV of the trip
point at slow_cold can be undecided at the sampling edge (undecided_decisions,
balance_undecided); a decision repeats the last one by 135-151 uV of trip point at code 32,
against the project's 50 uV (decision_memory); the tracking loop that drives the fine array is
not built (second_trim_loop); the calibration moves with the VCM reference's impedance
(vcm_impedance); the vote errors exceed the architecture's 0.1 mV budget at tt and fast_hot
before the rework (vote_error_budget); the calibration legs' resistor is of a width the kit does
not characterise (frontend_resistor); the stretch delay is missed at slow_cold and the stretch
noise at fast_hot.

## Delay against overdrive

![delay against overdrive](delay_vs_overdrive.png)

Clock-to-output delay against the input's distance from the trip point, code 32, no mismatch,
extracted core (`signoff sim signoff/ristrim.toml overdrive --corner C --samples 0`, the first
decision after the SR latch's reset, 20 ps maximum step; the delay bench's row uses 100 ps and
gives 1.38 ns at slow_cold). From 1 mV up, both edges are shown.

| Overdrive | slow_cold, rise / fall | tt, rise / fall | fast_hot, rise / fall |
|---|---|---|---|
| 100 mV | 0.94 / 0.90 ns | 0.68 / 0.65 ns | 0.58 / 0.56 ns |
| 10 mV | 1.15 / 1.14 ns | 0.82 / 0.80 ns | 0.70 / 0.69 ns |
| 1 mV | 1.41 / 1.37 ns | 0.93 / 0.99 ns | 0.80 / 0.81 ns |
| 100 uV | 1.87 ns | 0.98 ns | 0.84 ns |
| 10 uV | 2.41 ns | 0.99 ns | 0.85 ns |
| 1 uV | 2.70 ns | 0.99 ns | 0.85 ns |
| 3 nV | 2.85 ns | 0.99 ns | 0.85 ns |

After the rework (the same bench on the reworked core, extracted, run beside the clean-clone CI;
rising edge, and both edges from 1 mV; the curve above is the earlier core's):

| Overdrive | slow_cold | tt | fast_hot |
|---|---|---|---|
| 100 mV | 0.96 / 0.92 ns | 0.64 / 0.62 ns | 0.52 / 0.50 ns |
| 10 mV | 1.15 / 1.11 ns | 0.76 / 0.74 ns | 0.62 / 0.60 ns |
| 1 mV | 1.41 / 1.36 ns | 0.93 / 0.90 ns | 0.75 / 0.73 ns |
| 100 uV | 1.92 ns | 1.17 ns | 0.93 ns |
| 10 uV | 2.45 ns | 1.43 ns | 1.12 ns |
| 1 uV | 2.74 ns | 1.68 ns | 1.23 ns |
| 100 nV | 2.85 ns | 1.93 ns | no edge in the cycle |
| 3 nV | 2.89 ns | 2.31 ns | no edge in the cycle |

With the latch held, the decision at balance is the first stage's: its delay now grows with the
logarithm of the overdrive at every corner, and OUT has one edge a cycle. Before the rework:

**At balance.** At slow_cold the decision is metastable near the trip point, with a time
constant of about 55 ps: within about 10 uV above the trip point OUT rises after the falling
edge at which the logic samples it (2.5 ns). At tt and fast_hot the latch stage resolves first,
in 0.99 and 0.85 ns whatever the input below 10 uV, and within about 10 uV below the trip point
the first stage overturns it at the sampling edge: OUT reads 1 at the edge and 0 before the next
decision. A converter's bit decision at such inputs is as good as either answer; the calibration,
whose votes are all taken at balance, registers each vote in one flop, so that the count, the
majority and the code all use the one value that the flop took (Calibration sequence above).
These are the figures of the core before its rework; on the reworked core the latch waits for the
first stage, so no decision is overturned (rows reversed_decisions and balance_reversed), and a
decision within a few uV of the trip point at slow_cold can still be undecided at the sampling
edge (signoff/pending: undecided_decisions, balance_undecided).

## Kickback at the inputs

A decision kicks the input pins through the input pair's capacitances, and its precharge kicks
them back; the specification's 1 kOhm source absorbs both. From `signoff sim
signoff/ristrim.toml kickback --corner C --samples 0` (extracted core, code 32, input held at
+20, -20 and 0 mV, the fourth decision of a 25 ns transient; the error is the pins' differential
voltage less the source's; charge into a pin is positive, differential p - n, common mode
(p + n) / 2). Before the rework of the latch stage:

| | slow_cold | tt | fast_hot |
|---|---|---|---|
| Peak differential kick at the pins during a decision | 26 mV | 43 mV | 59 mV |
| Left at the next decision after a 1 / after a 0 | +0.29 / -0.29 mV | +0.23 / -0.23 mV | +0.22 / -0.21 mV |
| The same at the comparator's inputs (after the front end) | +0.36 / -0.35 mV | +0.26 / -0.25 mV | +0.24 / -0.21 mV |
| Charge through each 1 kOhm during a decision, differential after a 1 / after a 0 | +21.4 / -20.8 fC | +30.6 / -30.0 fC | +39.1 / -38.4 fC |
| The same, common mode | 13.7 fC | 17.7 fC | 22.2 fC |
| Charge during the precharge that follows | the same, opposite sign | the same, opposite sign | the same, opposite sign |
| Floating inputs (1 pF to ground each, no source): charge during a decision, differential after a 1 / after a 0, common mode | +17.7 / -17.3 fC, 10.6 fC | +23.3 / -22.9 fC, 13.2 fC | +29.5 / -29.1 fC, 16.5 fC |
| 1 pF each, sampled through 1 kOhm while clocked: held when the switches open 0.2 ns before a decision, differential after a 1 / after a 0, common mode | +4.3 / -4.2 mV, 3.0 mV | +5.0 / -4.9 mV, 3.1 mV | +5.9 / -5.8 mV, 3.6 mV |
| Decision memory: half the difference of the trip points after a 1 and after a 0 (memory bench) | 101 uV | 87 uV | 92 uV |

After the rework (the latch held until the first stage has split; the same bench, extracted core,
`signoff sim signoff/ristrim.toml kickback --corner C --samples 0`, run beside the clean-clone CI
of the reworked core):

| | slow_cold | tt | fast_hot |
|---|---|---|---|
| Peak differential kick at the pins during a decision | 26 mV | 42 mV | 59 mV |
| Left at the next decision after a 1 / after a 0 | +0.29 / -0.29 mV | +0.23 / -0.23 mV | +0.22 / -0.21 mV |
| The same at the comparator's inputs | +0.36 / -0.35 mV | +0.26 / -0.26 mV | +0.24 / -0.22 mV |
| Charge through each 1 kOhm during a decision, differential after a 1 / after a 0 | +22.8 / -22.7 fC | +31.0 / -30.8 fC | +39.4 / -39.2 fC |
| The same, common mode | 13.5 fC | 17.5 fC | 21.9 fC |
| Floating inputs (1 pF each): charge during a decision, differential after a 1 / after a 0, common mode | +17.9 / -17.8 fC, 10.3 fC | +23.3 / -23.2 fC, 13.0 fC | +29.5 / -29.4 fC, 16.2 fC |
| 1 pF each, sampled through 1 kOhm while clocked: held when the switches open, differential after a 1 / after a 0, common mode | +4.9 / -4.9 mV, 3.1 mV | +5.3 / -5.3 mV, 3.2 mV | +6.3 / -6.3 mV, 3.7 mV |
| Decision memory (memory bench, `signoff run signoff/ristrim.toml`) | 151 uV | 136 uV | 135 uV |

The kick is the pair's, and the rework leaves it as it was; the memory grew (DESIGN-NOTES item
67). The precharge returns the decision's charge to within 0.03 fC through 1 kOhm and 0.1 fC on
floating inputs. At 0 mV the slow_cold decision, still unresolved in its half period, moves
only 0.65 fC differential (11.9 fC common mode). On floating inputs the charge is 1 pF times
the pin's voltage step; the pins' own capacitance, tens of fF, is left out.

The residue left at the next decision follows the previous decision and pushes the next one the
same way: the trip point after a 1 lies 0.17-0.20 mV below the trip point after a 0 (`signoff
sim signoff/ristrim.toml memory --corner C --samples 0`, code 32), a hysteresis of about the
noise's size. In a SAR conversion it is an error of each bit that depends on the bit before.
It lives in the source: with the source at the pins or at the comparator's inputs 1 mOhm in
place of 1 kOhm, or with one clock edge skipped between the two decisions, the difference is
0.5 uV at most (`signoff sim signoff/ristrim.toml memory_study --corner tt --samples 0`). A
decision after any decision also trips 0.15-0.17 mV above a first decision at code 32, whatever the
previous decision and with a stiff source too, and 2.5-2.9 mV nearer the middle at codes 0 and 63,
so that first decisions read a trim step 3-9 % larger than the running comparator's: the input
pair's sources and the tail keep through precharge the level that the last evaluation left
(design notes, items 56 and 70). The trim step in this datasheet is the running comparator's
(trim bench: running trip points, the mean of those after a 1 and after a 0). The calibration's
votes, all taken near balance, include both.

A capacitor DAC that samples through 1 kOhm while the comparator is clocked keeps the last
kick's residue when its switches open (the row above: about 5 mV with 1 pF a side and a 1 ns
time constant); with the comparator stopped (EN low) while the DAC samples, no kick reaches it.

## Mismatch and calibration records

**Untrimmed offset and calibration-to-signal gap** (`make mc`: the offset and calgap benches,
100 fixed-seed mismatch samples at each corner, drawn core extracted). The offset is the trip
point at code 32; calgap is the signal's trip point at the code that the calibration's search
finds on transistors without votes or noise, that is the quantisation and the gap between the
calibration path and the signal path together.

| | slow_cold | tt | fast_hot |
|---|---|---|---|
| Untrimmed offset: mean, sigma | -0.63, 5.52 mV | +0.14, 2.49 mV | +0.12, 2.52 mV |
| Untrimmed offset: worst of 100 | -11.7 mV | -6.5 mV | -6.8 mV |
| Calgap: mean, sigma | -0.22, 0.23 mV | -0.28, 0.26 mV | -0.37, 0.31 mV |
| Calgap: worst of 100 | -0.91 mV | -0.92 mV | -0.99 mV |

![untrimmed offset](offset_hist.png)

![calibration-to-signal gap](calgap_hist.png)

**Residual offset over noisy calibrations** (`make record`: the **model**, 2000 seeded
calibrations at each corner; offset and gap drawn from the `make mc` record above, noise from
the noise bench, step from the trim bench; the model has no memory of the last decision, so the
kickback's residue is not in it):

| | slow_cold | tt | fast_hot |
|---|---|---|---|
| Mean, sigma | -0.23, 0.24 mV | -0.29, 0.27 mV | -0.40, 0.33 mV |
| 99.9th percentile of the magnitude | 0.83 mV | 0.85 mV | 1.05 mV |
| Worst of 2000 | -0.98 mV | -0.87 mV | -1.10 mV |
| Share above 2 mV | 0 % | 0 % | 0 % |
| Codes one away from the noiseless search's (vote errors) | 5.4 % | 4.3 % | 5.5 % |

![residual offset over noisy calibrations](residual_hist.png)

## Layout of the core

![ristrim_core layout](ristrim_core_layout.png)

The core is drawn by layout/ristrim_core.py (klayout.db): a common-centroid input pair with
dummies and a guard ring, mirrored PMOS and latch devices, and the FN and FP trim rows mirrored
with end dummies, each binary weight made of separate unit devices. The picture is drawn from the
GDS by layout/ristrim_core_png.py.
