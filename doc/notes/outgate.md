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
A run takes 6 to 9 minutes.

## Results

Runs of the outgate bench at commit 7b4d09e (`signoff sim signoff/atrevo.toml outgate`):

| corner | ref_lost_runs | ref_lost_min_pulse_ratio | shortest steady CKV pulse (h, l, r) |
|---|---|---|---|
| tt | 1 | 0.456 | 0.457 |
| slow | 1 | 0.374 | 0.379 |
| fast | 1 | 0.459 | 0.459 |

Every case runs at every corner. In every case the shortest pulse after the stop is within 0.006
of the steady CKV pulse through the VCO branch, so neither LOR nor the handover makes a short
pulse. At slow that steady pulse is under 0.4 of the period, which is the VCO path's duty at slow
and the same shortfall that the output-path row no_runt is pending on. ref_lost_min_pulse_ratio is
pending until that path is fixed.

The deck catches the fault. On a copy of the cell in which X13 to X15 are reset by RSTN alone (the
gate before LOR, not committed), the same deck at tt gave ref_lost_runs 0: CLKOUT made no crossing
after BYP cleared in cases h and l, and in case r the REF branch was still closing through its
synchronizer when the run ended. That run used the deck of commit 7b4d09e, which printed a
ref_lost_min_pulse_ratio of 15.9 from REF's last pulses although case l had no whole pulse after
the stop. The deck now prints no pulse figure for a case without a whole pulse, so the row fails
there as well.

At 50 MHz (the same deck with tref set to 20 ns in a copy, run at tt) ref_lost_runs was 1 and
ref_lost_min_pulse_ratio 0.456, with every case running. A run at 50 MHz takes 13 minutes at tt.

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
