# Loop model and model bench

The loop model (model/loop.py) is the linear phase-domain model of the charge-pump loop. The model
bench (benches/model.py) measures every block it needs on transistors at the corner and runs the
model at 1.6 and 2.8 GHz, where the bandwidth and phase-margin rows are judged. Its figures come
from the model, fitted to schematic runs at the same corner.

## Equations

| block | transfer |
|---|---|
| detector and pump | KPD / 2 pi (A/rad), KPD the charge per REF cycle per second of phase error measured near lock |
| filter | Z(s) = (1 + s RZ C1) / (s (C1 + C2) (1 + s RZ C1 C2 / (C1 + C2))) |
| V2I | H(s) = 1 / (1 + s / wp) |
| VCO | 2 pi KVCO R(s) / s, R(s) = (1 - b s tau) / (1 + s tau) the ring's lag behind its tail current |
| divider | 1 / N, N = 32 |
| REF sampling | exp(-s Tref / 2) |
| open loop | G(s) = (KPD / 2 pi) Z(s) (2 pi KVCO) H(s) R(s) exp(-s Tref / 2) / (N s) |
| closed loop, REF to output | N G / (1 + G) |
| VCO noise to output | 1 / (1 + G) |
| pump noise current to output phase | Z(s) 2 pi KVCO H(s) R(s) / (s (1 + G)) |
| RZ noise voltage to output phase | (C1 / (C1 + C2)) / (1 + s RZ C1 C2 / (C1 + C2)) 2 pi KVCO H(s) R(s) / (s (1 + G)) |

The crossover is where |G| falls through 1, and the phase margin is 180 degrees plus the phase of
G there. The phase is summed from its terms (two integrators, the zero, the filter pole, the V2I
pole and the delay), so it never wraps. The bandwidth is the first frequency at which the closed
loop falls to 1/sqrt(2) of N. Both searches run on a grid of 200 points a decade from 1 kHz to
1 GHz and are refined by 60 bisection steps.

The tests hold the model to the type-2 second-order loop (no C2, no delay, no V2I pole), whose
natural frequency, damping, crossover, bandwidth and margin are known in closed form, to 1e-6. The
delay must cost exactly wc Tref / 2 of margin in that loop.

## Bench

At each corner the bench runs, one ngspice process at a time:

| step | deck | result |
|---|---|---|
| code | the sensor capture of the vco bench | code at the corner |
| tuning | the vco bench's sweep (ptat_bias, vco_core, div2_hbt load), 0.6, 1.2 and 1.8 V, then the search for 1.6 and 2.8 GHz and the points 50 mV either side | VCTRL and KVCO at each frequency |
| pump | cp with IZTC from ptat_bias, UP, DN, their complements and PRESET at VDDA or ground through 1 kohm, VCTRL swept 0.4 to 2.0 V by DC with the pump idle, UP held, DN held and PRESET held | ICP up and down at each VCTRL, idle current taken out; VPRE and the replica buffer's output resistance from the line through the PRESET current within 30 mV of its zero |
| detector gain | pfd, both lvlshift and cp with IZTC from ptat_bias, REF and FB through 100 ohm with FB 10 ps either side of REF, VCTRL held at each point, 4 ps step | kpd, the charge per REF cycle per second of error, and its ratio to ICP (printed only, phase detector and pump notes); the offset, where the line through the two charges crosses zero; the reset width, the pulse at the pfd output of the input that came last |
| filter | lpf driven by an AC source at each VCTRL, 1 kHz to 100 MHz, 20 points a decade | RZ, C1, C2 fitted to Z, worst error at most 1% |
| V2I | the v2i bench's AC run at the code and each VCTRL | pole_mhz, the single pole with the same lag at 2 MHz |
| model | Tref from 50 and 87.5 MHz | crossover, margin, bandwidth |

Every tuning point passes the vco bench's own check that the ring has settled (the period over the
first and second half of the measured cycles within 1%). The fits are written to model_fits.json in
the run folder. A missing point, fit or pole stops the figures of that frequency and the bench exits
with 1. A real-number case that fails its scenario leaves only its own figure out (real-number loop
notes), as a frequency beyond the curve's ends does.

## Results

The figures below are from `signoff sim signoff/atrevo.toml model --corner CORNER` with the cells of
commit 257d67b (schematic with wire loads, V2I with Miller compensation, its power-down and the
Miller precharge), through the model.

| figure | tt 27 C | slow 125 C | fast -40 C | limit |
|---|---|---|---|---|
| code | 3 | 5 | 1 | |
| VCTRL at 1.6 and 2.8 GHz, V | 0.828, 1.610 | 0.686, 1.502 | off the curve | |
| KVCO at 1.6 and 2.8 GHz, GHz/V | 1.443, 1.418 | 1.699, 1.266 | | |
| ICP up and down at 1.6 GHz, uA | 33.10, 33.08 | 30.34, 30.17 | | |
| ICP up and down at 2.8 GHz, uA | 33.09, 33.09 | 30.31, 30.34 | | |
| RZ, kohm | 4.687 | 5.254 | | |
| C1, C2, pF | 120.52, 4.830 | 132.57, 5.312 | | |
| V2I pole at 1.6 and 2.8 GHz, MHz | 95.3, 20.96 | 31.96, 14.15 | | |
| V2I peaking at 1.6 and 2.8 GHz, dB | 6.97, 0 | 2.41, 0 | | |
| V2I -3 dB bandwidth at 1.6 and 2.8 GHz, MHz | 61.2, 93.3 | 49.6, 66.5 | | |
| crossover at 1.6 and 2.8 GHz, MHz | 1.093, 1.074 | 1.281, 0.975 | | |
| closed-loop peaking at 1.6 and 2.8 GHz, dB | 1.60, 1.63 | 1.25, 1.52 | | |
| bw_1g6_mhz | 1.702 | 2.174 | not measured | 1.2 to 3.0 |
| bw_2g8_mhz | 1.688 | 1.570 | not measured | 1.2 to 3.0 |
| pm_1g6_deg | 62.45 | 60.79 | not measured | at least 55 |
| pm_2g8_deg | 61.80 | 61.53 | not measured | at least 55 |

The pump's mismatch is at most 0.6% (slow, 1.6 GHz) and ICP RZ moves from 0.155 V (tt) to 0.159 V
(slow). The filter's zero and pole are 0.282 and 7.31 MHz at tt, 0.229 and 5.93 MHz at slow.

- **V2I at the low end of VCTRL.** At the 1.6 GHz point (VCTRL 0.828 V at tt, 0.686 V at slow) the
  V2I now peaks 6.97 dB at tt and 2.41 dB at slow, past its 1 dB aim, while the v2i bench's own rows
  are judged at VCTRL 1.4 V only. The single pole does not carry that peaking. The same loop with the
  V2I's measured complex response in place of the pole (worked from the saved AC data of the slow
  run, outside the bench) gives 60.80 deg and 2.19 MHz at 1.6 GHz and 61.28 deg and 1.54 MHz at
  2.8 GHz, so the margins hold with the peaking in.
- **fast.** Code 1 gives 1.627 to 2.748 GHz over 0.6 to 1.8 V, so neither 1.6 nor 2.8 GHz is on the
  tuning curve, and pump, filter, V2I and model are not run. The four rows have no figure there
  until the range rows are met at fast.

With the cells of 6aa9b82 (before the Miller precharge) the same runs gave pm_1g6_deg 56.97 at tt
and 52.50 at slow, a miss. The V2I at the 1.6 GHz point then sagged rather than peaked: at slow it
was 0.78 dB down by 2 MHz and 2.7 dB by 5 MHz, with 16.5 degrees of lag at 2 MHz (equivalent pole
6.7 MHz, bandwidth 5.7 MHz). The measured response in place of the pole gave 52.3 deg there, so
that miss was real. The cells of 553e29d and 830947c gave 52.71 and 52.66 deg at slow.

An earlier run at commit b7eea30, with the first-cut V2I (150 fF from its gate to VDDA), gave at
slow bw_1g6_mhz 2.107, bw_2g8_mhz 1.453, pm_1g6_deg 62.3 and pm_2g8_deg 65.1, with V2I poles of 96
and 172 MHz but 4.3 and 7.6 dB of peaking, which a single pole does not carry. At tt that V2I led
by 0.7 degrees at 2 MHz, so no pole was found and no figure was printed. Fast was off the curve
as above.

## Time-domain response

The loop bench compares the model with the transistor loop on the response to a REF phase step, so
the model also gives that response in time (Loop.step_response), from the same parameters. The
loop starts in lock with every deviation at zero, and REF is stepped late from its first edge on.
Each REF cycle the pump drives a current pulse into the filter: ICP down from FB's edge to REF's
when FB comes first, ICP up from REF's edge to FB's when REF comes first. The filter (RZ in series
with C1, beside C2), the V2I pole and the integral of the VCO's frequency form a linear system
whose pump current is held between edges, so it is propagated exactly by its matrix exponential.
FB's k-th edge falls where the divided phase reaches k cycles, at t = k Tref - (KVCO Tref / N)
times the integral of the V2I output, and is found by bracketed Newton steps to 1e-18 s. The REF
period is twice the sampling delay. The result is FB minus REF at each REF edge, the quantity that
lockcheck.step_response takes from the stepped and plain transistor runs.

We checked the time-domain loop against the frequency-domain one on a loop of 0.39 MHz
bandwidth (FREF / 200). Its response at edge k matches the inverse transform of the closed loop
without the sampling delay, read at (k + 1/2) Tref, within 0.05% of the step. Against the closed
loop with its delay, read at (k + 1) Tref, it is 0.6% of the step off, and 2.6% at the typical
loop's 1.74 MHz. The pump's charge lands at each edge, half a period ahead of the cycle average
that the sampling delay stands for, so the frequency-domain model is the slower of the two, by an
amount that grows with the bandwidth. The tests hold the first cycle without C2 and V2I pole to its
closed form (FB moves 19.03 ps after a 200 ps step in the typical loop), a doubled KVCO to a doubled
first move, a negative step to the negated response, a late REF to the down current and an early
REF to the up current when the two differ, zero pump current to an FB that stays put, and garbled
steps, cycle counts and a zero REF period to ModelError.

## Bring-up

- **Shunt on the filter node.** With the sweep decks' 1 Gohm shunt on every node, the filter's real
  part at 1 kHz read 14 kohm instead of 4.33 kohm and the fit missed by 0.76%. The filter deck
  drives VCTRL from a voltage source and needs no shunt. Without it the fit misses by 0.006%.
- **Module name.** The benches put their own folder first on the path, so `import model` found this
  bench's script instead of the model's package. The bench imports the package before the benches.

## Real-number loop at the corner's fits

After the loop model, the bench runs the real-number loop with atrevo_ctrl at the corner's fits
(benches/rnm_loop.py, doc/notes/rnm.md) and prints lock_us, lor_periods and relock_us. With the
compensated V2I of 257d67b, `signoff sim signoff/atrevo.toml model` on the cells of commit 6512142
gave lock_us 7.35 and 7.42, lor_periods 4.26 and 4.35, and relock_us 3.58 and 3.93 at tt and slow.
The first run at tt stopped on the fits record, whose NumPy values the models could not read, and
they are now written as plain floats. The V2I is back at its first cut (V2I notes, "Held back from
the merged cells"), with which the tt run stops at the V2I pole as in the first runs above, so
these figures are not produced at tt by the committed cells.

## Fits at each corner

The real-number loop takes every block figure that the bench measures at the corner: the tuning
curve at the captured code, the pump currents, the filter, the divider's FB and VCO/8 latencies,
the detector's reset width and offset, and VPRE with the replica buffer's output resistance. The
design values of benches/logic.py are left only for the detector's clock-to-output delay and
phase-error window, the sensor's timing and the output gate. The real-number pump keeps the DC
current, not the gain of the held-VCTRL deck (phase detector and pump notes).

The figures are from `signoff sim signoff/atrevo.toml model --corner C` on the cells of 65f7362,
schematic, each the mean of the 1.6 and 2.8 GHz points (fast has the 2.8 GHz point alone, since
1.6 GHz lies below its curve).

| fit | tt 27 C | slow 125 C | fast -40 C |
|---|---|---|---|
| code | 3 | 5 | 1 |
| VPRE | 1.397 V | 1.327 V | 1.467 V |
| buffer output resistance | 3.91 kohm | 5.52 kohm | 2.94 kohm |
| reset width | 191 ps | 255 ps | 144 ps |
| detector offset, REF ahead | -0.57 ps | 5.90 ps | -6.53 ps |
| detector gain, held VCTRL | 1.74, 1.85 | 1.78, 1.90 | 1.88 |
| FB latency | 1005 ps | 1235 ps | 754 ps |
| VCO/8 latency | 736 ps | 896 ps | 561 ps |
| lock_us | 7.48 | 7.58 | 7.33 |
| lor_periods | 4.25 | 4.34 | 4.12 |
| relock_us | 3.60 | 2.73 | 3.71 |
| ngspice CPU of the bench | 352 s | 582 s | 327 s |

VPRE follows 0.56 VDDA through the kit's supply corners (1.33 V at slow, 1.47 V at fast), as the
divider RP1 and RP2 of cp sets it.

## Fault on a model row

The planted fault lpf_zero_resistor_third draws the zero resistor RZ of lpf at a third of its
length (12 instead of 36 um on the filter of its first runs).
RZ falls to a third of its value, and with it the loop's damping, while ICP, KVCO and C1 stay as
they are. The margin falls by about 30 degrees and the bandwidth by 40 to 50 % at every corner.
Its entry in signoff/atrevo.toml judges bw_2g8, the bandwidth row with a figure at every corner
(fast has no 1.6 GHz point). pm_2g8 fails with it by more than 25 degrees. No block bench judges
the filter's elements, so the model bench is the only place where this fault shows.

The fault's runs cloned the worktree at cf64a0f with the real-number loop's misses left out one
figure at a time, ran `make cells`, applied the patch with `git apply`, ran `make cells` again and
then `signoff sim signoff/atrevo.toml model --corner fast` and `--corner tt,slow -j 2`.

| figure | tt, fault | slow, fault | fast, fault | limit |
|---|---|---|---|---|
| rz_2g8_kohm | 1.586 | 1.772 | 1.419 | |
| bw_2g8_mhz | 0.936 | 0.835 | 1.052 | 1.2 to 3.0 |
| pm_2g8_deg | 29.40 | 29.31 | 28.15 | at least 55 |
| bw_1g6_mhz, pm_1g6_deg | 0.912, 28.81 | 0.946, 32.97 | no point | |
| closed-loop peaking at 2.8 GHz, dB | 6.77 | 6.77 | 7.10 | |
| lock_us, lor_periods, relock_us | 8.47, 4.07, 6.53 | 8.00, 4.09, 7.35 | 11.34, none, 8.26 | |
| CPU of the run, s | 442 | 658 | 446 | |

At fast the real-number case rnm_ref_stop_50m found LOR after 4.03 REF periods but did not lock
again within 20 us of REF's return at 50 MHz, so the case failed and lor_periods has no figure.
Before the bench left out only that figure, the whole bench exited with 1 there, bw_2g8 had no
figure at fast and the fault check failed in the clean-clone run of cf64a0f.

With the filter placed for the temperature ends (below) the patch draws RZ at 15.3 instead of
45.8 um. Its runs cloned the commit before that filter, copied the new lpf source, schematic and
patch into the clone, ran `make cells`, applied the patch, ran `make cells` again and then
`signoff sim signoff/atrevo.toml model -j 2`, stopped once the three corners had their loop
figures (fast before its real-number loop):

| figure | tt, fault | slow, fault | fast, fault | limit |
|---|---|---|---|---|
| rz_2g8_kohm | 2.012 | 2.251 | 1.800 | |
| bw_2g8_mhz | 1.032 | 0.931 | 1.151 | 1.2 to 3.0 |
| pm_2g8_deg | 35.79 | 35.73 | 34.30 | at least 55 |
| bw_1g6_mhz, pm_1g6_deg | 1.004, 35.12 | 1.064, 39.74 | no point | |
| closed-loop peaking at 2.8 GHz, dB | 5.43 | 5.39 | 5.73 | |
| lock_us, lor_periods, relock_us | 9.83, 4.09, 5.99 | 6.81, 4.11, 5.76 | not run | |

## Bench cost

A [[fault]] reruns its bench at every corner, so with the fault above the model bench runs twice
in CI. On f7cbb0c the bench took 268 s of CPU at tt and 489 s at slow, run here one corner at a
time beside other jobs. The decks took these wall times (from each deck's writing to its log's last
line):

| deck | tt, s | slow, s |
|---|---|---|
| sensor capture | 20 | 25 |
| tuning search at 1.6 and 2.8 GHz, 12 transients | 85 | 83 |
| 2.5 GHz point and its slope points, 3 transients | 23 | 27 |
| pushing, 3 transients (the first one at the corner's VDDA again) | 24 | 40 |
| detector gain deck | 47 | 49 |
| divider latencies at 1.6 and 2.8 GHz | 38 | 54 |
| pump, filter and V2I decks, twice the pump and filter | 8 | 10 |
| kick transient | | 209 |
| swing sensitivity, two transients | | 19 |
| noise decks and pump on-time | | 15 |

These changed:

- **Tuning points.** The window's ends and middle still run at the vco bench's 5 ps and 8.5 ns.
  Every later point runs at 50 steps a cycle of the frequency that the curve measured so far
  gives there, with 10 % to spare, and measures 12 cycles of it (at most the vco bench's 6 ns).
  Points within two slope steps of each other share the shortest step and the longest run, so the
  two slope points of a target differ in VCTRL alone. A point beyond the measured curve has no
  prediction and keeps the vco bench's step with its neighbours. In the first fast run the upper
  slope point of 2.8 GHz (1.81 V) ran at 5 ps and the lower one at 6.7 ps, and KVCO came out 2.1 %
  high (1.576 against 1.542 GHz/V). The ring's frequency reads 0.1 to 0.15 % lower at the coarser
  step (1.5326 against 1.5349 GHz at 0.7805 V, tt), which is common to both slope points.
- **Pushing.** The two moved supplies now start from an operating point at the corner's VDDA
  instead of a transient there, whose frequency the sweep already holds. A point that fails runs
  again in the vco bench's way.
- **Divider latencies.** The divider runs 36 ring cycles after settling instead of 48. FB toggles
  every 16 ring cycles, so the run still holds a rising and a falling FB edge.
- **Pump at 2.5 GHz.** The jitter part reads the pump deck's DC sweep at the 2.5 GHz VCTRL instead
  of running the same sweep again.
- **Kick transient on KLU.** On the saved slow deck KLU gave the same ISF (mean -2.578e10 against
  -2.568e10 rad/C, rms 2.126e13 rad/C for both, tail rms 7.245e12 against 7.246e12) in 123 s of CPU
  on a machine loaded with 14 ngspice runs, where the sparse solver had taken 209 s with fewer
  beside it. Its operating point passes singular-matrix warnings before gmin stepping solves it,
  so the sparse solver runs the deck again where KLU fails.

These were tried and left as they were:

- **Detector gain deck.** With a 10 ps step kpd moved from 57.69 to 49.63 uA and the offset by
  1.6 ps at tt, and with 25 ps kpd was 60.63 and 53.22 uA against 57.69 and 61.36. A 4 ps grid of
  breakpoints around each edge with 50 ps elsewhere gave kpd 1 to 2 % low (57.01 and 60.09 uA) for
  60 to 75 % of the CPU. The deck stays at 4 ps.
- **Fewer kicks.** The ISF of the slow run read from every other kick has an rms within 3 % but a
  mean up to four times off (-1.08e11 against -2.57e10 rad/C), and flicker noise is converted
  through that mean, so the 24 and 12 kicks stay.
- **Swing sensitivity.** Its two transients differ by 1.26 % in frequency at slow (VBP 8.0 mV
  lower), and a coarser step alone moves the frequency by 0.1 to 0.15 %. The run at zero current
  is therefore not taken from the sweep's 2.5 GHz point, which now runs at the coarser step, and
  both runs keep the vco bench's step in one deck.

The figures before and after, from `signoff sim signoff/atrevo.toml model --corner C`. Before is
f7cbb0c (fast from the README's model table, whose runs are older). After is fb5106b at tt and slow
(with the KLU kicks of 39f2fea), whose decks c69e118 leaves as they were because every point of
those runs had a prediction, and c69e118 at fast.

| figure | tt before, after | slow before, after | fast before, after |
|---|---|---|---|
| bw_1g6_mhz | 1.704, 1.699 | 2.115, 2.105 | no point |
| bw_2g8_mhz | 1.696, 1.692 | 1.539, 1.535 | 1.770, 1.770 |
| pm_1g6_deg | 62.45, 62.45 | 61.03, 61.07 | no point |
| pm_2g8_deg | 61.80, 61.80 | 61.59, 61.60 | 62.1, 62.11 |
| kvco_1g6_ghz_v, kvco_2g8_ghz_v | 1.445, 1.424; 1.441, 1.421 | 1.661, 1.245; 1.655, 1.242 | 1.542 (fault run); 1.542 |
| lock_us | 7.48, 7.42 | 7.58, 7.89 | 7.33, 7.33 |
| lor_periods | 4.25, 4.25 | 4.34, 4.33 | 4.12, 4.12 |
| relock_us | 3.60, 3.38 | 2.73, 2.78 | 3.71, 3.71 |
| rj_ps | | 39.53, 39.59 | |
| supply_jitter_pp_ps | 62.58, 62.05 | 280.4, 281.7 | 33.0, 31.26 |

Bandwidth and margin stay within 0.5 % and random jitter within 0.2 %. The detector, divider and
V2I fits move by less than 1 % (the V2I pole at 1.6 GHz, tt, by 0.86 %), yet relock_us at tt moves
by 6 % and lock_us at slow by 4 %, so the real-number loop's times are that sensitive to its fits.

On f7cbb0c the fast run gives the same loop figures (bw_2g8_mhz 1.770, pm_2g8_deg 62.11, relock_us
3.71) and supply_jitter_pp_ps 33.01, so at fast only the pushing figure moves. CPU of the whole
bench, each pair run side by side at the same time: tt 307 s before and 264 s after (fb5106b), fast
255 s before and 243 s after (c69e118). The slow run after took 444 s on a machine loaded with
about 14 ngspice runs, against 489 s before with fewer beside it, so slow has no fair pair yet. The
fault at fast on c69e118 (patched copy, `make cells`) gives bw_2g8_mhz 1.070 and pm_2g8_deg 29.91 in
243 s of CPU, the same as on f7cbb0c.

The tuned tuning points (run_length and TunedSweep) now live in the vco bench's module, since the
divider and spur benches search with them too. The model bench runs them unchanged. The model
bench itself was not changed or rerun for this, and its second run under the fault on bw_2g8 stays,
since a bench is not told which rows a fault run reads.

## Loop near lock

The bandwidth and margin rows are computed with the DC pump current and no ring dynamics beyond
KVCO. In lock neither holds. The detector and pump deliver 1.7 to 1.9 times ICP per second of phase
error near lock (the gain deck above, at each point's VCTRL), and the ring's frequency lags its tail
current, because the swing replica must move VBP before the swing settles at the new current.

The bench now measures that lag at each point. A 10 uA step (4 to 7 % of the tail current) is
pushed into the node where the V2I output meets ring_bias, 5 ns into a run of the vco bench's ring
deck, and the frequency of each whole ring period after it is fitted by least squares to the step
response of (1 - b s tau) / (1 + s tau), with each period's frequency taken as that curve's mean
over the period. The model multiplies its open loop by that factor (ring_tau and ring_undershoot
of model.loop.Loop, zero by default), and the time-domain loop refuses a lag. Each point then
prints the loop with the near-lock gain in place of the DC current (figures *_gain), with the lag
alone (*_lag) and with both (*_lock), which is the loop that the chip has in lock. The rows
bw_1g6_lock, pm_1g6_lock, bw_2g8_lock and pm_2g8_lock judge the last.

`signoff sim signoff/atrevo.toml model` on the cells of 9b00649 (tt and slow, and fast run again
after the V2I pole's cool start of 8809219; fast has no 1.6 GHz point):

| figure | tt 1.6 GHz | tt 2.8 GHz | slow 1.6 GHz | slow 2.8 GHz | fast 2.8 GHz |
|---|---|---|---|---|---|
| detector gain near lock, times ICP | 1.744 | 1.857 | 1.782 | 1.900 | 1.879 |
| ring lag tau, ns, and undershoot b | 10.15, 0.271 | 6.32, 0.736 | 13.95, 0.316 | 17.15, 0.288 | 4.13, 0.869 |
| DC model: bandwidth MHz, margin deg | 1.704, 62.4 | 1.711, 61.8 | 2.120, 61.0 | 1.562, 61.6 | 1.784, 62.1 |
| near-lock gain alone | 3.224, 59.5 | 3.471, 57.7 | 4.030, 52.8 | 3.232, 55.5 | 3.589, 60.6 |
| ring lag alone | 1.903, 57.4 | 1.888, 57.5 | 2.460, 52.8 | 1.822, 53.9 | 1.916, 58.9 |
| both (the rows) | 3.648, 51.1 | 3.883, 50.1 | 4.178, 39.3 | 3.465, 42.1 | 4.053, 54.8 |

Both causes cost margin, and the gain near lock also carries the bandwidth past 3 MHz. With both,
every row misses at every corner that has the point.

The fit is a first-order summary of a response that is not first order. The frequency first moves
the wrong way for about 5 ns (at tt and 2.8 GHz to -40 MHz against a final +100 MHz, at slow and
1.6 GHz to -15 MHz against +104 MHz), then rises as an S-curve, and at tt it overshoots by a few
percent. The fitted curve misses single periods by up to 46 MHz in the first 5 ns and by up to
13 MHz later (read off the two runs' periods by hand). Its phase at 2 MHz is 7.9 degrees at tt and
2.8 GHz and 13.1 at slow and 1.6 GHz, set mostly by tau (1 + b), the fitted area between the
response and its final value. That area was not compared with the measured response's, and a
second-order fit and the time-domain loop with the lag are not done.

## The loop placed for the gain near lock

With the gain near lock and the ring's lag the loop missed every bandwidth and margin row (the
table above). The detector's excess gain could not be removed in the pfd (phase detector and pump
notes, four attempts), so the loop is placed for the gain that remains:

- The pump's source and sink mirrors, their cascodes and the steering switches are drawn at half
  size, so ICP is 16.5 uA at tt with the same bias, cascode currents and replica buffer. The
  switches scale with the mirrors, so the switching charge keeps its share of the pulse, and the
  gain near lock stayed at 1.78 to 1.94 times ICP.
- C2 is 4 units (2.41 pF) in place of 8, which moves the filter pole from 7.3 to 14.3 MHz at tt,
  clear of the crossover, for the phase that the ring's lag takes (8 to 13 degrees at slow).

The sizes came from the model with each point's fits from the clean-clone run of 515d2c0, scaling
ICP, RZ, C1 and C2 on a grid. Halving ICP and C2 with C1 and RZ unchanged predicted at least 58.5
degrees at 1.55 to 2.08 MHz. The best of the grid with C1 unchanged (ICP at 0.45 and RZ 10 % up)
gained 0.8 degrees, and C1 at 1.5 times gained about 5 degrees at half as much area again. The model's own figures (bw_* and pm_*) are now those of the loop with the gain
near lock and the lag, the same as the *_lock figures, and the jitter estimate's 2.5 GHz loop
measures both at its own VCTRL.

`signoff sim signoff/atrevo.toml model` on the cells of 7983402 (tt first, then slow and fast):

| figure | tt 1.6 GHz | tt 2.8 GHz | slow 1.6 GHz | slow 2.8 GHz | fast 2.8 GHz |
|---|---|---|---|---|---|
| ICP, uA (2.8 GHz point) | | 16.55 | | 15.15 | 18.20 |
| detector gain near lock, times ICP | 1.776 | 1.864 | 1.775 | 1.912 | 1.860 |
| ring lag tau, ns, and undershoot b | 10.15, 0.271 | 6.32, 0.736 | 13.95, 0.316 | 17.15, 0.288 | 4.13, 0.869 |
| the model, bandwidth MHz, margin deg | 1.586, 61.4 | 1.660, 61.6 | 2.066, 59.3 | 1.662, 58.5 | 1.703, 62.2 |
| DC current, no lag | 0.866, 60.0 | 0.867, 59.6 | 0.970, 64.4 | 0.768, 60.9 | 0.947, 57.6 |
| near-lock gain alone | 1.438, 66.1 | 1.514, 65.7 | 1.727, 67.0 | 1.407, 66.1 | 1.597, 65.4 |
| ring lag alone | 0.909, 57.2 | 0.903, 57.2 | 1.059, 59.9 | 0.828, 56.7 | 0.975, 55.7 |

Every bandwidth and margin row is met where the point exists (fast has no 1.6 GHz point). The
real-number loop keeps the DC current, and with half of it the lock, LOR and relock figures are
7.83, 4.16 and 4.16 at tt, 8.23, 4.21 and 4.34 at slow and 8.55, 4.07 and 4.84 at fast (us,
periods, us). The 2.5 GHz loop of the jitter estimate runs at 1.79, 1.82 and 1.59 MHz, and the
random-jitter estimate at slow is 41.1 ps, of which the swing reference gives 39.6.

The loop bench (`signoff sim signoff/atrevo.toml loop` on the same cells) met every row at every
corner, with step_err_pct 8.24, 11.58 and 10.69 at tt, slow and fast against the model with the DC
current, which its ten-cycle runs follow because they do not start in lock. The settling run
locked after 0.42, 2.52 and 2.48 us.


## Loop rows at the temperature ends

The bandwidth and margin rows hold at every corner, and silicon does not tie the process to a
temperature, so bw_1g6, bw_2g8, pm_1g6 and pm_2g8 are also judged at -40 and 125 C of every corner
(the *_temperature_ends rows), each with the code captured there. signoff runs the model bench in a
folder CORNER_temp_T for each end, the corner's own temperature included, and the bench tells such
a run by its folder as the vco bench does. There it runs the capture, the tuning search and the
pump, gain, filter, V2I and ring-lag decks at both points and the loop model, and leaves out the
divider latencies, the jitter estimate and the real-number loop, which only the corner's own rows
read. The six ends took 5.1 minutes of wall and 22.8 CPU-minutes side by side (172 to 305 s of
ngspice CPU each).

`signoff sim signoff/atrevo.toml model --at temp=-40,125` on the cells of 05fcc9a, and tt 27 C from
`signoff sim signoff/atrevo.toml model --corner tt` on the same cells. Each point gives KVCO in GHz/V,
ICP in uA, the detector gain near lock in times ICP, the bandwidth in MHz and the margin in degrees:

| corner, temperature | code | 1.6 GHz | 2.8 GHz |
|---|---|---|---|
| tt -40 C | 3 | 1.458, 16.4, 1.56, 1.362, 61.05 | 1.621, 16.4, 1.74, 1.695, 62.44 |
| tt 27 C | 3 | 1.445, 16.5, 1.78, 1.586, 61.43 | 1.436, 16.5, 1.86, 1.660, 61.61 |
| tt 125 C | 4 | 1.614, 16.6, 1.81, 1.933, 60.29 | 1.415, 16.6, 2.00, 1.868, 60.32 |
| slow -40 C | 4 | 1.699, 14.9, 1.69, 1.866, 60.12 | 1.369, 14.9, 1.77, 1.508, 60.96 |
| slow 125 C | 5 | 1.664, 15.2, 1.78, 2.066, 59.35 | 1.262, 15.1, 1.91, 1.662, 58.49 |
| fast -40 C | 1 | no point | 1.555, 18.2, 1.86, 1.703, 62.23 |
| fast 125 C | 2 | **0.860**, 18.4, 1.89, **1.085**, **54.57** | 1.338, 18.4, 2.08, 1.776, 60.38 |

Fast 125 C misses both 1.6 GHz rows. Its 1.6 GHz point sits low on code 2's curve (VCTRL 0.816 V),
where KVCO is half of the other points', and the crossover (0.70 MHz) lies at only twice the
filter's zero (0.34 MHz), so the margin falls with the bandwidth. The ring's lag there is a slow
16.0 ns with almost no undershoot (-0.026).

At tt -40 C the capture gives code 3, which meets both rows. A part can capture code 2 there,
since the detector sits 0.08 code above that threshold (sensor notes). A hand run of the bench at
tt -40 C with the captured code replaced by 2 (same cells) put 1.6 GHz at VCTRL 1.002 V with KVCO
1.222 GHz/V and a gain near lock of 1.58 times ICP; 2.8 GHz lies above code 2's curve (2.744 GHz at
1.8 V), and the V2I pole was not fitted, because the V2I's response leads by 0.58 degrees at 2 MHz
there. The model with that point's fits and the V2I pole of code 3 (155 MHz) or none gives 1.158 or
1.151 MHz and about 60 degrees, so code 2 misses bw_1g6 at tt -40 C too. Such a part also misses
range_high, which waits for the 4-bit code (kvco_temperature_ends).

## The filter placed for the temperature ends

Across the points that the rows name, KVCO at 1.6 GHz runs from 0.860 GHz/V (fast 125 C, code 2)
to 1.699 (slow -40 C) and the gain near lock from 1.56 to 2.08 times ICP, so the bandwidth spreads
by a factor of 1.9 against the rows' 2.5. The 16.5 uA pump and its filter put the whole spread
low, 1.085 to 2.066 MHz. The filter was placed again from the fits of the seven runs above (the six
ends and tt 27 C), scaling the near-lock pump current, RZ, C1 and C2 on a grid in the loop model and
taking the sizes whose worst point lies furthest inside its bounds, each bound as a fraction of its
limit:

| scaled | best worst slack | bandwidth, MHz | least margin, deg |
|---|---|---|---|
| RZ 1.27, C1 112 of 128 units, C2 2 of 4 units | 8.6 % | 1.308 to 2.741 | 59.7 |
| RZ 1.27, C1 116 units, C2 2 units (drawn) | 8.2 % | 1.299 to 2.736 | 60.0 |
| ICP 1.20, RZ 1.075, C2 at 0.375 | 9.1 % | 1.326 to 2.725 | 60.0 |
| ICP 1.15, RZ 1.10, C2 at 0.5 | 8.5 % | 1.302 to 2.701 | 59.8 |
| ICP 1.30, C2 at 0.5 | 6.3 % | 1.362 to 2.803 | 58.5 |

Every choice leaves about 8 to 9 % at both ends of the window, since the spread of KVCO times the
gain sets it. Raising RZ keeps the pump, whose current the icp rows and the detector's gain near
lock were placed at, and costs no area; C2 at 2 units moves the filter's pole from 14 to 22 MHz at
tt, which pays for the margin that the higher crossover loses to the ring's lag and the sampling
delay. RZ is drawn 45.8 um long (5.95 kohm fitted at tt), C1 116 units (109.2 pF) and C2 2 units
(1.21 pF).

`signoff sim signoff/atrevo.toml model` on the drawn sizes, every corner and both ends (KVCO in
GHz/V, gain near lock in times ICP, bandwidth in MHz, margin in degrees):

| corner, temperature | code | 1.6 GHz | 2.8 GHz |
|---|---|---|---|
| tt -40 C | 3 | 1.458, 1.56, 1.685, 65.07 | 1.621, 1.74, 2.137, 65.50 |
| tt 27 C | 3 | 1.445, 1.78, 1.996, 64.63 | 1.436, 1.86, 2.100, 64.60 |
| tt 125 C | 4 | 1.614, 1.81, 2.507, 62.28 | 1.415, 2.00, 2.411, 62.47 |
| slow -40 C | 4 | 1.699, 1.69, 2.453, 61.58 | 1.369, 1.77, 1.935, 63.45 |
| slow 125 C | 5 | 1.664, 1.78, 2.738, 60.20 | 1.262, 1.91, 2.166, 60.03 |
| fast -40 C | 1 | no point | 1.555, 1.86, 2.098, 66.33 |
| fast 125 C | 2 | 0.860, 1.89, 1.299, 60.37 | 1.338, 2.08, 2.228, 63.84 |

The model met its grid's prediction at both ends (1.299 and 2.738 MHz). Every bandwidth and margin
row is met where its point exists; fast -40 C still has no 1.6 GHz point (range_low). The crossover
runs from 0.85 MHz (fast 125 C, 1.6 GHz) to 1.46 MHz, against the zero at 0.20 to 0.30 MHz and the
pole at 18 to 28 MHz. In the same run the real-number loop gives lock, LOR and relock of 7.80, 4.22
and 4.17 at tt, 8.32, 4.30 and 3.08 at slow and 7.64, 4.10 and 4.08 at fast (us, periods, us), and
the random-jitter estimate at slow is 35.8 ps (swing reference 34.5, V2I and bias 7.7, ring 5.7,
RZ 1.3, pump 0.3). The 2.5 GHz loop of the jitter estimate runs at 2.29, 2.39 and 1.95 MHz.

Checked by hand on the same cells, outside the bench:

- **Code 2 at tt -40 C.** The forced-code run of the section above, repeated, gives the model with
  that point's fits and code 3's V2I pole (or none) 1.408 (1.397) MHz and 64.8 (65.2) degrees at
  1.6 GHz, against about 1.15 MHz before.
- **Relock at 50 MHz.** The real-number loop at fast's fits, with a 50 MHz REF that stops for 10 us
  and returns at the long-loss case's phase (a script around benches/rnm_loop.py that replaces its
  cases with that one), locked 14.98 us after REF's return, and 17.62 us with the former filter put
  back into the same fits (RZ scaled by 0.787, C1 by 128/116, C2 by 1.995). The relock row's case
  runs at 78.125 MHz after a 40 us loss.

The spur bench on the same cells (`signoff sim signoff/atrevo.toml spur`) gives -73.92 dBc at slow
(-79.4 before) and -72.95 to -60.36 dBc over its eight mismatch samples (-78.49 to -65.9), since
half of C2 passes more of the pump's ripple to VCTRL; the row allows -35.
