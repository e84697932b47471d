# Clock output from the ring

The output clock leaves the ring at the ring2 tap. A d2s there turns the ECL pair into a 1.2 V
clock (CKV), and outgate passes it to CLKOUT. The other three taps carry identical d2s as
dummies, so that the four stages see the same load.

## The divider bench's clock figures

The divider bench already runs vco_core's tap into the whole divider at the VCTRL of 1.6 GHz, of
2.8 GHz and at 1.8 V, with the code captured at each corner and temperature end. Its decks now
also hold outgate on CKV as atrevo_pll wires it, in place of the CKV pin capacitance of the vco
bench. EN is high, BYP, LOR and REF are low through 100 ohm, and RSTN holds the gate's flops in
reset through the operating point and releases them at 1 ns. CLKOUT carries 23.7 fF (a buf_4
input and a 20 fF wire).

From the divider's settling time on, each point gives CKV's lowest and highest level, the number
of CLKOUT rising edges against the ring's cycles over the same span, and the shortest CLKOUT pulse,
high or low, over the ring's period. clock_runs is 1 when every ring cycle holds one CLKOUT rise and
CKV and CLKOUT both come within 10 % of VDDD of each rail. The rows clock_out_runs and
clock_out_pulse (at least 0.40) take the worst of the 1.6 and 2.8 GHz points, at the corners and at
both temperature ends. The ring top lies above the output range and runs with CKV's pin
capacitance in place of the gate, because the gate nearly doubles a point's run (at tt 2.8 GHz one
deck took 55 s of CPU with it and 30 s without, both rerun by hand from the bench's deck of 89a5ced).

## No clock at slow and -40 C

On the cells of 89a5ced (`signoff sim signoff/atrevo.toml divider`, every corner and temperature
end) CLKOUT stops at slow -40 C, and at 2.8 GHz its shortest pulse falls below 0.40 of the period
at tt and slow. At tt 125 C and slow 125 C the short CLKOUT low pulse at 2.8 GHz also stays above
a tenth of VDDD (0.132 V at tt 125 C), so clock_runs is 0 there.

| corner, temperature | CKV at 2.8 GHz, V | CLKOUT rises in the ring cycles, 1.6 and 2.8 GHz | shortest pulse, 1.6 and 2.8 GHz |
|---|---|---|---|
| tt 27 C | -0.007 to 1.220 | 70 in 70, 70 in 70 | 0.446, 0.392 |
| tt -40 C | 0.000 to 1.217 | 70 in 70, 70 in 70 | 0.441, 0.385 |
| tt 125 C | -0.005 to 1.216 | 70 in 70, 70 in 70 | 0.452, 0.393 |
| slow -40 C | 0.179 to 0.793 | 54 in 71, 0 in 70 | 0.425, 0 |
| slow 125 C | 0.054 to 1.090 | 70 in 70, 70 in 70 | 0.431, 0.306 |
| fast -40 C | -0.020 to 1.288 | no 1.6 GHz point, 71 in 71 | none, 0.436 |
| fast 125 C | -0.016 to 1.282 | 68 in 68, 70 in 70 | 0.467, 0.434 |

The cause is the d2s's CMOS half. C1 couples the tap buffer's 0.4 V swing into SENSE, where M1 and
M2, self-biased through R4, sit at their own threshold. With slow sg13_lv devices at -40 C on
VDDD 1.14 V both devices have little overdrive there, the stage's gain at these rates is near one,
and M3 to M6 cannot restore the levels.

Where the levels are reached, the edges are still slow. At 2.8 GHz CKV is high for 0.52 of the
period at VDDD/2 at tt, slow and fast, but its 10 to 90 % rise takes 76 ps at tt and 113 ps at slow
(of a 357 ps period), so its high time is 0.64 and 0.70 of the period at a fifth of VDDD and 0.39
and 0.33 at four fifths. CLKOUT, behind outgate's buffers, is high for 0.61 of the period at tt, 0.69
at slow and 0.56 at fast, which leaves the low pulses of the table.

No bench had shown it. The outgate deck drives CKV from a kit buf_4, and the vco bench loads CKV
with pin capacitance and reads only the ring's tap.
