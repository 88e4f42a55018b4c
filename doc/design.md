# ristrim: design description

This is the design of one ristrim channel: what each block does, why its devices have the sizes
they have, and how the calibration logic times its work. Block files carry one short reason
beside each device; the reasoning behind those reasons is here. The failures met on the way,
with their runs, are in the design notes (DESIGN-NOTES.md).

## Front end

The front end (analog/ristrim_frontend.sp) connects the comparator's inputs CINP and CINN either
to the signal or to the common mode. With CAL low, two signal switches connect INP to CINP and
INN to CINN. With CAL high, two calibration legs connect VCM to CINP and to CINN, so that the
calibration logic finds the trim code with both inputs at the common mode. CAL changes once
after reset, when the search ends; it is low in normal operation.

| Port | Direction | Function |
|---|---|---|
| INP, INN | in | differential signal, from a 1 kOhm source in each leg |
| VCM | in | common mode, 0.9 to 1.1 V, from the bench reference |
| CAL | in | 1 during calibration (from the calibration logic through a kit cell) |
| CINP, CINN | out | the comparator's inputs (the input pair's gates) |
| VDDA, VSSA | supply | analog supply and ground; the switches' bodies |

### CAL buffer

CAL drives one small inverter (2/4 um), so that the pin loads the driving standard cell with
about 8 fF. A second inverter makes CALD, a third makes CALB from CALD; each is 8/16 um and
drives the gates of four switches, about 400 fF. When CAL falls, CALD falls first and turns the
signal PMOS on and the calibration NMOS off; CALB follows and turns the signal NMOS on and the
calibration PMOS off. The first decision on the signal comes 1.7 ns after CALD falls at
slow_cold (block bench, schematic), and the common-mode disturbance of the CAL edge has settled
to 0.15 mV or less by then.

### Switch devices

The inputs sit at 0.9 to 1.1 V, mid-rail on a 1.62 to 1.98 V supply, and the switches' bodies
are on the rails (NMOS on VSSA, PMOS on VDDA). With that body bias the standard nfet_01v8 and
pfet_01v8 have thresholds of 0.96 and 1.0 V at slow_cold, above their gate drive, and conduct
only a few microamperes (0.4 to 4 MOhm um). Each switch is therefore a low-threshold pair:
pfet_01v8_lvt at its minimum length of 0.35 um carries the current at slow_cold and tt, and
nfet_01v8_lvt helps at the fast corner. At slow_cold with vcm 0.9 V the lvt NMOS is below its
threshold, and a transistor in weak inversion changes its resistance exponentially with its
threshold; the NMOS is therefore narrow and long (6/0.3 um), where its threshold mismatch moves
the trip point least. The signal switch's resistance is 0.35 kOhm at slow_cold, 0.16 kOhm at tt
and 0.12 kOhm at fast_hot (block bench, schematic).

### What the calibration sees

The calibration can remove only the offset that it sees, and every offset that acts in signal
mode must act in the same way during calibration. Two effects differ between the two paths.

The first is the switches' threshold mismatch. At each rising clock edge the input pair kicks
both inputs by a common charge, and the kick current flows through the switches. Through two
switches of unequal resistance the common kick becomes a differential error. In signal mode the
signal switches' mismatch acts, in calibration the calibration switches', and the two are
independent. The error falls with the width W as W^-1.5, because the resistance falls as 1/W and
its relative spread as 1/sqrt(W). A sensitivity study on the schematic at slow_cold (a 10 mV
threshold shift on one switch, no mismatch elsewhere) gave 0.060 mV of trip point per mV of
threshold for the former 36/0.35 um signal PMOS and 0.034 for its 12/0.15 um NMOS, which with
the kit's mismatch model is a gap sigma of 0.50 mV. At 60/0.35 and 6/0.3 um the same study gives
0.047 and 0.007 mV per mV, a gap sigma of 0.23 mV. The width is limited by the input
capacitance: the switch's channel and junctions load CINP, and twice the former width
(72/0.35 um) took the input time constant to 0.45 ns and the differential settling error to
0.15 mV, beyond the front end's 0.1 mV row.

The second effect is the input impedance. While the comparator integrates, FN and FP separate,
and through the input pair's gate-drain capacitance they kick CINP and CINN differentially. In
signal mode that kick acts through the 1 kOhm source and the signal switch, in calibration
through the calibration leg alone. The differential kick feeds back on the input, so the gain
from the input to the latch, and with it the input-referred share of the latch's offset,
depends on the impedance. With switches alone in the calibration legs, a 30 mV threshold shift
on one latch reset device gave 2.05 mV of offset in calibration and 0.43 mV more in signal mode
(slow_cold, schematic). Each calibration leg therefore has a kit high_po resistor of 8/12 um
(0.53 kOhm at tt and 27 C, 0.6 kOhm at slow_cold with its process corner), in series with its switch, between VCM and the switch, which gives the calibration the
source's share of the input impedance. With 1 kOhm the calibration overcorrected
(the same shift gave -0.15 mV), with 0.45 kOhm it undercorrected slightly (+0.10 mV). The
resistor is 8 um wide and 12 um long; its mismatch in the kit's model is 0.36 % a resistor
(0.51 % between the legs), of the same order as the switches' share (about 0.1 mV, estimated). It sits on the VCM side of the switch, so in signal mode it does not
load the inputs. The calibration legs use the signal switches' devices, so that both modes see
the same switch loading and the same kick division.

A switch that shorts CINP to CINN during calibration was tried and rejected: it removes the
calibration legs' own differential error, but it also removes the input impedance that the
signal mode has, and the gap then grew with the distance of the code from 32 (0.23 mV per code,
sigma 1.9 mV at slow_cold, 30 samples).

### Settling

The input time constant is (1 kOhm + R_TG) * C_in, 0.35 to 0.36 ns at the three corners (block
bench, schematic), against the architecture's 0.1 ns budget. What a decision sees is the
differential error 2.5 ns after a step, a kick or CAL falling: at most 0.050 mV at the three
corners (block bench, settle_diff_mv, schematic; the row holds it to 0.1 mV). The common-mode
error at the first decision after CAL falls is at most 0.15 mV; a common-mode error does not move
a decision. The clock-to-output delay at slow_cold with this front end is 1.00 ns (delay bench,
slow_cold, schematic).

### Results

| Figure | slow_cold | tt | fast_hot | Run |
|---|---|---|---|---|
| Signal switch resistance | 352 Ohm | 162 Ohm | 118 Ohm | `signoff sim signoff/ristrim.toml frontend --corner C --samples 0`, schematic |
| Calibration leg resistance (resistor and switch) | 955 Ohm | 702 Ohm | 594 Ohm | same |
| Input time constant | 355 ps | 364 ps | 356 ps | same |
| Differential settling error at a decision | 0.045 mV | 0.050 mV | 0.045 mV | same |
| Time from CALD falling to the first decision on the signal | 1.71 ns | 1.98 ns | 2.09 ns | same |
| Clock-to-output delay, 1 mV | 0.99-1.00 ns | 0.71-0.73 ns | 0.61-0.62 ns | `signoff sim signoff/ristrim.toml delay --corner C --samples 0`, schematic |
| Trim step (average and major carries) | 0.72-0.75 mV | 0.90-1.00 mV | 1.19-1.20 mV | `signoff sim signoff/ristrim.toml trim --corner C --samples 0`, schematic |

## Comparator core

The core is a double-tail dynamic comparator. While CK is low, the PMOS precharge devices hold
the intermediate nodes FN and FP at VDDA. When CK rises, the NMOS tail turns on and the input
pair M1 and M2 discharge FN and FP at rates set by the input: CINP above CINN makes FN fall
first. Once the faster node is one PMOS threshold below VDDA, the cross-coupled control
transistors act: Mc1, gated by FN, pulls FP back towards VDDA, and Mc2, gated by FP, does the
same for FN, so the node that falls more slowly returns to VDDA and the difference between the
nodes grows exponentially. The NMOS switches under the input pair then cut the path that this
would leave conducting: the switch under M2, which discharges FP, is gated by FN, and the one
under M1 by FP, so the side whose node returns to VDDA loses its path to the tail and no static
current flows after the decision.

The latch stage works on CKB. Its NMOS reset devices Mr1 and Mr2, gated by FN and FP, hold OUTP
and OUTN low while FN and FP are precharged, and also while FN and FP fall together and stall
where the control transistors balance the pair's current (about 0.72 V at slow_cold): the reset
devices are low-threshold and wide (5/0.15 um) and the latch tail weak (1.5 um), so at the stall
the reset devices sink more than the tail supplies. Only when the first stage has split, FN
falling well below the stall and FP returning to VDDA, does Mr1 release OUTP; the cross-coupled
inverters then regenerate from the PMOS tail, and OUTP rises: OUT becomes 1. The first stage
alone decides, so the latch's own offset does not reach the decision, and a decision is never
overturned later in its cycle (the channel's and the fine ramp's counts, README). The cost is
delay: the latch waits for the first stage's regeneration, so the tail is stronger than before
and the control PMOS are low-threshold (DESIGN-NOTES items 63-66).

**Input pair.** Each device is 32 um by 0.2 um (6.4 um2), which gives the pair a threshold
mismatch sigma of about 2.4 mV in the kit's mismatch model, against the untrimmed budget of
4 mV. It is wide so that the 100 to 150 uA a side that flows during integration keeps it in
moderate inversion (gm/I of 20 /V at slow_cold, 17 at tt and 14 at fast_hot at mid-integration):
the trim step then follows n kT/q rather than the overdrive. It is drawn as four fingers of 8 um
with the drains inside, so that only two drain strips load FN and FP: the drain junction is part
of the node capacitance that dilutes the trim step.

**Switches under the pair.** They are 16 um at minimum length, so that in triode, with the gate
at VDDA, they drop a few tens of mV and hardly degenerate gm; 24 um put more gate on FN and FP
than the supply-current row allowed with the held latch (DESIGN-NOTES item 66). Their threshold
mismatch reached the input at about one eighth at 24 um (a 10 mV shift moved the trip point by
1.25 mV); their share of the untrimmed offset was under 1 % (Untrimmed offset by device group).

**Tail.** A small device in triode with its gate at VDDA: its conductance, not the pair's
overdrive, sets the integration current (about 250 uA at tt, 140 uA at slow_cold) and with it the
integration time. 6.5/0.3 um, so that with the latch held until the first stage has split the
delay at 1 mV stays near 1.4 ns at slow_cold (5.5 um: 1.52 ns, extracted); the stronger tail
moves the pair toward strong inversion at the fast corner and widens the trim step's spread
(DESIGN-NOTES item 65).

**Precharge and control transistors.** The 3 um precharge PMOS return FN and FP (about 90 fF
each, and the pair's source nodes through the pair) from ground to VDDA and equalise them to well
under 1 mV inside the 2.5 ns low half of CK; at 1 um the node that had fallen was still 17 mV low
at the next decision, a 1 mV memory of the last one. The 2 um control PMOS are strong enough to
pull the slower node back against one side's integration current; they are low-threshold
(pfet_01v8_lvt, 2/0.35 um, the kit's shortest lvt PMOS) so that they regenerate hard at the
stall level, which the held latch waits for. Their threshold also ends the integration time T
of the noise estimate.

**Latch stage.** The latch tail is 1.5 um against reset devices of 5 um (lvt): the ratio holds the
latch at the stall at every corner (a 3:1 ratio let 12 of 84 decisions reverse in a slow_cold
mismatch sample; DESIGN-NOTES item 64). Before the rework the tail was 2 um and the reset devices
1 um (svt), and the latch decided on its own offset near balance. The latch's devices have twice the area
they first had. With 0.5/0.15 and 1/0.15 um
devices the latch's own mismatch, referred to the input through the first stage's gain, gave most
of an untrimmed sigma of 6.7 mV at slow_cold. Four times the area gave 3.4 mV but 163 uA of supply
current: the latch tail turns on while FN and FP are still high, and a crowbar current flows
through the tail, the PMOS and the reset devices until FN and FP fall, in proportion to their
size. The 5 um reset devices put about 6 fF of gate on each of FN and FP.

**Trim array.** For bit i, 2^i identical nfet_01v8 gate-capacitor units sit on FN and 2^i on
FP, each its own instance (never `m`, whose copies share one mismatch draw). A unit's source and
drain are driven to VSSA (inverted channel, full gate capacitance) or to VDDA (no channel:
overlap and depletion only). Bit i = 1 turns its FN units on and its FP units off, and bit i = 0
the reverse, so the sum of capacitance on FN and FP is the same for every code. More capacitance
on FN slows FN and moves the trip point up: the input-referred trip point is
offset + s (code - 31.5), with s the trim step. The unit is 0.42 um (the kit's minimum width) by
0.20 um: its on/off difference on a node that also carries the fine array gives a running step
(trim bench, extracted core) of 0.636 to 1.351 mV over the 24 crossings of process, supply,
temperature and common mode, least at ss, 1.98 V, -20 C with vcm 0.9 V and greatest at ss,
1.62 V, 85 C with vcm 1.1 V (design notes, Crossings of the ranges). The step follows I/gm of
the input pair, so it falls with the common mode and as the supply rises. The length is chosen
with the layout, whose wiring dilutes the step, and the 5 nm grid: 0.19 um would leave the least
crossing at about 0.60 mV and 0.22 um put the greatest over 1.4 mV (design notes, item 70).
Dummy units with every terminal at VSSA stand at both ends of each row; they load neither node.

**Fine trim array.** A second, 5-bit array of the same unit serves a later tracking loop (pins
FTRIM4 to FTRIM0, offset-binary, middle code 16). Fine bit j > 0 has 2^(j-1) units on FN and as
many on FP, driven like a main bit; fine bit 0 has one unit on FN driven by not FTRIM0 and one on
FP that is always on. So (FN units on) - (FP units on) = f - 16: a fine code moves one unit where
a main code moves two, half a step by construction (0.495 to 0.497 of the main step at the three
corners, trim bench). At f = 16 each node has 8 fine units on.

Each bit's driver is a pair of inverters on VDDA: SDN = not TRIM drives the FN units, SDP = TRIM
the FP units. The driver's width follows the bit's units (0.42 um of NMOS for up to four units,
then doubling), so that every bit's S/D node has the same RC and bounces the same while FN and
FP fall during integration. With an equal driver on every bit, the 32-unit bit's node was pulled
along by FN and FP, which removed part of its capacitance and made the 31 to 32 carry half a
step.

## Clock driver

The clock driver makes CK = CLK and CMP_EN, and CKB its complement, from a NAND2 followed by an
inverter for CK and an always-on transmission gate for CKB. The transmission gate stands in for
the inverter's delay, so that CK rising and CKB falling leave the NAND's output at the same time
and cross within a few picoseconds at tt. CMP_EN changes only while CLK is low, so the gate makes
no glitch; CMP_EN low holds CK low and CKB high, and the comparator rests in precharge. The block
is static CMOS and draws only its switching charge and leakage.

The CLK pin is driven by a kit clock buffer (clkbuf_4) whose high-threshold pull-up slows by about
5 ps a femtofarad at slow_cold, so the pin load is held near 21 fF and the chain has two stages:
the NAND at the pin, then the CK inverter with about 40 fF of gate, into CK's 35 fF. The
evaluation edge (CLK rising) passes an NMOS (the NAND's pull-down) and then a PMOS (CK's
pull-up), so the NAND's clock NMOS is wide and the CK inverter is skewed towards its PMOS (a PMOS
gives about 110 uA/um at slow_cold against 380 for an NMOS). CMP_EN is static while CLK toggles,
so its series NMOS is wide (its gate loads only CMP_EN) and its parallel PMOS minimum. A third
PMOS holds the NAND's stack node at VDDA while the clock is gated: without it, the first gated
clock edge shared that node's charge with the output and dipped CKB to 89 %.

## SR latch

The SR latch holds the decision through the comparator's precharge: OUTP high sets OUT, OUTN
high or SR_RST clears it, and with both inputs low it holds. It is a pair of cross-coupled
inverters (Q, QB) with NMOS pull-downs from the inputs: OUTP pulls QB low, OUTN and SR_RST pull Q
low, and OUT is QB inverted. This is the NOR latch without the input-gated PMOS of each NOR's
series pull-up: the inputs see NMOS gates only (about 1.8 fF a pin), and QB rises through one
PMOS instead of two in series. With static NOR gates at the same pin load, the clear path took
300 ps at slow_cold against the 200 ps budget.

Each input NMOS overcomes the opposing latch PMOS by 3 times at slow_cold (2.3 times at tt) at
full gate drive. At a common-mode rise of a few hundred millivolts on both inputs the NMOS are
barely on: OUT first moves by 10 % only at 1.1 to 1.2 V of common level. Once the latch has
flipped, the PMOS that faces a held-low node is off, so no static current flows. SR_RST forces
OUT to 0 while OUTP is low, which reset guarantees (CMP_EN low holds the comparator in
precharge), so the state after reset never comes from an operating point.

## Calibration logic

Every register of rtl/ristrim_cal.sv works on the falling edge of CLK. The comparator decides
at a rising edge when CMP_EN is high; OUT carries that decision within 1.5 ns, and one flop of the
logic (vote_q) registers it at the next falling edge, half a period later, while the comparator
precharges. The search counts the registered vote one falling edge later, so the vote counter,
the majority and the kept bit all read that one flop and never OUT itself: a decision that lands
on OUT at the sampling edge is read one way or the other, but once. A decision is counted only
when CMP_EN was high during the high phase just before the falling edge that registered it
(CMP_EN changes only at falling edges, so its value at a falling edge says whether the rising
edge before it clocked the comparator).

**Search.** The code is 100000 (32) after reset. For bit 5 down to 0, the logic sets the bit,
counts 16 registered votes, keeps the bit if at least 9 are 1 (the trip point is still below
zero) and clears it otherwise; a tie of 8 clears it. TRIM changes at the falling edge that counts
the 16th vote; by then the comparator has taken a 17th decision with the old code, which that
edge registers and the search drops (vote_v). The decision at the next rising edge, half a
period after TRIM changed, is dropped too (fresh_q): TRIM and CAL reach the analog top up to
0.9 ns after that edge at the flow's slow corner, and a code change needs about 1.5 ns of lead
(the flow section below), so every counted vote is a decision taken a whole period or more after
its code was set. Bit 5 takes 17 clocked decisions and bits 4 to 0 take 18. CAL falls at the
falling edge that counts the 96th vote (the code is frozen); the decision half a period later is
again dropped, and DONE rises at the falling edge after the next clocked decision on the signal,
so OUT holds a decision on the signal at every falling edge with DONE = 1.

**Timing from reset release**, with EN high: falling edges 1 and 2 release the reset
synchroniser, 3 and 4 pass EN through its synchroniser (CMP_EN rises and SR_RST falls at edge
4), edges 5 to 111 register the 107 decisions taken with CAL = 1 (CAL falls at edge 111), and
DONE rises at edge 113: 112 to 113 periods after RST_N rises, against the limit of 120 cycles.
Every falling edge with CMP_EN low adds one, except one at which a bit's 16th vote is counted
(the decision that it would drop was not taken).

**EN restart.** CMP_EN follows EN through a two-flop synchroniser, so it rises at the second
falling edge after EN rises, and the first rising edge that clocks the comparator is the third
after EN rises at worst (EN rising in the low phase of CLK, or just missing a falling edge) and
the second at best. Until then OUT holds the last decision taken before EN fell. DONE never
falls; it says that the code is final and that OUT is the signal's, never a vote, and the
three-edge rule says when that decision is fresh after EN restarts the comparator.

**Modes.** RST_N low (asynchronous assert through the reset synchroniser, synchronous release)
gives TRIM = 32, DONE = 0, CAL = 1, CMP_EN = 0 and SR_RST = 1. EN low stops the comparator in
precharge and pauses the search, which resumes where it stopped. SR_RST falls when the comparator
first runs (at the same edge as CMP_EN, since both take the first stage of the EN synchroniser)
and stays low until the next reset; like CMP_EN it is a flop on the ungated clock, so it reaches
the SR latch before the rising edge whose decision it frees. After DONE the search's clock is
gated off until the next reset; the reset and EN synchronisers keep CLK. RST_N and EN are asynchronous, and their paths
into the synchronisers' first flops are not timed.

**Clock gate.** The search registers take the rising edge of gclk_b = not CLK and gate_q, where
gate_q = not DONE passes a latch that is open while CLK is high. gate_q therefore changes only
while the gated clock is held low, and gclk_b rises only with a falling edge of CLK: the gate
makes no glitch. In cells this is a latch transparent while CLK is high (sky130_fd_sc_hd__dlxtp)
and an AND, the function of the integrated clock gate sky130_fd_sc_hd__dlclkp on the inverted
clock, which may stand in its place.

**Co-simulation.** In the channel bench the logic runs in ngspice's d_cosim through Icarus
(rtl/ristrim_cal_cosim.sv, one input vector and one output vector). Its time precision is 100 ps:
Icarus's shim reports a time-reversal error whenever ngspice backs up a rejected step by more
than one precision tick after the logic has advanced, and at 1 ps that happened in 4 of 24
channel runs. The logic has no delays, so its function does not depend on the precision.

## Real-number model

model/ristrim_model.sv is the channel at its pins (VIN, VCM, CLK, EN, RST_N in; OUT, DONE, TRIM
out) for Icarus: the calibration logic itself, rtl/ristrim_cal.sv, around a comparator of real
numbers. The trip point of code c is offset_mv + sum_i w_i (c_i - b_i(32)), with the offset at
the reset code and the weight of each bit, so measured major carries enter as they are. At each
rising edge with CMP_EN high the model decides d = (v - trip(TRIM) + n) > 0, where v is the
input in mV on the signal and -gap_mv in calibration (gap: the calibration path's trip point
less the signal path's at the same code), and n a normal draw of noise_uv from a seeded
generator, so one seed gives one run. OUT takes d delay_ns later, as the SR latch would, holds
between decisions, and SR_RST clears it at once. Every parameter is a plusarg with a typical
default (`make model`; README, Commands). The logic bench (tests/logic) runs the logic inside
the model, and `make record` runs the model over many seeded noisy calibrations (DESIGN-NOTES,
Residual offset over noisy calibrations).

## Calibration logic through the flow

`flow/run.sh` (`make flow`) takes rtl/ristrim_cal.sv through the stock OpenROAD flow under
`$FLOW_HOME` on sky130hd: Yosys with its built-in slang front end, floorplan, placement, clock
tree, routing, the final report with extraction, and the flow's KLayout DRC on the final GDS.
Everything it writes lies under build/flow/. flow/flow_figures.py then reads the flow's reports
and prints the flow bench's figures (signoff/ristrim.toml, bench flow): route_violations (the
detailed router's last count plus the DRC count), setup_slack_ns and hold_slack_ns (the worst
path group at either corner, routed and extracted), and each part. A missing report, an
unparsed line or a failed step makes it exit non-zero.

**Settings** (flow/config.mk, flow/ristrim_cal.sdc):

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow: ss_n40C_1v60, fast: ff_n40C_1v95 | the kit's Liberty at the supply's ends, each beyond the -20 to 85 C range; the flow repairs both. At 1.60 V the cold ss library is the slower (flip-flop clock-to-Q 3.6 % above ss_100C_1v60) |
| Derate | set_timing_derate -early 0.95 -late 1.05 | the specification's 5 %, cells and nets, at both corners; the flow's write_sdc keeps it in every stage's SDC |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair with margin at both corners; SETUP_SLACK_MARGIN 0.05 ns |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | after the tree: clock_tree_built set, the SDC sourced again (its path as RISTRIM_SDC, since the CTS stage unsets SDC_FILE), which then propagates the clock, then repair_timing and detailed placement |
| CTS_ARGS | the stock arguments and -no_insertion_delay | latency balancing delayed the ungated registers to the gated ones' 1.7 ns, which put CMP_EN after the next rising edge at slow |
| PLACE_PINS_ARGS | pins on the top and bottom edges | met3 pins at the sides met the power grid's via stacks and held the router for 8.5 minutes |
| POST_FINAL_REPORT_TCL | flow/final_slack.tcl | the worst slack of each path group at each corner (report_worst_slack has no corner option) |

**Clock gate.** Yosys maps the RTL's latch and AND as they are: sky130_fd_sc_hd__dlxtp_1
(transparent while CLK is high) and a nor2b_1 whose output gclk_b clocks the 25 search
registers. OpenSTA checks the gate itself (path group "gated clock": setup 1.85 ns, hold 5.15 ns),
and the tree builder treats gclk_b as a clock net of its own behind the gate.

**Ports.** Every port is timed against the CLK pin, which also clocks the analog top through
its clock driver, so the logic's clock tree is delay that the outputs must absorb.

| Port | Constraint | From |
|---|---|---|
| OUT_I | input -max 1.5 ns, -min 0 after the rising edge | architecture, Timing inside a cycle |
| TRIM[5:0] | output -max 1.5 ns before the rising edge, two-period path | trimlate bench (below); the logic drops the decision half a period after a change |
| CAL | output -max 1.5 ns, two-period path | front end bench: 0.045 mV after 1.71 ns at slow_cold with tau 0.355 ns, so about 1.45 ns for the 0.1 mV row; DONE waits for the decision a period after CAL fell |
| CMP_EN | output -max 0.1 ns | the clock driver's gate (architecture, Budgets: 0.1 ns) |
| SR_RST | output -max 0 | released by the rising edge whose decision it frees (a flop on the ungated clock) |
| DONE | output -max 0.5 ns, two-period path | a flag that rises once, taken through the converter's synchroniser (interface notes) |
| RST_N, EN | set_max_delay 5 ns -ignore_clock_latency, no hold | asynchronous, each into a two-flop synchroniser |

**TRIM's lead.** The trimlate bench (benches/trim_late.sp, no row) changes the code between 31
and 32, every bit at once, a set time before the single decision of the offset bench's frame,
and finds the trip point against a change 2.3 ns before it. At slow_cold (`signoff sim
signoff/ristrim.toml trimlate --corner slow_cold --samples 0 --at tlead=T`, extracted core), with
the lead measured at the pins:

| Lead before the edge | 31 to 32 | 32 to 31 |
|---|---|---|
| 2.07 ns | -0.006 mV | 0.000 mV |
| 1.57 ns | -0.079 mV | +0.003 mV |
| 1.07 ns | -0.93 mV | -0.006 mV |
| 0.57 ns | -12.6 mV | -0.064 mV |

At 1.05 ns the error is -0.17 mV at tt and -0.10 mV at fast_hot. The kick of a code change on
FN and FP must be recharged by the precharge devices before the decision; the channel bench,
whose logic outputs change about 0.1 ns after the falling edge, never tests this.

**Results** (`make flow`, 102 s on 2 threads; figures from flow/flow_figures.py):

| Figure | Limit | Result | |
|---|---|---|---|
| Route violations (router and DRC) | 0 | 0 (0 and 0) | met |
| Setup slack, worst corner | >= 0 | 0.13 ns (slow; fast 1.31 ns) | met |
| Hold slack, worst corner | >= 0 | 0.18 ns (fast; slow 0.23 ns) | met |

The first form of the logic missed setup by 2.33 ns at the slow corner: the search registers'
outputs reached the pins 2.9 to 3.4 ns after the falling edge (1.7 ns of clock through the gate
and its tree, 0.9 to 1.3 ns of clock-to-Q, 0.3 ns of port buffer), after the next rising edge,
where TRIM and CAL need 1.5 ns of lead; even without any tree the lead would have been 0.3 to
0.8 ns. The logic now drops the decision half a period after a change of TRIM or CAL and the
SDC gives TRIM, CAL and DONE two-period paths; SR_RST moved to the ungated clock (DESIGN-NOTES,
Flow).

## Layout of the core

The core is drawn by one KLayout script, layout/ristrim_core.py, from the kit's layers and
rules; `make layout` writes build/gds/ristrim_core.gds, and doc/ristrim_core_layout.png shows
it (`make layout-png`). The block is mirror-symmetric about a vertical axis: every device that
belongs to the FN side lies on the left and its FP twin at the mirrored place on the right. It
measures about 46 by 43 um.

**Floor plan.** The input pair sits in the middle inside a p-tap guard ring: each device has
four fingers of 8 um drawn as two-finger groups with the drain in the middle, placed ABBA (M1,
M2, M2, M1) so that both devices have the same centroid on the axis, with a dummy finger at each
end. Under it, the eight switch fingers share one diffusion in the same order, with their gate
bars on top, and the tail lies across the axis below them. The pair's drains meet on FN's and
FP's tracks just under the ring. The trim units stand beside the pair, FN's to the left and FP's
to the right, their gate poly contacted in one row level with those tracks, so that the units
join FN and FP without a trunk. From the tracks, FN and FP rise on met3 beside the guard ring to
row 1, over the pair: the precharge and control PMOS in one n-well (the control pair at the
centre, where their crosswise gates cross) and the latch's reset devices outside it, with FN's
and FP's tracks right under the row. The latch itself (its tail and PMOS in the same n-well over
the VDDA rail, its NMOS on top) stands apart above, with free room on both sides for more
devices; the rows' heights and the devices' widths are parameters at the head of each part of
the script. The trim drivers stand outside the units, each beside its bit's rows: NMOS, gate
pads, PMOS in an n-well, with a p-tap (VSSA) rail on the units' side and an n-tap (VDDA) rail
outside. The inverter that makes SDN is on the FN side, the one that makes SDP at the mirrored
place; SDN crosses the core on met2 over the top or under the bottom.

**Unit structure.** The units stand in columns: each column's gate is one poly line shared by
the units above and below the contact row, and each unit is its own diffusion island, so its
own device. A row of four units (islands of two, one and one) holds one bit, or in the outermost
rows one bit an island; two neighbouring rows of one bit share the local-interconnect bar in
the gap between them that joins their source/drain strips, and a met3 lane beside the array
joins a bit's rows to its driver. A dummy unit, its gate and strips at VSSA, ends every row at
both ends. Beyond its gate a unit carries only the poly across one gap between islands, where
the earlier floor plan gave each unit a finger of poly to a bar and a share of the bar.

**Fine array.** The fine units are the main array's unit in the same columns (bits 4 to 0 of the
fine code in six rows a side), with their drivers beside them like the main ones; fine bit 0's
FP unit has its source/drain on the neighbouring dummy's VSSA strip, always on.

**Wiring.** FN and FP have the same tracks, rise and contacts at mirrored places on the same
layers; the extracted wiring is 16.55 fF on FN and 16.47 fF on FP (`signoff extract
signoff/ristrim_core.toml ristrim_core`, sums of the capacitors on each net), against 21.9 fF
in the earlier floor plan with the trim array in a block under the core. Of it about 5.4 fF is
the trim units' columns and contacts, about 6.6 fF the pair's strips, their track and the
switches' gates (3.7 fF of it between the pair's drain and source strips on local
interconnect), 1.4 fF the rise and 3.2 fF row 1 with its tracks (DESIGN-NOTES, item 58).
Every port is labelled on metal in the top cell: CINP, CINN, CKB, OUTP and OUTN on their met2
tracks, CK on its met3 line, VDDA and VSSA on their met1 rails, TRIM5 to TRIM0 and FTRIM4 to
FTRIM0 on the FN-side drivers' gate contacts (met1).

## Benches

The benches are plain ngspice decks (benches/, benches/blocks/, benches/model/); signoff supplies
the kit's models, the corner, the seed and the cells, the core extracted from its layout.

**Common frame.** Every channel deck instantiates the analog top first and the bench fixture
(benches/ristrim_fixture.sp) after it: a seed draws the channel's mismatch in the order of its
instances, devices placed after the channel do not move its draw, and so one seed is one die in
every deck. The fixture stands for what surrounds a channel on silicon: the bench clock (50 ps
source edges) through a kit clock buffer, as a clock tree delivers it; each logic output through
a kit buffer on VDDD; OUT loaded by a kit flip-flop's D input, clocked by the channel clock, and
10 fF of wire. The signal comes from 1 kOhm in each input leg, each leg carrying half the
differential input, and the common mode from 200 Ohm to the VCM pin. The block benches put the
block under test first for the same reason.

**Trip searches.** The offset, delay and calgap benches (and the model bench's trips and gap
decks) find a trip point by bisection, one first decision a trial: a transient of 5 ns with one
rising clock edge at 2.5 ns, the SR latch cleared in the first nanosecond, OUT read at 4.9 ns.
The input is stepped with `alter` on its sources, which keeps the mismatch draw and does not
re-parse the deck. The search starts at +-40 mV, whose ends must decide 0 and 1 (otherwise the
deck prints no value), and halves the bracket 14 times, to about 5 uV. These decks run at
reltol 1e-5: at ngspice's default (1e-3) a trip point moved by up to 2 mV between maximum steps
of 100 and 50 ps, and at 1e-5 by 20 uV (design notes, item 8). Vectors that a search keeps are
made before the first analysis, in the constant plot, so that `destroy` of each transient plot
leaves them.

- offset: code 32, CAL = 0; offset_mv is the signed differential input at which the decision
  turns from 0 to 1.
- trim: running trip points, below (Running trip points).
- delay: the trip point at code 32, then the input alternates trip + 1 mV and trip - 1 mV,
  changing at each falling clock edge, so OUT toggles; delay_ns from the CLK pin at 50 % (rising)
  to the OUT pin at 50 %, for both edges.
- calgap: the calibration finds its code with both inputs at VCM through the calibration legs;
  the signal reaches the comparator through the signal switches and the 1 kOhm source. Whatever
  differs between the two paths (the switches' mismatch acting on the input pair's kick, the
  input impedance through which the kick of FN and FP feeds back) is an offset that the code
  does not remove. The deck runs the logic's search on transistors without its votes (a
  noiseless transient gives the same decision every time): CAL = 1 from code 32, each bit from
  5 down kept if its one decision is 1; then CAL = 0, the code held, and the signal's trip
  point. It prints cal_code, cal_trip_signed_mv and its magnitude, in seconds a sample against
  minutes for the channel bench.

**Running trip points (trim bench).** The trim step is the change of the trip point of the
comparator as it runs at 200 MHz, so the trim bench takes no first decisions. After any decision
the input pair's sources and the tail float through precharge at about 0.55 V (tt), where the
operating point leaves them at 0.79 V, and a first decision trips up to 3 mV away from a running
one at the code ends (design notes, items 56 and 70); and a running decision's trip point
depends on the previous decision (the decision memory). The deck runs one transient at 200 MHz,
paused with `stop when time > T` 50 ps before each falling clock edge, where the logic samples
OUT: it reads OUT, sets the next input (a 50 ps edge of each leg's PWL source at the falling
edge) and, between points, the code (`alter`), and resumes. At each point it brackets T1, the
trip point after a 1, and T0, after a 0, together: a decision bounds the trip point of its
context (the previous decision), and the other one through a bound on T0 - T1 (+-2 mV at the
first two points, then +-80 uV about a neighbouring point's (at codes 15 and 47 about a value
between code 32's and the nearer end's, as the memory falls towards the code ends), +-60 uV
about a carry's partner and at code 31; a result held at that bound is searched again with +-2
mV). The running trip point is (T1 + T0)/2, to 6 uV at the carries' codes and 16 uV at codes 0
and 63 and at the fine codes. The points are main code 32, 63, 0, 15 and 16 at fine code 16,
fine codes 0 and 8 at main code 32, main code 31, fine codes 24 and 31, main codes 47 and 48: an
order that keeps the input's steps between points small, each point searched in a window from
the points before it. A point's first decision only sets the context of the next, and three or
five do after an input step of over 1 or 5 mV, for the input's slow settling (design notes, item
70). A bracket that closes on a bound no decision of its own context set (the window's edge, or
a bound through T0 - T1) is widened there by 0.25 mV, twice as far each time, at most eight
times; a point that takes over 120 decisions, or trip points after a 1 and after a 0 more than 2
mV apart, leave the deck without a trim step. It prints trip_mv_code_N and memory_uv_code_N
(half of T0 - T1) a point, trim_decisions, trim_step_mv four times (the average step (trip(63) -
trip(0))/63 and the step at each major carry), fine_step_mv and fine_ratio. A run takes 200 to
330 decisions, 5 to 9 minutes of one core.

**Channel.** The whole channel on transistors with the calibration logic in d_cosim (Icarus):
reset for the first 11 ns (RST_N rises between a falling and a rising edge), the search on the
shorted inputs, and after DONE (falling edge 113) the input held at -3 mV for the decisions at
627.5 and 632.5 ns and ramped to +3 mV over 150 cycles, 40 uV a cycle. The logic's ten outputs
reach the fixture's buffers through bridges of tens of picoseconds and a d_cosim output delay of
10 ps: XSPICE's and d_cosim's default of 1 ns would put every output a nanosecond after its
edge. The deck runs at reltol 1e-4 (1e-5 took 7 minutes at tt against 3.4). It writes
channel.dat, from which benches/channel_measure.py prints cal_done, cal_cycles, trim_code and
residual_offset_mv; the deck prints idd_ua, the mean VDDA current over the ramp (the logic is on
VDDD and its clock is gated after DONE).

**Noise.** ngspice has no periodic noise analysis and its devices are silent in transient, so
the noise is an estimate from .noise. The noise bench holds the core alone (its latch outputs
loaded by the SR latch) in its integration state: CK high, CKB low, code 32, the inputs at VCM
through the bench's 1 kOhm legs made noiseless (`noisy=0`; their share is computed apart), and
FN and FP held at their mid-integration level, VDDA - |Vtp|/2, by sources on the inner nodes.
The differential current into those sources is read by a noiseless transresistance of 1 kOhm.
.ac gives the low-frequency transconductance G(0), .noise the output density S_i(f), and
benches/noise_measure.py integrates sigma^2 = Int S_i(f) sinc^2(pi f T) df / G(0)^2. |Vtp| is
that of a kit pfet of the control transistors' size, diode-connected at 0.1 uA W/L.

T is the integration time: from CK's rising edge (CK crossing VDDA - |Vtp|) until FN and FP have
fallen by one PMOS threshold, when the control transistors start to regenerate. The noise bench
measures it by a transient at zero input, as the mean of the times at which FN and FP each cross
VDDA - |Vtp|. That holds on the nominal core, which is what the noise row simulates: at zero
input the first stage sees only code 32's half step and the extracted FN/FP asymmetry, and the
later node falls 100 mV past the level at slow_cold (355 mV at tt, 628 mV at fast_hot), the two
crossings 1.3 ps apart or less. It would not hold with mismatch: the same deck with 12 samples at
slow_cold fails on 4 (design notes, item 60).

The model bench's noise deck runs the method on one mismatch sample's analog top, and there the
zero-input definition fails. At slow_cold |Vtp| is 0.84 V of a 1.62 V supply, and a first stage
that stays near balance stalls with FN and FP at about 0.65 to 0.7 V, not far past VDDA - |Vtp|
(0.78 V); a die whose first stage is more than about 3 mV from balance at zero input decides early, and
its losing node is pulled back by the control transistor at 0.79 to 0.89 V (4 to 10 mV from
balance), before it has fallen by |Vtp| (3 of 12 samples at slow_cold). The deck therefore measures T at the die's own balance:
a bisection of the input (12 halvings of +-40 mV, to 20 uV) on the sign of FN - FP 2.3 ns after
CK rose, when the first stage has resolved, finds the input at which the first stage's outcome
turns; at that input FN and FP fall together, as at zero input on the nominal core, and T ends
when their common mode, (FN + FP)/2, has fallen by |Vtp|. At balance the common mode crosses the
level when each node does (FN - FP at T was within 7 mV in the 12 slow_cold samples), so this is
the architecture's T for that die; the common mode tolerates what the bisection leaves of an
imbalance, where one node's crossing would not. The input stays at the balance for the .ac and
.noise analyses. The balance is the first stage's, not the trip point of the whole comparator:
at slow_cold the latch stage's offset, referred to the input, moves the trip point by several
millivolts from it (sample 5: balance +0.91 mV, trip point +5.03 mV). The search adds about 8 s
of CPU to a sample's 120 s. On the samples where both forms ran, T moved by up to 1.6 % and the
noise by up to 1.1 uV (design notes, item 60).

**Supply.** The logic's outputs reach the channel at VDDD levels and drive PMOS gates on VDDA
(the trim drivers' inputs, the clock driver's CMP_EN and CLK inputs); with VDDD below VDDA those
PMOS are not fully off. For codes 0, 32 and 63 the clock runs throughout, CMP_EN is low until
61 ns (stopped) and high after (running, the input at +-25 mV a leg changing at the falling
edges so that OUT toggles); the deck prints the mean VDDA current over 20-60 ns and 80-120 ns,
eight whole periods each.

**Trim-late.** One decision as in the offset bench, with TRIM changing between 31 and 32 (every
bit flips: the largest kick on FN and FP) once before the clock edge: 2.3 ns before it for the
reference search, tlead before it for the late one. It prints late_trip_err_mv (late minus
reference, each direction) and lead_ns (TRIM0 pin to CLK pin at 50 %). It has no row; it sets
the logic's output timing (Calibration logic through the flow).

**Delay against overdrive and kickback.** The overdrive bench finds the trip point at code 32 to
5 pV (34 halvings, each decision read at 7.4 ns, before the next edge) and then times the
decision from 3 nV to 100 mV beyond it: one decision below 1 mV (above and below the trip
point), three (rise, fall, rise) from 1 mV. The kickback bench holds the input through the
specification's source and measures what a decision leaves at the next one.

**Block benches** (benches/blocks/), each block alone with its next stage as load:
- front end: INP/INN through 1 kOhm, VCM through 200 Ohm; CAL from a kit flip-flop on the
  falling clock edge and a kit buffer, as the logic drives it. The load is the core's input pair,
  40 fF of gate a side and 5 fF of gate-drain overlap to a drain that swings the full supply: the
  P side's drain falls at each rising edge and recovers at each falling one (the losing side of
  every decision) while the N side's stays high, the largest differential kick the core can
  give. Decisions at 1, 6, 11, 16, 21 and 26 ns; CAL falls after the falling edge at 13.5 ns, so
  16 ns is the first decision on the signal; the input steps from +4 to -6 mV at 18.5 ns.
  settle_err_mv is the largest error of CINP, CINN or their difference at a decision instant
  (calibration, first decision on the signal, after the step), read at the start of the clock
  source's edge, before the bench's drain begins to fall; settle_diff_mv the difference's alone,
  which is what a decision sees. Static copies of the block, 2 uA through each switch, give
  r_tg_ohm and r_tg_cal_ohm; a 10 mV step through 1 kOhm into a copy loaded with 45 fF gives
  tau_ps. The deck runs at reltol 1e-5: at the default the settled levels scatter by 0.1 mV.
- clock driver: CLK at 200 MHz through the kit clock buffer; CMP_EN from a kit buffer rises at
  3.6 ns and falls at 18.6 ns, both while CLK is low, so CK pulses at 6, 11 and 16 ns and is held
  at 1 ns and from 21 ns; loads of the core's gates plus 5 fF of wire (35 fF on CK, 17 fF on
  CKB). Delays and edges from the pulse at 11 ns; while gated CK must stay low and CKB high
  (checked from 20 ns, 1.5 ns after the last clocked falling edge, which CKB follows slowly);
  the CLK pin's capacitance from the charge over its rising edge; the VDDA charge a cycle and the
  gated current.
- SR latch: OUTP and OUTN as the latch stage drives them, through 2 kOhm with 80 ps edges: at
  each decision both rise together to vcmr (the common-mode rise), stay 150 ps, then one goes to
  VDDA and the other back to 0, both returning to 0 2.5 ns later. Decisions at 5 (P), 10 (P),
  15 (N), 20 (N), 25 (P) and 35 ns (P); SR_RST high from 0 to 2 ns and from 28 to 29.5 ns; two
  slow common-mode ramps to 70 % of the supply, with OUT held at 0 and at 1, find the common
  level that first moves OUT. The load is a kit flip-flop's D input, clocked 2.5 ns after each
  decision, and 10 fF of wire.

## Model bench

The command bench `model` (benches/model_bench.py, its decks in benches/model/) holds the
real-number model to the transistors at one corner and one mismatch sample: the locked row
model_agreement, code_diff_lsb = |model code - transistor code| at most 1 LSB. signoff runs it
once for each corner and sample and gives it a header (kit models, corner, seed) and a netlist
(the front end, clock driver and SR latch as schematics, the core extracted, the kit cells). The
script writes five decks that include both, each with the analog top first, runs them, takes the
model's parameters from them, and runs the model (`make model`, build/model/ristrim_model_cal.vvp)
with those parameters and the sample's seed for its noise.

| Deck | What it runs | What it gives |
|---|---|---|
| trips | trip points of the signal path at codes 32, 33, 34, 36, 40, 48 and 0, one decision a trial | offset_mv = trip(32); w_i = trip(bit i set) - trip(bit i clear), from code 32 with bit i flipped |
| gap | the noiseless search with CAL = 1 (one decision a bit, as the calgap bench), then at its code c the trip point of the calibration path and of the signal path | gap_mv = calibration trip(c) - the model's trip(c) |
| delay | the delay bench's last transient at trip(32) + 1 mV, then - 1 mV | delay_ns, the worse of the two edges; the rising edge's where the first decision falls back within its cycle |
| noise | the noise bench's method on this sample's analog top, T at the first stage's balance | noise_uv, an estimate from .noise |
| channel | the channel bench's circuit and logic (d_cosim) from reset to 590 ns | the transistor code, one period after DONE |

**Trip searches.** Each trial is one decision from the operating point (5 ns, one rising edge
at 2.5 ns, OUT read at 4.9 ns) at reltol 1e-5 and a 100 ps maximum step, the input stepped by
`alter`, as in the trim bench. Each search starts in a bracket about the trip point that the
results so far predict (+-20 mV at code 32; 0.3 to 2.0 mV above it for bit 0; then the lower
weights plus w0, +-(4 % + 0.2 mV)) and halves it to 20 uV, so the midpoint is within 10 uV:
47 to 50 trials for the seven trip points. A search whose bracket edge never moved takes one
decision at that edge and, if the trip lies beyond it, moves the bracket past it.

**Gap.** The calibration path takes no input, so the deck drives one: an ideal current source
from the calibration legs' inner node vcmn to vcmp (xdut.xfe.vcmn, xdut.xfe.vcmp). Its current
flows through both legs' resistors to VCM and sets a differential DC level on CINP and CINN, I
times the two resistors, which an operating point at 10 uA measures (1077 ohm at tt); the
source's infinite impedance leaves every device and source of the channel, and the path of the
input pair's kick, as they are. A search over this current gives the calibration path's trip
point at the code c that the search reaches, to 10 uV, where the two signal trips at c and c + 1
give it only to within half a step. gap_mv is that trip less the model's trip at c, so the
model's calibration decision, (-gap - trip(TRIM) + noise) > 0, is the transistors' at c; it
also carries the weights' additivity error at c. The bench prints the measured difference of the
two paths at c (path_gap_mv), the signal trip at c less the model's (additivity_mv, up to 0.2 mV
at the 31/32 carry) and the half-step estimate -(trip(c) + trip(c + 1))/2 (gap_halfstep_mv).

**Noise.** The noise bench simulates the core alone; this deck keeps the analog top, so that the
seed draws this sample's devices, with CAL = 0, code 32, CLK held high through the clock driver
and FN/FP held at mid-integration (xdut.xco.fn, xdut.xco.fp); its T comes from the first stage's
own balance (Benches, Noise). The front end's signal switches add their noise: 184.5 uV at tt,
seed 1 (the run under Results, with T at zero input), against 178.2 uV from the noise bench on the
core alone (`signoff sim signoff/ristrim.toml noise --corner tt --samples 2`, seed 1).

**Fingerprint.** Every deck prints fingerprint_uv: the mean threshold shift (the kit's per-device
delvto) of the input pair's CINP devices less that of its CINN devices, in uV. delvto holds the
device's mismatch draw, AGAUSS over sqrt(WL), plus a corner term that is equal for equal devices
and cancels; it does not depend on the operating point, so the decks read the same quantity
whatever their state (CAL = 1, CK held high). The extracted core's devices are renumbered, so the
script finds the pair in signoff's netlist by its gate nets and builds the probes from the
extracted names (four devices a side). The channel deck reads it after its transient, because
d_cosim's Icarus image runs only once and an operating point before the transient would use it
up. Seeds 1 to 4 give 1533.47, -667.88, 215.94 and -189.48 uV (the runs under Results); the script exits 1 if any two decks of a sample
differ by more than 0.1 uV. A deck with the fixture placed before the analog top draws another
die: 1470.83 uV (design notes, review table, R5).

**Memory of the last decision.** The trips are first decisions from an operating point; the
channel's votes each follow a decision. At tt, seed 1, a deck outside the bench that clocked the
comparator eight times at a fixed input gave, in both paths at code 31, a first decision that
turns at about -0.2 mV and later decisions that turn between 0 and +0.2 mV; with a trial of two
decisions (the second one read) the trip points moved by +0.14 mV at code 32, +0.89 mV at code 0
and -0.29 mV at code 48. So where the calibration trip at c lies just below zero, the channel's
votes clear the bit that the single decision keeps, and the transistor code is one lower than the
model's (tt and slow_cold, sample 1). The model has no memory term (design notes, items 44 and
51: the kickback's residue after a decision).

**Results** (`signoff sim signoff/ristrim.toml model --corner C --samples 4 -j 3`, with the
logic that raises DONE at falling edge 113; core extracted, front end, clock driver and SR latch
schematic; codes as transistor / model):

| Corner | Seed 1 | Seed 2 | Seed 3 | Seed 4 | code_diff_lsb |
|---|---|---|---|---|---|
| slow_cold | 34 / 35 | 32 / 32 | 27 / 27 | 38 / 38 | 1, 0, 0, 0 |
| tt | 30 / 31 | 32 / 32 | 32 / 32 | 32 / 32 | 1, 0, 0, 0 |
| fast_hot | 31 / 31 | 32 / 32 | 32 / 32 | 32 / 32 | 0, 0, 0, 0 |

The same runs with the earlier logic (DONE at edge 107) gave the same codes. Seed 1's parameters
(slow_cold / tt / fast_hot): offset_mv -2.061 / 0.791 / 0.479, w0_mv 0.652 / 0.931 / 1.117,
w5_mv 20.68 / 29.45 / 35.30, gap_mv 0.101 / 0.077 / 0.082, noise_uv 146.8 / 184.5 / 236.4,
delay_ns 1.368 / 1.756 / 0.905. At slow_cold, seed 4, the decision at trip + 1 mV fell back
2.82 ns after its clock edge, so delay_ns is the rising edge's there (design notes, item 52).
One sample took 118 to 126 s of CPU at slow_cold, 140 to 155 s at tt and 125 to 140 s at
fast_hot, with three samples running at once on the shared machine: the channel deck 72 to 93 s,
trips 29 to 43 s, gap 11 to 16 s, delay about 2 s, noise about 1 s. signoff's `--samples` takes 0
or at least 2, so no single-sample run was made.

With T taken at the first stage's balance (Benches, Noise), seed 1 gives noise_uv 147.07 at
slow_cold and 184.28 uV at tt. Twelve samples at slow_cold (`signoff sim signoff/ristrim.toml
model --corner slow_cold --samples 12 -j 2`) give code_diff_lsb 0 in eight samples, 1 in three
and 4 in sample 8, where the channel's clocked votes end four codes below the noiseless search
of the same die (design notes, items 60 and 61); the row's four samples do not reach it.
