# ristrim: design notes

Each design failure met while building the channel: what failed, its cause, its fix. Figures are
schematic ngspice runs (kit models, junction areas, estimated wire loads) unless said otherwise;
the run is named with each.

## Design failures

### Core (analog/ristrim_core.sp)

1. **The 31->32 carry was half a step.** Trim bench at tt (core alone, ideal clock): average step
   0.63 mV, but 15->16 0.53 mV and 31->32 0.28 mV. Cause: every bit had the same driver, so the
   32-unit bit's S/D node had 32 times the RC of the 1-unit bit and was pulled along by FN/FP
   during integration, which removed part of its capacitance. Fix: driver width in proportion to
   the bit's units (0.42 um for up to four units, then doubling); the carries then came out at
   0.62, 0.68 and 0.62 mV against an average of 0.64 mV.
2. **The trim step was 0.64 mV at tt, under the 0.9 mV budget.** Cause: the node capacitance was
   ~90 fF, much of it the input pair's drain junction (one 24 um strip) and the minimum-length
   trim units gave ~0.4 fF each. Fix: the pair drawn as four fingers with the drains inside
   (half the drain junction) and the unit length 0.15 -> 0.2 um: 0.88 mV (core alone), 0.99 mV
   with the front end and clock driver (trim bench at tt).
3. **OUT did not toggle at +-1 mV.** Delay bench at tt: the decision after a 1 at -1 mV was
   again 1. Cause: with a 1 um precharge PMOS the node that had fallen to 0 was still 17 mV under
   the other at the next rising edge (it also recharges the pair's source nodes through the
   pair): a memory of about 1 mV. Fix: precharge PMOS 3 um; the two nodes then start level and
   the output toggles (delay bench at tt: 1.05 / 1.12 ns).
4. **Untrimmed offset sigma of about 11 mV** (offset bench, tt, 12 fixed-seed samples, with a
   stand-in front end of standard-threshold switches). Cause, found by switching the kit's
   mismatch off device group by device group (its `mult` enters only the mismatch term): the
   core's own mismatch gave about 3 mV; the rest came from the front end, whose standard-Vt
   switches at a 1.0 V common mode are near threshold (tens of kOhm), so the kickback of the
   input pair's drains through mismatched switch resistances became offset. Fix: the front end's
   low-threshold switches of about 1.8 kOhm at slow_cold; the same 12 samples then gave a
   sigma of 3.5 mV.
5. **Delay 1.53 ns at slow_cold** (delay bench, 1 mV, with a stand-in SR latch). Cause: the
   integration time at ss, 1.62 V, -20 C, vcm 0.9 V: the tail in triode with only ~0.3 V across
   it gave 64 uA a side, and CLK to OUTP took 1.15 ns. Fix: tail 1.5/0.3 -> 2.5/0.3 and the pair
   24 -> 32 um (to keep it in moderate inversion at the higher current): CLK to OUTP 0.97 ns at
   slow_cold, and with the SR latch the delay bench gives 1.06 ns at slow_cold.
6. **gm/I of the input pair is 14 /V at fast_hot**, under the 15 /V that design review R3 sets
   for the plan (20 at slow_cold, 17 at tt; operating point at mid-integration). This is a plan
   target, not a row of the specification; the row it protects, the trim step at every corner,
   is 0.73-0.76 / 0.91-1.02 / 1.20 mV (slow_cold / tt / fast_hot, trim bench, final sizes),
   inside 0.6-1.4 mV. Open: a wider pair or a lower tail current at fast_hot would restore 15 /V at the
   cost of delay at slow_cold.
7. **Untrimmed sigma 6.7 mV at slow_cold** (offset bench, 30 samples; 2.9 mV at tt, 2.7 mV at
   fast_hot). Cause, found by switching mismatch off group by group on the worst samples: the
   latch stage's 0.5/0.15 and 1/0.15 um devices (sigma(dVth) 35-45 mV each in the kit's model),
   which at slow_cold reach the input through a low first-stage gain; the Mr and Mlp pairs gave
   -5.9 and +8.4 mV of the -10.2 and +10.9 mV samples. Fix, first try: four times the area
   (Mr 2, Mln 2, Mlp 4, tail 6 um): 3.4 mV at slow_cold, but the supply current rose to 163 uA
   (channel bench, tt; limit 150), because the latch tail turns on while FN/FP are still high
   and a crowbar current flows through the tail, Mlp and Mr until they fall, and the trim's
   centre carry grew to 1.83 mV (item 9). Second try, twice the area (Mr 1, Mln 1, Mlp 2,
   tail 3 um): 4.0 mV at slow_cold, 127.6 uA; with the front end of item 13 as well, 3.3 mV
   at slow_cold and 125.3 uA (signoff run).
8. **Trip points moved by up to 2 mV with the simulator's step.** Trim bench at tt: with
   ngspice's default reltol (1e-3) the 31->32 carry was -0.05 mV at a 50 ps maximum step and
   1.3 mV at 100 ps. Cause: the decision at a few microvolts depends on node voltages that the
   default tolerance holds only to ~1.8 mV on a 1.8 V swing. Fix: `option reltol=1e-5` in the
   trip-search decks (offset, trim, delay): the two steps then agree within 20 uV; the channel
   bench, whose ramp moves 40 uV a cycle, runs at 1e-4 (3.4 minutes at tt; 1e-5 took 7).
   The figures of earlier runs at the default tolerance (items 1-3, 5) are not repeated.
9. **The trim's centre carry was 1.83 mV** (trim bench, tt, reltol 1e-5, with the four-times
   latch of item 7; 1.04 mV average). Cause, found on the core alone (ideal clock, 1 kOhm
   sources): the NMOS switches under the input pair are gated by FN/FP, so as the nodes fall
   during integration the switch on the slower side conducts more than the other and the first
   stage regenerates already before the control transistors turn on; near balance (codes 31
   and 32) this pushes the trip points apart. With the switches' gates held at VDDA, or with
   the control transistors disabled, the centre carry equalled the others (0.87 and 0.93 mV
   against 0.86 and 0.95). Fix in place: the latch at twice, not four times, the area: centre
   carry 1.19 mV against 1.06 mV average at tt, 1.22 against 1.21 at fast_hot (within the
   0.6-1.4 mV row); with the front end of item 13, 0.91 mV against 1.02 mV at tt. Open: wider or low-threshold switches, which would keep them in deep triode
   until the decision, were tried on the core alone and gave non-monotonic trip searches; not
   resolved.

21. **Trim step 1.41-1.52 mV at ff, 1.62 V, 85 C with vcm 1.1 V** (crossing e above; 1.20 mV
    at fast_hot itself, 0.99 mV at the same supply with vcm 0.9 V). The step is larger on every
    carry alike, so it is the unit's weight against I/gm, the spread of design review R3; the
    input pair's gm/I at mid-integration (noise deck's held state) is 11.3 /V there against
    11.6 /V at fast_hot, which explains little of it. Cause not established. Fix: the trim
    unit's length chosen with the drawn core so that slow_cold sits low in the window (0.64 mV)
    and this crossing fits under 1.4 mV: 1.276-1.311 mV on the extracted core (`signoff sim
    signoff/ristrim.toml trim --corner fast_hot --samples 0 --at vdd=1.62 --at vddd=1.62 --at
    vcm=1.1`), held by the project row trim_step_ff_low_supply.
22. **Reversed and non-monotonic decisions near the trip point.** At ff, 1.98 V, 85 C with vcm
    0.9 V (crossing g) the trim bench's 31->32 carry was 0.217 mV against 0.78 mV for the others.
    A sweep in 40 uV steps at codes 31 and 32 showed the final decision not monotonic in the
    input (code 32: 0 up to +0.08 mV, 1 from +0.12 to +0.44, 0 from +0.48 to +0.64, 1 from
    +0.68), so the bisection lands on an inner transition; with 8 fF more on FP (balance moved
    to code 39/40) the carries were 0.72-0.75 mV, so the MSB's weight is not the cause. Probing
    OUTP/OUTN in 5 uV ramps of 162 decisions: the latch stage resolves first (~0.8 ns after CLK)
    and 1.0-1.3 ns later the first stage's own resolution returns the other node to VDDA, whose
    Mr device pulls the winning output down; OUT then carries a full-swing pulse of 0.8-1.4 ns
    and its last edge comes 1.8-2.5 ns after CLK, against the logic's sampling edge at 2.5 ns.
    Reversed: 17 of 162 at tt, 19 at ff/1.62 V/vcm 1.1, 41 at ff/1.62 V/vcm 0.9, 70 at crossing
    g; none at the delay bench's 1 mV. Reading: at balance FN and FP fall together until both
    Mr devices release OUTP and OUTN, so the latch regenerates on its own before the first stage
    gives it a difference, and the first stage overturns it later (item 9 met the same
    mechanism as non-monotonic searches). Open (signoff/pending: decision_monotonic).

34. **A study of the reversed decisions of item 22** (schematic, outside CI; a copy of the core
    with its widths as parameters, the 5 uV ramp of 162 decisions about the trip point at tt and
    at ff, 1.98 V, 85 C, vcm 0.9 V, "fh09"). Mechanism: FN and FP fall together and stall at
    0.755 V (tt) and 0.887 V (fh09), where the control PMOS balance the pair's current; the 1 um
    Mr devices release the latch above that level, so the latch regenerates on less than 1 mV of
    FN - FP; its rising output then lifts the F node that gates its own Mr through Mr's
    gate-drain capacitance (FN - FP from +0.40 to +5.47 mV in 0.1 ns at tt), which pushes the
    first stage against the latch, and where the input's share is smaller than that kick Mr
    overturns the latch. No single size removes it (Mc 4 um, Mr 2 or 3 um, Ml 1.5 um, switches
    12 um: 10-22 reversals at tt, 42-79 at fh09). A latch held until the first stage resolves
    does: Mc 4 / Mr 4 / Ml 1 um gave 0 / 0 reversals but 1.45 ns of delay at slow_cold and
    decisions after 2.0 ns at fh09 (4-8 undecided when CK falls); Mr 2 um low-threshold with
    Ml 1.5 um gave 1 / 0 reversals, 1.28 ns at slow_cold, fh09 decisions at 1.39-1.87 ns, trim
    step 0.71-0.72 mV at slow_cold (all on the schematic core with its 5 fF estimates; the drawn
    core's wiring adds about 30 % to the delay). Not adopted: with the drawn core's wiring the
    delay at slow_cold would pass its 1.5 ns limit, and its trim, offset and noise rows are not
    run. Open (signoff/pending: decision_monotonic).

### Front end (analog/ristrim_frontend.sp)

10. **Standard-threshold switches did not conduct at mid-rail at slow_cold**: with the bodies on
    the rails, nfet/pfet_01v8 at 0.9 V on a 1.62 V supply have thresholds of 0.96-1.0 V (0.4 to
    4 MOhm um). Fix: pfet_01v8_lvt at L = 0.35 um with nfet_01v8_lvt (1.8 kOhm at slow_cold).
11. **Half-size calibration switches left 0.17 mV at slow_cold**, because in calibration the
    differential error settles through them alone. Fix: the same size as the signal switches.
12. **Settling errors scattered by ~0.1 mV at the default reltol** (numerical). Fix: reltol 1e-5
    in the block bench (1e-6 gave the same to 0.3 uV).
13. **The calibrated code missed the signal's trip point by 2.5 mV at slow_cold** (channel bench,
    slow_cold, sample 6: code 37, first 1 of the ramp at -2.54 mV; residual_offset limit 2 mV;
    sample 2: 2.06 mV). Cause: the calibration sees the comparator through the calibration
    switches, the signal through the signal switches; at each rising edge the input pair kicks
    both inputs by a common charge, and through two switches of unequal resistance (threshold
    mismatch at ~0.3 V of overdrive, 1.8 kOhm at slow_cold) the common kick becomes a
    differential error that differs between the two paths. Found with a short bench that runs
    the calibration's search on transistors and then finds the signal's trip point at that code
    (calgap, 8 samples at slow_cold: -3.2 to +0.6 mV); with the front end's mismatch switched
    off the same samples gave -0.8 to +0.7 mV, and with the bench's 1 kOhm sources at 1 Ohm the
    gap stayed (-3.5 to 0 mV), so the source resistance is not the cause. Fix: every switch three
    times as wide (PMOS 36/0.35, NMOS 12/0.15 um; 24/8 um gave -1.4 to +0.5 mV, a longer PMOS
    24/0.5 um -3.7 mV) and a CAL buffer three times as strong for the larger gates: -1.03 to
    +0.47 mV at slow_cold, -1.09 to 0 at tt, -0.89 to -0.08 at fast_hot (calgap, 8 samples each).
    Cost: the input time constant is 0.25-0.29 ns against the 0.1 ns budget (the differential
    settling error 2.5 ns after a step, a kick or CAL falling stays under 0.02 mV, block bench),
    and the common-mode error at the first decision after CAL falls is up to 0.15 mV (a
    common-mode error does not move a decision). The front end's project row is held on the
    differential error (settle_diff_mv); the common-mode error is printed as settle_err_mv.
    Crossings run once outside CI with the final sizes (`signoff sim signoff/ristrim.toml
    frontend --corner C --samples 0 --at ...`): ff 1.62 V 85 C vcm 1.1 V, ss 1.62 V -20 C vcm
    1.1 V, ss 1.62 V 85 C vcm 0.9 V, ff 1.98 V -20 C vcm 0.9 V gave a differential settling
    error of 0.009, 0.024, 0.027 and 0.003 mV and a common-mode error of up to 0.62 mV (the CAL
    edge's injection at ss with vcm 1.1 V); R_TG 75-390 Ohm. The earlier crossing runs of the
    three peripheral blocks were made before this change.

23. **The calibrated code missed the signal's trip point by up to 1.65 mV at slow_cold, with a gap
    sigma of 0.56 mV** (calgap, slow_cold, 100 samples: -1.65 to +0.73 mV, mean -0.33, sigma
    0.60 mV, of which the 0.73 mV step's quantisation is 0.21 mV; mean - 3 sigma -2.1 mV, about
    one channel in 400 beyond the 2 mV residual-offset limit). Cause, in two parts, found by the
    sensitivity study (slow_cold): (1) the switches' threshold mismatch, 0.060 mV of trip point per
    mV of threshold for the 36/0.35 um signal PMOS, 0.034 for its 12/0.15 um NMOS (in weak
    inversion at vcm 0.9 V, where its resistance moves exponentially with the threshold), 0.066
    and 0.041 for the calibration switches: a gap sigma of 0.50 mV with the kit's mismatch model;
    (2) the input impedance, which differs between the modes: the differential kick of FN and FP
    through the pair's gate-drain capacitance feeds back through 1 kOhm + R_TG in signal mode but
    through R_TG alone in calibration, so the latch offset is referred to the input with a gain
    that differs by about 20 % (30 mV on the latch reset device Mr1: 2.20 mV in calibration,
    0.52 mV more in signal mode; on the switch Msw1 under the pair: -1.72 mV and 0.42 mV). Fix:
    signal and calibration switches 60/0.35 um PMOS with 6/0.3 um NMOS (study: gap sigma from
    threshold mismatch 0.23 mV), and a kit high_po resistor of 8/12 um (0.6 kOhm at slow_cold,
    0.2 % mismatch) in series with each calibration switch on its VCM side, so that the
    calibration sees the source's share of the input impedance (Mr1: 2.38 mV and +0.10 mV with
    0.45 kOhm, 2.64 mV and -0.15 mV with 1 kOhm; at fast_hot with 0.6 kOhm, Msw1: -4.61 mV and
    -0.06 mV). CAL buffer: a third inverter (8/16 um) so that the CAL pin keeps its one small
    inverter while CALD and CALB each drive about 400 fF. Result: calgap, slow_cold, 30 samples,
    -0.75 to +0.19 mV, sigma 0.22 mV (the record of `make mc` is under Mismatch depth).
24. **A switch that shorts CINP to CINN in calibration made the gap four times larger**
    (calgap, slow_cold, 30 samples: -4.34 to +2.79 mV, sigma 1.88 mV; signal switches 54/0.35 and
    6/0.3 um, calibration switches 12/1.0 and 2/0.5 um, short 48/0.35 with 4/0.15 um). The
    gap grew with the code's distance from 32, 0.23 mV per code. Cause: the short removes the
    input impedance that the signal path has (item 23, part 2), and the narrow calibration
    switches left the common mode of the inputs to recover through several kOhm after each kick,
    so the latch's and pair's offsets were referred to the input differently in the two modes.
    Fix: no short; calibration legs of the signal path's impedance (item 23).
25. **Twice the switch width (72/0.35 and 24/0.15 um) failed the front end's settling row**:
    input time constant 445-452 ps, differential settling error 0.146-0.158 mV at the three
    corners (block bench, limit 0.1 mV). Cause: the switch's channel, on, and its junctions load
    CINP; the time constant grows with the width although R_TG falls. Fix: 60/0.35 um PMOS and a
    6/0.3 um NMOS: 355-364 ps and 0.045-0.050 mV (block bench, three corners).
26. **Wider switches alone left the gap sigma at about 0.42 mV at slow_cold** (60/0.35 and
    6/0.3 um, no resistor: calgap, slow_cold, 30 samples, -1.33 to +0.39 mV, sigma 0.47 mV; with
    the front end's mismatch switched off by `mult=1e6` on its eight switches, the same samples
    gave sigma 0.44 mV). Cause: item 23, part 2, now the larger part (Mr1: 2.05 mV in calibration,
    0.43 mV more in signal mode). Fix: the calibration legs' resistors (item 23).
35. **Front-end crossings rerun with the final front end** (`signoff sim signoff/ristrim.toml
    frontend --corner C --samples 0 --at ...`): ff 1.62 V 85 C vcm 1.1 V, ss 1.62 V -20 C vcm
    1.1 V, ss 1.62 V 85 C vcm 0.9 V, ff 1.98 V -20 C vcm 0.9 V gave a differential settling error
    of 0.049, 0.065, 0.067 and 0.033 mV (row limit 0.1 mV) and a common-mode error of up to
    0.25 mV (ss, 85 C); R_TG 129-263 Ohm, calibration leg 581-895 Ohm. Not a failure; it replaces
    the crossing figures of item 13.

### Layout of the core (layout/ristrim_core.py)

27. **The extracted trim step fell under its window at slow_cold.** First placement with its
   wiring (trim units 0.42/0.2 um, as in the schematic): `signoff sim signoff/ristrim_core.toml
   trim --corner slow_cold` (extracted) gave 0.567 to 0.586 mV against the 0.6 mV floor
   (schematic, with its 5 fF wire estimates: 0.73 mV). Cause: the drawn FN and FP carry about
   30 fF of wiring each (pex of that layout: fn 30.9 fF, fp 28.6 fF; of it 12.5 fF to VSSA
   from the met3 trunk, the channel tracks and the trim array's poly bar, and 6.6 fF to SN from
   the pair's metal-covered strips), against the 5 fF estimate. Fix: trim unit length 0.2 ->
   0.25 um, in the schematic and the layout script (same device); the pair's drain strips on
   li alone. Extracted: 0.705 to 0.726 mV at slow_cold, 1.003 to 1.010 mV at tt, 1.178 to
   1.190 mV at fast_hot (`signoff sim signoff/ristrim_core.toml trim --corner C`, each major
   carry and the average), so the spread sits about the window's geometric middle
   (sqrt(0.71 x 1.19) = 0.92 mV).
28. **FN and FP did not have the same wiring.** In the first wiring the switch row's FN bar
   reached its trunk by a track of its own that FP did not have: fn 28.5 fF against fp 26.1 fF
   (pex), by estimate (about 0.5 fF a unit step) some four trim steps of systematic offset. Fix: FN and FP tracks of equal length on
   the same layers (an FP track drawn as the mirror of each FN track), later the FN bar taken
   straight up to its trunk by a via stack; now fn 23.9 fF, fp 23.8 fF.
29. **Poly contacts without npc.** `signoff run signoff/ristrim_core.toml` (lvs) reported 38
   poly contacts open for want of npc: the trim array's bar contacts, drawn without the npc
   that the device contacts had. Magic's DRC and the kit's KLayout deck were clean. Fix: npc
   over each bar contact.
30. **Overlapping via1 of one net** (KLayout deck, via.1a_b, 8 places): a pair strip and a
   switch strip 0.05 um apart dropped to the same track. Fix: the inner pair groups moved so
   that their SP strips stand over the switch's, and the tail's drain drops over the switch's
   TAIL strips; the vias coincide.
31. **The analog supply current exceeded its limit with the extracted core.** Channel
   bench at tt (`signoff sim signoff/ristrim.toml channel --corner tt --samples 0`): idd
   156.9 uA (first layout with 0.25 um units), 156.3 uA (FN/FP wiring 28.5 -> 24 fF), 155.4 uA
   (final layout, strips on li), against 150 uA; the same bench with `--schematic` gives
   125.7 uA. Cause, found with a short deck of the analog top clocked at 200 MHz for 50 ns
   (trim deck's fixture, tt, 1 mV input): extracted core 148.5 uA, the same netlist without its
   wiring capacitors 124.4 uA, schematic 124.5 uA (so the devices agree and the excess is the
   wiring); leaving out the capacitors of one group of nets at a time lowered it by 17.3 uA
   (FN/FP), 7.2 uA (CK, CKB), 3.7 uA (SN, SP, TAIL), 2.5 uA (trim S/D), 2.4 uA (latch nodes),
   1.3 uA (CINP/CINN): the groups overlap, the FN/FP wiring is most of it (about 0.7 uA a fF
   on each node). Not fixed: the floor plan (the trim array below the stack, joined by a
   28 um met3 trunk and 7 to 10 um channel tracks on FN and FP) carries about 24 fF on each
   node, and meeting 150 uA with margin needs about 9 fF less on each, or a circuit change.
   Fix (second round, item 36): the latch tail 3 -> 2 um (5 uA less at tt in the short deck),
   the trim unit 0.25 -> 0.22 um and about 2 fF less wiring on each node: idd 144.0 uA at tt
   (`signoff sim signoff/ristrim.toml channel --corner tt --samples 0`, extracted).
32. **The residual offset missed 2 mV in two slow_cold samples with the extracted core.**
   `signoff run signoff/ristrim.toml -j 3`: residual_offset 2.378 mV (slow_cold sample 1,
   code 46) and 2.218 mV (sample 6, code 32); the other 22 samples 0.019 to 1.66 mV; calgap
   stays within 2 mV (worst 1.062 mV, fast_hot sample 5). Cause not found; not verified: FN and
   FP are about 24 fF heavier than in the schematic, and the 3 um precharge devices were sized
   to leave no memory of the last decision on the lighter nodes (design notes, core item 3).
   With the front end's calibration legs (item 23) and the second round's layout (item 36),
   all 8 slow_cold samples gave 0.058-0.738 mV (sample 1: 0.338, sample 6: 0.378 mV;
   `signoff sim signoff/ristrim.toml channel --corner slow_cold --samples 8`, extracted). The
   front end alone, with the first round's layout, gave 0.18-1.42 mV (sample 1: 1.42 mV, code
   37). Which change mended it was not isolated.
33. **The untrimmed offset sigma doubled at slow_cold.** Same run:
   7.64 mV at slow_cold (30 samples, from -17.5 to +13.4 mV), 3.38 mV at tt, 3.43 mV at
   fast_hot, against 3.3 mV at slow_cold on the schematic core (design notes, core item 7).
   It meets the 8 mV limit, but 5 sigma (38 mV) exceeds the trim range at slow_cold
   (32 x 0.73 = 23 mV each way), which the architecture's budget asks to cover. Cause, found
   on the schematic core with capacitors added on FN and FP (offset bench, slow_cold, the same
   8 samples, `--schematic`): 5 fF 3.2 mV, 12 fF 4.6 mV, 24 fF 6.8 mV; the extracted core 7.5 mV.
   A slower CKB edge (60 fF on CKB) left it at 6.8 mV; the latch tail at 2 um instead of 3 um
   gave 6.3 mV. So the FN/FP wiring itself raises the offset at slow_cold. With the second
   round's layout (item 36): 4.54 mV at slow_cold (`signoff sim signoff/ristrim.toml offset
   --corner slow_cold --samples 30`, extracted).
36. **The 12 fF target for FN and FP was not reached.** Extracted wiring (sum of the extracted
   netlist's capacitors on each net, `signoff extract signoff/ristrim_core.toml ristrim_core`):
   FN 21.90 fF, FP 21.76 fF (equal within 0.14 fF, mirror images on the same layers), against
   23.85 / 23.75 fF before. Cause, from Magic's own node report (flat.ext, with the FN trunk
   cut in a scratch copy so that FN fell into pieces): the trim array's poly (bar, gate ends
   and contact pads: 17.5 um2 and 119 um of edge on each side) carried 7.0 fF (4.6 fF of it to
   the substrate, the rest mostly gate-end to S/D coupling); the pair-and-switch piece 6.1 fF,
   of which about 3 fF is the li of the drain strips beside the SN strips inside each
   two-finger group (fn-sn 3.74 fF in the full extraction; an empty track between FN and SN
   in the channel below the pair did not change it); the top-channel piece 5.5 fF (1.6 fF to
   FP through the crosswise control-transistor gates, 1.4 fF to VDDA); the met3 trunk and its
   vias about 3 fF. Tried and measured, with their effect on FN: met1 strap along the bar
   removed, one contact only: -2.0 fF (not kept: 18 um of 0.4 um poly, about 2 kOhm to the far
   units, which the C-only extraction would not show); three contacts on a met2 strap: -1.1 fF
   (kept); FN/FP a track apart in the top channel: -0.25 fF (kept); S/D bars away from the
   gate ends: -0.16 fF (kept); trunk moved off the pair (x = 4.39 or 4.5 um): +0.1 fF (not
   kept); channel orders FP SP SN FN and SP FP FN SN below the pair: -0.1 and +0.1 fF (not
   kept); poly bar 0.2 um wide between 0.4 um contact pads plus a 0.3 um trunk: -0.2 fF (not
   kept, not worth a new set of runs). Not fixed: what is left lies mostly in the devices'
   own geometry (trim units' poly, the pair's drain strips); halving it needs a different
   trim-array structure (for example poly gates shared by stacked units) or drain strips
   shared between groups, which this round did not attempt.
37. **LVS mismatch after the unit length change.** `signoff extract signoff/ristrim_core.toml
   ristrim_core` with LU = 0.22: 32 nfet in the layout against 33, sdn5 ... unmatched. Cause:
   the driver positions are fixed in the script; with the shorter rows bit 0's driver (x =
   20.4 um) landed on the upper row's end dummy. Fix: bit 0's driver at 19.3 um (inside bit
   0's S/D bar). Extraction then matched.
38. **VDDA and VSSA shorted by a met3 strap.** First form of the bar strap, on met3 at the
   bar's height: extraction reported "the ports VDDA and VSSA are shorted": the strap crossed
   the VSSA and VDDA met3 trunks at x = 7.6 and 8.3 um. Fix: the strap on met2 with via2 only
   at the FN (FP) trunk.
39. **Supply current with mismatch.** The idd row is held at tt without mismatch (144.0 uA,
    limit 150). The channel bench's mismatch samples at tt, which the residual-offset row runs,
    print 151.7, 143.0, 151.4, 158.1, 158.3, 153.7, 145.0 and 156.5 uA (samples 1-8; `signoff
    run signoff/ristrim.toml`, drawn core extracted): six of eight over 150 uA. Not a missed
    row (the specification's row is typical), but a yield a converter designer will ask about;
    the cause: reversed decisions near the trip point, set by the latch stage's mismatch
    (item 45). Listed in signoff/pending (idd_mismatch).

58. **The compact floor plan's trial left FN and FP at 19 fF.** The trim units beside the pair
    (columns of units under shared gate lines, contacted in one row level with the FN/FP track
    under the pair), FN and FP rising on met3 beside the guard ring to the old PMOS row and latch
    channel, no drivers yet: FN 19.06 fF, FP 19.27 fF. Of FN's: the trim columns with their
    contact row and strap 5.5 fF (2.35 fF of it to the bits' S/D nets, 0.115 fF a row; the rest
    the poly across the gaps between islands and the contacts), the pair's strips, their track
    and the switches' gates 6.6 fF (3.7 fF between the pair's drain and source strips), the rise
    1.6 fF, and the top channel 5.4 fF (1.6 fF to FP: the two tracks ran side by side over about
    7 um, and three 4 um drops from the PMOS row crossed the channel). Commands: Magic's
    extraction as `signoff extract` runs it (`extract do local`, `ext2spice lvs`, `ext2spice
    cthresh 0`, `extract no resistance`) on the trial's GDS with labels FN and FP added on the
    pair's drain strips, and the rise's vias left out in a copy, each piece labelled, to part
    the contributors. Fix: row 1 over the pair holds only what FN and FP touch (precharge and
    control PMOS, the control pair at the centre where their crosswise gates cross, the reset
    devices beside them) with FN's and FP's tracks right under it, the latch apart above; FN/FP
    drain strips on li alone; two neighbouring rows of one bit share one S/D bar. A second trial
    gave 15.4 fF, but its PMOS drain strips were not yet joined to their tracks (LVS found it
    later), so its top part read about 0.8 fF low. The drawn core, drivers and lanes included:
    FN 16.55 fF, FP 16.47 fF (`signoff extract signoff/ristrim_core.toml ristrim_core`, sums of the
    capacitors on each net, LVS matched, DRC clean): 5.4 fF the units' columns and contacts
    (2.5 fF of it to the S/D nets), 6.6 fF the pair, its track and the switches' gates, 1.4 fF
    the rise, 3.2 fF row 1 and its tracks. Not reached: "well under" by more than a quarter; what
    is left lies in the pair's own strips and one gap of poly a unit.
59. **With the fine array the trim step fell near its floor at slow_cold.** First full drawing,
    unit 0.42/0.22 um: 0.621-0.638 mV at slow_cold and 1.181-1.258 mV at ff, 1.62 V, 85 C, vcm
    1.1 V (`signoff sim signoff/ristrim_core.toml trim --corner slow_cold --samples 0`, and
    `--corner fast_hot --at vdd=1.62 --at vddd=1.62 --at vcm=1.1`, extracted); 0.884-0.891 mV at
    tt against 0.922-0.931 mV before. Cause: the fine array's 16 units a side (8 on at the middle
    code) add more to FN and FP than the 5.4 fF of wiring removed. Fix: the unit length 0.22 ->
    0.23 um in the schematic and the layout script, where the two extremes sit about the window's
    geometric middle (their ratio is 2.02 of the window's 2.33). A length of 0.235 um put the
    gate lines' centres off the 5 nm grid (contacts 0.175 um long, DRC). Figures with 0.23 um
    below.

Runs of the drawn compact core (extracted, FN 16.55 fF, FP 16.47 fF of wiring; unit 0.42/0.23 um),
`signoff sim signoff/ristrim.toml trim --corner C --samples 0 -j 2 --out build/trim_C` with C
tt, slow_cold and fast_hot (the last also runs the two crossing rows). Trim step: the average
over codes 0-63 and the 15->16, 31->32, 47->48 carries (fine code 16); fine step: (trip(31) -
trip(0))/31 at main code 32, and its ratio to the average main step.

| Corner | Trim step, mV | Fine step, mV | Fine ratio | Before (earlier floor plan) |
|---|---|---|---|---|
| slow_cold | 0.647-0.662 | 0.320 | 0.495 | 0.644-0.662 |
| tt | 0.888-0.925 | 0.456 | 0.496 | 0.922-0.931 |
| fast_hot | 1.090-1.100 | 0.547 | 0.497 | 1.093-1.103 |
| ff, 1.62 V, 85 C, vcm 1.1 V (trim_step_ff_low_supply) | 1.236-1.307 | 0.647 | 0.495 | 1.276-1.311 |
| ff, 1.98 V, 85 C, vcm 0.9 V (trim_step_ff_vcm_low) | 0.681-0.721 | 0.355 | 0.492 | 0.705-0.720 |

The lowest value at tt and at the vcm crossing is the 31->32 carry (items 9 and 22). Delay at 1 mV,
both edges: 1.361-1.398 ns at slow_cold and 1.359-1.449 ns at ss, 1.62 V, 85 C (row
delay_slow_hot), against 1.377 and 1.340-1.433 ns before (`signoff sim signoff/ristrim.toml delay
--corner slow_cold --samples 0`). Untrimmed offset at slow_cold, 30 samples: sigma 5.23 mV, mean
+0.99 mV, from -9.55 to +11.90 mV (`signoff sim signoff/ristrim.toml offset --corner slow_cold
--samples 30 -j 2`), against 4.54 mV before; the extracted netlist's device order is new, so the
samples draw other dies, and 30 samples hold sigma only to about 13 %. 5 sigma + |mean| (27 mV)
still exceeds the trim range at slow_cold (31.5 x 0.647 = 20.4 mV), as item 33 found.
`signoff run signoff/ristrim_core.toml -j 1` on this layout: SIGNOFF PASS (Magic and KLayout DRC
clean, LVS match, extraction, core_trim_step 0.647-1.100 mV over the three corners, 611 s), the
layout fault caught by LVS (tests/faults/trim_driver_row.patch: Xd5's devices 1.68/3.36 um in the
layout for 3.36/6.72 um). The circuit fault tests/faults/trim_unit_length.patch, applied to a
copy: trim step 1.843-1.891 mV at fast_hot (`signoff sim signoff/ristrim_core.toml trim --corner
fast_hot --samples 0` in the copy), outside 1.4 mV.
The channel at tt (`signoff sim signoff/ristrim.toml channel --corner tt --samples 0`, extracted
core, fine code 16): idd 143.3 uA (144.0 before), code 31, DONE at cycle 113, residual offset
0.579 mV; the mismatch samples, the model bench and the noise bench were not run on this layout.

### Core rework: the first stage decides (analog/ristrim_core.sp)

63. **A latch held by a detector of FN and FP decided too late.** Study (schematic core, a
    scratch copy with its widths as parameters and 20 fF added on FN and FP for the drawn
    wiring and the fine array, not kept; a fine ramp of 84 decisions 5 uV apart from 200 uV below
    the trip point, as benches/balance.sp, and the delay bench; `signoff sim
    signoff/ristrim.toml BENCH --schematic --at NAME=VALUE`). A NAND of FN and FP (1 um series
    NMOS, 0.42/0.5 um PMOS) and an inverter drove a second PMOS in series with the latch tail, so
    that the latch could not regenerate before one node had fallen below about 0.45 V. At tt no
    decision was reversed, but one was undecided (OUT's last edge 2.19 ns after CLK); at
    slow_cold the delay bench's search ended at +14.3 mV, where decisions were still taken
    (delay 2.29 ns). Cause: the first stage alone regenerates slowly at slow_cold: 1 mV in, FN and
    FP stall near 0.72 V and are only 40 mV apart 1.3 ns after CK (standard-threshold control
    PMOS 2 um, at |Vgs| 0.9 V), and the detector's weak PMOS took another 0.3 ns. Not adopted.
64. **The reset devices as the hold, and what it costs.** Same study. With the latch's reset
    devices Mr low-threshold and wide, they stay on at the stall level and hold OUTP and OUTN
    low against a weak latch tail until one of FN and FP has fallen well below it, so the latch
    regenerates only once the first stage has split (the control PMOS low-threshold 2/0.35 um,
    which regenerate harder at the stall). Delay at slow_cold (1 mV) and counts of reversed /
    undecided decisions in the fine ramp:

    | Variant (tail, Mr lvt, latch tail; um) | Delay slow_cold, ns | tt, 7 or 8 samples | slow_cold, 7 samples |
    |---|---|---|---|
    | 2.5, 2, 1.5 (R1) | 1.65 | nominal 0 / 0 | - |
    | 3.5, 2, 1.5 | 1.37 | 4 and 5 reversed in samples 2 and 7 | - |
    | 4.5, 2, 1.5 | 1.22 | nominal: 1 reversed | - |
    | 3.5, 3 or 4, 1 | 1.56 (Mr 3) | 0 / 0 | - |
    | 4.5, 3, 1 | 1.40 | 0 / 0 | 12, 13 and 1 reversed (samples 7, 2, 4); 1 undecided in 6 of 7 |
    | 4.5, 4, 1 | 1.47 | 0 / 0 | 0 / 0 (OUT's last edge up to 2.62 ns) |
    | 5.5, 5, 1.2 (25 fF added) | 1.41 | 0 / 0 | 0 reversed; 1 undecided in 1 of 7 |

    Wider switches under the pair (16 or 12 um for 24) and wider control PMOS (4 um) made the
    delay longer, not shorter: the tail's current sets the integration time, which is most of
    the delay once the latch waits. The hold needs Mr well stronger than the latch tail at the
    stall; the delay then needs the tail. On the drawn core (extracted, `signoff sim
    signoff/ristrim.toml delay --corner slow_cold --samples 0`) the 5.5 / 5 / 1.2 um sizes gave
    1.524 ns at slow_cold and 1.574 ns at 85 C, over 1.5 ns, and a slow_cold fine ramp with one
    undecided decision; tail 6.5 um with a 1.5 um latch tail gave 1.371 / 1.415 ns and 0 / 0
    (tail 7.5 um with 1.2 um: 1.418 / 1.434 ns). Fix, adopted: tail 6.5/0.3 um, Mc lvt 2/0.35 um,
    Mr lvt 5/0.15 um, latch tail 1.5 um. Slow_cold delay target, set from this trial: 1.45 ns at
    the slow corner at both temperature ends (row delay and delay_slow_hot; limit 1.5 ns).
65. **The stronger tail widened the trim step's spread.** With the tail at 5.5 um the step was
    0.72-0.73 mV at slow_cold and 1.45-1.51 mV at ff, 1.62 V, 85 C, vcm 1.1 V (extracted), a ratio
    of 2.07 against the window's 2.33 (2.02 with the 2.5 um tail): the pair moves toward strong
    inversion at the fast corner, so I/gm grows there more than at slow_cold. Fix: the trim unit
    0.23 -> 0.19 um (tail 6.5 um: 0.612-0.626 mV at slow_cold, 1.288-1.335 mV at the crossing),
    then 0.18 um with the narrower switches of item 66 (0.646-0.659 and 1.309-1.358 mV; `signoff
    sim signoff/ristrim.toml trim --corner slow_cold --samples 0` and `--corner fast_hot --at
    vdd=1.62 --at vddd=1.62 --at vcm=1.1`). At 0.18 um two neighbouring gate columns' contact
    pads stood 0.20 um apart (poly.2, 0.21 um): pads closer than the rule are joined by poly.
66. **The held latch raised the supply current over 150 uA.** Channel bench at tt, extracted
    (`signoff run signoff/ristrim.toml`, the channel rows): idd 153.5-154.3 uA over the typical
    run and its 8 mismatch samples (143.0-158.3 uA before the rework; the spread of the reversed
    decisions is gone). Cause, from the supply bench on the schematic core (`signoff sim
    signoff/ristrim.toml supply --corner tt --samples 0 --schematic`, code 32, 122.1 uA): the
    5 um lvt reset devices' gate on FN and FP and their current while they hold the latch
    (1 um svt: 115.5 uA), the lvt control PMOS (svt 2/0.15: 119.9 uA), the latch tail (1.0 um:
    119.6 uA); the first stage's tail does not matter (2.5 um: 123.0 uA). The extracted core adds
    about 0.7 uA a fF on FN and FP, and the fine array's units added more than the compact floor
    plan removed (item 59). Fix: the switches under the pair 24 -> 16 um (their gates are the
    largest load on FN and FP): idd 146.0 uA (`signoff sim signoff/ristrim.toml channel --corner tt
    --samples 0`); delay at slow_cold 1.398 / 1.444 ns (-20 / 85 C), against 1.371 / 1.415 ns with
    24 um. Mr 4 um with a 1.2 um latch tail gave 141.0 uA but put the crossing's trim step at
    1.383 mV (unit 0.18 um); not adopted. The target of 130 uA is not reached.

67. **The decision memory was not cut.** Row decision_memory (at most 50 uV): memory bench at
    tt on the reworked core, extracted (`signoff run signoff/ristrim.toml`): 135.9 uV (trip
    points -0.201 mV first, -0.139 mV after a 1, +0.133 mV after a 0), against 86.8 uV before the
    rework (item 55); the held latch leaves the kick at the pins as it was, and its first stage
    swings FN and FP the same way. Attempts, all at tt on the schematic core with 20 fF added on
    FN and FP (the memory bench, `--schematic`, sizes as parameters; item 63's study): (1) the
    held latch, tail 4.5 um, Mr 4 um, latch tail 1 um: 108.6 uV; (2) capacitors from FN to CINN
    and from FP to CINP (ideal, a study of neutralisation: the pair's gate-drain capacitance
    mirrored onto the other input, so that the precharge edge kicks the inputs in common mode):
    5 fF 72.7 uV, 10 fF 28.0 uV, 15 fF 26.9 uV, but with 10 fF the slow_cold delay grew from
    1.467 to 1.556 ns; (3) the same with kit devices, an nfet with its gate on the opposite input
    and source and drain on FN (FP): 8/0.15 um 81.4 uV, 16/0.15 um 42.6 uV, at about the same load
    on FN and FP as (2). Not adopted: the delay at slow_cold with 85 C is 1.444 ns against the
    1.45 ns target (item 64), and (2) and (3) need about 0.09 ns. Open (signoff/pending): the
    memory decays with time (one clock edge skipped leaves 0.5 uV, item 55), so the tracking
    loop's votes may be spaced; a faster first stage would make room for (3).
68. **The noise bench found no integration time at slow_cold.** `signoff sim
    signoff/ristrim.toml noise --corner slow_cold --samples 0`, extracted: "measure tfp
    when(WHEN): out of interval". The deck ended T when FN and FP each fell by the threshold of a
    standard-threshold PMOS (0.85 V at slow_cold); with the low-threshold control PMOS the nodes
    stall above that level (0.767 V minimum against 0.773 V, schematic). Cause: the reference
    device was no longer the control transistor, whose threshold starts the regeneration. Fix:
    the reference is the control PMOS's own device (pfet_01v8_lvt 2/0.35 um at 0.1 uA W/L), and T
    ends when the common mode of FN and FP has fallen by it (as the model bench's noise deck does
    since item 60; both decks). T is shorter, so the estimate is larger: 189.5 / 263.4 / 539.1 uV
    at slow_cold / tt / fast_hot (T 313 / 138 / 38 ps), against 139 / 178 / 229 uV before the
    rework; the 600 uV row holds, the 400 uV stretch row is missed at fast_hot.

69. **The model bench found no logic image in a clone under a folder with capitals.** A
    clean-clone `bash .ci/run` in /tmp/ci.99lC: model_agreement "12 of 12 runs gave no value"
    (channel deck: "mismatched XSPICE/co-simulator input counts: 4/0"; Icarus: "/tmp/ci.99lc/...
    Unable to open input file"). Cause: benches/model_bench.py wrote the logic image's absolute
    path into the d_cosim model's sim_args, and ngspice lowers the case of that string; the
    channel bench, whose path signoff writes, was not affected. Fix: the path relative to the
    channel deck's folder (pytest: a run folder with capitals under build/). In a clone under
    /tmp/Chk.Model, `signoff sim signoff/ristrim.toml model --corner tt --samples 2 -j 2`:
    code_diff_lsb 0 and 1, the row met.

70. **The running trim step fell under 0.6 mV at ss, 1.98 V, -20 C with vcm 0.9 V.** Trim bench
    with running trip points (design, Running trip points), extracted core, unit 0.42/0.18 um:
    0.569-0.574 mV there, against 0.586-0.592 mV from first decisions; 1.139-1.181 mV at ff,
    1.62 V, 85 C, vcm 1.1 V, against 1.309-1.358 mV (`signoff sim signoff/ristrim.toml trim
    --samples 0`, `--corner slow_cold --at vdd=1.98 --at vddd=1.98` and `--corner fast_hot --at
    vdd=1.62 --at vddd=1.62 --at vcm=1.1`). Causes: (a) the step falls with the common mode and
    as the supply rises, and the trim crossings run before covered ff at 85 C and slow_cold at
    1.62 V only; (b) the unit was sized (item 65) from first decisions, which read the step 3-8 %
    larger than the running comparator. A first decision starts with the input pair's sources
    and the tail at the operating point's 0.788 V (tt, code 32, extracted core); after any
    decision they float through precharge at 0.550 V (the tail is off and the pair's drains are
    at VDDA) and start every later evaluation there (a 22 ns transient at the trip point, the
    three nodes read at the end of each precharge). The trim bench of the earlier commit at code
    0, tt, with `.ic v(xdut.xco.tail)=0.5497 v(xdut.xco.sn)=0.5497 v(xdut.xco.sp)=0.5497` added
    to its deck: the first decision's trip point -28.911 mV, against -31.468 mV without it and
    -28.87 mV running; this is item 56's shift. Fix: the trim bench takes running trip points,
    and row trim_step_ss_high_supply holds the crossing; the unit 0.18 -> 0.20 um in the
    schematic and the layout script. Trials, the units' length edited in the extracted netlist
    (both crossings above): 0.20 um 0.638-0.643 / 1.259-1.320 mV; 0.22 um 0.703-0.709 /
    1.381-1.451 mV, over 1.4 mV. The unit cannot be narrowed (0.42 um is the kit's minimum
    width), 0.195 um would put the gate lines' centres off the 5 nm grid (as 0.235 um did, item
    59), and 0.19 um would leave the least crossing at about 0.60 mV (by proportion). With 0.20 um drawn (`make trim-crossings`, Crossings of the ranges): 0.636-1.351
    mV over the 24 crossings, least at ss, 1.98 V, -20 C, vcm 0.9 V and greatest at ss, 1.62 V,
    85 C, vcm 1.1 V. The longer units cost (`signoff sim signoff/ristrim.toml BENCH --corner C
    --samples 0`): delay 1.415 / 1.462 ns at slow_cold / ss, 85 C (1.398 / 1.444 before; the second over item
    64's 1.45 ns target, under the 1.5 ns row); idd
    147.9 uA at tt (146.1); noise 526 uV at fast_hot (539); decision memory 137.5 / 158.6 /
    136.4 uV at tt / slow_cold / fast_hot (135.9 / 151.3 / 135.3, within a tenth).
    The running trip point after a 1 also depends on how near balance that 1 was: at tt, 1.62 V,
    -20 C, vcm 1.1 V, code 15, it lay 45 uV lower after clear 1s than after 1s within a few uV of
    balance, so crossings with a large memory (235-345 uV at vcm 1.1 V and 1.62 V) hold their
    running trip points to some tens of uV; at tt two searches of the trim bench (earlier and
    final forms) agreed within 9 uV at every point. The memory also falls towards the code ends
    (at ff, 1.62 V, 85 C, vcm 1.1 V: 222 uV at code 32, 164 uV at 15, 67 uV at 0), so the bench
    bounds T0 - T1 at codes 15 and 47 between code 32's and the nearer end's. And a step of the
    input between points settles slowly: with code 48 changed to fine code 0 and the input
    stepped from +10.9 to -5.2 mV at ss, 1.62 V, -20 C, vcm 0.9 V (one transient of the trim
    deck's circuit, CINP - CINN read at the end of each precharge), the comparator's input moved
    -6.08, -5.93, -5.71, -5.37 mV over the four decisions after the step (all 0), then
    -4.54 mV after the first 1, far slower than the front end's 0.35 ns; one decision after the
    step the trip point after a 0 lay over 170 uV from its settled value. The bench orders its
    points so that the input's steps stay small, and lets three or five decisions pass after a
    step of over 1 or 5 mV. The slow component is not explained (signoff/pending:
    input_settling).

### Clock driver (analog/ristrim_clkdrv.sp)

14. **CKB from three inverters arrived 45-75 ps late**, and an extra inverter from CK onto CKB
    fought the pass gate and doubled the CK fall delay. Fix: NAND, then an always-on
    transmission gate for CKB, the CLK pin load held near 21 fF.
15. **lvt NMOS in the NAND leaked ~0.1 uA/um through every precharge phase.** Fix: standard NMOS.
16. **The first gated clock edge dipped CKB to 89 %**: the NAND's stack node shared its charge
    with the output. Fix: a PMOS holds that node at VDDA while gated.

### SR latch (analog/ristrim_srlatch.sp)

17. **Static NOR gates took 300-340 ps to clear at slow_cold** with ~2 fF per pin: the series
    PMOS on the OUTP input limited QB's rise. Fix: cross-coupled inverters with NMOS set and clear
    pull-downs (clear 169 ps at slow_cold, block bench).

### Calibration logic (rtl/ristrim_cal.sv) and its co-simulation

18. **"time reversal" errors from Icarus's d_cosim shim in 4 of 24 channel runs**, which void a
    run. Cause: ngspice rejected a step after VVP had already advanced 2.4 ps beyond it, and the
    shim's tolerance is one tick of the time precision (1 ps). Fix: time precision 100 ps for the
    logic (it has no delays); the failing sample then ran clean with the same figures.
19. **d_cosim's default output delay of 1 ns** put every logic output 1 ns after its clock edge.
    Fix: `delay=10p` on the d_cosim model, bridges with tens of ps.
20. **The logic bench counted a false unknown output 4336 times**: Icarus 13 reads `$isunknown` of
    a concatenation as unknown. Fix: test a packed 10-bit wire of the outputs. Two bench races
    (DONE read before it was recorded; an edge just before reset release counted as idle) were
    fixed by a 1 ps later read and by requiring RST_N high at the edge.
40. **The planted logic fault gave the sign-off no figure.** With the bench logic's command `make
    -s test-logic`, the patched copy (tests/faults/logic_majority_threshold.patch) ended in the
    bench's $fatal, and `signoff run signoff/ristrim.toml --only faults` reported for logic_bench
    "1 of 1 runs gave no value" (the command exited with 2): an error, not a missed row. A target
    that exited 0 after the same $fatal message was no better: `signoff sim
    signoff/ristrim.toml logic --corner tt` read the printed FATAL as a run without value. Fix:
    the sign-off's command is `make -s logic-figures`, which runs the same bench with +report, so
    that failed checks end the run plainly with failures = N; it still exits 1 on a crash, a hang
    or a cut-short log. The patched copy then gave logic_bench missed, 11 (at most 0); `make
    test-logic` still exits 1 on a failed check.

### Real-number model (model/)

41. **A run of the record did not repeat in the one-calibration runner** (`make record`'s first
    form, 200 runs on the model's typical defaults: run 91 ended on code 31 in the record and on
    32 in the runner with the offset, gap and printed seed). Causes: the record printed the
    generator's state after the run in place of the run's seed, and it set the next run's seed
    before the reset, so that the comparator, still running on the signal after the last DONE,
    drew one decision's noise from it; the runner starts from reset. Fix: the run's seed printed, and the die's parameters and
    the seed set while RST_N is low; each of the 9 runs of the first 200 whose code differs from
    the noiseless search's then repeated its code in the runner.
42. **Votes taken at balance could be read differently by different bits.** rtl/ristrim_cal.sv
    fed the unregistered OUT_I into n_one, keep and TRIM. Calibration votes are taken exactly at
    balance, where OUT can come late or change after its first edge (item 22, item 43), so one
    late edge could be taken as 1 by n_one and as 0 by keep (n_one 0111 read as 1111 or 0000; a
    trim bit set or cleared by a different reading of the same vote). Fix: one flop (vote_q)
    samples OUT_I at the falling edge, and the search counts it one edge later; the decision
    taken while a bit's 16th vote is counted used the old code and is dropped (vote_v), so a bit
    takes 17 clocked decisions and DONE rises at falling edge 107 (was 101; 113 since item
    49). Shown by the logic bench's case "vote at balance" (OUT lands on the sampling edge in 308 votes;
    the code always follows the registered votes) and by the overdrive bench at slow_cold
    (item 43).
43. **At balance the decision is not final at the sampling edge** (`signoff sim
    signoff/ristrim.toml overdrive --corner C --samples 0`, extracted core, code 32, the first
    decision after the SR latch's reset, trip point found to 5 pV, 20 ps maximum step). At
    slow_cold the decision becomes metastable: 3 nV above the trip point OUT rises 2.85 ns after
    the CLK pin (2.80 ns at 100 nV, 2.70 ns at 1 uV, 2.41 ns at 10 uV, 1.87 ns at 100 uV,
    1.41 ns at 1 mV), so within about 10 uV OUT is still 0 at the sampling edge (2.5 ns) and 1
    later. At tt and fast_hot the latch stage resolves on its own imbalance first (OUT rises
    0.99 and 0.85 ns after CLK whatever the input below 10 uV), and within 10 uV below the trip
    point the first stage overturns it at the sampling edge itself: OUT 1 at the sampling edge
    and 0 before the next decision (tt, 3 nV to 10 uV; fast_hot, 3 nV and 10 uV, with OUT at
    1.75 V at the sampling edge for 10 uV). A first form of this bench searched the trip point of
    the second decision of a 10 ns transient and showed a delay that stopped growing at 1.86 ns
    at slow_cold: the first decision's kickback moves the second decision's trip point (item
    44). Either way a calibration vote, taken at balance, can see OUT change at the sampling edge;
    the registered vote (item 42) makes every bit of the search use the one value that the flop
    took. The reversal itself stays open (signoff/pending, decision_monotonic).
44. **Kickback leaves a decision-dependent error at the next decision** (`signoff sim
    signoff/ristrim.toml kickback --corner C --samples 0`, extracted core, code 32, the
    specification's 1 kOhm source, inputs held at +20, -20 and 0 mV). A decision kicks the input
    pins by 26 / 43 / 59 mV (differential peak, slow_cold / tt / fast_hot); at the next rising
    edge +0.29 / +0.23 / +0.22 mV is left after a 1 and -0.29 / -0.23 / -0.21 mV after a 0
    (at the comparator's inputs +0.36 / +0.26 / +0.24 mV). The residue follows the previous
    decision, so it acts as a hysteresis of about 0.2-0.3 mV through a 1 kOhm source: a SAR
    converter sees it as an error of the next bit that depends on the last. Not a row of the
    specification; stated in the datasheet for converter designers. Probable cause, not
    simulated apart: the precharge edge swings the decided node by the supply through the input
    pair's gate-drain capacitance, and 1 kOhm with the input's capacitance settles it with about
    0.5 ns (the residue's size), 2.5 ns before the next decision.

45. **The supply current's spread with mismatch is the reversed decisions** (item 39). `signoff
    sim signoff/ristrim.toml channel --corner tt --samples 8 -j 2`, extracted core: idd 144.0 uA
    typical, 151.7, 143.0, 151.4, 158.1, 158.3, 153.8, 145.0, 156.5 uA in samples 1-8 (codes 31;
    30, 32, 32, 32, 30, 33, 36, 27). Ramp cycles whose OUT crosses VDD/2 twice (the latch
    stage's decision overturned by the first stage, item 22), counted in each run's channel.dat:
    14; 49, 8, 47, 80, 84, 64, 17, 75. idd = 141.4 uA + 0.203 uA a reversed cycle (r = 0.998,
    residuals within 0.6 uA): about 150 fC a reversed decision. Not the code (code 32 gives
    143.0, 151.4 and 158.1 uA). A study deck outside CI (the analog top, VDDA split by block
    and, in the core, by device group through zero-volt sources; the code held; the channel's
    152-cycle ramp) gives 143.6, 142.6, 157.4 and 157.4 uA (typical, samples 2, 4, 5). Sample 4
    against sample 2: SR latch +8.3 uA (OUT set, then cleared), latch tail +6.4 uA (Mr pulling
    the winning output down against Mlp, up to 160 uA for about 0.5 ns); clock driver,
    precharge, control PMOS, trim drivers and front end within 0.2 uA; no static path. A
    reversed cycle at 0.2 mV below the trip point (typical): OUT up about 1.0 ns after CLK, down
    about 2.0 ns after it. With the mismatch term of chosen devices scaled (a copy of the kit's
    device, every draw kept; all devices at 1 repeat 157.374 uA), sample 4: latch stage (Mr,
    Mln, Mlp, Ml) off 144.3 uA and 16 reversed cycles (from 78); Mr off 147.0 / 29; Mln and Mlp
    off 154.4 / 64; Ml off 157.9 / 79; the latch stage's alone on 157.4 / 78. Sample 5: 157.4 ->
    144.5 uA with the latch stage's off. In all eight samples the reversed band lies on the side
    of the trip point that the Mr pair's threshold difference (-56 to +37 mV) favours. Cause:
    the latch stage regenerates before the first stage has resolved (item 34), so near the trip
    point it decides on its own offset, mostly the 1/0.15 um Mr devices' threshold mismatch; the
    calibration centres the final decision only, and the latch's own trip point sits 3 mV or
    more from it in samples 4 and 8 (every ramp decision below the trip point reversed). The
    figure follows the input's spread: the bench's +-3 mV ramp keeps most decisions inside the
    band. Proposed fix, in the drawn core: the latch held until the first stage resolves, or
    larger latch-stage devices (item 34); the mismatch of Mr, Mln and Mlp halved (4x area,
    without its capacitance) gave 150.5 uA (sample 4, 46 reversed) and 146.9 uA (sample 5, 30).
    Outside the core nothing was found: the SR latch follows OUTP and OUTN, and a later CKB,
    argued and not simulated, would delay the latch at 1 mV as much as at balance (Mr release at
    the same common-mode level). Reversed decisions reach the delay as well: `signoff sim
    signoff/ristrim.toml delay --corner tt --samples 8 -j 2` gives 0.93 / 0.98 ns typical but,
    in 7 of 8 samples, one edge at 1.76-1.82 ns (sample 2: 1.02 / 0.91 ns), against the 1.5 ns
    that the delay row holds without mismatch: at 1 mV from the trip point OUT holds the latch's
    wrong decision until the first stage overturns it (sample 4 in the ramp at tt: OUT up 0.86
    ns and down 1.74 ns after CLK). At slow_cold (`... delay --corner slow_cold --samples 8 -j
    2`) the delays are 1.31-1.42 ns, but in samples 4 and 8 delay_fall reads -2.18 and -2.45 ns:
    1 mV above the trip point that the bench's search found (OUT read 2.3 ns after CLK) OUT rose
    1.37 ns after CLK and fell 2.82 ns after it, so the overturn came after the read and the
    search found the latch's trip point, not the final one. Open (signoff/pending: idd_mismatch,
    decision_monotonic).

### Flow (flow/)

46. **Detailed routing took 519 s of a 563 s flow** and sat at four met3 spacing violations for
    about 30 iterations before it cleared them. Cause: the pin placer put TRIM[0] and TRIM[2] on
    met3 at the right edge, beside the via stack of a met4 power strap (VDD). Fix: pins on the
    top and bottom edges only (PLACE_PINS_ARGS `-exclude left:* -exclude right:*`, met2):
    routing 27 s, 0 violations, the whole flow about 105 s on 2 threads.
47. **No slack per corner from the flow's report.** The final report gives one worst setup slack
    over both corners, and this OpenROAD's report_worst_slack takes no corner (STA-0562). Fix:
    flow/final_slack.tcl (POST_FINAL_REPORT_TCL) writes `report_checks -scenes CORNER -format
    slack_only` for each corner and delay into 6_corner_slack.rpt; flow/flow_figures.py takes the
    worst of it and fails unless it equals the final report's worst setup slack.
48. **CMP_EN changed 0.28 ns after the next rising edge at the slow corner**, a runt CK at the
    clock driver. Cause: the tree builder balanced the ungated registers (synchronisers, CMP_EN)
    against the search registers behind the clock gate with two delay buffers, 1.6 ns of latency
    where 0.7 ns would do. Fix: CTS_ARGS with `-no_insertion_delay`: CMP_EN 0.35 ns before the
    edge (slack +0.25 ns), hold repaired with margin across the skew between the two branches.
49. **The search registers' outputs reached the pins after the next rising edge at the slow
    corner** (setup -2.33 ns). Cause: the RTL left half a period from the falling edge to the
    next decision, and at ss, 1.60 V, -40 C the clock gate and its tree take 1.7 ns, the
    flip-flops 0.9-1.3 ns and the port buffer 0.3 ns; TRIM and CAL need 1.5 ns of lead
    (trimlate bench: a code change 1.07 ns before the edge moves the trip point by 0.93 mV at
    slow_cold, 1.57 ns by 0.08 mV; doc/design.md, Calibration logic through the flow). No flow
    setting closes it (without any tree the lead would be 0.3-0.8 ns). The channel bench did
    not show it, since its logic's outputs change about 0.1 ns after the falling edge. Fix: the
    logic drops the first decision after a change of TRIM or CAL (fresh_q), so each counted
    vote comes a whole period or more after its code; DONE waits for the decision a period after
    CAL fell (DONE at falling edge 113, was 107); SR_RST moved to the ungated clock; the SDC
    gives TRIM, CAL and DONE two-period paths. `make flow`: setup 0.13 ns (slow; fast 1.31 ns),
    hold 0.18 ns, no route violation.

### Model bench (benches/model_bench.py)

50. **The channel deck's logic never ran: TRIM stayed 0.** The deck first took an operating point
    for its fingerprint, then the transient. Cause: d_cosim's Icarus image runs once; the
    operating point used it ("This VVP simulation has already run and can not be reused", then
    co-simulator port counts 0). Fix: the channel deck reads the fingerprint after its transient
    (delvto is an instance parameter, the same at every point), and the script fails on either
    message in any deck's log.
51. **The transistor code was one below the noiseless search's code** (tt and slow_cold, sample 1:
    30 against 31, 34 against 35; `signoff sim signoff/ristrim.toml model --corner C --samples 2`).
    The channel's 17 votes at code 31 (tt, logic of DONE at edge 107) were all 0, where one
    decision from the operating point gives 1 (calibration trip -0.207 mV at 31). Cause: a memory
    of the last decision (the kickback's residue, item 44). Eight decisions at a fixed input (tt,
    seed 1, a deck outside the bench): the first turns at about -0.2 mV, the later ones between 0
    and +0.2 mV, in both paths at code 31; trips with the second of two decisions read moved by
    +0.14 mV at code 32, +0.89 mV at code 0 and -0.29 mV at code 48. Not fixed: the bench measures
    first decisions, as the trim and calgap benches do; the model has no memory term, and the
    difference stays within the 1 LSB of model_agreement in the runs so far, with the logic of DONE
    at edge 107 and at edge 113 alike (signoff/pending, decision_memory).
52. **The model bench found no delay at slow_cold, seed 4: delay_fall = -2.18 ns**
    (`signoff sim signoff/ristrim.toml model --corner slow_cold --samples 4`). Cause: the
    decision at trip + 1 mV rose 1.37 ns after its clock edge and fell back 2.82 ns after it,
    after the logic's sampling edge (signoff/pending, decision_monotonic), so the delay bench's
    measure of OUT's first fall found that fall, before the second edge. The delay bench's own
    rows run without mismatch and do not meet this sample (with mismatch: item 45). Fix: the model bench's delay deck reads
    OUT before each next edge and measures the falling edge only where OUT is still high there;
    otherwise delay_ns is the rising edge's and the fall-back time is printed (delay_reversal_ns).

60. **The model bench's noise deck found no integration time on 3 of 12 dies at slow_cold.**
    `signoff sim signoff/ristrim.toml model --corner slow_cold --samples 12 -j 2` (extracted
    core) exits 1 with "measure tfp when(WHEN): out of interval" (sample 7) or tfn (samples 8
    and 9); the deck's earlier form, run alone on the decks that the run wrote for each sample,
    fails on these three and no other. Cause: T was measured at zero input as the mean of the
    times at which FN and FP each fall by |Vtp|, which at slow_cold is 0.84 V of 1.62 V; a first
    stage near balance stalls with both nodes at about 0.65 to 0.7 V, not far past that level
    (0.78 V), and one more than about 3 mV from balance decides early: its losing node is pulled
    back by its control transistor at 0.79 to 0.89 V (sample 5's deck with its input swept from
    -10 to +10 mV). The three dies' first stages balance at -3.56, +3.80 and +3.25 mV. The zero
    crossing of one node cannot be made safe by a margin: the common mode at zero input did
    cross in every run of the sweep, but T moved with the input by 4 % over +-10 mV. Fix: the
    deck bisects its input to the first stage's own balance (sign of FN - FP 2.3 ns after CK
    rose, 12 halvings of +-40 mV, 20 uV) and ends T when the common mode of FN and FP has fallen
    by |Vtp| (design description, Benches, Noise). The deck prints no noise_tint without a
    balance, and benches/model_bench.py fails unless T lies within CK's high half-period.
    pytest: `tests/test_model_bench.py::test_early_decision_at_zero_input_fails` (the earlier
    deck's log of sample 8 must fail: its error line, and T left at 0) and
    `::test_the_same_die_at_its_balance` (the present deck on that die, T 1.01257 ns, 146.64 uV).
    The record, after the fix (`signoff sim signoff/ristrim.toml model --corner slow_cold
    --samples 12 -j 2 --out build/model_sc`, extracted core, 12 m 53 s wall, 118-132 s a sample
    with two at once; the noise deck 7-9 s of CPU, was about 1 s); "before" is the earlier deck
    run alone on that run's decks:

    | Sample | trip(32), mV | First-stage balance, mV | T before / after, ns | noise_uv before / after | Transistor / model code | code_diff_lsb |
    |---|---|---|---|---|---|---|
    | 1 | -2.061 | +1.045 | 1.0165 / 1.0068 | 146.84 / 147.07 | 34 / 35 | 1 |
    | 2 | -0.049 | -0.674 | 1.0301 / 1.0302 | 146.48 / 146.65 | 32 / 32 | 0 |
    | 3 | +2.803 | -0.439 | 1.0187 / 1.0191 | 146.86 / 146.95 | 27 / 27 | 0 |
    | 4 | -4.111 | -0.088 | 0.9988 / 0.9985 | 147.36 / 147.40 | 38 / 38 | 0 |
    | 5 | +5.029 | +0.908 | 1.0028 / 0.9977 | 147.57 / 147.60 | 24 / 24 | 0 |
    | 6 | +2.275 | -1.240 | 1.0719 / 1.0552 | 143.81 / 144.91 | 28 / 28 | 0 |
    | 7 | -1.826 | -3.564 | none (tfp) / 1.0309 | none / 146.44 | 35 / 35 | 0 |
    | 8 | -3.115 | +3.799 | none (tfn) / 1.0126 | none / 146.64 | 33 / 37 | **4** (item 61) |
    | 9 | +8.916 | +3.252 | none (tfn) / 1.0144 | none / 146.19 | 17 / 18 | 1 |
    | 10 | +5.479 | +0.889 | 1.0440 / 1.0359 | 145.69 / 145.86 | 23 / 23 | 0 |
    | 11 | -1.396 | +0.459 | 1.0492 / 1.0477 | 145.66 / 145.62 | 33 / 34 | 1 |
    | 12 | -0.264 | -1.240 | 1.0193 / 1.0160 | 146.21 / 146.70 | 32 / 32 | 0 |

    Where both ran, T moved by up to 1.6 % and noise_uv by up to 1.1 uV. FN - FP at T, at the
    balance, was within 6.7 mV. The first stage's balance is not the trip point: the latch
    stage's offset moves the latter by several millivolts at slow_cold (sample 5: +0.91 against
    +5.03 mV). At tt, seed 1, the present deck gives T 0.4731 ns and 184.28 uV (earlier 0.4726 ns,
    184.52 uV). The noise bench itself (benches/noise.sp, the core alone) keeps the zero-input
    definition, and it holds there, since its row simulates the nominal core: at zero input the
    later node falls 100 / 355 / 628 mV past VDDA - |Vtp| at slow_cold / tt / fast_hot and the two
    crossings lie 1.3 / 0.1 / 0.4 ps apart (a copy of the deck that prints both nodes' lowest
    level, `signoff sim` at each corner with `--samples 0`: 139.27 / 178.19 / 229.05 uV, the CI
    figures). The same copy with 12 mismatch samples at slow_cold fails on 4 of them in the same
    way, so the noise bench's definition must change as this deck's did before its row is ever
    run with samples.
61. **The model and the transistors differ by 4 codes at slow_cold, sample 8** (the record of
    item 60: transistor code 33, model 37; the locked row model_agreement allows 1 LSB; CI runs
    samples 1 to 4 at each corner, where the difference is 0 or 1). The noiseless search on
    transistors (gap deck, one decision a bit) also ends on 37, so the difference lies between
    single decisions and the channel's clocked votes, not in the model: the channel's TRIM went
    32, 48, 40, 36, 34, 33, that is, it cleared bit 2 at code 36 and bit 1 at code 34, whose
    single-decision trip points are -0.60 and -1.85 mV (trips deck), where the noiseless single
    decision is 1. This die's decision at trip + 1 mV falls back 2.55 ns after its clock edge,
    after the logic's sampling edge (delay deck: delay_reversal_ns 2.549). Reading, not
    simulated apart: near the trip point the votes take the latch stage's decisions
    (decision_monotonic) and follow the last decision (decision_memory, item 51), which moves
    this die's clocked trip point by more than 1.85 mV, against the 0.9 mV of item 51 at tt.
    Not fixed; the cause lies in the core (items 22, 34, 45). An earlier run of the same
    command gave the same twelve codes.

### Make targets (Makefile)

62. **`make sim` stopped in a fresh clone**: "layout of ristrim_core: there is no file
    build/gds/ristrim_core.gds". Cause: the target depended on the logic image only, while the
    channel bench simulates the extracted core; `make mc` and `make datasheet` had the same gap,
    and `make datasheet` ran its ten minutes of benches before it found the `make check` and
    `make mc` records missing. Fix: sim depends on the logic image and the GDS, mc on the GDS,
    datasheet on the GDS and `make record`, and it stops at once without the other two records
    (`make check` and `make model` already built what they use). `git clone -q` of the branch
    into /tmp/x, then `make sim` there: the logic image, the GDS, then the channel at tt in
    3 m 12 s (cal_done 1, 113 cycles, code 31, residual 0.539 mV, 144.02 uA); `make datasheet`
    there stops with "build/signoff/ristrim is missing".

### Decisions near balance (benches/channel_measure.py, balance.sp, memory.sp, kickback.sp)

The figures below are of the present core, drawn and extracted, before the rework of its latch
stage (architecture, Beyond the specification: the first stage decides). Reversed: OUT crosses
VDD/2 twice or more between a decision's rising CLK edge and the next; undecided: OUTP and OUTN
both under VDD/2 at the falling CLK edge, where the logic samples OUT.

53. **Reversed and undecided decisions in the channel's ramp** (rows reversed_decisions and
    undecided_decisions, at most 0, 8 samples at each corner; `signoff sim signoff/ristrim.toml
    channel --corner C --samples 8 -j 1 --out build/ch_C`, extracted core, 152 ramp decisions).
    Reversed, typical and samples 1-8: tt 14; 49, 8, 47, 80, 84, 63, 17, 75; slow_cold 0; 7, 0,
    0, 36, 25, 5, 0, 98; fast_hot 10; 26, 10, 26, 52, 71, 50, 8, 81. Undecided: tt 0, and 1 in
    sample 6 (the latch stage's 0 overturned 2.3-2.5 ns after CLK, OUT rising 2.67 ns after it);
    slow_cold 0; 34, 0, 37, 43, 49, 41, 0, 37; fast_hot none. Every undecided decision at
    slow_cold is one whose winning latch output had risen and fell back under VDD/2 2 to 376 ps
    before the sampling edge with the other output still low, within 2.4 mV of the trip point:
    the first stage's late resolution turns on the winner's reset device (item 22) before the
    precharge, and OUT keeps what the SR latch took earlier. The same runs' residual offset over
    the 8 samples, 0.02-0.58 / 0.06-0.74 / 0.06-0.46 mV at tt / slow_cold / fast_hot, and tt
    supply current, 143.0-158.3 uA, are the README's.
    Cause: items 22, 34 and 45 (the latch stage decides on its own offset before the first
    stage, which overturns it later). Open until the core's rework (signoff/pending).
54. **In a fine ramp at code 32 nearly every decision is reversed at tt and fast_hot** (rows
    balance_reversed and balance_undecided at the three corners and at ff, 1.98 V, 85 C, vcm 0.9 V;
    `signoff sim signoff/ristrim.toml balance --corner C --samples 0 -j 1`, extracted core, no
    mismatch: the first decision's trip point found to 0.08 uV, then 81 decisions 5 uV apart
    from 200 uV below it to 200 uV above). Reversed / undecided: tt 81 / 0, slow_cold 0 / 1,
    fast_hot 73 / 0, ff/1.98 V/85 C/vcm 0.9 V 81 / 0 (trip points +0.008, -0.539, +0.019 and
    +0.170 mV). At tt the latch stage gives 1 at 0.97-1.06 ns after CLK in every decision and the
    first stage turns it to 0 at 1.88-2.16 ns; no decision of the ramp ends 1 at tt, fast_hot
    or the crossing, since after a 0 the trip point lies 0.23-0.25 mV above the first
    decision's at tt and fast_hot (item 55), beyond the ramp's end. At slow_cold the ramp turns at +115 uV, and the
    decision 10 uV below that is still metastable at the sampling edge (OUTP 0.78 V, OUTN 0.68 V
    on a 1.62 V supply). Tolerance: the search and the ramp both at reltol 1e-5. A copy of the
    run's deck with the ramp's transient at 1e-4 (`ngspice -b run.sp` in a copy of the run
    folder) gave the same 81 / 0 at tt in 54 s against 95 s, but at slow_cold the ramp turned at
    +105 uV and its undecided decision was gone: 1e-4 moves a decision within two steps of the
    trip point, so the row keeps 1e-5. Open until the core's rework (signoff/pending).
55. **A decision repeats the last by 87-101 uV** (row decision_memory, at most 50 uV; `signoff
    sim signoff/ristrim.toml memory --corner C --samples 0 -j 1`, extracted core, code 32, the
    1 kOhm source): the trip point of the decision at 7.5 ns after a decision at 2.5 ns on
    +20 mV or -20 mV from the first decision's trip point (the first input removed 1.5 ns after
    its edge), each by 20 halvings. Trip points first / after a 1 / after a 0, memory (half the
    difference): tt +0.008 / +0.066 / +0.240 mV, 86.8 uV; slow_cold -0.538 / -0.474 / -0.272 mV,
    101.1 uV; fast_hot +0.019 / +0.080 / +0.264 mV, 91.6 uV. The kickback bench's residue at
    the pins (0.21-0.29 mV, item 44) moves the next trip point by 0.35-0.43 of itself.
    Cause, simulated apart at tt (`signoff sim signoff/ristrim.toml memory_study --corner tt
    --samples 0 -j 1`, benches/memory_study.sp, the same searches in each variant);
    memory_repeat is half of (trip after a 0 - trip after a 1), positive when the next decision
    leans towards the last:

    | Variant | Code | First, mV | After a 1, mV | After a 0, mV | memory_repeat, uV |
    |---|---|---|---|---|---|
    | 1 kOhm source (as the memory bench) | 32 | +0.008 | +0.066 | +0.240 | +86.8 |
    | 1 kOhm source | 0 | -29.475 | -26.571 | -26.546 | +12.5 |
    | 1 kOhm source | 63 | +28.539 | +25.950 | +26.032 | +40.9 |
    | source 1 mOhm at the pins | 32 | -0.264 | -0.126 | -0.126 | +0.08 |
    | source 1 mOhm on the core's inputs (xdut.cinp, xdut.cinn) | 32 | -0.298 | -0.160 | -0.160 | +0.19 |
    | one clock edge skipped (CMP_EN low), decisions 10 ns apart | 32 | +0.008 | +0.153 | +0.154 | +0.15 |
    | three edges skipped, 20 ns apart | 32 | +0.008 | +0.153 | +0.153 | +0.19 |
    | SR latch cleared between the decisions | 32 | +0.008 | +0.065 | +0.240 | +87.4 |
    | core's inputs driven, SR latch cleared | 32 | -0.298 | -0.159 | -0.160 | -0.50 |
    | core's inputs driven, one edge skipped | 32 | -0.298 | -0.161 | -0.161 | +0.34 |
    | core's inputs driven | 0 | -30.287 | -26.862 | -27.015 | -76.3 |
    | three edges skipped | 0 | -29.475 | -26.538 | -26.662 | -62.1 |
    | core's inputs driven | 63 | +28.703 | +25.776 | +25.702 | -37.1 |
    | three edges skipped | 63 | +28.539 | +26.085 | +25.980 | -52.5 |

    Reading. At code 32 the memory lives in the source: the kick's residue (item 44) settling
    through the 1 kOhm source and the front end. With either end driven stiffly, or with one edge
    skipped, it is 0.5 uV at most; clearing the SR latch leaves it as it is, so neither the
    core's nodes nor the SR latch's state carry it, and it has decayed within 10 ns. At codes 0
    and 63 the core carries a term of its own of the opposite sign (the next decision leans away
    from the last), -76 and -37 uV with its inputs driven, which three skipped edges do not
    remove (-62 and -52 uV); with the 1 kOhm source the source's +90 uV or so adds to it, leaving
    +12.5 and +40.9 uV. The core's term was not localised (the trim array's nodes, set by the
    code, are the candidates). Fix, for the rework: less kick at the inputs (the pair's
    gate-drain charge) or faster settling; votes on every other cycle would remove the source's
    part (architecture, The second trim loop), not the core's at the code ends. The study's
    runs took 23.7 minutes on one core (14 variants).
56. **A decision after any decision trips away from a first decision, by up to 3.4 mV at the
    code ends** (memory bench and study above, tt; first decisions from the operating point, as
    in the offset, trim and calgap benches). At code 32 the mean of the trips after a 1 and
    after a 0 lies 145 / 165 / 153 uV above the first decision's trip point at tt / slow_cold /
    fast_hot (after_decision_shift_uv), 137-138 uV with a stiff source or the core's inputs
    driven, and 145 uV after one or three skipped edges: the core's, whatever the previous
    decision, and no hysteresis. At code 0 it is +2.92 mV (+3.35 mV with the core's inputs
    driven), at code 63 -2.55 mV (-2.96 mV): the trip points of consecutive decisions at codes 0
    and 63 lie 52.6 mV apart against 58.0 mV for first decisions, so the trim step that a running
    comparator sees is 0.834 mV against 0.921 mV (9 % less, tt, no mismatch). The calibration
    and the signal ramp take consecutive decisions while the calgap and model benches take
    first decisions (the trim bench too, until item 70); item 51's second decisions (tt, sample
    1: +0.14 mV at code 32, +0.89 mV at code 0) show the same shift. Cause (item 70): the input
    pair's sources and the tail float through precharge and keep the level that the last
    evaluation left, 0.55 V against the operating point's 0.79 V at tt, so the shift does not
    decay in 20 ns with the comparator held in precharge. The architecture's memory target (a
    decision after a decision within 50 uV of a first decision) covers it; open with the row
    decision_memory (signoff/pending).
57. **Kickback charge, before the rework** (not a failure: the datasheet's figures;
    `signoff sim signoff/ristrim.toml kickback --corner C --samples 0 -j 1`, extracted core,
    code 32, input held at +20, -20 and 0 mV, the fourth decision of a 25 ns transient).
    (a) Through the specification's 1 kOhm, the pins' own capacitance only: charge into each
    pin, integrated in its 1 kOhm from the rising CLK edge to the falling one (decision) and from
    there to the next rising edge (precharge). Differential (p - n) after a 1 / after a 0, common
    mode ((p + n) / 2): slow_cold +21.4 / -20.8 fC, 13.7 fC; tt +30.6 / -30.0 fC, 17.7 fC;
    fast_hot +39.1 / -38.4 fC, 22.2 fC. The precharge returns the same charge within 0.03 fC. At
    0 mV: tt -27.3 fC (a 0) and fast_hot -37.1 fC, but slow_cold -0.65 fC, 11.9 fC common: at
    balance the slow_cold decision is still unresolved within the half period (item 43).
    (b) Floating: 1 pF from each pin to ground, charged through the 1 kOhm source while the
    comparator runs, the source cut off by an ideal bench switch 0.2 ns before the fourth
    decision; charge = -1 pF times the pin's voltage step (the pins' own capacitance, tens of fF,
    left out). Differential / common mode over the decision: slow_cold +17.7 / -17.3 fC,
    10.6 fC; tt +23.3 / -22.9 fC, 13.2 fC; fast_hot +29.5 / -29.1 fC, 16.5 fC; the precharge
    returns it within 0.1 fC. What the capacitors hold against the source when the switch opens
    (the third decision's residue through 1 kOhm and 1 pF, a 1 ns time constant, 2.3 ns after
    its precharge began): +4.34 / -4.25 mV differential and 3.0 mV common mode at slow_cold,
    +4.99 / -4.90 mV and 3.1 mV at tt, +5.95 / -5.85 mV and 3.6 mV at fast_hot (after a 1 /
    after a 0).

## Mismatch depth

Two records: the first with the comparator core **drawn and extracted** (what `make mc` runs
now), the second made earlier on the **schematic core** (with its former 5 fF estimates on FN
and FP, before the core was drawn).

### The reworked core: the untrimmed offset, 100 samples a corner

The offset part of `make mc` at slow_cold only, on the reworked core (held latch, compact floor
plan, fine array at its middle code), extracted: `signoff sim signoff/ristrim.toml offset
--corner slow_cold --samples 100 -j 1 --out build/mc/offset_slow_cold` (33 minutes on one core,
fixed seeds 1 to 100). Mean +0.212 mV, sigma 2.379 mV, from -8.45 to +4.77 mV; 5 sigma + |mean|
= 12.1 mV against the range of 31.5 steps of 0.646-0.659 mV = 20.3 mV (8.5 sigma). The record
below (before the rework) gave 5.52 mV. The same at tt and fast_hot (`signoff sim
signoff/ristrim.toml offset --corner C --samples 100 -j 3 --out build/mc/offset_C`): mean +0.056
and -0.023 mV, sigma 2.506 and 2.552 mV, from -9.19 to +4.79 and -9.38 to +4.75 mV; 5 sigma +
|mean| 12.6 and 12.8 mV against ranges of 30.8 and 37.8 mV (12.3 and 14.8 sigma). The calgap part
of `make mc` was not rerun on the reworked core; the CI's calgap row (8 samples a corner) stands.

### The `make mc` record, drawn core extracted

Command: `make mc MC_JOBS=2` (MC_SAMPLES = 100), fixed seeds 1 to 100, the calibration logic
with the registered vote; each run `signoff sim signoff/ristrim.toml BENCH --corner C --samples
100 -j 2 --out build/mc/BENCH_C` (calgap at slow_cold with vcm 1.1 V: `--at vcm=1.1`), then
`python3 benches/mc_summary.py --samples 100 --step tt=0.93 --step slow_cold=0.65 --step
fast_hot=1.10 --step slow_cold_vcm1.1=0.99 build/mc/...` (the steps of the extracted core's trim
bench). Wall time about 100 minutes on 2 cores beside other work.

| Run | Bench | Samples | Mean, mV | Sigma, mV | Worst, mV | Mean - 3 sigma | Mean + 3 sigma | Gap sigma, mV (step) |
|---|---|---|---|---|---|---|---|---|
| tt | offset | 100 | +0.140 | 2.493 | -6.506 | -7.339 | +7.620 |  |
| slow_cold | offset | 100 | -0.627 | 5.517 | -11.746 | -17.178 | +15.924 |  |
| fast_hot | offset | 100 | +0.115 | 2.518 | -6.790 | -7.439 | +7.669 |  |
| tt | calgap | 100 | -0.278 | 0.261 | -0.920 | -1.062 | +0.505 | under the quantisation's 0.268 (0.93 mV) |
| slow_cold | calgap | 100 | -0.217 | 0.232 | -0.911 | -0.914 | +0.480 | 0.137 (0.65 mV) |
| fast_hot | calgap | 100 | -0.374 | 0.310 | -0.989 | -1.304 | +0.556 | under the quantisation's 0.318 (1.1 mV) |
| slow_cold_vcm1.1 | calgap | 100 | -0.414 | 0.302 | -0.994 | -1.321 | +0.492 | 0.098 (0.99 mV) |

Reading. Every calgap sample lies within 1 mV (limit of the project's row 2 mV). The untrimmed
offset's sigma at slow_cold, 5.5 mV, is over the architecture's 4 mV target (the specification's
limit is 8 mV; the offset row's 30 samples give 4.54 mV, item 33), and mean - 3 sigma, -17.2 mV,
is inside the trim range of +-31.5 steps of 0.65 mV (+-20.5 mV) at slow_cold; the worst of 100,
-11.7 mV, is 18 steps from code 32.

### The `make mc` record, schematic core

Command: `make mc` (MC_SAMPLES = 100, MC_JOBS = 3), final front end, schematic, fixed seeds 1 to
100; each run `signoff sim signoff/ristrim.toml BENCH --corner C --samples 100 -j 3 --out
build/mc/BENCH_C` (calgap at slow_cold with vcm 1.1 V: `--at vcm=1.1 --out
build/mc/calgap_slow_cold_vcm1.1`), then `python3 benches/mc_summary.py --samples 100 --step
tt=0.96 --step slow_cold=0.73 --step fast_hot=1.20 --step slow_cold_vcm1.1=1.12 build/mc/...`.
Wall time 68 minutes on 3 cores (15:11 to 16:19). Worst is the value of largest magnitude, signed.
The gap sigma is the record's variance less the quantisation's, step^2/12, with the trim step
of that corner (trim bench, schematic: 0.72-0.75 / 0.90-1.00 / 1.19-1.20 mV at slow_cold / tt /
fast_hot, unchanged by the front end; 1.12-1.19 mV at slow_cold with vcm 1.1 V, `signoff sim
signoff/ristrim.toml trim --corner slow_cold --samples 0 --at vcm=1.1`, average 1.12 mV).

| Run | Bench | Samples | Mean, mV | Sigma, mV | Worst, mV | Mean - 3 sigma | Mean + 3 sigma | Gap sigma, mV (step) |
|---|---|---|---|---|---|---|---|---|
| tt | offset | 100 | +0.372 | 2.511 | +8.508 | -7.160 | +7.904 |  |
| slow_cold | offset | 100 | +0.297 | 3.650 | +7.400 | -10.653 | +11.246 |  |
| fast_hot | offset | 100 | +0.469 | 2.521 | +8.601 | -7.095 | +8.032 |  |
| tt | calgap | 100 | -0.511 | 0.301 | -1.101 | -1.413 | +0.391 | 0.117 (0.96 mV) |
| slow_cold | calgap | 100 | -0.342 | 0.248 | -0.974 | -1.087 | +0.402 | 0.131 (0.73 mV) |
| fast_hot | calgap | 100 | -0.586 | 0.371 | -1.252 | -1.698 | +0.526 | 0.132 (1.2 mV) |
| slow_cold_vcm1.1 | calgap | 100 | -0.539 | 0.330 | -1.248 | -1.528 | +0.450 | 0.064 (1.12 mV) |

Before the change (calgap, 100 samples, from the design review of the built channel): slow_cold
-1.65 to +0.73 mV, mean -0.33, sigma 0.60 mV (gap 0.56 mV); tt sigma 0.35 mV; fast_hot sigma
0.39 mV. At fast_hot the quantisation alone (step 1.2 mV: mean -0.6, sigma 0.35 mV) puts mean - 3
sigma at -1.64 mV, so that corner's margin to 1.8 mV is set by the trim step, not by the gap.

CI's calgap row (cal_to_signal, 8 samples, <= 2 mV) takes samples 1 to 8 of these same seeds:
worst 0.92 / 0.75 / 1.17 mV at tt / slow_cold / fast_hot (read from the records above).

Other runs with the final front end (schematic): `make sim` (channel, tt): cal_done 1, cal_cycles
101, trim_code 31, residual_offset_mv 0.419 (limit 1.5), idd_ua 124.2. Block bench
(frontend_settling, three corners): settle_diff_mv 0.050 / 0.045 / 0.045 (tt / slow_cold /
fast_hot). Delay bench at slow_cold: 0.989 / 1.001 ns. The channel's residual_offset row with
8 samples at every corner was not rerun.

### Attempts at the calgap target (front end)

Target: from 100 samples at tt, slow_cold, fast_hot and at slow_cold with vcm 1.1 V, mean +- 3
sigma of cal_trip_signed_mv within +-1.8 mV and the worst sample within 1.5 mV. Iterations at
slow_cold with 30 samples, each `signoff sim signoff/ristrim.toml calgap --corner slow_cold
--samples 30 -j 3 --out build/it/NAME` with the front end named:

| # | Front end | Mean, mV | Sigma, mV | Least, greatest, mV | Mean - 3 sigma |
|---|---|---|---|---|---|
| 0 | before: 36/0.35 and 12/0.15 um in both modes | -0.306 | 0.528 | -1.555, +0.466 | -1.89 |
| 1 | CINP-CINN short in calibration (item 24) | -0.304 | 1.876 | -4.338, +2.786 | -5.93 |
| 2 | 60/0.35 and 6/0.3 um in both modes, CAL buffer of three inverters (item 26) | -0.410 | 0.468 | -1.326, +0.388 | -1.82 |
| 2b | as 2, the front end's mismatch off (`mult=1e6`, a diagnosis) | -0.411 | 0.444 | -1.204, +0.325 | -1.74 |
| 3 | as 2, with 8/12 um high_po resistors in the calibration legs (final) | -0.410 | 0.223 | -0.750, +0.193 | -1.08 |
| 3f | final, fast_hot, 30 samples | -0.659 | 0.379 | -1.189, -0.002 | -1.80 |

Sensitivity study, slow_cold, nominal deck: predicted gap sigma from the switches' threshold
mismatch alone: before 0.50 mV; switches twice as wide 0.17 mV; short with equal switches 0.31
mV; final 0.23 mV. At fast_hot (final) the switches' share is under 0.05 mV.

Target met with attempt 3 (the record above): mean +- 3 sigma within -1.70 to +0.53 mV at every run, worst
sample 1.25 mV.

## Untrimmed offset by device group

Which devices make the untrimmed offset on the drawn core, **extracted** as signoff simulates it
(front end, clock driver and SR latch schematic). Each run is the offset bench with fixed seeds
1 to 30; in each run but the first, one group's mismatch is scaled to 1e-3 by `mult=1e6` on its
devices. The kit's `mult` enters only the mismatch term (AGAUSS(0,1,1)/sqrt(l w mult)), and
every device still takes its draw, so the other devices keep theirs (as items 4 and 45 did).
The copies hold the extracted core from signoff's own netlist of the first run; the group
"none", with no device changed, repeats that run sample for sample. A group's share of the
variance is sigma_all^2 - sigma_without^2.

Command: `make offset-groups` (OG_CORNER = slow_cold, OG_SAMPLES = 30, OG_JOBS = 2): `signoff
sim signoff/ristrim.toml offset --corner slow_cold --samples 30 -j 2 --out
build/offset_groups/slow_cold_30/offset_all`; `python3 benches/study/offset_groups.py prepare
--netlist .../offset_all/spec/offset/slow_cold_sample_1/cells.spice --out .../cells`; for each
group `signoff sim .../cells/GROUP.toml offset --corner slow_cold --samples 30 -j 2 --out
.../offset_GROUP`; then `python3 benches/study/offset_groups.py table --samples 30 ...`. 2232 s
wall on 2 cores. Groups (devices of the extracted core): input pair (8 fingers), switches under
the pair (8), tail (1), precharge PMOS (2), control PMOS (2), latch Mr (2), latch Mln/Mlp (4),
latch tail (2 fingers), trim units and drivers (126 units, 28 driver devices); the 12 dummies
(every terminal on VSSA) in none; front end, clock driver and SR latch whole. The same at tt
(`make offset-groups OG_CORNER=tt`, build/offset_groups/tt_30/): 2376 s wall.

| Group off | slow_cold: sigma, mV | Share, mV^2 | Share, % | tt: sigma, mV | Share, mV^2 | Share, % |
|---|---|---|---|---|---|---|
| none (every device's mismatch) | 4.538 | 0 | 0 | 2.378 | 0 | 0 |
| input pair | 3.669 | +7.13 | +34.6 | 0.546 | +5.36 | +94.7 |
| switches under the pair | 4.546 | -0.07 | -0.4 | 2.382 | -0.02 | -0.4 |
| tail | 4.536 | +0.02 | +0.1 | 2.378 | 0.00 | 0.0 |
| precharge PMOS | 4.544 | -0.05 | -0.3 | 2.379 | -0.01 | -0.1 |
| control PMOS | 4.537 | +0.01 | 0.0 | 2.373 | +0.02 | +0.4 |
| latch Mr | 3.221 | **+10.22** | **+49.6** | 2.362 | +0.08 | +1.3 |
| latch Mln/Mlp | 4.260 | +2.44 | +11.9 | 2.389 | -0.05 | -0.9 |
| latch tail | 4.537 | +0.01 | +0.1 | 2.378 | 0.00 | 0.0 |
| trim units + drivers | 4.541 | -0.03 | -0.1 | 2.386 | -0.04 | -0.7 |
| front end | 4.548 | -0.09 | -0.4 | 2.377 | 0.00 | 0.0 |
| clock driver | 4.538 | 0.00 | 0.0 | 2.378 | 0.00 | 0.0 |
| SR latch | 4.537 | +0.01 | +0.1 | 2.378 | 0.00 | 0.0 |
| sum of the groups | | +19.59 | +95.1 |  | +5.33 | +94.3 |

Reading (slow_cold). The latch stage's reset devices Mr (1/0.15 um, gated by FN and FP) are the
largest group: half the variance, 10.2 of 20.6 mV^2; alone they would give a sigma of 3.20 mV,
and without them the sigma is 3.22 mV. The input pair follows with 7.1 mV^2 (35 %; 2.67 mV
alone), then the latch's Mln/Mlp with 2.4 mV^2 (12 %); the latch stage as a whole (Mr, Mln/Mlp)
carries 62 %. Every other group is within +-0.1 mV^2, the switches under the pair, the front end
and the trim array included. The shares add up to 95 %, so the groups act nearly independently.
Mr leads the pair by 3.1 mV^2 (1.43 times the pair's share) on these 30 samples, but the
ranking is not firm at this depth: resampling the 30 samples (20000 draws) puts Mr's share at
2.3 to 18.2 mV^2 and the pair's at 2.0 to 12.2 mV^2 (5 to 95 %), and Mr above the pair in 78 %
of the draws. The FN/FP wiring, which raised the slow_cold sigma from 3.2 to 7.6 mV (item 33),
has no mismatch of its own: it lowers the first stage's gain before the latch releases, so
what it enlarges is the latch stage's share. Cutting that share means larger Mr devices (item 7:
area costs supply current) or a first stage that has resolved further before the latch
releases (the held latch of item 34), not wider input devices.

At 100 samples (`make offset-groups OG_SAMPLES=100 OG_GROUPS="pair latch_mr latch_mlmp"`,
build/offset_groups/slow_cold_100/, 2347 s wall; its first 30 samples are the 30 above, value
for value) the ranking is firm:

| Group off | slow_cold, 100 samples: sigma, mV | Share, mV^2 | Share, % | Share, 5 to 95 % of 20000 resamplings, mV^2 |
|---|---|---|---|---|
| none (every device's mismatch) | 5.517 | 0 | 0 | |
| input pair | 4.906 | +6.37 | +20.9 | 2.4 to 10.3 |
| latch Mr | 3.386 | **+18.98** | **+62.3** | 13.8 to 24.0 |
| latch Mln/Mlp | 4.919 | +6.24 | +20.5 | 1.9 to 10.5 |
| sum of the three | | +31.60 | +103.8 | |

Mr is the largest group at slow_cold by 12.6 mV^2 over the input pair (about three times its
share; 7.0 to 18.3 mV^2 over the resamplings, Mr ahead in every one), and the latch stage
(Mr, Mln/Mlp) carries 83 % of the variance; without Mr the sigma would be 3.39 mV, against the
architecture's 4 mV target. (The 30-sample sigma, 4.54 mV, sits low against 5.52 mV over 100.)

Reading (tt). The input pair is 95 % of the variance (5.36 of 5.65 mV^2; 0.55 mV is left
without it) and Mr 1.3 %: at tt the latch stage's offset hardly reaches the input (the first
stage's gain before the latch releases was not measured here). So slow_cold's larger sigma (4.54 against 2.38 mV) is almost all the latch
stage's: the pair's share is of the same order at both corners (7.1 and 5.4 mV^2), while the latch
stage's grows from about 0 to 12.7 mV^2.

## Residual offset over noisy calibrations (make record)

The **model's** record, not a transistor run: model/ristrim_model.sv (a real-number comparator
around rtl/ristrim_cal.sv, the logic itself) runs 2000 calibrations at each corner, each on a die
of its own seed (offset and gap drawn from a normal distribution) and with that seed's noise,
and beside each the noiseless search of the same die. Command: `make record` (RECORD_RUNS =
2000; one vvp a corner, build/record/CORNER.txt, then `python3 benches/model_record.py
build/record/tt.txt build/record/slow_cold.txt build/record/fast_hot.txt`): 23 s wall on one
core. Each run line can be repeated alone by `vvp -n build/model/ristrim_model_cal.vvp` with
its offset_mv, gap_mv and seed and the corner's weights and noise.

| Corner | Offset mean, sigma, mV | Gap mean, sigma, mV | Noise, uV | Step, mV | Delay, ns | Seeds |
|---|---|---|---|---|---|---|
| tt | +0.140, 2.493 | -0.186, 0 | 178 | 0.927 | 0.976 | 100001-102000 |
| slow_cold | -0.627, 5.517 | -0.110, 0.137 | 139 | 0.653 | 1.377 | 200001-202000 |
| fast_hot | +0.115, 2.518 | -0.175, 0 | 229 | 1.098 | 0.801 | 300001-302000 |

Sources: the offset from the `make mc` offset record (100 samples, drawn core extracted;
Mismatch depth); the gap from the `make mc` calgap record of the same corner: its sigma the
record's variance less the quantisation's (step^2/12; at tt and fast_hot the record's variance
is under the quantisation's, and the gap's sigma is taken as 0), its mean with the sign of the
model (gap = calibration trip minus signal trip, so gap mean = -(record mean + step/2)); the
noise from the noise bench (.noise estimate, extracted first stage; README, Results); the step
from the trim bench on the extracted core, the middle of its printed average and major carries
(0.922-0.931 / 0.644-0.662 / 1.093-1.103 mV), with binary weights w_i = step x 2^i (the carries,
within 3 % of each other, taken equal to the step); the delay from the delay bench. The
record's generator of seeds gives each run's die and noise from its seed scattered over the
generator's cycle. The model has no memory of the last decision (signoff/pending,
decision_memory): the kickback's residue of 0.2-0.3 mV (item 44) is not in this record.

| Corner | Runs | Noise, uV | Step, mV | Mean, mV | Sigma, mV | 99.9 % of abs, mV | Worst, mV | Above 2 mV | Code differs | Excess 99.9 %, mV | Excess worst, mV | Noiseless 99.9 % of abs, mV | Cycles, most |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2000 | 178 | 0.927 | -0.286 | 0.272 | 0.851 | -0.873 | 0.00 % | 4.25 % | 0.110 | 0.132 | 0.739 | 113 |
| slow_cold | 2000 | 139 | 0.653 | -0.229 | 0.235 | 0.826 | -0.978 | 0.00 % | 5.40 % | 0.085 | 0.090 | 0.772 | 113 |
| fast_hot | 2000 | 229 | 1.098 | -0.397 | 0.327 | 1.049 | -1.095 | 0.00 % | 5.50 % | 0.138 | 0.176 | 0.921 | 113 |

tt: vote errors' part of the residual, 99.9 % of runs, 0.110 mV: over the budget of 0.1 mV
slow_cold: vote errors' part of the residual, 99.9 % of runs, 0.085 mV: within the budget of 0.1 mV
fast_hot: vote errors' part of the residual, 99.9 % of runs, 0.138 mV: over the budget of 0.1 mV

Residual: the signal path's trip point at the final code (signed); 99.9 %: nearest rank of its
magnitude; excess: how far the calibration path's trip point at the final code lies beyond the
quantisation's interval (-s, 0], the vote errors' part of the residual (0 for every noiseless
search); cycles: the most falling edges from reset release to DONE.

Reading. No run reaches the 2 mV limit and DONE rose at falling edge 113 in all 6000 noisy runs.
A vote error is common: 4 to 6 % of the codes differ from the noiseless search's, each by one
code (58 / 76 / 74 runs one code lower, 27 / 32 / 36 one code higher at tt / slow_cold /
fast_hot), where a trial code's trip point lay within a fraction of the noise of zero; such an
error moves the residual past the quantisation's interval by that fraction only. The
architecture's budget for the vote errors, 0.1 mV (Budgets, residual offset), holds at
slow_cold and is missed at tt and fast_hot (signoff/pending: vote_error_budget): the noise of
0.18 and 0.23 mV against a step of 0.93 and 1.10 mV leaves a 16-vote majority wrong by a
fraction of a step, and the specification fixes the 16 votes. A first record, with offset and
gap from the schematic core's `make mc` record and DONE at edge 107, gave worst -1.26 / -1.05 /
-1.40 mV and excess 0.097 / 0.087 / 0.138 mV.

## Crossings of the ranges

The core's benches once at each crossing, outside CI, on the schematic (with its 5 fF estimates
on FN and FP, before the core was drawn), nominal devices. Corners: slow_cold = ss, 1.62 V,
-20 C, vcm 0.9 V; fast_hot = ff, 1.98 V, 85 C, vcm 1.1 V; VDDD equal to VDDA wherever the supply
was set. Trim: the average step and the 15->16, 31->32, 47->48 carries (each 0.6-1.4 mV); delay:
both edges (1.5 ns; stretch 1.0); noise: the .noise estimate (600 uV; stretch 400). The noise
deck has no VDDD, so its runs set vdd, temp and vcm only. The front end, clock driver and SR
latch were run at their crossings before (item 13).

| Crossing | Trim step (mV) | Delay (ns) | Noise (uV) | Status |
|---|---|---|---|---|
| a. ss, 1.62 V, -20 C, vcm 1.1 V | 1.11 / 1.18 / 1.15 / 1.17 | 0.856 / 0.838 | 169 | met |
| b. ss, 1.62 V, 85 C, vcm 0.9 V | 1.00 / 1.07 / 1.12 / 1.07 | 1.077 / 1.035 | 212 | met (stretch delay missed); project row delay_slow_hot |
| c. ss, 1.98 V, 85 C, vcm 1.1 V | 1.17 / 1.09 / 1.10 / 1.19 | 0.753 / 0.723 | 226 | met |
| d. ff, 1.62 V, 85 C, vcm 0.9 V | 0.99 / 0.99 / 0.73 / 0.99 | 0.871 / 0.834 | 235 | met; centre carry 27 % short |
| e. ff, 1.62 V, 85 C, vcm 1.1 V | **1.44 / 1.41 / 1.52 / 1.41** | 0.726 / 0.702 | 245 | trim step missed on the schematic; 1.28-1.31 mV on the drawn core (item 21), project row trim_step_ff_low_supply |
| f. ff, 1.62 V, -20 C, vcm 0.9 V | 0.80 / 0.80 / 0.80 / 0.80 | 0.761 / 0.769 | 162 | met |
| g. ff, 1.98 V, 85 C, vcm 0.9 V (design review R3) | 0.78 / 0.78 / **0.217** / 0.78 | 0.803 / 0.800 | 241 | centre carry missed on the schematic (item 22); 0.70-0.72 mV on the drawn core, project row trim_step_ff_vcm_low |

Commands: `signoff sim signoff/ristrim.toml BENCH --corner C --samples 0 --at KEY=V ...`, with
BENCH trim, delay, noise and C and the settings of the row: a `--corner slow_cold --at vcm=1.1`;
b `--corner slow_cold --at temp=85`; c `--corner slow_cold --at temp=85 --at vdd=1.98 --at
vddd=1.98 --at vcm=1.1`; d `--corner fast_hot --at vdd=1.62 --at vddd=1.62 --at vcm=0.9`; e
`--corner fast_hot --at vdd=1.62 --at vddd=1.62 --at vcm=1.1`; f `--corner fast_hot --at
temp=-20 --at vdd=1.62 --at vddd=1.62 --at vcm=0.9`; g `--corner fast_hot --at vcm=0.9`.

The whole channel with its 8 mismatch samples at the worst crossings, g (the largest trim miss,
at the centre codes where calibration lands; R3's vcm crossing) and e (the coarsest step):
`signoff sim signoff/ristrim.toml channel --corner fast_hot --samples 8 --at vcm=0.9` and the
same with `--at vdd=1.62 --at vddd=1.62 --at vcm=1.1`. Both met: cal_done 1 and cal_cycles 101
in all nine runs of each, residual offset 0.02-0.58 mV at g (codes 29-36) and 0.58-0.98 mV at e
(codes 29-34), against 2 mV.

The losing latch output during a small-overdrive decision, at ff, 1.62 V, 85 C: it peaks at
0.44-0.79 V, against the SR latch's input levels there (OUT first moves at 0.93 V on OUTN and
1.04 V on OUTP, with the latch alone and one input ramped); in every single decision OUT moved by
at most 1 mV. The reversed decisions of item 22 do move OUT.

VDDD against VDDA (supply bench, `signoff sim signoff/ristrim.toml supply --corner C --samples 0
[--at vddd=V]`, schematic): mean VDDA current at codes 0 / 32 / 63.

| Corner | VDDA | VDDD | Stopped (uA) | Running (uA) |
|---|---|---|---|---|
| fast_hot | 1.98 | 1.98 | 2.19 / 2.19 / 2.19 | 143.3 / 142.2 / 143.4 |
| fast_hot | 1.98 | 1.88 | 2.19 / 2.93 / 3.72 | 144.0 / 143.7 / 145.7 |
| fast_hot | 1.98 | 1.62 | 2.19 / 23.2 / 45.3 | 158.3 / 178.4 / 201.5 |
| tt | 1.80 | 1.80 | 0.006 / 0.006 / 0.006 | 116.1 / 116.1 / 116.3 |
| tt | 1.80 | 1.70 | 0.006 / 0.010 / 0.017 | 116.1 / 116.0 / 116.2 |

The channel at tt with VDDD at 1.70 V (`signoff sim signoff/ristrim.toml channel --corner tt
--samples 0 --at vddd=1.7`): cal_done 1, 101 cycles, code 31, residual 0.4988 mV, idd 125.25 uA,
against 0.4989 mV and 125.30 uA with VDDD = VDDA. So VDDD and VDDA are one supply on two pins
(README, Interface notes).

### The running trim step at the 24 crossings (drawn core, unit 0.42/0.20 um)

`make trim-crossings` (TX_JOBS = 8, 1270 s wall on 8 cores): the trim bench with running trip
points, extracted core, no mismatch, at each crossing of process and passives (those of
slow_cold, tt and fast_hot), supply (VDDA = VDDD), temperature and common mode. Its table:

| Crossing | Least step, mV | Greatest step, mV | Fine ratio | Decisions | Window 0.6-1.4 mV |
|---|---|---|---|---|---|
| slow_cold, 1.62 V, -20 C, vcm 0.9 V | 0.676 | 0.706 | 0.497 | 328 | within |
| slow_cold, 1.62 V, -20 C, vcm 1.1 V | 1.173 | 1.273 | 0.497 | 307 | within |
| slow_cold, 1.62 V, 85 C, vcm 0.9 V | 0.840 | 0.873 | 0.497 | 202 | within |
| slow_cold, 1.62 V, 85 C, vcm 1.1 V | 1.269 | 1.351 | 0.497 | 250 | within |
| slow_cold, 1.98 V, -20 C, vcm 0.9 V | 0.636 | 0.644 | 0.498 | 208 | within |
| slow_cold, 1.98 V, -20 C, vcm 1.1 V | 1.152 | 1.203 | 0.497 | 215 | within |
| slow_cold, 1.98 V, 85 C, vcm 0.9 V | 0.782 | 0.796 | 0.498 | 203 | within |
| slow_cold, 1.98 V, 85 C, vcm 1.1 V | 1.239 | 1.295 | 0.497 | 212 | within |
| tt, 1.62 V, -20 C, vcm 0.9 V | 0.734 | 0.740 | 0.498 | 208 | within |
| tt, 1.62 V, -20 C, vcm 1.1 V | 1.227 | 1.263 | 0.498 | 229 | within |
| tt, 1.62 V, 85 C, vcm 0.9 V | 0.861 | 0.876 | 0.498 | 207 | within |
| tt, 1.62 V, 85 C, vcm 1.1 V | 1.283 | 1.308 | 0.498 | 240 | within |
| tt, 1.98 V, -20 C, vcm 0.9 V | 0.673 | 0.677 | 0.498 | 208 | within |
| tt, 1.98 V, -20 C, vcm 1.1 V | 1.195 | 1.221 | 0.498 | 218 | within |
| tt, 1.98 V, 85 C, vcm 0.9 V | 0.794 | 0.803 | 0.498 | 206 | within |
| tt, 1.98 V, 85 C, vcm 1.1 V | 1.255 | 1.270 | 0.498 | 210 | within |
| fast_hot, 1.62 V, -20 C, vcm 0.9 V | 0.750 | 0.754 | 0.498 | 210 | within |
| fast_hot, 1.62 V, -20 C, vcm 1.1 V | 1.226 | 1.238 | 0.499 | 286 | within |
| fast_hot, 1.62 V, 85 C, vcm 0.9 V | 0.863 | 0.885 | 0.498 | 229 | within |
| fast_hot, 1.62 V, 85 C, vcm 1.1 V | 1.262 | 1.318 | 0.499 | 313 | within |
| fast_hot, 1.98 V, -20 C, vcm 0.9 V | 0.682 | 0.686 | 0.498 | 205 | within |
| fast_hot, 1.98 V, -20 C, vcm 1.1 V | 1.195 | 1.208 | 0.498 | 210 | within |
| fast_hot, 1.98 V, 85 C, vcm 0.9 V | 0.795 | 0.801 | 0.498 | 207 | within |
| fast_hot, 1.98 V, 85 C, vcm 1.1 V | 1.253 | 1.268 | 0.499 | 213 | within |

Over 24 crossings: least step 0.636 mV at slow_cold, 1.98 V, -20 C, vcm 0.9 V; greatest 1.351 mV at slow_cold, 1.62 V, 85 C, vcm 1.1 V; 0 outside 0.6-1.4 mV

## Design review: the test or run for each finding

Findings R1 to R7 of the design review of the plan, and where each is shown.

| # | Finding | Test or run that shows it |
|---|---|---|
| R1 | The residual bench read a decision left over from calibration | pytest `tests/test_channel_measure.py::test_leftover_vote_then_trip_at_minus_0_52` (OUT is 1 before the ramp; known answer 0.52 mV; reading at the rising edge would give 0.48) and `::test_no_change_in_the_ramp` (no value printed); the channel bench's residual_offset rows |
| R2 | DONE rose while OUT still held a calibration vote | logic bench around the model `tests/logic/tb_ristrim_cal.sv` (`make test-logic`, signoff bench logic): OUT is a decision on the signal at every falling edge with DONE = 1 (1358 edges), DONE waits for a clocked decision on the signal when EN is low as CAL falls, and the DONE edge is 109 plus the falling edges without a decision (113 with EN high); the channel bench prints cal_cycles with that edge (113 in all 24 runs of the clean-clone `.ci/run`) |
| R3 | The trim step follows I/gm and spreads between the outer corners | trim bench at tt, slow_cold and fast_hot in CI (row trim_step, extracted core), and at the crossings ff/1.98 V/85 C/vcm 0.9 V (row trim_step_ff_vcm_low) and ff/1.62 V/85 C/vcm 1.1 V (row trim_step_ff_low_supply), where the step is largest; slow_cold at vcm 1.1 V once outside CI (Crossings of the ranges, a) |
| R4 | Binary weights as single devices break the major carries | ristrim_core.sp: bit i is 2^i separate unit instances with dummy units; the trim bench prints the average and each major-carry step, each held to 0.6-1.4 mV; design failures 1 and 9 |
| R5 | A seed named a mismatch sample only within one deck | every deck instantiates the analog top first (channel, offset, trim, delay; the noise deck its core first), the bench cells after it. The model bench's five decks (benches/model/) each print a fingerprint of the draw, the input pair's mean delvto on CINP less that on CINN, and benches/model_bench.py exits 1, with no code_diff_lsb, if two differ by more than 0.1 uV: pytest `tests/test_model_bench.py::test_a_reordered_deck_fails` (the recorded delay deck of tt seed 1 with the fixture before the analog top, 1470.83 uV, against 1533.47 uV in the other four decks) and `::test_end_to_end_reordered_deck_fails` (exit 1). Real run: the delay deck that the bench wrote for tt sample 1 (`signoff sim signoff/ristrim.toml model --corner tt --samples 2`), with `xfix` moved before `xdut` and run by `ngspice -b` in that folder, gave fingerprint 1470.83 uV and delays 0.948 / 0.932 ns, against 1533.47 uV and 0.873 / 1.756 ns as written: another die |
| R6 | The noise figure measured the source resistors and the .noise stop frequency | noise deck: source legs `noisy=0`, S_i through sinc^2 over T divided by G(0)^2, the source share printed apart; pytest `tests/test_noise_measure.py::test_white_density` (S/(2T) within 1 %), `::test_stop_below_20_over_t` and `::test_garbled_noise_dat` (must fail) |
| R7 | CI's time for the samples was unknown | `make check` prints each configuration's wall and CPU time (bash's time keyword, user + system of every process it ran). A clean-clone `.ci/run` on 8 cores: `make check` 1766 s; signoff/ristrim.toml 1616 s wall, 10478 s CPU; signoff/ristrim_core.toml 120 s, 351 s CPU; 3.01 CPU-hours in all (measured with all 8 cores busy); a second clean-clone run, 1857 s and 3.16 CPU-hours, so about 95 minutes on 2 cores. The 25 channel transients and the 12 model-bench runs (128-155 s of CPU each) are most of it |

## Design review of the built channel

| # | Finding | Test or run that shows it |
|---|---|---|
| B1 | Votes taken at balance: the logic fed the unregistered OUT into n_one, keep and TRIM, so one late edge could be read differently by different bits | the vote registered in one flop (item 42); the logic bench's case "vote at balance" (OUT lands on the sampling edge in 308 votes, the code always follows the registered votes; `make test-logic`, signoff bench logic); the overdrive bench at slow_cold, 3 nV to 10 uV from the trip point (`signoff sim signoff/ristrim.toml overdrive --corner slow_cold --samples 0`: OUT rises 2.85 ns after CLK at +3 nV, after the sampling edge; item 43) |
| B2 | The search's outputs reach the analog top after the next rising edge at the logic's slow corner (found by the flow) | the decision half a period after a code change dropped, two-period paths (item 49); `make flow`, signoff bench flow: setup slack 0.13 ns at the slow corner |

## Review of the plan beyond the specification and of the core's rework

Findings D3, B1, B3, B4 and B5 of the review of the plan beyond the specification and E1 to E8
of the review of the core's rework (doc/design_review.rst), each with its test or run. D1, D2 and
B2 come with the tracking loop (signoff/pending: second_trim_loop).

| # | Finding | Test or run that shows it |
|---|---|---|
| D3 | The trim range against the untrimmed offset | offset at slow_cold, 100 samples (Mismatch depth: 5 sigma + |mean| 12.1 mV against 20.3 mV); offset rows, 30 samples a corner; README and datasheet state TRIM at 0 or 63 |
| B1 | The tracking dead band against the decision memory | memory bench, row decision_memory (missed, signoff/pending); memory study (items 55, 56); attempts (item 67) |
| B3 | The held latch's delay; counts near balance | rows reversed_decisions, undecided_decisions (channel, 8 samples a corner), balance_reversed, balance_undecided and their ff/1.98 V/85 C/vcm 0.9 V rows, delay, delay_slow_hot, delay_mismatch; the trial and target (items 63, 64) |
| B4 | FN/FP wiring | trial and final extraction (items 58, 59); offset by device group (Untrimmed offset by device group) |
| B5 | CI time; a tracking row that cannot fail | the CI log's configuration times (README); new rows are short benches or figures of runs CI already makes |
| E1 | Noise bench without T at slow_cold | noise row at slow_cold (item 68) |
| E2 | Decision memory | memory bench (signoff/pending) |
| E3 | Supply current depends on the input | channel bench rows idd and idd_mismatch (ramp within 3 mV of the trip point) |
| E4 | The fine array and the 6-bit code | logic bench (DONE at edge 113, TRIM frozen); fixture holds FTRIM at 16 |
| E5 | The fine code's mapping | trim bench's fine trip points; row fine_step_ratio |
| E6 | Thin trim-step margins | rows trim_step, trim_step_ff_low_supply, trim_step_ff_vcm_low |
| E7 | The held latch at other corners | the reviewer's schematic runs (doc/design_review.rst) |
| E8 | Mismatch draws moved; narrower switches | offset rows; slow_cold 100-sample record |

## Second review of the plan

Its cases and what was done with each are in doc/design_review.rst: case 1 (the model's
noisy-calibration record and the vote-error budget) held by calculation; the model's record is
now made (Residual offset over noisy calibrations): the budget holds at slow_cold and is missed
at tt and fast_hot (signoff/pending: vote_error_budget); case 2 (OUT stale after EN restarts the comparator) held, and the latency,
three rising edges at worst, is stated in the logic and checked by its bench.
