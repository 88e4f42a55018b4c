ristrim: cases from the second review of the plan
==================================================

Cases found by reading the plan and the specification, each checked here by the shortest run or
calculation that shows it. Only the cases that held for the plan are entered.

Case 1: the noisy-calibration record and the vote-error budget
--------------------------------------------------------------

*Held (by calculation); the part it needs, the real-number model, is not built yet.*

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
record. Until then the record stands on the pending list.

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
