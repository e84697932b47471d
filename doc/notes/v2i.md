# V2I local loop

The V2I forces X to VCTRL with an op-amp driving the gate of M13, so that M13 carries VCTRL/Rm,
and M14 copies the gate into the ring's tail mirror. The loop has two stages: the op-amp into
GATE, and M13 into X, which carries Rm and about 0.1 pF. The v2i bench measures the AC response
from VCTRL to the ring's tail current at VCTRL 1.4 V, with IZTC from ptat_bias and with
ring_bias, the four ring stages, the four d2s and the first divider latch on VBN, at codes 1 and
6. The tail current is read across the first stage's degeneration resistor.

| figure | definition |
|---|---|
| peaking_db | largest magnitude over the sweep, in dB above the value at 10 kHz |
| bandwidth_mhz | first frequency at which the magnitude falls 3.01 dB below the value at 10 kHz |
| pole_mhz | pole of a first-order response with the same phase lag at 2 MHz, for the loop model |

The bench prints the worst peaking and the lowest bandwidth of the two codes, and each code's
figures for the record. Codes 1 and 6 bracket the others (see below).

## Why the first loop peaked

The tail copies the gate, so it carries all of M13's current, and that is the current into Rm
plus the current into the capacitance at X. The tail response therefore has a zero at
1/(2π·Rm·Cx), which we read from the phase of the tail against X: 65 MHz at code 1 and 300 MHz at
code 6 at tt, so Cx is about 130 fF at code 1 and 70 fF at code 6. The code branches that are
switched off hang their whole resistor capacitance on X, so Cx is largest where Rm is largest.

With the op-amp as an integrator of unity gain ωu into the gate, the tail response is
H = 1/(s/ωu + 1/(1 + s/ωx)) with ωx = 1/(Rm·Cx). It has no more than 1 dB of peaking only for
ωu below about 0.6·ωx. The first loop had ωu proportional to gm13·Rm over the gate capacitance,
so ωu rose with Rm while ωx fell with it, and code 1 peaked most.

## Attempts

All at VCTRL 1.4 V with the v2i bench's deck, tt unless named.

- **Larger gate capacitor.** 8 pF from GATE to VDDA gave 0.96 dB at code 1 but 23 MHz at code 6;
  16 pF gave 21.5 and 10.7 MHz. The ratio of ωu to ωx moves about tenfold from code 1 to code 6,
  so no single capacitor meets both codes.
- **Series RC lead on the gate.** Of 3 to 8 pF with a zero at 40 to 90 MHz, the settings that
  held code 1 under 1 dB left code 6 at 16.5 to 30.2 MHz at tt, with nothing left for slow.
- **Miller capacitor from GATE to X, original op-amp.** The Miller capacitor makes ωu the
  op-amp gm over Cc, which no longer depends on Rm. Because the tail copies the gate, the
  response above ωu settles at k = gm·Rm·(1 + Cx/Cc) instead of rolling off, and the original
  op-amp (10 uA tails) gave k near 3: 9 to 12 dB at code 1 for 0.5 to 2 pF.
- **Op-amp current scaled with the code, from IZTC.** With the op-amp current proportional to the
  code's conductance, k is the same at every code. This met at tt, but gm of the input pairs
  follows 1/T while IZTC is flat (a factor of 1.7 from 125 C to -40 C), which gave 2.0 dB at
  fast code 1 and 11.6 MHz at slow code 6. The input pairs also hand over near 1.4 V, so the
  op-amp gm doubled or halved with the corner.

## Repair

| part | change |
|---|---|
| C2, R7 | 1 pF Miller capacitor from GATE to X through a 10 kΩ rppd (zero near 16 MHz), so ωu is gm over C2 and the zero lifts the bandwidth where k is low |
| MB1 to MB4, RB, MS1 to MS3 | constant-gm reference (MOS pair with a 4:1 ratio and a 12.6 kΩ rppd) with its start-up, so that the op-amp gm follows 1/rppd as Rm does, and not the temperature |
| M2, M44 to M57, M3, M50, M51, M1 | the op-amp current is copied from the reference with the code's conductance ratios (0.553 always, 0.167, 0.280 and 0.647 by bit, 0.073 and 0.248 for the two pairs of bits), 3.6 uA at code 3 at tt |
| MV1, MV2, MCS, MCSD, M4 | one tail current for both input pairs: MCS hands it from the pMOS pair to the nMOS pair above VREF (0.86 to 1.02 V over the corners), so the op-amp gm stays the same across the hand-over |
| M5, M6, M9, M10 | widened from 20 to 40 µm to bring them nearer weak inversion, where gm follows the current |
| MEN, MK1 to MK3 | the reference and the op-amp current are supplied through MEN, which IZTC biases, and GATE is clamped to VDDA while IZTC is off, so the V2I is off without IZTC as before |
| MK4 to MK7 | while IZTC is off, MK5 opens the Miller branch and MK4 holds C2's lower plate at VDDA, so C2 starts empty and the op-amp does not slew it by the whole off-state gate-to-X voltage |
| C1 | kept, 150 fF from GATE to VDDA |

M13, M14, the resistor matrix and the compensation current are unchanged.

The start-up and the power-down were checked on v2i alone (cell of 257d67b), with IREF from a
10 uA source into an IZTC unit, code 1, VCTRL 1.4 V and VDDA ramped from 0 in 200 ns (transients,
not bench runs). The reference starts at tt, slow and fast, and X reaches 1.35 V 190 to 236 ns
after the start of the ramp. With the source at 0 A, X stays at 0 V and VDDA draws 5 nA at tt.
With the source switched on 100 ns after the ramp (at 300 ns), X reached 1.35 V 38 ns after it
with the first V2I, 915 ns after it with 6aa9b82 and 131 ns after it with 257d67b (tt; slow 175
ns).

## Figures

v2i bench, VCTRL 1.4 V. Before: the bench of 84ee72f on the cell of 13572d1. After: 257d67b.

| corner | code | peaking before, dB | bandwidth before, MHz | peaking after, dB | bandwidth after, MHz | pole after, MHz |
|---|---|---|---|---|---|---|
| tt | 1 | 28.2 | 228.8 | 0.00 | 77.6 | 19.0 |
| tt | 6 | 8.6 | 198.8 | 0.00 | 103.3 | 21.7 |
| slow | 1 | 18.4 | 156.4 | 0.00 | 48.7 | 11.9 |
| slow | 6 | 5.4 | 137.2 | 0.00 | 66.8 | 14.6 |
| fast | 1 | 41.2 | 305.4 | 0.86 | 110.8 | 38.9 |
| fast | 6 | 11.7 | 261.2 | 0.00 | 141.3 | 33.6 |

With 6aa9b82 (the same design before MK4 to MK7) the bench gave 0.46 dB and 113.1 MHz at fast,
code 1, and 40.9 MHz at slow, code 1. MK5 adds about 1 kΩ to R7, which raises the peaking at fast.

Before the repair X itself peaked 21.2 dB at code 1 and 5.4 dB at code 6 at tt, and the tail had
a phase lead at 2 MHz at code 1, so it had no equivalent pole. The bandwidths before are large
only because the response first rose into its peak. After the repair X follows VCTRL with only
4.4 MHz (code 1) and 7.7 MHz (code 6) of bandwidth at tt (6aa9b82), and the tail leads it,
because the tail also carries the currents into C2 and Cx.

The pole for the loop model is well below the -3 dB frequency, because the response sags by up to
2.3 dB (slow, 6aa9b82) between about 5 and 30 MHz before it rolls off.

All six codes at VCTRL 1.4 V with the bench's deck and the cell of 257d67b (not a bench run):

| corner | peaking, dB (codes 1 to 6) | bandwidth, MHz (codes 1 to 6) |
|---|---|---|
| tt | 0, 0, 0, 0, 0, 0 | 77.6, 81.0, 85.8, 94.1, 99.1, 103.3 |
| slow | 0, 0, 0, 0, 0, 0 | 48.7, 52.7, 55.8, 62.3, 64.2, 66.8 |
| fast | 0.86, 0.81, 0.58, failed, 0.00, 0.00 | 110.8, 113.8, 119.9, failed, 135.8, 141.3 |

At fast, code 4, the deck's operating point failed (with 6aa9b82 it was code 5, "timestep too
small" at ptat_bias's Q3 in the transient operating point), as the vco bench's decks sometimes
do at -40 C. Code 1 gives the
worst peaking and the lowest bandwidth at every corner, and code 6 the highest bandwidth, so the
bench's two codes bracket the others.

## Away from 1.4 V

The rows are taken at 1.4 V. At other VCTRL (codes 1 and 6, the same deck, cell of 6aa9b82, not
bench runs) the response has at most 0.76 dB of peaking (fast, code 1, 1.8 V), but its bandwidth
falls below 30 MHz at low VCTRL, where the pMOS pair works alone:

| corner | code | 0.6 V | 0.8 V | 0.9 V | 1.0 V | 1.2 V | 1.4 V | 1.8 V |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 13 | 22 | 38 | 40 | 62 | 73 | 94 |
| tt | 6 | 10 | 12 | 56 | 62 | 80 | 91 | 103 |
| slow | 1 | 5 | 5 | 6 | 15 | 30 | 41 | 52 |
| slow | 6 | 6 | 7 | 8 | 17 | 35 | 50 | 48 |
| fast | 1 | 54 | 68 | 64 | 82 | 99 | 113 | 142 |
| fast | 6 | 25 | 89 | 96 | 103 | 122 | 135 | 152 |

(-3 dB bandwidth in MHz.) The loop model should take its V2I pole at the VCTRL of each tuning
point, which v2i_response accepts.

## Large steps

The op-amp runs on 2.6 to 6.2 uA and C2 is 1 pF, so a large VCTRL step slews. A step of VCTRL
from 1.0 to 1.4 V in 1 ns (code 3, tt, v2i with ring_bias and four stage tails on VBN, cell of
6aa9b82, not a bench run) moved the tail current from 176 to 234 uA in 152 ns to within 1%,
without overshoot, where the first loop took 58.5 ns with 17% overshoot (273 uA peak). 40 ns after
the step the tail had covered 47% of it, against 96% before. In lock VCTRL moves by millivolts a
reference cycle, so the loop sees the small-signal response, but a bench that steps VCTRL and
reads the ring within tens of nanoseconds sees the slew.

## Failures met on the way

- **Loop bench start.** With 553e29d (the reference and the op-amp bias on VDDA, no clamp) the
  loop bench at tt stopped in its supply-ramp pass xtor_coarse at 22.75 ns, "timestep too small"
  at the npn13G2 of the divider's level shift (xpll.xdiv.xlevel.xq2). The self-biased reference
  ran before ptat_bias had started, so the V2I drove the ring early in the ramp, where the first
  V2I stayed off. The reference and its copies now take their supply through MEN, which IZTC
  biases, and MK1 to MK3 clamp GATE to VDDA until IZTC runs. The same xtor_coarse deck with the
  v2i of 6aa9b82 swapped in ran to its own stop condition (IZTC below 2.1 V) at 138 ns, against
  130 ns with the first V2I.
- **Loop bench start pass, slewing.** The loop bench at tt with 6aa9b82 passed xtor_coarse and
  the ring fit, then stopped after its start pass: "44 ring and 0 FB edges in the last 40 ns".
  The V2I was still slewing C2 from its off-state charge (2.3 V across 1 pF on 3.6 uA), so the
  ring ran near 1.1 GHz. The fit's points were 0.176, 0.194, 0.209 and 0.222 mA at 1.0, 1.25,
  1.5 and 1.75 V (1.870 GHz at 0.176 mA before), which shows the slew within its 25 ns holds.
  MK4 to MK7 (257d67b) keep C2 empty while IZTC is off.
- **Leaking off state.** With MEN alone and IZTC off, the op-amp's bias lines floated to a
  leaking state that still held X at 1.15 V and drew 187 uA. The gate clamp removes it.
- **Operating point at fast.** With a 1 um / 0.45 um clamp the v2i bench's operating point at
  fast, code 1, failed (NaN at ring_bias's Q1), while 0.5 um / 8 um, 1 um / 1 um, 0.5 um / 1 um,
  1 um / 2 um and 2 um / 0.45 um converged once the bench gave guesses for the V2I's own nodes
  (ON, RSUP, PREF, NREF). The vco bench's sweep deck at fast and -40 C reached its operating point
  by source stepping with both the 0.5/8 and the 1/0.45 clamp. The cell keeps 2 um / 0.45 um.

## DC transfer

The vco bench with no mismatch samples, at the corner temperature (`signoff sim ... vco --corner
tt --samples 0 --at temp=27` and `--corner fast --at temp=-40`), with 6aa9b82. MK4 to MK7 of
257d67b carry no current in operation. The runs on 257d67b beside the merged cells are under
"Operating point beside the merged cells".

| figure | tt before | tt after (6aa9b82) | fast before | fast after (6aa9b82) |
|---|---|---|---|---|
| kvco_ghz_v | 1.504 | 1.505 | 1.512 | 1.514 |
| fmin_ghz | 1.347 | 1.346 | 1.627 | 1.627 |
| fmax_ghz | 3.065 | 3.063 | 2.751 | 2.748 |
| drift_fmin_ghz | | 1.377 | | 1.627 |
| drift_fmax_ghz | | 2.927 | | 2.660 |

The before figures are those of the CI run of 63a68e8 that the README reports. Every figure moved
by 1.3 parts per thousand or less, and kvco, kvco_typical, drift_reach_low and drift_reach_high
are met at both corners. At code 1, VCTRL 1.4 V and tt, X sits 0.9 mV below VCTRL where it sat
1.3 mV above, and the tail current is 0.13% lower (operating points, the latter with 553e29d).

The vco bench at tt with 553e29d, run with its eight mismatch samples, gave the same tt figures.
Sample 8 failed its operating point at VCTRL 0.6 V, and the others captured code 4 (six) or 3
(one) with KVCO 1.533 to 1.790 GHz/V, the state on which kvco_mismatch is pending.

## Loop bench

The loop bench at tt with 257d67b (`signoff sim signoff/atrevo.toml loop --corner tt`, 27.6
minutes) gave settle_locked 1 (1.293 us, VCTRL 1.4225 V, phase -6.6 ps), xtor_sign_ok 1,
xtor_power_mw 19.03 and step_err_pct 16.7, so lock, lock_typical, correction_sign, power and
model_agreement are met there. count is missed: both ten-cycle runs counted 33 ring cycles in the
first REF cycle and 32 in the other nine, where the CI run of 63a68e8 counted 32 in all ten. The
ring fit's points were 0.176, 0.207, 0.211 and 0.223 mA at 1.0, 1.25, 1.5 and 1.75 V, so the V2I
still slews within the fit's 25 ns holds. The extra cycle is not yet explained; a start state
taken after the V2I has settled is the first thing to try.

## Operating point beside the merged cells

The compensated cell was first merged beside the swing reference from IZTC and the eight-emitter
base-current helper in ring_bias. In the clean-clone CI run of 6512142 the vco bench's operating
point then failed at slow 125 C (the pushing point at VDDA +50 mV), at tt -40 C and at fast 125 C
(the first sweep point). Gmin and source stepping failed, then the transient operating point
stopped with "timestep too small". The cell went back to its first cut for a while, and the
compensated cell of 257d67b is back since 8c6ae63.

We first checked whether the cell has a second, dead state there. Each failing point was run as a
power-up in the vco bench's own sweep deck at that corner and temperature, with VDDA, VDDD, EN
and the code lines ramped from 0 V in 200 ns and no kick (transients of 1.5 us, not bench runs):

| corner | code, VCTRL | X | state at the end |
|---|---|---|---|
| tt, -40 C | 3, 1.2 V | 1.20 V from 400 ns | ON 2.43, RSUP 2.44, PREF 1.19, NREF 0.62, GATE 1.55 V |
| slow, 125 C, VDDA 2.425 V | 5, 1.3 V | 1.30 V from 1 us | NREF 0.51, GATE 1.46 V |
| fast, 125 C | 2, 0.6 V | 0.60 V from 600 ns | NREF 0.43, GATE 1.96 V, tail node 1.35 V |

In each the reference started and X reached VCTRL, and the end state is the one that the DC
operating point finds once it solves (within 10 mV at tt and 3 mV at fast). The fast transient
stopped at 0.91 us with "timestep too small" in ring_bias's Q1 while every V2I node stood still,
which is again the solver. The cell has no second state at these points, so the repair is in the
bench's start and the cell is unchanged.

- **Guesses for the V2I's own nodes.** The sweep deck guessed only the nets of the first cut. At
  tt -40 C the DC operating point failed from those and solved, by source stepping, once ON,
  RSUP, PREF and NREF were guessed at their tt values. At fast 125 C and VCTRL 0.6 V it also
  needed X guessed at VCTRL instead of at a fixed 1.2 V. The vco bench now guesses the four nodes
  and puts X at the point's own VCTRL (the vctrl parameter, which ngspice expands again after
  alterparam and reset). The v2i bench and the loop bench's fit retry take the same set, which
  the vco bench holds.
- **Start from the DC operating point.** With those guesses the DC operating point solves, but
  the transient's own operating point, which ngspice solves afresh and never from an earlier op,
  still failed at tt -40 C at all three first points (code 3) and at fast 125 C at most points.
  Guesses on every node of the V2I mended some points and not others, and continuation from a
  solved point by alter failed at fast 125 C as well. A point that fails, and that continuation
  does not reach, is now solved as a DC operating point in a separate session: first at the
  point alone, which is what tt -40 C needs, and else as a DC sweep of VCTRL up from 0.6 V in
  steps of at most 10 mV. At fast 125 C the DC operating point at 1.2 V failed alone but solved as
  the continuation from 0.6 V. At 0.771 V, the 1.6 GHz point, steps of 43 mV stopped at 0.728 V
  and the bench's 10 mV steps at 0.761 V, while a hand run with slightly other 10 mV steps reached
  0.770 V, so that point still fails. The solution is written out and the transient runs with nodesets on every node of
  it (361 nodes), from which its operating point solves at once.
- **Slow 125 C.** With the guesses alone the vco bench at slow met pushing and needed no DC start.

At tt -40 C STARTUP sits at 0.63 V in operation (0.06 V at 27 C), because MS2 sinks little with
NREF at 0.62 V, so MS3 is not fully released there. Its current into PREF was not measured.

### Bench runs on the compensated cell

v2i bench (`signoff sim signoff/atrevo.toml v2i --corner C`, cells of 8c6ae63, benches of
e8e4d34): both rows met at every corner.

| corner | peaking, dB (code 1, code 6) | bandwidth, MHz (code 1, code 6) | pole, MHz (code 1, code 6) |
|---|---|---|---|
| tt | 0.00, 0.00 | 77.9, 103.8 | 18.9, 21.7 |
| slow | 0.00, 0.00 | 49.0, 67.3 | 11.9, 14.6 |
| fast | 0.88, 0.00 | 111.4, 141.8 | 39.5, 33.7 |

vco bench (`signoff sim signoff/atrevo.toml vco --corner C --samples 0`, cells of 8c6ae63; slow
with the guesses of e8e4d34 and no DC start, tt and fast with the benches of 257289b). The first cut's figures are those
of the README's vco tables. At slow no point needed the DC start, and at tt -40 C the three first
points each needed it (its op alone solved them) and every other point was reached from them. At
fast 125 C most points needed it. There the 1.6 GHz point (VCTRL 0.771 V) still failed with the
benches of 257289b, whose DC sweep took 43 mV steps, so that run exits with an error and its
figures do not count. The rerun with the 10 mV steps of c1f18b5 (`--at temp=125`) gave the same figures and
failed at the same point, its DC sweep stopping at 0.761 V, so fast 125 C has no counted figure.
That point is the open part of the start.

| corner | code | f(0.6 V), f(1.8 V), GHz | KVCO, GHz/V | pushing, GHz/V | first cut: f(0.6 V), f(1.8 V), KVCO, pushing |
|---|---|---|---|---|---|
| tt 27 C | 3 | 1.347, 3.070 | 1.511 | 0.025 | 1.348, 3.072, 1.510, 0.026 |
| tt -40 C | 3 | 1.386, 3.249 | 1.703 | 0.035 | 1.386, 3.251, 1.702, 0.036 |
| tt 125 C | 4 | 1.423, 3.225 | 1.487 | 0.064 | 1.425, 3.228, 1.487, 0.064 |
| slow 125 C | 5 | 1.401, 3.102 | 1.337 | 0.103 | 1.403, 3.103, 1.336, 0.104 |
| slow -40 C | 5 | 1.531, 3.523 | 1.770 | 0.318 | 1.532, 3.523, 1.771, 0.318 |
| fast -40 C | 1 | 1.627, 2.861 | 1.554 | 0.014 | 1.628, 2.864, 1.553, 0.015 |
| fast 125 C | 2 | 1.499, 2.900 | 1.381 | 0.072 | 1.499, 2.903, 1.380, 0.073 |

The worst drift figures (f(0.6 V), f(1.8 V)) are 1.377 and 2.934 GHz at tt, 1.448 and 3.102 GHz at
slow and 1.627 and 2.769 GHz at fast (first cut 1.377 and 2.936, 1.450 and 3.103, 1.628 and 2.772).
kvco, kvco_typical, drift_reach_low, drift_reach_high and pushing are met as with the first cut,
and range_high at every corner and temperature but fast 125 C, whose figures match the first cut
but do not count yet. kvco_temperature_ends is missed at tt -40 C and slow -40 C, range_low at
fast -40 C and ring_top_slow at slow 125 C, as before and by the same margins.

At a temperature end the rows judge only f(0.6 V), f(1.8 V) and KVCO at 2.5 GHz, so since ecb0d36
the vco bench runs the curvature points (1.6 and 2.8 GHz) and the forced code only at the corner
temperature, as it already did for the mismatch samples. The fast 125 C run then no longer
simulates the 0.771 V point (`signoff sim signoff/atrevo.toml vco --corner fast --at temp=125
--samples 0` on ecb0d36: code 2, f(0.6 V) 1.499, f(1.8 V) 2.900 GHz, KVCO 1.381 GHz/V, pushing
0.072 GHz/V, 13 sessions, 368 s of CPU, exit 0). The operating point at that point is still not
solved, and it stays open here.

The vco bench at tt with its eight mismatch samples (`signoff sim signoff/atrevo.toml vco --corner
tt`, cells of 8c6ae63, samples 1 to 4 with the benches of 257289b and 5 to 8 with those of c1f18b5)
gave the tt figures above. Not every sample solves its operating point:

| sample | code | f(0.6 V), f(1.2 V), f(1.8 V), GHz | KVCO, GHz/V |
|---|---|---|---|
| 1 | 4 | 1.587, 2.736, 3.682 | 1.844 |
| 2 | 4 | 1.591, 2.675, 3.613 | 1.767 |
| 3 | 4 | failed at every point | |
| 4 | 4 | 1.597, 2.716, 3.649 | 1.798 |
| 5 | 4 | failed, 2.621, 3.555 | none, 2.5 GHz lies below the solved points |
| 6 | 3 | 1.359, 2.240, 3.133 | 1.545 |
| 7 | 4 | 1.515, 2.662, 3.615 | 1.836 |
| 8 | 3 | failed at every point | |

In samples 3, 5 and 8 the failed points also failed the DC start, whose op stopped with "timestep
too small" in ptat_bias's Q1a, so these are starts of the sensor's bias core under mismatch that
the V2I's guesses and the DC start do not mend. The sensor bring-up notes trace them to Newton's
start in the self-heating nodes, not to the circuit, and the DC start's last try with self-heating
off mends them (every sample solved on 97ebf08).

model bench (`signoff sim signoff/atrevo.toml model --corner C`, cells of 8c6ae63). The V2I pole
and peaking are the v2i bench's method at the code and VCTRL of each tuning point.

| figure | tt | slow | fast |
|---|---|---|---|
| code | 3 | 5 | 1 |
| VCTRL at 1.6 and 2.8 GHz, V | 0.827, 1.606 | 0.719, 1.553 | outside, 1.760 |
| V2I pole at 1.6 and 2.8 GHz, MHz | 94.3, 20.9 | 33.0, 14.3 | , 46.2 |
| V2I peaking at 1.6 and 2.8 GHz, dB | 6.96, 0.00 | 2.59, 0.00 | , 1.06 |
| bw at 1.6 and 2.8 GHz, MHz | 1.704, 1.696 | 2.115, 1.539 | , 1.770 |
| pm at 1.6 and 2.8 GHz, deg | 62.4, 61.8 | 61.0, 61.6 | , 62.1 |
| lock_us | 7.35 | 7.42 | 7.50 |
| lor_periods | 4.26 | 4.35 | failed |
| relock_us | 3.58 | 3.93 | |

These are the figures of the CI run of 6512142 at tt and slow. At fast 1.6 GHz lies below code 1's
curve, and the real-number loop's REF-stop case failed at 5.780 us on a CLKOUT pulse of 172.3 ps
against a 443.8 ps period, so the bench exits with an error there. The V2I peaks 6.96 dB at tt
and 2.59 dB at slow at the 1.6 GHz point (VCTRL 0.83 and 0.72 V), where the pMOS input pair
works alone. The rows take the peaking at 1.4 V only, so they do not see it, and the loop model
takes only the pole (94.3 MHz at tt, against a crossover of 1.09 MHz), not the peaking.

## Code table

After its two AC sweeps the v2i bench solves the same deck's DC operating point at each code from
1 to 6 with VCTRL 1.4 V, the code sources altered between points, and divides each tail current by
code 3's. The design ratios are the conductance ratios of R1 to R6 (0.720, 0.833, 1, 1.200, 1.440
and 1.728), which the compensation current follows. The row v2i_code_table holds the largest
deviation from them within 5 %. X is guessed at VCTRL in this deck, because with the sweep decks'
1.2 V guess the point of code 4 at fast failed.

| corner | tail current, uA (codes 1 to 6) | error, % (codes 1 to 6) | code_table_err_pct | run time, s |
|---|---|---|---|---|
| tt, 27 C | 168.84, 195.21, 234.60, 278.49, 334.54, 398.82 | -0.04, -0.11, 0, -1.08, -0.97, -1.62 | 1.622 | 15 |
| slow, 125 C | 150.39, 173.89, 208.98, 247.14, 296.89, 353.97 | -0.05, -0.11, 0, -1.45, -1.34, -1.98 | 1.977 | 27 |
| fast, -40 C | 189.34, 218.89, 263.14, 312.89, 376.31, 449.31 | -0.06, -0.14, 0, -0.91, -0.69, -1.19 | 1.187 | 77 |

These are the runs `signoff sim signoff/atrevo.toml v2i --corner C -j 1` on 9e9d541, with the
cells built from that commit. The run time is the whole bench, both sweeps included. The row is met
at every corner. Codes 4 to 6 fall short of their ratios by up to 2 %, and most at slow, so the
bench's figure is always code 6's. At fast every point of the table failed gmin stepping and
solved by source stepping.

The same runs gave the peaking and bandwidth of the earlier bench runs on 8c6ae63 to the digits
shown there: 0.00 and 0.00 dB with 77.9 and 103.8 MHz at tt, 0.00 and 0.00 dB with 49.0 and 67.3
MHz at slow, and 0.88 and 0.00 dB with 111.4 and 141.8 MHz at fast (codes 1 and 6). v2i_peaking
and v2i_bandwidth are met at every corner.

With the fault v2i_code_bits_swapped (bits 0 and 1 crossed where vco_core instantiates the V2I)
codes 1 and 2 trade places, as do 5 and 6, and the table gives 18.05 % at tt, 17.78 % at slow and
18.58 % at fast.
