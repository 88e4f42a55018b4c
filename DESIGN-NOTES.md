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
   slow_cold; trim step 0.80 / 1.22 mV at slow_cold / fast_hot (trim bench).
6. **gm/I of the input pair is 14 /V at fast_hot**, under the 15 /V that design review R3 sets
   for the plan (20 at slow_cold, 17 at tt; operating point at mid-integration). This is a plan
   target, not a row of the specification; the row it protects, the trim step at every corner,
   is 0.80 / 0.99 / 1.22 mV (slow_cold / tt / fast_hot), inside 0.6-1.4 mV. Open: a wider pair
   or a lower tail current at fast_hot would restore 15 /V at the cost of delay at slow_cold.
