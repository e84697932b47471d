# Level shifter redesign

The first lvlshift (cross-coupled hv shifter) took 395 ps at tt and 623 ps at slow, so the PFD's
reset-width pulses never reached the pump at slow and the loop had a dead zone. The cause was the
hv input nMOS: with 1.14 V on its gate it gives 27 uA/um at slow 125 C, against 226 uA/um for an lv
nMOS. The cell now switches its 2.5 V nodes with lv stages through hv nMOS cascodes, whose gates
sit one threshold above VDDD, and a small latch drives hv pMOS pull-ups.

Failures met on the way:

- **Kick capacitors** from the inputs onto the old latch slowed it to 693 ps at slow, because they
  loaded the latch nodes. Dropped.
- **Gated pull-ups** switched off from OUTB turned off too early and gave a 1.5 to 4 ns fall.
  Gating from a delayed node fixed that, but the weak hv inputs still left about 700 ps. Dropped.
- **Cascode drain floating.** The lv drain rose to 1.5 V through cascode leakage. An lv pMOS from
  each lv drain to VDDD clamps it, and lifts the node to about 1.1 V, which also speeds the rise.
- **hv inverter chains** cost 150 to 400 ps a stage at slow. The outputs are pulled down directly by
  their own lv stage.
- **Unbuffered inputs** put about 50 fF of lv gate on the PFD outputs and shrank UP and DN to runts
  (UPB fell only to 2.29 V at tt). An inv_8 on each input fixed it, for about 45 ps of delay.

With the new cell the pump sees full UP and DN pulses at zero phase error at every corner, and the
pump charge moves steadily through zero (tt: +0.17 fC at zero, +2.76 and -2.43 fC at +-50 ps). Rise
and fall delays are 126 and 118 ps at tt, 171 and 161 ps at slow, 96 and 91 ps at fast. A 150 ps
input pulse still comes out of OUTB 36 ps short at slow, which is open.

## Single-ended controls

atrevo_pll takes CODE0 to CODE2, PRESET, STROBE and SEN single-ended at 1.2 V. Each of their
shifters gets its complement from an sg13g2_inv_1 beside it, so the logic drives one wire a
control. The pump's two shifters keep the PFD's own complementary outputs, because there the two
inputs must switch together. One inverter delay on a static control costs nothing.

The loop bench at tt with the single-ended ports (`signoff sim signoff/atrevo.toml loop --corner
tt` on the cells of 116390a, with the compensated V2I of 257d67b in the tree) met lock, count,
correction_sign, power and model_agreement: settled in 0.627 us at VCTRL 1.4002 V, 31.985 to 32.003
ring cycles in each REF cycle, 18.85 mW, step_err_pct 7.54.
