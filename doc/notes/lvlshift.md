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
