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

From the divider's settling time on, each point gives CKV's and CLKOUT's lowest and highest
levels, CLKOUT's rising edges against the ring's cycles, and the shortest CLKOUT pulse, high or low,
over the ring's period. clock_runs is 1 when CKV and CLKOUT both come within 10 % of VDDD of each
rail and CLKOUT rises once in each ring period: no gap between its rises, or from the span's ends,
exceeds 1.25 periods and none is under 0.75. A plain count between two ring edges was tried first.
CLKOUT's phase against the ring drifts by a few picoseconds while the ring settles, and at fast
125 C and 1.6 GHz an edge 3.8 ps from the span's last ring edge gave 67 rises over 68 cycles of a
clock that missed no pulse. The rows clock_out_runs and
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

## The mend

The tap buffer, C1 and R4 are unchanged, and so is the load on the ring taps. The CMOS half is
tapered so that the first stage keeps gain at the slow cold end, and the output threshold is
lowered so that CKV's high time sits a little under half the period.

| device | before | now |
|---|---|---|
| M1, M2 (self-biased inverter) | 2u / 1u | 8u / 4u |
| M3, M4 | 2u / 1u | 4u / 2u |
| M5, M6 (output) | 4u / 2u | 4u / 3u |

We worked in a design deck outside the repository: the schematic vco_core with a d2s on every tap,
div2_hbt on the tap, ptat_bias and outgate on CKV as in the bench, with the ring's tail current
forced at ITAILR and tuned for about 1.6, 2.5 and 2.8 GHz at each corner and temperature end.

- **The first stage.** Alone at ss, -40 C and 1.14 V, the self-biased inverter draws about 15 uA and
  its AC gain at 2.5 GHz is 0.68 with 2u/1u into the 2u/1u next stage, 1.5 with 4u/2u and 2.5 with
  8u/4u into the same load.
- **A pseudo-differential input did not help.** Both buffer outputs coupled into two self-biased
  2u/1u inverters with cross-coupled inverters between them left DRIVE at 0.37 to 0.78 V at slow
  -40 C and 2.46 GHz, and the latch only moved CKV's levels (0.42 to 0.96 V). It was dropped.
- **Taper alone.** 8u/4u into 4u/2u brought CKV to the rails at slow -40 C (-0.01 to 1.16 V at
  2.78 GHz) with a duty of 0.52, but CLKOUT's shortest pulse was 0.31 there and 0.33 at slow 125 C.
  Driven from a buf_4 and an ideal 50 % pulse, outgate lengthens the high time, and at slow -40 C
  and 2.8 GHz it multiplies a CKV duty error about 2.6 times.
- **Output threshold.** Of M3 at 5u, M3 at 6u and M6 at 3u, M6 at 3u gave the best CLKOUT at slow
  -40 C and 2.78 GHz (CKV duty 0.479, shortest pulse 0.454). It is the cell kept.

In the design deck the kept cell gives CKV within 0.03 V of both rails (at least 1.15 V high), a
CKV duty of 0.476 to 0.497 and a shortest CLKOUT pulse of 0.449 or more at 1.6, 2.5 and 2.8 GHz at
tt, slow and fast at -40 and 125 C, tt 27 C and slow 27 C. At the same tail current the ring runs
0.21 to 0.52 % faster at tt, because the wider first stage loads BUFP (0.27 V of swing in place of
0.32 V at tt) and less of it couples back into the tap, and its slope against the tail current
rises by 0.7 %. The d2s on ring2 draws 0.265 mA from VDDD at tt and 2.5 GHz in place of 0.178 mA,
at most 0.42 mW more for all four, and 0.46 mA at fast 125 C and 2.8 GHz. Mismatch and noise on
VDDD were not run.

## The divider bench on the mended cell

`signoff sim signoff/atrevo.toml divider` on the cells of 9b00649, every corner and temperature end,
gives the figures below (fast -40 C repeats the fast corner and slow 125 C the slow corner). The
three runs with the most CPU took 443 to 528 s of ngspice CPU, with other runs sharing the machine.

| corner, temperature | CKV at 2.8 GHz, V | CLKOUT at 2.8 GHz, V | shortest pulse, 1.6 and 2.8 GHz |
|---|---|---|---|
| tt 27 C | -0.030 to 1.239 | 0.044 to 1.214 | 0.476, 0.451 |
| tt -40 C | -0.032 to 1.242 | 0.031 to 1.225 | 0.474, 0.446 |
| tt 125 C | -0.026 to 1.233 | 0.078 to 1.196 | 0.478, 0.454 |
| slow -40 C | -0.026 to 1.146 | 0.145 to 1.093 | 0.463, 0.445 |
| slow 125 C | -0.027 to 1.155 | 0.146 to 1.024 | 0.474, 0.492 |
| fast -40 C | -0.026 to 1.297 | -0.020 to 1.300 | none, 0.466 |
| fast 125 C | -0.022 to 1.289 | 0.019 to 1.287 | 0.486, 0.468 |

CKV now reaches both rails and CLKOUT rises once a ring cycle at every point, and clock_out_pulse
is met at every corner and temperature end. At 1.6 GHz CLKOUT comes within 0.03 V of both rails
everywhere. At slow and 2.8 GHz it does not. Its low level stays at 0.145 V, over the 0.114 V that
clock_runs allows at 1.14 V, so clock_out_runs stays open at slow and at both of its temperature
ends. The shortfall is in outgate's output stage, a nand2_2 (the kit's largest nand2), which must
swing the bench's 23.7 fF within a 179 ps half period at 1.14 V. The d2s cannot make that up.

`signoff sim signoff/atrevo.toml loop --corner tt` on the cells of 9b00649 met every loop row at tt:
locked with code 3, the right count and sign, 20.566 mW (20.19 mW on f23ff21, loop notes) and
step_err_pct 12.76, in 2722 s of CPU and 1759 s of wall time beside other runs. The vco, model and
loop benches at slow and fast were not run on the mended cell before the clean-clone run.
