ristrim: cases from the second review of the plan
==================================================

Cases found by reading the plan and the specification, each checked here by the shortest run or
calculation that shows it. Only the cases that held for the plan are entered.

Case 1: the noisy-calibration record and the vote-error budget
--------------------------------------------------------------

*Held (by calculation); the model's record now made (make record): the budget is missed at tt and fast_hot.*

The plan budgets 0.1 mV of residual offset for vote errors and gives the model bench only the
code difference and its parameters, while the transistor transients are noiseless: nothing
measures the vote under noise. With input-referred noise sigma and a trial code whose trip point
lies x below zero, each vote is 1 with probability Phi(x/sigma), and the bit is wrongly cleared
when 8 or fewer of the 16 votes are 1. The binomial sums give: sigma = 450 uV, x = 0.3 mV: 2.9 %
of polls; sigma = 600 uV (the limit), x = 0.6 mV: 0.15 %. With this schematic's noise estimate at
fast_hot, 248 uV (noise bench, fast_hot, schematic), a trial at x = 0.1 mV is still cleared in
15 % of polls. A wrongly cleared bit ends the search one code lower, so the residual can reach
the step plus x (1.2 + 0.3 mV at fast_hot), beyond the 1.35 mV target, while every transistor
row, being noiseless, still passes.

Rule for the model, when it is built: it runs many seeded noisy calibrations at each corner with
the noise and step that the block benches measure at that corner, records the spread and the
worst value of the residual, and the vote-error part of the residual budget is set from that
record.

The record (DESIGN-NOTES, Residual offset over noisy calibrations; model, 2000 calibrations a
corner with the noise bench's 178 / 139 / 229 uV and the trim bench's step at tt / slow_cold /
fast_hot; offset and gap from the extracted core's `make mc` record): 4.3 to 5.5 % of the codes
differ from the noiseless search's, each by one code; the calibration trip point lies beyond the
quantisation's interval by at most 0.110 / 0.085 / 0.138 mV in 99.9 % of runs, so the 0.1 mV
budget holds at slow_cold and is missed at tt and fast_hot (signoff/pending:
vote_error_budget); the residual stays within 1.10 mV.

Case 2: OUT is stale for some cycles after EN restarts the comparator
---------------------------------------------------------------------

*Held (logic bench); fixed by a stated latency, checked by the logic bench.*

With DONE = 1 and EN low, OUT holds the last decision. EN passes a two-flop synchroniser on
falling edges, so CMP_EN rises two falling edges later and the first new decision is taken at
the second or third rising edge after EN rises; until then OUT is the old decision while DONE
says 1. DONE must not fall (architecture, Modes), so the promise is narrowed and stated: at every
falling edge with DONE = 1 that follows the third or a later rising edge since EN rose (EN high
since), OUT is the decision on the signal taken at the rising edge just before. The logic bench
(tests/logic) measures the latency at 23 phases of EN against the clock: worst case 3 rising
edges, best case 2, and checks the rule at every such edge; the sign-off configuration holds the
worst case to 3 as a row of its own (en_restart_latency). The number is given in the README's
interface notes for the datasheet.

Review of the front end's calibration legs
==========================================

One reviewer read only the specification and the change to the front end (a kit high_po
resistor, 8/12 um, between VCM and each calibration switch; switches of 60/0.35 um lvt PMOS and
6/0.3 um lvt NMOS; a CAL buffer of three inverters). Its runs were on the schematic, 4 mismatch
samples each, with a scratch copy of the calgap bench (not committed) that finds the
calibration-mode trip point at the searched code without quantisation, by a differential DC
current into the two calibration legs, and prints the gap: the signal-mode trip point less the
calibration-mode one at the same code. Command form: ``signoff sim CONFIG calgap2 --corner C
--schematic --samples 4 [--at rvcm=R | --at rsrc=R]``, about 40 s a sample.

Case 3: the calibration depends on the VCM reference's impedance
----------------------------------------------------------------

*Open: stated in the interface; the legs are not yet made independent of it.*

At slow_cold, raising the bench's VCM series resistance from 200 Ohm to 1 kOhm moved the
calibration-mode trip point by up to 0.8 mV per kOhm, with a sign that depends on the sample
(seed 3 at code 33: -0.05 / -0.25 / -0.85 mV for 0 / 200 / 1000 Ohm), while the signal-mode trip
point stayed put; the gap reached +0.63 and -0.66 mV at 1 kOhm against -0.27 to +0.03 mV at
200 Ohm. At fast_hot the same change moved it by 0.02 to 0.10 mV. Both calibration legs meet at
the VCM pin, so the input pair's common-mode kick returns through the shared VCM impedance, and
in a column-parallel array every column calibrates on the same clock edges from one VCM line.
The resistor was chosen with the bench's 200 Ohm in place, and may have absorbed it. The README's
interface notes now state the VCM source impedance that the calibration assumes (200 Ohm per
channel, held at the clock rate); making the legs independent of it (a local decoupling
capacitor on VCM in the front end, then the resistor chosen again) is listed in signoff/pending
(vcm_impedance), with a calgap case at 0 Ohm and at the largest impedance the interface allows.

Case 4: the legs match a 1 kOhm source only
--------------------------------------------

*Held for the specification's 1 kOhm source; the sensitivity goes into the datasheet.*

At slow_cold with the codes that calibration found, the gap was -0.27 to +0.03 mV with a 1 kOhm
source, -0.39 to +0.37 mV with 0.5 kOhm and -0.83 to +0.38 mV with 2 kOhm: about 0.5 mV per kOhm
of source error. The specification names 1 kOhm, so no row is missed; the datasheet (listed in
signoff/pending) gives the source condition and this sensitivity beside the residual offset.

Case 5: the resistor's value, model and mismatch
------------------------------------------------

*Mended in the description; the kit's fixed-width device waits for the front end's layout.*

An operating point of sky130_fd_pr__res_high_po at w = 8, l = 12 um gives 528 Ohm at tt and
27 C (520 Ohm at -20 C, 544 Ohm at 85 C; ngspice applies the body's temperature coefficient),
with a +-12.5 % process corner; the calibration leg with its switch is 955 / 702 / 594 Ohm at
slow_cold / tt / fast_hot (frontend bench). ngspice ignores the generic model's width and length
fit terms with warnings, and 8 um is none of the kit's characterised high_po widths (0.35 to
5.73 um). The model's body mismatch is 0.36 % a resistor (0.51 % between the legs), not 0.2 %, of
the same order as the switches' share; its effect was estimated at about 0.1 mV and not run.
doc/design.md now gives these figures. The passives' crossing moved the gap by up to -0.12 mV
(slow_cold with resistors low). A kit fixed-width device (res_high_po_5p73) comes with the front
end's layout (signoff/pending: front end resistor).

Case 6: noise during calibration
--------------------------------

*Open, for the model.*

The resistor's thermal noise is modelled (2.96 nV/sqrt(Hz), 4kTR for 528 Ohm); with it the
calibration legs have about three times their former resistance, close to the signal path's
1 kOhm. The model's noise parameter comes from the signal-mode .noise deck only. A .noise point
with CAL = 1 belongs to the model's noisy-calibration record (signoff/pending).

What held. The front end's block bench at the three corners and six crossings (both passives'
crossings, vcm 0.9 and 1.1 V, the low supply at ff and 85 C): differential settling error at most
0.065 mV (row: 0.1 mV), common-mode error after CAL falls at most 0.15 mV, first decision 1.70 to
2.09 ns after CALD falls, input time constant 351 to 369 ps. The gap with the project's source
and reference (4 samples): slow_cold -0.27 to +0.03, fast_hot -0.03 to +0.07, ff at 1.62 V with
vcm 0.9 V and resistors high -0.03 to +0.07, ss with resistors low -0.38 to +0.03 mV. The CAL
buffer's edges make before they break, which is harmless with a 1 kOhm source; leakage through the
off switches is negligible (estimate, not run). Outside the change: at fast_hot, seed 4, the
search stopped at code 30 with a calibration-mode trip point 1.56 mV below zero, more than one
trim step; the core's decision near its trip point (DESIGN-NOTES, item 22) is the likely cause,
not checked.

ristrim: the review of the plan beyond the specification
=========================================================

Findings D3 and B1 to B5 of the review of the plan beyond the specification (and of the built
channel), each with the test or run that shows it for the reworked core. D1, D2 and B2 belong to
the tracking loop and are not built yet (signoff/pending).

D3: the trim range against the untrimmed offset
-----------------------------------------------

*Test: `make mc` (offset bench, 100 samples) at each corner, the range against 5 sigma + |mean|.*

TRIM at 0 or 63 marks a channel whose untrimmed offset may lie outside the range: the search
then ends on the range's edge and the residual offset is not bounded by the step. The README and
the datasheet state this and give the coverage in sigma at each corner (DESIGN-NOTES, Mismatch
depth: the reworked core's record).

B1: the tracking dead band against the decision memory
------------------------------------------------------

*Test: the memory bench (row decision_memory, at most 50 uV, three corners); open.*

The memory bench finds the trip point of a decision taken right after a 1 and right after a 0
(benches/memory.sp). Its cause was simulated apart at tt (benches/memory_study.sp, DESIGN-NOTES
items 55 and 56): the kick's residue settling through the 1 kOhm source and the front end; it
vanishes with a stiff source, with the core's inputs driven, or with one clock edge skipped, so
it decays with time and the tracking loop may space its votes. The held latch did not change it
(DESIGN-NOTES item 67); neutralising capacitors between each F node and the opposite input cut it
in a study but cost delay. The row stays open with its figure (signoff/pending).

B3: the held latch's delay and the counts near balance
------------------------------------------------------

*Test: rows reversed_decisions and undecided_decisions (the channel's ramp, 8 samples a corner),
balance_reversed and balance_undecided (a fine ramp of 81 decisions 5 uV apart, three corners and
ff, 1.98 V, 85 C, vcm 0.9 V), delay, delay_slow_hot and delay_mismatch.*

The trial on the drawn core came first (DESIGN-NOTES items 63 and 64): the slow_cold delay target,
1.45 ns at both temperature ends, was set from it. The counts and delays of the reworked core are
in the README's results.

B4: FN and FP wiring
--------------------

*Run: the trial extraction and the drawn core's extraction (DESIGN-NOTES items 58 and 59).*

The compact floor plan (trim units beside the pair in columns of shared gates, the contact row
level with the FN/FP track) carries 16.3 fF on FN and 16.2 fF on FP against 21.9 fF before, mirror
images on the same layers; "well under" was not reached by more than a quarter. The offset's
contributors at slow_cold were found by device group (DESIGN-NOTES, Untrimmed offset by device
group): the latch's reset devices Mr, half the variance; the rework holds the latch until the
first stage has split and draws Mr five times as wide.

B5: CI time and a tracking row that cannot fail
-----------------------------------------------

*Run: the CI log's configuration times; the new rows are short benches.*

The rows added here are short benches (the fine ramp, the two-decision memory deck, the delay
bench's samples) or figures of runs that CI already makes (the channel's counts and supply
current); `make check` prints each configuration's wall and CPU time (README, Results). The
transistor tracking run belongs to the tracking loop (signoff/pending).

ristrim: the review of the core's rework
========================================

One reviewer read the specification and the change (the core's schematic, the analog top and the
bench fixture: the held latch and the fine trim array) and ran short schematic benches. Findings
E1 to E8, with the test or run of each.

E1: the noise bench found no integration time at slow_cold
----------------------------------------------------------

*Fault; mended. Test: the noise row at slow_cold in CI.*

With the low-threshold control PMOS, FN and FP stall above the standard PMOS threshold that ended
T (0.767 V against 0.773 V at slow_cold), so the measure found nothing and the row had no value.
T now ends at the control PMOS's own threshold, on the common mode of FN and FP, in the noise
bench and in the model bench's noise deck (DESIGN-NOTES item 68).

E2: the decision memory misses its row, slightly worse than before
------------------------------------------------------------------

*Fault; open. Test: the memory bench (row decision_memory).*

The reviewer's schematic runs gave 113 uV at tt and 104 uV at slow_cold; the extracted core gives
135-151 uV over the three corners (86.8-101.1 uV before the rework). Attempts and cause:
DESIGN-NOTES items 55, 56 and 67; signoff/pending.

E3: the supply current depends on the input
-------------------------------------------

*Risk; shown. Test: the channel bench's rows idd and idd_mismatch (its ramp stays within 3 mV of
the trip point).*

Near the trip point the stall lasts longer and both the control PMOS and the held latch draw
current: 116 uA with +-50 mV inputs, 141-145 uA within 0.6 mV of the trip point (schematic, tt).
The channel bench's rows idd and idd_mismatch are the mean over the specification's
residual-offset ramp: 146.0 uA at tt, 145.9-146.2 uA over its 8 mismatch samples (extracted).
The datasheet states the dependence: an input held within about 1 mV of the trip point at every
decision draws more than 150 uA at tt.

E4: the fine array and the specification's 6-bit code
-----------------------------------------------------

*Note; held. Test: the logic bench (DONE at falling edge 113, TRIM frozen), the trim bench's fine
step, the rows' figures with the array in place.*

The specification's calibration is unchanged: the search finds the 6-bit code with 16 votes a
bit, and TRIM is the only code it drives; the fine code is held at its middle (16) through the
bench fixture's kit cells and is not searched. Its load on FN and FP is in every extracted figure
(trim step, delay, supply current). The tracking loop that will drive it is the next step
(signoff/pending: second_trim_loop).

E5: the fine array's code mapping
---------------------------------

*Note; held. Test: the trim bench's fine trip points (codes 0, 8, 24, 31 at main code 32) and the
row fine_step_ratio.*

Monotonic, 0.513 mV a code at tt on the schematic; bit 0 (one unit against an always-on unit)
steps 9 % above the average.

E6: thin trim-step margins
--------------------------

*Risk. Test: the rows trim_step (three corners), trim_step_ff_low_supply,
trim_step_ff_vcm_low and trim_step_ss_high_supply, extracted; no mismatch run of the trim bench
was made.*

Running trip points put ss, 1.98 V, -20 C, vcm 0.9 V under 0.6 mV (0.569 mV); with the 0.20 um
unit `make trim-crossings` gives 0.636-1.351 mV over 24 crossings (DESIGN-NOTES item 70).

E7: the held latch at corners outside the configuration
-------------------------------------------------------

*Note; held.* The reviewer's schematic runs at tt, ss, ff, sf and fs (1.62 and 1.98 V, -20 and
85 C): the latch's outputs stay under 0.09 V until FN and FP split; a 100 mV shift of one latch
device's threshold moved the trip point by less than 20 uV at slow_cold.

E8: the mismatch draws moved; narrower switches under the pair
--------------------------------------------------------------

*Note. Test: the offset rows (30 samples a corner) and the slow_cold 100-sample offset record
(DESIGN-NOTES, Mismatch depth).*

New devices before the pair's in the netlist change each seed's die, so fixed-seed figures before
and after the rework are different dies. The switches at 16 um carry a larger threshold spread;
the untrimmed offset at slow_cold fell all the same, from 5.52 to 2.38 mV (100 samples), the held
latch taking the latch's reset devices out of the decision.
