# Output gate with the reference lost

In bypass GATER is high, and the REF branch of outgate (X13 to X15) is clocked only by CKR. When
REF stopped and the logic then cleared BYP or EN, GATER stayed high, REQV stayed low, the VCO branch
never opened and CLKOUT held REF's last level until RSTN. The gate now has an input LOR (1.2 V, high
while the reference is lost) that shuts the REF branch without a CKR edge.

- X20 (nor2b of LOR and RSTN) resets the two CKR flops. If REF stopped low or still runs, the latch
  X15 is transparent in the next CKR low phase and follows them to zero, so GATER falls while CKR is
  low and no pulse is cut.
- If REF stopped high the latch never opens. X21 (dlygate4sd3) delays CKR, and LOR with the delayed
  CKR high resets the latch directly (X22, X23). A REF stopped high has been high for several
  periods by the time LOR rises, so this ends a long pulse. If a REF edge races LOR, the high pulse
  still lasts at least the cell's delay (0.24 ns at fast in the kit's Liberty table, above 0.4 of a
  1.6 GHz period).
- CKV's load is unchanged. CKR gains one delay-cell input.

## Rules for the logic

- LOR may rise at any time, with REF stopped or running, and makes no runt (case r below tests a
  rise just after a CKR edge). Its fall releases flops that hold zero, so it makes no pulse either.
- While LOR is high and BYP is set, the REF branch is held shut and CLKOUT stays low. To hand CLKOUT
  to CKV the logic clears BYP with LOR or after it (for example BYP driven as the bypass bit and not
  LOR). CKV then reaches CLKOUT through its own synchronizer.
- A BYP cleared before LOR while REF is stopped leaves CLKOUT at REF's last level until LOR rises,
  and the handover then follows as above.
- BYP set again while LOR is high takes effect when LOR falls, through the CKR synchronizer.

The page on atrevo_ctrl still says that LOR closes the output gate unless bypass is set, and needs
the second rule.

## VCO branch duty

X5, X6 and X19 make GATEV from REQV on CKV, and X7 gates CKVD with it. CKVD is CKV through four
buf_1 and two buf_2 (X8 to X12, X18), about 1.8 dfrbp_1 delays at every corner, so GATEV moves
only while CKVD is low. X7 and X17 (both nand2_2) then pass CKVD's high phase to CLKOUT.

We traced the duty along the branch in a design deck of the gate alone, not kept in benches/:
CKV at 2.8 GHz from a 50 % pulse through a buf_4 with 15 fF as in the testbench, BYP, LOR and CKR
low, EN high from 1 ns to 9 ns. Each figure is a node's high time over the period at half the
supply, in the steady run from 6 ns to 8.5 ns (for PULSEV its low time). The first three columns
are the cells of 4b84c8a (six buf_1 and a nand2_1 for X7), the last three the cells of 3025259.

| node | tt before | slow before | fast before | tt | slow | fast |
|---|---|---|---|---|---|---|
| CKV | 0.474 | 0.450 | 0.478 | 0.474 | 0.450 | 0.478 |
| CKV1 | 0.470 | 0.441 | 0.475 | 0.470 | 0.441 | 0.475 |
| CKV2 | 0.473 | 0.442 | 0.476 | 0.473 | 0.442 | 0.476 |
| CKV3 | 0.476 | 0.442 | 0.478 | 0.476 | 0.442 | 0.478 |
| CKV4 | 0.479 | 0.443 | 0.479 | 0.479 | 0.442 | 0.479 |
| CKV5 | 0.482 | 0.444 | 0.481 | 0.485 | 0.445 | 0.482 |
| CKVD | 0.484 | 0.441 | 0.482 | 0.496 | 0.451 | 0.488 |
| PULSEV, low | 0.446 | 0.367 | 0.450 | 0.471 | 0.416 | 0.467 |
| CLKOUT | 0.457 | 0.379 | 0.459 | 0.486 | 0.437 | 0.478 |

The buffer chain was not the loss. It kept CKV's duty within 0.01 at every corner, narrowing it
slightly at slow and widening it at tt and fast. Most of the shortfall at slow was in X7: a nand2_1
pulled PULSEV down through its two series devices into X17's double-size input, and it met CKVD's
slow edge from a buf_1 with its high threshold, so PULSEV's low pulse was 0.074 of the period
shorter than CKVD's high pulse. X17 gave 0.012 back. CKV itself arrives at 0.450 at slow from the
buf_4, which the gate cannot correct.

X7 is now a nand2_2, and the last two chain stages (X12, X18) are buf_2, so X7's larger input still
sees a sharp edge. CLKOUT now stays within 0.013 of CKV's duty at every corner. The output stays a
nand2_2 because CLKOUT leaves the cell and its load is not known yet (a nand2_1 there gave 0.454 at
slow with 5 fF, behind five buf_1 and a buf_2). The chain's delay grew by 7 to 14 ps, and CKV's
load is unchanged, since X8 is still a buf_1.

The same deck gives the gating window with the flops' own delays. Delays are from the CKV rising
edge at half the supply, and the last four columns place GATEV's crossings within CKVD's low phase.

| corner | CKV to CKVD | CKV to CLKOUT | dfrbp_1 delay | X19 delay, rise and fall | GATEV rise after CKVD falls, before it rises | GATEV fall after CKVD falls, before it rises |
|---|---|---|---|---|---|---|
| tt | 341 and 349 ps | 408 and 412 ps | 178 to 200 ps | 260 and 220 ps | 101 and 81 ps | 60 and 120 ps |
| slow, EN at 1 ns | 482 ps | 573 to 578 ps | 238 to 276 ps after the last edge | see below, and 341 ps | 157 and 40 ps | 55 and 141 ps |
| fast | 247 and 250 ps | 295 ps | 129 to 140 ps | 179 and 160 ps | 117 and 67 ps | 96 and 87 ps |

At slow the flops run past the kit's minimum pulse (214 ps in the slow Liberty table at 1.08 V,
against a CKV high phase of 161 ps), and they no longer retime REQV. With EN rising at 1 ns, X19's
master had settled by the CKV edge at 3.53 ns, but its slave node rose part way in each of the next
two high phases and fell back in the low phases between, and GATEV crossed only in the third,
0.80 ns after that edge. Over 18 EN phases across one CKV period (EN and its fall moved together, in
steps of a sixth of the period and finer near the worst), GATEV's rising edge moved with EN from
4.24 to 4.64 ns instead of keeping one place against CKV.

| EN rises at slow | GATEV rises | first CLKOUT pulse |
|---|---|---|
| 0.970 to 1.000 ns | in CKVD low, 40 ps or more before it rises | 0.413 to 0.436 |
| 1.015 to 1.037 ns | 5 to 67 ps after CKVD rises | 0.346, 0.324, 0.283 and 0.061 |
| 1.045 to 1.179 ns | 81 to 153 ps after CKVD rises, too late to pass | 0.436 |
| 1.208 to 1.342 ns | in CKVD low | 0.433 to 0.436 |

So the gate makes runts on enable at slow. It did so before the change as well (the cells of
4b84c8a gave 0.228 with EN at 1.015 ns and 0.376 at 1.030 ns). The last pulse before the gate shut
was 0.418 to 0.442 at every phase, with GATEV falling 17 to 113 ps after CKVD fell. At tt and fast
GATEV kept one place against CKVD over eight EN phases each, and the first pulse equalled the
steady one. A longer chain cannot place a GATEV edge that moves with EN. The remedy is flops that
retime at 2.8 GHz at slow, for example with a CKV high phase above their minimum pulse from the
d2s, and it was not tried. The outgate bench's three cases do not meet the bad phases.

## Model design values

The real-number gate (model/rnm/rnm_outgate.sv) gates its delayed CKV with no gate delay after it,
so outgate.t_delay is the CKV to CKVD delay at tt (345 ps) and outgate.t_cq X19's delay at tt
(240 ps, the mean of rise and fall). This places the model's GATEV edge 73 ps after the start of its
window at 2.8 GHz and 105 ps before its end, close to the circuit's margins above. CLKOUT in the
model is therefore 65 ps earlier than in the circuit (CKV to CLKOUT 410 ps at tt). `signoff sim
signoff/atrevo.toml logic --corner tt` on ff19aa0 gave logic_failures 0 in 20 cases.

## Testbench

The outgate bench (benches/outgate.sp) drives three copies of the gate at CKV 2.8 GHz and CKR
87.5 MHz. CKV comes through a buf_4 with 15 fF, like the d2s output stage and its net, and CKR
through a kit and2 or or2 that stops it. Reset, EN and BYP rise together, so CLKOUT follows REF from
its third edge.

| case | REF | LOR | BYP cleared |
|---|---|---|---|
| h | stops high at its fourth edge | 3.3 REF periods after the stop | with LOR |
| l | stops low after its third pulse | 3.8 REF periods after the stop | 2 ns after LOR |
| r | keeps running | 150 ps after a CKR rising edge | 3 ns after LOR |

ref_lost_runs is 1 when, in every case, the CLKOUT crossings from 10 CKV periods after BYP clears to
the end of the run number two per CKV period within one period. ref_lost_min_pulse_ratio is the
shortest CLKOUT pulse from the last REF pulse before the stop to the end, over the shorter clock
period. The crossings are measured one by one in the deck's control block, and a measure that
fails keeps its old value, so a time that does not rise voids the run and no figure is printed.
The deck runs on the KLU solver with a largest step of 7 ps, a 50th of the CKV period.

## Results

Runs of the outgate bench on the cells of 3025259 (`signoff sim signoff/atrevo.toml outgate --corner
CORNER`):

| corner | ref_lost_runs | ref_lost_min_pulse_ratio | shortest steady CKV pulse (h, l, r) |
|---|---|---|---|
| tt | 1 | 0.485 | 0.485 |
| slow | 1 | 0.436 | 0.437 |
| fast | 1 | 0.478 | 0.478 |

Every case runs at every corner, and in every case the shortest pulse after the stop is within
0.002 of the steady CKV pulse, so neither LOR nor the handover makes a short pulse. The cells of
7b4d09e gave 0.456, 0.374 and 0.459 at tt, slow and fast (steady pulse 0.457, 0.379 and 0.459),
and 0.374 at slow again on the cells of 4b84c8a. The slow miss was the VCO branch's steady duty
(VCO branch duty above).

The deck catches the fault. On a copy of the cell in which X13 to X15 are reset by RSTN alone (the
gate before LOR, not committed), the same deck at tt gave ref_lost_runs 0: CLKOUT made no crossing
after BYP cleared in cases h and l, and in case r the REF branch was still closing through its
synchronizer when the run ended. That run used the deck of commit 7b4d09e, which printed a
ref_lost_min_pulse_ratio of 15.9 from REF's last pulses although case l had no whole pulse after
the stop. The deck now prints no pulse figure for a case without a whole pulse, so the row fails
there as well.

At 50 MHz (the same deck with tref set to 20 ns in a copy, run at tt) ref_lost_runs was 1 and
ref_lost_min_pulse_ratio 0.456, with every case running. A run at 50 MHz takes 13 minutes at tt.

## Run time

The deck on f7cbb0c took 327 s of CPU at tt (`signoff sim signoff/atrevo.toml outgate --corner
tt`) over 21325 time points with its 5 ps largest step. The pulse ratios are edge times, so the
deck now takes 50 steps a CKV period (7 ps) and runs on the KLU solver, which gives 16285 time
points at every corner. A copy of the tt deck with both changes took 249 s against the 327 s
(the machine was shared with about twelve other ngspice runs in both).

| corner | ref_lost_min_pulse_ratio before | after | CPU after, s | wall after, s |
|---|---|---|---|---|
| tt | 0.48499 | 0.48468 | 329 | 538 |
| slow | 0.436 | 0.43551 | 257 | 442 |
| fast | 0.478 | 0.47855 | 278 | 462 |

The runs after are `signoff sim signoff/atrevo.toml outgate --corner C` on c94acac, one after
another beside about twelve other ngspice runs on eight cores, which is why tt took as much CPU
as before. The slow and fast figures before are the Results table above (cells of 3025259). Every
case ran at every corner (ref_lost_runs 1), and the steady pulse stayed within 0.002 of the
shortest pulse after the stop.

On main (08ed383) the deck took 297 s of CPU at tt (`signoff sim signoff/atrevo.toml outgate
--corner tt`, beside two other ngspice runs of ours and those of two other jobs), with
ref_lost_runs 1 and ref_lost_min_pulse_ratio 0.48468. It was not changed. About 35 ns of its 90 ns
lie between the REF stop and LOR, where no edge is measured but CKV still sets the step, and LOR
there stands where the watchdog flags it at the earliest, so moving it would change the case.

## Failures met

- **Sine-driven CKV at slow.** The first deck drove CKV from a sine through a buf_1. At slow that
  buffer swung only 0.03 to 1.04 V, the duty moved with the buffer's threshold, and each CKV flop
  took three periods to pass a steady input (the kit's minimum low pulse for dfrbp_1 is 214 ps in
  its slow Liberty table at 1.08 V, over the 178 ps half period at 2.8 GHz). The VCO branch then opened 11 to 12 periods after
  BYP cleared, and the shortest pulse was 0.41 of the period (0.35 with a buf_4). A 50 % pulse
  through a buf_4 with 15 fF gives one period a stage. The flops have little margin at slow, so
  the d2s duty matters to the gate.
- **Run time.** With REF stopping after its sixth edge and LOR five REF periods later, a run took
  15 minutes at tt. REF now stops after its fourth edge and LOR rises at the earliest the watchdog
  can flag it, which brings a run to 6 to 9 minutes.
- **Nand2_1 gating stage at slow.** With six buf_1 and a nand2_1 for X7 the steady CLKOUT pulse
  was 0.379 of the period at slow (ref_lost_min_pulse_ratio 0.374). The loss was in X7, not in the
  chain (VCO branch duty above). Twelve inv_1 in place of the buffers, so that each edge passes
  alternately through rising and falling transitions, gave a steady pulse of 0.374 at slow in the
  design deck with a nand2_1, and 0.407 with a nand2_2. A nand2_2 for X7 with six buf_1 gave
  0.411, and a buf_4 as the last stage 0.355, because a buf_1 drives the buf_4's input slowly. X7 as a nand2_2 behind two buf_2 gives 0.437.
- **Model delay at CKV to CLKOUT.** With outgate.t_delay 410 ps (CKV to CLKOUT at tt) and t_cq
  240 ps, the logic bench at tt failed acquire_50m_fast_chip at 5.780 us on a 159.3 ps CLKOUT pulse
  against a 401.3 ps period. Those values put the model's GATEV edge 8 ps inside its window at
  2.8 GHz and outside it above 2.94 GHz, because the model has no gate delay after its gating point.
  The pulse was not traced further. t_delay is now the CKV to CKVD delay (Model design values
  above).
- **X19 as a dfrbp_1 at slow.** With the lighter slave of a dfrbp_1 in X19 (design deck, eight EN
  phases at slow) GATEV still followed EN, rising from 4.09 to 4.32 ns, the first pulse fell to
  0.366 with EN at 1.298 ns, and GATEV's falling edge came 0 to 15 ps after CKVD fell. This points
  to X5 and X6 passing REQV late as well, so one lighter flop does not retime the branch. X19 stays
  a dfrbp_2.
