# loop bench bring-up

The loop bench (benches/loop.py) runs per corner the sensor capture, a fit of the ring frequency
against its tail current, a 400-cycle settling run with the ring and dividers replaced by the
behavioural phase integrator, a 200 ns open-loop hold of the whole atrevo_pll on transistors, ten
REF cycles of it in lock with and without a 10 ps reference phase step, and the measurements that
fit the loop model at the settled VCTRL, whose response to the same step gives step_err_pct. Every
deck takes IZTC from the real ptat_bias.

## Whole loop on transistors

The operating point of the whole atrevo_pll does not converge, so the transistor runs start in
four passes.

| pass | start | stimulus | maximum step |
|---|---|---|---|
| xtor_coarse | 20 ns supply ramp, uic, filter nodes at VPRE | PRESET high, EN low, REF low, until ptat_bias starts (400 ns at most) | 500 ps |
| xtor_start | coarse state as .ic with the bias nets solved at VPRE, no uic | the same, 60 ns, then 100 ns at a time (twice at most) until the ring runs | 10 ps, gear |
| xtor_hold | start state as .ic, no uic, filter and bias nets at the VCTRL of 2.5 GHz on the fit | PRESET falls at 0.5 ns, EN low, REF low, 200 ns, state written every ns from 174 to 188 ns | 7 ps, trap |
| xtor_plain, xtor_step | the hold's last state at least 12 ns before REF's first edge | REF at the held ring's period from the settling run's static phase after the hold's last FB edge, EN 2 ns ahead | 7 ps, trap (5.25, then 3.5 ps on a rerun) |

The coarse pass covers the wait for ptat_bias, which took some 8000 of the 15023 points of the
former single 300 ns start pass at 20 ps. It stops once IZTC has fallen 0.4 V below VDDA, which
marks the start of ptat_bias and comes before the ring runs. The bench fails if IZTC has not
fallen by the 400 ns bound. The start pass replaces the bias nets of that state by a DC operating
point of the vco bench's start deck at VPRE and the captured code (start_bias), the VCTRL at which
PRESET holds the filter, so the ring runs from the first nanosecond. It must show the ring running
and FB at ring/32 over its last 48 ns, three FB periods down to a 2 GHz ring. If it does not, the pass is continued from its own saved state (xtor_start1,
xtor_start2), and the bench fails if the last continuation still does not show it. Every start
pass saves every node with `wrnodev`.

The hold restarts the whole loop from the start pass's state with the filter at the VCTRL where the
ring's fit runs at 2.5 GHz (the fit's tail current for 2.5 GHz, and VCTRL between the fit runs' tail
currents) and every bias net from a DC operating point there (bias). After that restart the
open-loop ring settles for hundreds of nanoseconds, so the hold runs 200 ns with EN low. A curve
a + b exp(-t / tau) fitted to its FB periods from 60 ns on gives the FB periods of the next ten
cycles, and REF runs at the middle of their range, within 0.5 % of 12.8 ns or the ten-cycle rows get
no figure. REF's first edge falls after the hold's last FB edge by the settling run's static phase
error (settle_phase_ps), where the pump's net charge is zero, and EN rises 2 ns before it. Both
ten-cycle runs start from the hold's last state at least 12 ns before that edge, because a run
restarted from a saved state runs its ring fast for some 10 ns. The run without the step must keep
every FB period within 2 ps of REF's and every FB edge within 10 ps of REF's plus the static phase
error, or the ten-cycle rows get no figure. The hold and both runs share one step, 7 ps, because
the ring's period moves with the step. The loop model takes the gain deck's charge near lock in
place of the DC pump current and REF's period.

## Ring fit

The fit runs vco_core with the real ptat_bias and v2i and one div2_hbt as the tap load, at four
VCTRL values (1.0, 1.25, 1.5 and 1.75 V). Each value gets its own transient from its own
operating point in one ngspice process (`alter` of the VCTRL source between runs), with no
starting guesses. The ring is started by a 0.3 mA, 0.3 ns current pulse out of one tap. After
10 ns, a 20 ns window is judged in two halves: the ring frequency and the mean tail current of
the halves must agree within 0.3%. A point that does not is rerun with twice the settling time,
twice at most, and the bench fails if it still does not agree. The fitted point is the frequency
and mean current over the whole window. The former fit stepped VCTRL every 25 ns in one run and
measured the last 12 ns of each hold, before the V2I and the ring had settled.


Every deck is its own single-threaded ngspice process, and the bench keeps at most two running.
A pass starts as soon as the passes it needs have finished and been checked, in this order of
preference:

| pass | needs |
|---|---|
| fit, xtor_coarse, start_bias | sensor code |
| bias | fit |
| settle | fit |
| xtor_start | xtor_coarse, start_bias |
| xtor_hold | xtor_start, bias |
| xtor_plain, xtor_step | xtor_hold, settle |
| kvco, pump, filter, gain, v2i | settle |

The fit, bias and settling runs therefore run beside the two start passes and the hold, and the
loop model's measurements fill the slot that the settling run leaves free. The bench prints the CPU and wall time of every pass to
stderr (`# pass`), and once the pass has been checked, a line with its minutes and the figure that it
settled (`# loop settle 4.2 min: VCTRL 1.4002 V, locked after 0.627 us, phase -12.1 ps`). `make main`
follows the bench's command.log while signoff runs and shows these lines. A figure that cannot be read
for that line is named as such and changes nothing that the bench judges.

A pass that stops with "timestep too small" is rerun at a smaller maximum step before the bench
gives up: the settling run at 50 and then 25 ps, the ten-cycle runs at 5.25 and then 3.5 ps, where
their ring no longer runs at the hold's period. The
stopped log is kept as NAME_stopped1.log (and 2). The fit's reruns and the start's
continuations run at once, outside the two slots, while their pass's slot is free.

## Bring-up failures

- **Operating point with ptat_bias and cp.** Every deck that holds ptat_bias together with cp
  (the whole loop, the settling run) fails its operating point with "temperature limiting function
  received NaN" from an npn13G2 and then fails gmin and source stepping. With IZTC from an ideal
  source, or with ptat_bias feeding only v2i and the ring, it converges. The settling and model
  runs therefore start from a 5 ns supply ramp with uic, with VCTRL and the filter's inner nodes
  (the capacitors' own internal nodes included) set by .ic, and close the loop after 24 REF cycles,
  by which time ptat_bias has started.
- **Ring kick by .ic.** The fit kicked the ring with an .ic on its taps. With ptat_bias in the deck
  the operating point then fails, while the same deck converges without the .ic. The ring is now
  started by a 0.3 mA, 0.3 ns current pulse out of one tap.
- **Restart with uic.** A state saved by `wrnodev` and loaded with uic fails at the first time
  point with NaN in an npn13G2 of ptat_bias, even for ptat_bias alone. Leaving out the HBT and
  capacitor internal nodes avoids the NaN but loses the state (IZTC went from 10.5 uA to 29 uA).
  Loaded as .ic without uic, the operating point holds every node at its saved value and the state
  is kept (10.48 uA after 20 ns).
- **Filter charge.** With PRESET high from the supply ramp, the pump's preset buffer only starts
  once ptat_bias does (about 175 ns in), and VCTRL was still at 0.4 V at 240 ns, because the
  120 pF filter takes microseconds to charge. The filter now starts charged to VPRE.
- **Start pass step.** At a 50 ps maximum step the start pass stopped at 242 ns with NaN in an
  npn13G2 of cml2cmos, once the ring had started. It now runs at 20 ps.
- **Coarse start with the ring running.** A coarse pass to a fixed 120 ns at 500 ps saw ptat_bias
  start near 70 ns and the ring by 96 ns (tt, code 3). The fine pass from that state stopped 8 ns
  in with "Timestep too small" and NaN in an npn13G2 of the divider's level shifter. The coarse
  pass now ends on a `stop when` as soon as IZTC falls 0.4 V below VDDA after the first 20 ns,
  which is before the ring runs, with 150 ns as its bound.
- **Fine start with trap.** From a coarse state taken before the ring ran (tt, code 3), the fine
  pass at 20 ps with trap stopped at 76.7 ns with "Timestep too small" and NaN in an npn13G2 of
  cml2cmos, just after FB first rose. From the same state, 10 ps with trap (662 s of CPU for
  100 ns) and 20 ps with gear (482 s for 100 ns) both ran through. The fine start pass now uses
  gear at 20 ps, and every other deck keeps trap. The former single 300 ns pass at 20 ps with
  trap, from the ramp with uic and the same cells, ran through (886 s of CPU, 15023 points), so
  the failure comes with the restart and not with the cells alone.
- **Standard cells.** lvlshift, pfd, cml2cmos, outgate and the comparator use kit standard cells.
  Under sign-off, $SIGNOFF_NETLIST already holds every kit subcircuit that a cell needs, so the
  former loop_cells.spice, which included the kit's whole standard-cell netlist ahead of it,
  defined them twice. It is gone, and every deck includes $SIGNOFF_NETLIST alone. The netlist
  itself repeats a kit subcircuit once per cell that uses it, which ngspice reports as
  "redefinition of .subckt" and ignores, the copies being identical.
- **Repeated time points.** wrdata of the ten-cycle runs holds 68 time points written twice at
  breakpoints, which read_columns rejects. The bench drops the repeats before reading.
- **Model edge timing.** At a 200 ps maximum step the first FB edge of the model runs moved by
  36 ps between the plain and the stepped run. The ten-cycle model runs then used 20 ps, until the
  loop model took their place (last section).
- **Coarse start at slow.** The coarse pass stopped at 3.53 ns with "timestep too small" at Q2 of
  the divider's cml2cmos, with the NaN notice just before. At that time VDDA was at 1.67 V of
  2.375 V and the last divider stage and cml2cmos still sat in their balanced state from zero
  (Q32P = Q32N = 1.636 V, LEFT = RIGHT in cml2cmos). The same deck with a 100 ps maximum step
  instead of 500 ps, or with the supplies ramped over 20 ns instead of 5 ns at 500 ps, ran
  through, so the abort comes from the supply moving by up to 240 mV in one coarse step while
  the divider leaves that state. The coarse pass now ramps over 20 ns (up to 60 mV a step); the settling and
  model runs, which hold no divider, keep their 5 ns ramp.
- **Start of ptat_bias at slow.** With the abort out of the way, the coarse pass at slow reached
  its former 150 ns bound with IZTC still at 2.13 V. In a coarse run with a 20 ns ramp, stopped once NGATE
  of ptat_bias passed 1 V, IZTC began to fall near 185 ns at slow (near 135 ns at tt) and the ring began near 240 ns (165 ns at
  tt). The bound is now 400 ns, and the pass checks that IZTC has fallen 0.4 V below VDDA.
- **Fine start at slow.** From the coarse state taken at 213 ns, the 160 ns fine pass at slow saw
  the ring only from about 90 ns on, still speeding up (11 to 22 rising edges of CLKV each 10 ns)
  and 61 ring and 2 FB edges in its last 40 ns. The fine pass is now continued from its own saved
  state in 100 ns parts until the check passes, as described above.
- **Fit operating point at fast.** The fit's operating point at fast (-40 C, code 1) went to NaN in
  ring_bias's Q1 and then failed gmin and source stepping. The cause was its starting guesses
  (nodesets), taken at tt for an earlier V2I: the solved point at fast has VBP at 1.92 V against a
  guess of 1.3 V, and GATE of the V2I at 1.78 V against 1.5 V. Without any nodeset the same deck
  converges at once at tt, slow and fast, so the guesses are gone.
- **Settling run at fast.** With trap at a 200 ps maximum step, the settling run at fast stopped at
  1.082 us with "timestep too small" at ring_bias's Q2, at an FB edge. The supply current had
  alternated between -0.81 and -0.91 mA from one time point to the next, the trapezoidal rule's
  own oscillation, while the behavioural ring frequency swung between 2.35 and 2.68 GHz with the
  REF-rate ripple on the tail current (the V2I peaking at code 1). The same deck with gear ran
  through to 2 us, and at 100 ps with trap it passed 1.1 us. The settling and model runs now use
  gear, like the transistor runs. With gear and the new fit, the settling run at fast then
  stopped at 0.532 us, again at ring_bias's Q2 on an FB edge, with no alternation and nothing
  unusual in ring_bias (Q2 4.1 K above ambient, VBN 1.05 V, ITAIL 1.89 V). The NaN notice is
  printed once a run and names no device, and where the NaN arose was not found. The settling run is therefore
  rerun at half and then a quarter of its maximum step after a stop on the time step, at every
  corner, and the bench keeps the stopped log (settle_stopped1.log).
- **Whole-loop operating point from the fit's solved state.** The fit's operating point (ptat_bias,
  v2i, ring_bias, replica and ring) was mapped onto the whole atrevo_pll as nodesets (263 nodes),
  and the whole loop's operating point was tried at tt and slow with the supplies at their
  values. Both failed (NaN, then gmin, source stepping and the transient operating point) after
  about 9 minutes each, so the transistor runs keep the ramp start.
- **Ten-cycle runs at slow.** At 8 ps the run without the step stopped at 67.768 ns and the run
  with the step at 67.968 ns, both with "timestep too small" (last step 1e-23 s) at Q1 of the swing
  replica, in two separate bench runs. Each time is the start of REF's sixth rising edge in its
  own run (the stepped run's REF is 200 ps later), while the ring, FB, VCTRL and the supply
  currents show nothing unusual before it. REF's period is exactly 1600 steps of 8 ps, and the
  steps after the first REF edge fall on a grid that starts on that edge, so we suspect a step
  that ends within rounding of REF's breakpoint. This has not been proven. The ten-cycle runs are
  now rerun at 6 ps (REF's period is then not a whole number of steps) and then at 4 ps after a
  stop on the time step. The swing replica's Q1 has its base on VDDA and its collector about
  0.4 V below it (2.10 V at tt in the fit's operating point), so it runs with its base-collector
  junction forward biased, which may make it the first device to fail on a bad step.
  In the clean-clone CI run of ce80a2b both runs at slow stopped again near 65 ns at 8 ps, in the
  divider's HBTs this time, after about 500 s each, and ran through at 6 ps in about 1150 s. The
  ten-cycle runs therefore start at 6 ps at every corner, which costs about 5 minutes at tt and
  saves about 8 at slow.

## Measured cost

One run from the saved state at tt (build/work/loop2/r2, xtor_plain, 8 ps maximum step,
17295 time points, 352 ring cycles) took 1265 s of CPU, so the whole transistor loop costs
3.59 s of CPU per ring cycle, about 73 ms a time point. The stepped run took 1236 s. These staged
runs (code 4, before the split start and the schedule) give:

| run (tt, staged) | CPU s |
|---|---|
| fit (vco_core, real ptat_bias) | 164 |
| xtor_start, 300 ns at 20 ps | 871 |
| settle | 455 |
| xtor_phase (of which about 90 s gmin stepping) | 255 |
| xtor_plain, xtor_step | 1265, 1236 |
| model_plain, model_step at 200 ps | 25, 23 |

That is about 72 minutes of CPU a corner. With the schedule above, the critical path is the fit
and the settling run (beside the start passes), then the phase pass (beside the model runs), then
the two ten-cycle runs together, about 2000 s of wall time from these figures.

The passes that the bench has run under `signoff sim` at tt so far (code 3):

| pass | CPU s | wall s |
|---|---|---|
| capture | | 29, 46 |
| xtor_coarse, fixed 120 ns | 26 | 26 |
| xtor_coarse, stopped at 129.75 ns by IZTC | 20 | 20 |
| fit | 150, 152 | 150, 152 |
| xtor_start, trap, failed at 76.7 ns | 342 | 343 |
| xtor_start, gear, 160 ns | 655 | 656 |
| settle | 400 | 401 |
| model_plain at 20 ps | 115 | 115 |

The last of these runs (gear) was stopped during xtor_phase and model_step. Its start pass ended
with the ring at 2.3915 GHz and FB at 74.768 MHz (ring/32), and its settling run locked after
1.165 us at VCTRL 1.414 V with a mean phase error of -6.7 ps.

In the gear run to 100 ns above (build/work/loop3/diag/finegear), the ring was still speeding up
at VCTRL = VPRE (1.392 V), from 1.30 GHz over 60 to 70 ns to 1.54 GHz over 90 to 100 ns, against
2.595 GHz at the end of the staged start pass at code 4. In the single 300 ns pass the ring took
about 60 ns from its start (near 175 ns) to reach 2.62 GHz, with FB at 82.0 MHz over the last
40 ns. The gear run under sign-off saw 2.39 GHz in its check window, but v2i had changed between
the two, so whether the 160 ns fine pass ends at full speed is not yet known.

## First whole run in CI

The first `signoff run` in CI (clean clone) ran the loop bench at all three corners.

- **tt.** Capture (code 3), fit, settling run (locked, 1.19 us, VCTRL 1.416 V, -6.7 ps), both start
  passes (ring 2.39 GHz, FB = ring/32), the phase pass and both model runs ran through. The
  ten-cycle run without the step stopped at 25.8 ns with "timestep too small" at the swing
  replica's npn13G2 (trap, 8 ps), so no xtor figure was printed. The ten-cycle runs now use gear,
  like the start pass.
- **slow.** The coarse start pass stopped at 3.5 ns with "timestep too small" at an npn13G2 of
  cml2cmos, after "temperature limiting function received NaN".
- **fast.** The fit's operating point failed (NaN in an npn13G2 self-heating node, then gmin and
  source stepping failed).

Every failure so far is the same kit-model symptom: NaN from the temperature limiting of an
npn13G2's self-heating node, first seen in ptat_bias and later in cml2cmos and the swing replica.

The ten-cycle decks of that run were rerun by hand with gear from the same saved state (tt). Both
ran through (18438 time points each, about 22 minutes of CPU each by the process times, 361 ring
cycles), with 32 ring cycles in each REF cycle, the right sign and 19.0 mW. That rerun gave a
step_err_pct of 5.6, which the bench does not reproduce (next section). The hand rerun took REF's
first edge from that CI run's phase pass, which still ran with trap, while the bench now runs the
phase pass with gear as well. Whether that alone accounts for the difference has not been run.

## Ten cycles with gear under sign-off

`signoff sim signoff/atrevo.toml loop --corner tt` with the ten-cycle and phase passes on gear ran
every pass through in 1546 s of wall time (2855 s of CPU).

| figure (tt, schematic) | value |
|---|---|
| settle_code | 3 |
| settle_locked, settle_time_us | 1, 1.190 |
| settle_vctrl_v, settle_phase_ps | 1.416, -6.7 |
| ring and FB at the end of the start pass | 2.3912 GHz, 74.758 MHz |
| first FB edge after the restart | 13.139 ns |
| ring cycles in each REF cycle, both runs | 32 |
| transistor step response, ps | -200.1, -196.2, -184.4, -171.2, -156.7, -140.3, -123.0, -105.8, -91.1, -79.2, -67.1 |
| model response, ps | -200.0, -190.4, -173.3, -152.8, -131.6, -111.8, -94.8, -79.8, -66.6, -55.1, -45.3 |
| xtor_power_mw | 19.01 |
| step_err_pct | 14.2 |

The transistor loop corrects more slowly than the fitted deck, which keeps the pfd, shifters, pump,
filter and V2I on transistors and replaces only the ring and dividers. Each ten-cycle run took about
850 s of CPU for 361 ring cycles, 2.37 s a ring cycle. Settling on transistors from the preset
(about 1.5 us, or 3750 ring cycles at 2.5 GHz) would thus take about 2.5 hours of CPU a corner, so
the two-run scheme stands.

| pass (tt) | CPU s |
|---|---|
| capture | 40 (wall) |
| xtor_coarse | 19 |
| fit | 104 |
| settle | 249 |
| xtor_start | 444 |
| xtor_phase | 185 |
| xtor_plain, xtor_step | 855, 848 |
| model_plain, model_step | 82, 69 |

The clean-clone `.ci/run` of commit 63a68e8 printed the same figures at tt, with 882 and 874 s of
CPU for the two ten-cycle runs (2.44 s a ring cycle) while the vco bench ran beside them, and the
loop bench took 1607 s of wall time there. At slow the coarse start stopped at 3.53 ns
("timestep too small" at an npn13G2 of cml2cmos) and at fast the fit's operating
point failed, as in the first CI run.

## Runs at slow and fast with the new start

`signoff sim signoff/atrevo.toml loop --corner fast` of commit a80373e ran every pass through in
2529 s of wall time (3973 s of CPU). The settling run stopped at 0.532 us at 200 ps (ring_bias's
Q2, as above) and ran through on its rerun at 100 ps. The start pass needed no continuation.

| figure (fast, schematic) | value |
|---|---|
| settle_code | 1 |
| fit points, mA and GHz | 0.1420 1.7062, 0.1716 1.9552, 0.2012 2.3017, 0.2310 2.6759 |
| largest difference between the fit's halves | 0.037 % |
| coarse start ended (IZTC 0.4 V below VDDA) | 99.75 ns |
| ring and FB at the end of the start pass | 2.2200 GHz, 69.757 MHz |
| settle_locked, settle_time_us | 1, 1.587 |
| settle_vctrl_v, settle_phase_ps | 1.637, -16.5 |
| first FB edge after the restart | 12.371 ns |
| ring cycles in each REF cycle, both runs | 32 |
| transistor step response, ps | -200.0, -193.6, -178.4, -159.2, -146.3, -130.0, -111.2, -99.5, -86.4, -63.2, -59.9 |
| model response, ps | -200.2, -187.0, -167.8, -155.0, -127.0, -118.3, -108.7, -75.5, -82.8, -67.8, -38.7 |
| xtor_count_ok, xtor_sign_ok | 1, 1 |
| xtor_power_mw | 19.71 |
| step_err_pct | 12.0 |

The model response at fast is not monotonic (-75.5 then -82.8 ps), which follows the REF-rate
ripple that the V2I at code 1 puts on the tail current.

| pass (fast) | CPU s |
|---|---|
| capture | 56 (wall) |
| xtor_coarse | 14 |
| fit | 142 |
| settle, stopped at 200 ps and at 100 ps | 34, 479 |
| xtor_start | 772 |
| xtor_phase | 165 |
| xtor_plain, xtor_step | 1101, 1110 |
| model_plain, model_step | 83, 106 |

The ten-cycle runs at fast cost 3.07 s of CPU per ring cycle.

`signoff sim signoff/atrevo.toml loop --corner slow` of commit 222815f ran every pass through
(about 4530 s of CPU in the passes), but the bench then failed in step_response, so no xtor figure and
no row was judged at slow. Both ten-cycle runs stopped at 8 ps as described above and ran through
at 6 ps. The coarse start ended at 213.2 ns, and the fine start needed one continuation.

| figure (slow, schematic) | value |
|---|---|
| settle_code | 5 |
| fit points, mA and GHz | 0.2231 2.1087, 0.2684 2.4694, 0.3135 2.7989, 0.3586 3.1055 |
| largest difference between the fit's halves | 0.006 % |
| ring and FB at the end of xtor_start1 | 2.4233 GHz, 75.720 MHz |
| settle_locked, settle_time_us | 1, 2.150 |
| settle_vctrl_v, settle_phase_ps | 1.271, 9.5 |
| first FB edge after the restart | 3.818 ns |
| ring cycles in each REF cycle, both runs (read from the run's files) | 32 |
| transistor phase error without the step, ps | -11, -17, 145, 356, 571, 777, 969, 1142, 1296, 1431, 1546 |
| transistor step response, ps (read from the run's files) | -200.0, -199.7, -194.5, -184.2, -169.7, -154.2, -138.6, -123.5, -109.5, -96.5, -84.5 |
| model phase error without the step, ps | 0.2, 1998, 2243, 2454, 2633, 2783, 2905, 3004, 3080, 3135, 3173 |

Two things are wrong at slow, and neither is fixed yet.

- The model runs close the loop after 24 REF cycles (307 ns), as at the other corners. At slow,
  ptat_bias starts near 190 ns and the ring of the whole loop was still speeding up at 373 ns,
  the end of the first fine start pass, so the V2I's tail current is still rising when the loop closes. The behavioural FB of
  the model runs is then 2 ns late at its second edge, and the stepped model run loses a cycle,
  which is where step_response fails. The preset time of the model runs must cover the bias start
  at every corner (or the runs must start from the settled bias).
- The ten-cycle transistor runs do not start in lock at slow. FB runs at a 12.99 ns period (the
  ring at 2.464 GHz), and the phase error grows by about 200 ps a cycle. The saved state holds
  the V2I and the ring at the start pass's VCTRL (near VPRE, 1.31 V), while only the filter is
  moved to the settled 1.271 V, so the tail current settles during the ten cycles. The step
  response (the difference of the two runs) still has the right sign.

| pass (slow) | CPU s |
|---|---|
| capture | 30 (wall) |
| xtor_coarse | 22 |
| fit | 113 |
| xtor_start, xtor_start1 | 373, 373 |
| settle | 408 |
| xtor_phase | 185 |
| xtor_plain, xtor_step at 8 ps, stopped | 445, 456 |
| xtor_plain, xtor_step at 6 ps | 977, 995 |
| model_plain, model_step | 92, 88 |

`signoff sim signoff/atrevo.toml loop --corner tt` of commit 222815f ran every pass through in
1851 s of wall time (3055 s of CPU). The settling run stopped at 363 ns at 200 ps (ring_bias's Q2)
and ran through at 100 ps.

| figure (tt, schematic) | value |
|---|---|
| settle_code | 3 |
| fit points, mA and GHz | 0.1762 1.8694, 0.2126 2.2659, 0.2491 2.6435, 0.2857 2.9954 |
| coarse start ended | 143.8 ns |
| ring and FB at the end of the start pass | 2.3880 GHz, 74.596 MHz |
| settle_locked, settle_time_us | 1, 0.819 |
| settle_vctrl_v, settle_phase_ps | 1.403, -11.8 |
| first FB edge after the restart | 4.093 ns |
| ring cycles in each REF cycle, both runs | 33, then 32 nine times |
| transistor step response, ps | -200.1, -196.5, -184.0, -167.6, -146.7, -127.1, -109.2, -93.9, -79.7, -67.7, -56.1 |
| model response, ps | -200.0, -190.5, -173.5, -153.1, -131.8, -112.4, -94.9, -79.9, -66.6, -55.1, -44.7 |
| xtor_count_ok, xtor_sign_ok | 0, 1 |
| xtor_power_mw | 18.94 |
| step_err_pct | 7.5 |

The settled fit puts 1.869 GHz at 0.176 mA, where the former fit had 1.707 GHz, and with it (and
gear at 100 ps in the settling run) settle_time_us went from 1.190 to 0.819 and step_err_pct from
14.2 to 7.5. Which of the two changes moved the settling time was not run apart. The count at tt
is now missed: ring_counts found 33 CLKV rising edges between the first two FB edges of both runs.
The ring period moved from 408 to 400 ps in that cycle, and the first FB period (12.905 ns) is
about 32 of those periods, so we take it that an edge near each end of the window was counted.
This was not checked further. The count must
be made to judge the FB window by whole ring periods, which is not done yet.

## Merged cells: the fit's operating point and the ring count

With the compensated V2I and the IZTC swing reference merged, the fit's operating point at tt
failed without starting guesses (gmin and source stepping failed, then "timestep too small" in
the transient operating point). The fit now runs first without guesses, as before, and only when
that operating point fails is it rerun once with the vco bench's guesses on the same nets (the tail
net split at the probe). `signoff sim signoff/atrevo.toml loop --corner tt` on the tree of commit
6512142 took that path and went through every pass: settle_locked 1 in 0.627 us, VCTRL 1.400 V,
phase -11.8 ps, power 18.87 mW, step_err_pct 8.9, xtor_sign_ok 1, in 3306 s of CPU (2048 s wall).

It gave xtor_count_ok 0 with counts 32, 31, 32, ... in both ten-cycle runs. Read from the same
run's waveforms, every FB rising edge lies 2 to 7 ps from a CLKV rising edge (2.0 ps after one at
the second FB edge, 2.3 ps before one at the third), so the plain count of CLKV edges inside each
FB interval moved a whole cycle between neighbouring intervals as FB drifted by a few ps. This is
also what gave 33 in the run of 222815f. ring_counts now places each FB edge between the two ring
edges around it by interpolation and returns ring cycles as a real number, and count_ok accepts
each REF cycle within 0.25 of 32. Applied to the saved waveforms of that run, it gives 31.987 to
32.003 in the plain run and 31.986 to 32.003 in the stepped run. This change came after the CI run
of commit 6512142 and has not been through a loop bench run of its own.

## Model agreement from the loop model

step_err_pct now compares the ten-cycle transistor runs with the loop model of the model rows
(model/loop.py), not with a deck that keeps the pfd, pump, filter and V2I on transistors. Once the
settling run has given its VCTRL (rounded to 0.1 mV) and the capture its code, four passes of the
bench's own schedule measure the model's parameters there with the model, vco and v2i benches'
own decks and readers:

| pass | deck | parameter |
|---|---|---|
| kvco | the vco bench's sweep at VCTRL and 50 mV either side | KVCO from the outer two points, ring frequency at VCTRL |
| pump | the model bench's pump sweep | ICP up and down at VCTRL |
| filter | the model bench's AC run of lpf at VCTRL | RZ, C1, C2 |
| v2i | the v2i bench's AC run at the code and VCTRL | V2I pole, the single pole with the same lag at 2 MHz |
| gain | the model bench's gain deck at VCTRL | the held-VCTRL detector gain, printed beside ICP |

N is 32 and the sampling delay half of 12.8 ns. The model is then given the same step at
its first REF edge, from lock with every deviation at zero, and its FB minus REF at each of the 11
REF edges (Loop.step_response, loop model notes, "Time-domain response") is compared with the
transistors' stepped minus plain difference. A pass that fails, a reading that cannot be fitted or
a parameter that the model refuses stops the bench with no figure. The ten-cycle model decks
(model_plain, model_step) are gone, and the phase-integrator deck serves the settling run alone.

`signoff sim signoff/atrevo.toml loop --corner tt` with the benches of commit 4bef67f and the
compensated V2I of 257d67b in the tree (the run was started from the working tree a few minutes
before that commit, which added only failure checks) gave:

| figure (tt) | value |
|---|---|
| settle_code, settle_locked | 3, 1 |
| settle_time_us, settle_vctrl_v, settle_phase_ps | 0.627, 1.4002, -11.8 |
| KVCO at 1.4002 V, ring frequency there | 1.5111 GHz/V, 2.4985 GHz |
| ICP up, down | 33.099, 33.094 uA |
| RZ, C1, C2 | 4.6868 kohm, 120.516 pF, 4.8299 pF (fit within 0.006%) |
| V2I pole | 20.27 MHz |
| model bandwidth, phase margin | 1.824 MHz, 61.41 deg |
| ring cycles in each REF cycle, both runs | 31.986 to 32.003 |
| step response, transistors, ps | -200.0, -199.3, -189.4, -173.2, -153.9, -133.9, -116.3, -99.1, -83.6, -69.2, -56.2 |
| step response, loop model, ps | -200.0, -195.6, -185.8, -172.5, -157.5, -141.8, -126.2, -111.2, -97.0, -83.7, -71.5 |
| xtor_power_mw | 18.87 |
| step_err_pct | 7.63 (at most 20) |

The run took 4150 s of CPU and 2434 s of wall time. The four model passes took 36 s of CPU
together, against 150 to 200 s for the two former model decks in earlier runs. Slow and fast were not run.

The transistors move FB later than the model in the first cycle (0.7 against 4.4 ps) and faster
from the fourth on, so the largest difference is at the last edge (15.3 ps). Worked outside the
bench from the printed responses, the model with 16% more KVCO and a 14 MHz V2I pole follows the
transistors within 1.7% of the step at every edge. Where the extra gain and lag come from has not
been run.

## Slow and fast under the 60-minute time-out

In a clean-clone CI run of 290df6a (first-cut V2I, with two other benches' work sharing the eight
cores) the loop runs went as follows:

| corner | settling run | ten-cycle runs | end |
|---|---|---|---|
| tt | code 3, locked in 0.397 us | counted, lock_typical and power met | 3105 s of wall time |
| slow | code 5, locked in 1.933 us at VCTRL 1.316 V | "timestep too small" at 65 ns in xpll.xvco.xdummy3.xq2 (a dummy d2s), rerun at 3/4 of the step | time-out at 60 minutes |
| fast | code 1, locked in 1.523 us at VCTRL 1.566 V | still running | time-out at 60 minutes |

Slow's start also needed a continuation (xtor_start reached 2.759 GHz against FB 88.26 MHz, the
second pass 2.690 GHz against 84.17 MHz). The time step failure in a dummy d2s has not been traced.
Its output carries only its 15 fF wire estimate, which is the first thing to look at.

## Slow met, fast stopped in the model pass

The clean-clone CI run of ce80a2b (compensated V2I, single-ended controls, the loop model in
step_err_pct) met every loop row at tt and slow. Slow locked in 2.112 us at VCTRL 1.318 V, counted
31.976 to 32.002 ring cycles in each REF cycle, drew 19.02 mW, and gave step_err_pct 15.8. Its
ten-cycle runs stopped once with "timestep too small" and were rerun at 3/4 of the step, which took
the bench to 45 minutes, inside signoff's 60. At slow the model corrects the step faster than the
transistors throughout (-197.4 against -199.9 ps after one cycle, -87.6 against -118.1 ps after
ten), where at tt it starts faster and ends slower (-71.5 against -56.4 ps after ten).

At fast the settling run locked in 1.446 us at VCTRL 1.570 V, and then the loop model's KVCO pass,
the vco bench's sweep deck at the settled VCTRL, failed its transient operating point in
ring_bias's Q1. That pass runs the deck through the loop bench's scheduler and does not have the
vco bench's DC start yet, which is the next repair.

## The ten-cycle runs do not start in lock at slow and fast

The loop model's KVCO pass now reads its log point by point and retries a failed point through the
vco bench's own starts (Sweep.recover). On the settled state of the CI run of eefc87c at fast
(code 1, VCTRL 1.5699 V) the retry solved and gave KVCO 1.5545 GHz/V, ring 2.504 GHz, and a loop
model of 1.798 MHz and 61.8 deg. `signoff sim signoff/atrevo.toml loop --corner fast` on 49c4832
then ran every pass, and the ten-cycle runs failed to count: they held only 10 FB edges in ten REF
cycles.

The runs were not in lock. We read the FB periods of the ten-cycle runs from that fast run and from
the CI run of ce80a2b at tt and slow:

| corner | first FB period, ns | later FB periods, ns | VCTRL over the run, V |
|---|---|---|---|
| tt | 12.776 | 12.86 to 13.03 | 1.400 to 1.422 |
| slow | 11.603 | 11.57 to 12.23 | 1.318 to 1.212 |
| fast | 14.651 | 14.47 to 13.08 | 1.570 to 1.695 |

REF's period is 12.8 ns. At slow and fast the ring is 10 % fast and 14 % slow at the first cycle,
and the pump drives VCTRL hard through all ten cycles. At tt the first period is right, but the
ring slows by 1.8 % over the run while VCTRL rises, so the plain run's phase error grows to about
1.7 ns by the tenth cycle.

The cause is the state that the runs start from. The start pass ends 160 ns after ptat_bias has
started, with the ring at the preset VCTRL, and the filter is then moved to the VCTRL at which the
settling run locked. That VCTRL comes from the ring fit, whose points solve their own DC operating
point with every bias settled. At fast the start pass ends with IZTC at 1.148 V and VREFSW at
2.156 V, where the vco bench's DC operating point at 1.52 V has 1.206 and 2.220 V. The larger
swing current slows the ring: 2.009 GHz at 1.46 V at the end of the start pass, where the vco
bench's curve gives about 2.33 GHz. IZTC was still rising by about 8 mV in each 40 ns. The sensor
notes record that ptat_bias needs about 2 us to settle, and the logic waits 64 REF cycles for it.

Slow does not fit that picture alone. Its start pass ended with the ring at 2.393 GHz at VCTRL
1.3176 V, and the settled VCTRL was 1.3177 V, so the filter hardly moved. Yet the ten-cycle runs
from that state ran their first FB period at 11.603 ns, a ring near 2.76 GHz. At tt the same
reckoning (2.494 GHz at 1.3891 V, KVCO 1.511 GHz/V, moved to 1.4002 V) predicts 12.746 ns and the
run gave 12.776 ns. So at slow the restart from the saved state moves the ring by itself. The
saved state holds the HBTs' thermal nodes, and the cause is not traced yet.

The bench now checks that each ten-cycle run starts in lock, which the count row takes as given:
FB's first edge and its first period must be within 0.5 ns of REF's, where the PFD's PHERR flag
stays clear. A run that fails prints why and leaves out the ten-cycle figures, and the settling
run's figures stand. So slow and fast have no count, sign or model-agreement figure until the start
lets the bias settle. A coarse start that runs through ptat_bias's settling with the ring held
off, or a fine start at the settled VCTRL, are the candidates. Either costs at least one more
run of the whole loop at each corner.

A first try at the coarse candidate: the coarse deck of the same runs with PRESET low, the filter
at 0 V and no stop on IZTC, run to 3 us at the 500 ps step, stopped with "timestep too small" in
the divider's level shifter (xpll.xdiv.xlevel.xq2) at 251 ns at tt and 352 ns at slow, 50 to 60 ns
after IZTC fell as ptat_bias started. A coarse pass through the bias settling needs the divider
held quiet or a finer step once the bias starts, so the start was left as it is.

## The restart takes its bias from a DC operating point

The restart of the whole loop now takes every bias net from a DC operating point of the vco
bench's start deck at the settled VCTRL and the captured code (the bias pass, about 10 s of CPU).
Its node voltages are renamed into the whole loop (152 nets at fast: IPTAT, IZTC, VBN, the tail,
VBP, VREFSW and every node of ptat_bias, v2i, ring_bias and the swing replica) and replace the
start pass's values in the saved state, beside the filter moved to the settled VCTRL. At fast this
moved IZTC from 1.148 to 1.206 V and VREFSW from 2.156 to 2.220 V. The phase pass now ends two FB
edges after the restart, and when FB's first period is more than 0.5 ns from REF's the ten-cycle
runs are left out, which saves their 40 minutes of CPU at a corner that cannot give a figure.

`signoff sim signoff/atrevo.toml loop --corner C -j 1` on f8632ca, slow and fast side by side:

| corner | first FB period, ns | ring cycles a REF cycle | step_err_pct | power, mW | CPU s, wall s |
|---|---|---|---|---|---|
| slow | 12.869 (11.603 before) | met | 6.56 | 20.42 | 3672, 2424 |
| fast | 12.994 (14.651 before) | met | 5.02 | 18.78 | 4558, 2702 |

Both runs started in lock, so count, correction_sign and model_agreement now have figures at slow
and fast, and all three are met there. The slow loop still needs its fit rerun with starting
guesses (141 s of CPU lost), and the fine start pass costs 519 s at slow and 1036 s at fast.

## KLU for the whole-loop decks

ngspice here was built with KLU, but every deck ran on its sparse solver. On the whole loop
restarted from the coarse state at slow, KLU ran 20 ns in 66 s of CPU against 113 s, and the
waveforms of FB, CLKV, VCTRL and IZTC agreed within 0.5 nV. KLU stopped at once with "The needed
element doesn't exist in the matrix" on the saved state, and a bisection of its 1163 `.ic` lines
found the two nets inside the swing replica's divider string (VREP1 and VREP2), which only rppd
terminals touch. The kit's resistors are r3_cmc devices whose terminals fold into their internal
nodes, so such a net has no diagonal entry under KLU. benches/nets.py finds these nets from the
netlists (the same two), and the restart states leave them out, since the operating point sets
them from their neighbours.

In the fit deck KLU met "singular matrix" at the collector of a dummy d2s's HBT during gmin
stepping, and the sparse solver does not, so the fit and settling decks stay on the sparse solver.
On the vco bench's sweep deck KLU gained 12 % and on the outgate deck 8 %, so those stay too.

`signoff sim signoff/atrevo.toml loop --corner tt -j 1` on 469f58d, with the other corners'
loop runs sharing the machine:

| pass (tt) | CPU s |
|---|---|
| fit, without and then with guesses | 77, 104 |
| xtor_start, 160 ns at 20 ps | 313 |
| settle (sparse) | 259 |
| xtor_phase | 168 |
| ten-cycle runs, each | about 810 (2.30 s a ring cycle, 2.82 to 3.59 on the sparse solver) |
| whole bench | 2509 CPU, 1493 wall (3612 and 2042 on 74e5b0b) |

The run locked in 0.627 us at VCTRL 1.400 V, counted 32 ring cycles in each REF cycle, corrected
the step with the right sign (-199.9 to -61.7 ps), drew 18.89 mW and gave step_err_pct 4.87.

The same bench on 469f58d at slow and fast, side by side with the tt run, gave the same figures as
the sparse runs of f8632ca to the third digit (step_err_pct 6.557 at slow, 5.064 at fast, first
FB periods 12.869 and 12.994 ns) in 2348 s of CPU and 1426 s of wall time at slow (3672 and 2424
before) and 3203 and 1715 s at fast (4558 and 2702).

## Step of 40 ps

The reference phase step is 40 ps since the detector-gain work, so that the comparison sees the
detector near lock. It was 200 ps before, where the transistors at tt gave -199.7 and -61.7 ps after
1 and 10 cycles against the model's -195.6 and -71.5 ps (CI run of a3b590a). With the loop filter
briefly placed for the held-VCTRL gain (phase detector and pump notes) the 40 ps step gave
step_err_pct 24.1 at tt and 20.8 at slow, and the model with the DC current follows the same
transistor response within 1 ps, so the model keeps the DC current.

## Start with the divider biased from IZTC

With the divider's stage tails on div_bias (divider notes, "Stage bias from IZTC"), the fine
start pass at fast (-40 C, code 1) stopped at 42.93 ns with "Timestep too small" naming the VCO/8
converter's input follower (xpll.xdiv.xlevel8.xq2), in the clean-clone CI run of 4cb7706 and again
in `signoff sim signoff/atrevo.toml loop --corner fast` on 4f5d8b1 (66 s of CPU to the stop). We
reran that pass outside the bench from the same coarse state with every node saved:

- The coarse pass ended at 113.8 ns with IZTC at 2.22 V. Over the first 42 ns of the fine pass
  IZTC falls to 1.39 V, and div_bias's node rises from 0.17 to 1.0 V between 12 and 28 ns, so the
  divider's tails reach their unit. VBN is then still at 0.81 V, below a VBE at -40 C, so the ring
  has no current and both of its taps sit at VDDA.
- With no clock the divider runs free. From about 28 ns the first stage toggles every 0.22 ns
  (4.5 GHz, 0.1 V of swing), the later stages divide it, and FB toggles every 3.3 ns. At the
  pass's 20 ps maximum step that is 11 points a cycle of the first stage, against 20 for the ring
  at 2.5 GHz. Every step up to the stop was at the maximum, the stop came at an FB rising edge and
  a VCO8 falling edge, and every node was in range at the last accepted point.
- With self-heating off in both of the converter's followers (selft=0) the run stopped at the same
  instant and named the fifth stage's slave tail (xpll.xdiv.xfifth.xq18). The device named is only
  the first to fail once the solution has gone to NaN, so the follower is not the origin. Its
  bias was settled at the start of the pass (emitter at 1.786 V, 0.64 K above ambient).
- On VBN the tails stay off as long as the ring's are, so ring and divider came up together and
  the divider never ran free in the start. That is why the stop came only with the IZTC bias.

A static CML divider runs free with a quiet clock, and the ring takes it over once it runs, so this
is no fault of the circuit. The fine start passes (xtor_start and its continuations) now run at a
10 ps maximum step at every corner. From the same coarse state the 10 ps pass ran past 46 ns. A
start from a solved operating point was not taken, because the whole loop's operating point from
the fit's solved state failed at tt and slow (bring-up failures).

The start passes at 10 ps, from the coarse pass at each corner with the captured code, outside
signoff (own corner headers, the cells of 4f5d8b1 and the bench of e0d6390):

| corner | divider free before the ring | ring and FB over the last 40 ns of xtor_start | stop |
|---|---|---|---|
| tt, code 3 | FB every 4.4 ns from 50.6 to 68 ns, ring from about 70 ns | 2.7012 GHz, 84.042 MHz | none |
| slow, code 5 | not seen, ring from about 85 ns and FB from 95.7 ns | 2.3793 GHz, 75.165 MHz | none |
| fast, code 1 (bench) | FB every 3.1 to 3.4 ns from 32 to 52 ns, ring from about 45 ns | 88 ring and 2 FB edges, then 2.0952 GHz, 65.430 MHz in xtor_start1 | none |

At fast the ring ran near 2.5 GHz at 90 ns and slowed to about 2.1 GHz by 160 ns as IZTC went on
falling, so the pass was continued (xtor_start1), as the start allows. The 160 ns pass at fast took
612 s of CPU (1305 s of wall time on a machine shared with other runs) and its continuation 405 s.
From that state the phase pass gave a first FB period of 12.996 ns (12.999 ns on main with the
divider on VBN), so the ten-cycle runs start in lock.

`signoff sim signoff/atrevo.toml loop --corner fast` on e0d6390 (the IZTC bias and the 10 ps
start) ran every pass and met every loop row at fast:

| figure (fast) | value |
|---|---|
| settle_code, settle_locked | 1, 1 |
| settle_time_us, settle_vctrl_v, settle_phase_ps | 1.446, 1.5699, -14.6 |
| ring cycles in each REF cycle, both runs | 31.995 to 32.006 |
| step response after 1 and 10 cycles, ps (transistors) | -39.6, -9.4 |
| step response after 1 and 10 cycles, ps (loop model) | -38.5, -12.9 |
| xtor_count_ok, xtor_sign_ok | 1, 1 |
| xtor_power_mw | 21.09 (19.29 on main with the divider on VBN) |
| step_err_pct | 8.80 (at most 20) |

The bench took 2904 s of ngspice CPU and 2729 s of wall time (3396 s of CPU and 2730 s of wall
time for the whole signoff call). Its settling run stopped once on its time step at 200 ps and was
rerun at 100 ps (428 s), which does not involve the divider. The loop bench at tt and slow was not
run with the IZTC bias on this change, only the start passes above.

## Run time

The clean-clone CI run must come down to about 200 CPU-minutes, and the loop bench took about 115
of them over its three corners. We first measured where the bench's CPU goes and what sets the step
count of the whole-loop runs. `signoff sim signoff/atrevo.toml loop --corner tt` on f7cbb0c (run
under a scratch copy of the configuration, with other workers' runs loading the machine) took
2329 s of CPU and 2063 s of wall time and gave the figures of the README, step response -40.5 and
-12.3 ps after 1 and 10 cycles, first FB period 12.944 ns (phase pass), ring counts 31.998 to
32.002 in both runs.

The restart runs spend their time in the device models at a step that the maximum step fixes. We
ran 36.2 ns of that run's plain ten-cycle deck from its own saved state with `rusage all`:

| deck (tt, 36.2 ns) | time points | rejected | Newton iterations | CPU s |
|---|---|---|---|---|
| 6 ps, every node kept | 6086 | 0 | 24055 | 202 |
| 8 ps, written vectors only | 4566 | 0 | 18286 | 160 |
| 8 ps, abstol 1e-9 | 4566 | 0 | 18232 | 189 |
| 8 ps, reltol 2e-3 | 4566 | 0 | 18196 | 184 |

- The point count is within 1 % of the run's length over the maximum step, with no rejected step,
  so neither the truncation error (trtol, chgtol) nor the edges of REF and the logic sources add
  points. The phase pass is the same (3989 points for 31.8 ns at 8 ps).
- Every point takes 4.0 Newton iterations, and looser abstol or reltol leave that unchanged, so no
  tolerance was changed.
- Device evaluation takes 86 % of the transient time and KLU's factoring 6 %. The operating point of
  each restart (held by the saved state, with gmin stepping) takes about 40 s of CPU.
- Keeping only the written vectors cut the process from 435 to 114 MB. Its CPU gain is within the
  spread of CPU time on the loaded machine (the same 8 ps deck took 160 to 189 s).

The ring's period depends on the step under gear. From one state, the first FB period was 12.887 ns
at 6 ps and 12.944 ns at 8 ps, and FB's first edge moved by 33 ps. Gear's phase error grows with the
square of the step, which puts the converged period near 12.81 ns, where the fit and the KVCO pass
(2.4985 GHz at 1.4002 V) put it. The ten-cycle runs at 6 ps therefore started 35 ps ahead of REF,
on an edge that the phase pass had found at 8 ps, and their phase error drifted to +507 ps over ten
cycles. If the estimate holds, most of the drift that the design review's start-in-lock item reports
is gear's error at these steps and not the loop. No run at 4 ps has been made to confirm it.


We then ran the ten-cycle runs at the phase pass's 8 ps, 50 steps a cycle at 2.5 GHz, with the phase
and ten-cycle decks keeping only their written vectors (`make main`, which runs
`signoff sim signoff/atrevo.toml loop --corner tt`, on 0423640). Every row was met, and the bench
took 2125 s of CPU and 1985 s of wall time, against 2329 and 2063 s before.

| pass (tt) | CPU s, f7cbb0c (6 ps) | CPU s, 0423640 (8 ps) |
|---|---|---|
| capture (wall) | 20 | 42 |
| xtor_coarse | 12 | 12 |
| fit | 95 | 101 |
| xtor_start | 277 | 333 |
| settle | 253 | 335 |
| bias, kvco, pump, filter, gain, v2i | 53 | 58 |
| xtor_phase | 151 | 173 |
| xtor_plain | 742 (23439 points) | 549 (17762 points) |
| xtor_step | 722 | 534 |
| passes in all | 2305 | 2095 |

The passes that did not change took up to 32 % more CPU in the second run (fit 7, xtor_start 20,
settle 32 %), which shared the machine with more runs, so only the ten-cycle runs' point counts
compare exactly (24 % fewer).

| figure (tt) | 6 ps | 8 ps |
|---|---|---|
| first FB period, phase pass | 12.944 ns | 12.944 ns |
| first FB period, plain run | 12.887 ns | 12.944 ns |
| FB minus REF in the plain run, first and last edge | -35.1, +507.3 ps | -2.4, +958.6 ps |
| ring cycles a REF cycle, plain / stepped | 31.998 to 32.002 / 31.998 to 32.002 | 31.998 to 32.006 / 31.997 to 32.004 |
| step response after 1 and 10 cycles | -40.5, -12.3 ps | -40.1, -16.1 ps |
| step_err_pct | 4.99 | 10.30 |
| xtor_power_mw | 19.41 | 19.44 |

At 8 ps FB now starts on REF, but the slower ring pulls the plain run 959 ps late by the tenth edge,
and the step response after ten cycles moved by 3.8 ps, well beyond the 1 ps that the comparison
can give up. The ten-cycle runs therefore stay at 6 ps, and the bench keeps the saved-vector decks
and the progress lines. That leaves the bench's CPU where it was. The ten-cycle runs cannot go
coarser than 6 ps under gear without moving their figures, and looser tolerances did not lower the
four Newton iterations a point. A real cut needs a more accurate method at the same step (trap,
which stopped on the time step in these restarts before the divider and KLU changes) or a start
that leaves the ring's error out of the comparison.

## Start from a solved bias, trap for the ten-cycle runs

CI's machine may have two cores, so the loop bench must come to at most 1500 s of CPU a corner and
20 minutes of wall time at fast. In the clean-clone run of 4faa9f3 it took 2245, 2099 and 2661 s
of CPU at tt, slow and fast, and at fast the settling run stopped at 200 ps and ran again at
100 ps, and the start needed a continuation (xtor_start1). We reran the bench at tt on 08ed383 as
a reference on this machine, which other workers loaded (`signoff sim signoff/atrevo.toml loop
--corner tt`, 2811 s of CPU and 1593 s of wall time for the call):

| pass (tt, 08ed383) | CPU s |
|---|---|
| xtor_coarse, fit | 16, 99 |
| settle, 400 cycles at 200 ps | 300 |
| xtor_start, 160 ns at 10 ps | 484 |
| bias, kvco, pump, filter, gain, v2i | 67 |
| xtor_phase, gear at 8 ps | 167 |
| xtor_plain, xtor_step, gear at 6 ps | about 810 each (2.279 s a ring cycle) |
| passes in all | 2790 |

It gave settle_time_us 0.6272, settle_vctrl_v 1.4002, xtor_count_ok 1, xtor_sign_ok 1,
xtor_power_mw 20.251 and step_err_pct 6.444. Its per-pass lines of the ten-cycle runs were lost
when the next run emptied the folder, so their CPU comes from xtor_cpu_ms_per_ring_cycle.

**Start.** The start pass only has to leave the ring and divider running at ring/32, because the
phase pass moves the filter and the bias nets to the settled state. It now starts from the coarse
state with the bias nets replaced by a DC operating point at VPRE (start_bias, 3 to 22 s), which
needs only the captured code and runs beside the fit. From the coarse state of the run above, an
80 ns start at 10 ps had the ring running from 0.07 ns, 2.40 to 2.46 GHz in each 10 ns, and FB
from 12.07 ns at ring/32, and the start check passed at every end time from 50 ns on (290 s of
CPU). The same deck with a 0.3 mA kick out of one tap gave the same edges within 25 ps, so the
start has no kick. The pass now runs 60 ns and is judged over its last 48 ns, which holds three FB
periods down to a 2 GHz ring. At fast the former 40 ns window held only two FB edges when FB ran
near 70 MHz, which is a cause of the continuation there.

**Settling run.** At 200 ps the settling run at fast stopped near 0.53 us in every run so far,
while at 100 ps it ran through in each. We did not find the cause in the time given, so the run
uses 100 ps at every corner and its length comes down to 320 cycles, the latest lock (2.15 us at
slow, 168 cycles) and the 128 cycles that lock_verdict judges after it. At tt the run took 290 s
(300 s at 200 ps and 400 cycles).

**Ten-cycle runs.** From the tt state of the reference run, the plain and stepped runs with trap
at 8 ps (18515 time points) ran through:

| figure (tt, from one state) | gear, 6 ps (bench) | trap, 8 ps |
|---|---|---|
| first FB period, plain run | | 12.847 ns |
| FB minus REF, first and last edge, plain run | | -105.3, +167.7 ps |
| step response after 1 and 10 cycles | | -39.98, -9.29 ps |
| ring cycles a REF cycle | | 32.000 to 32.001 |
| xtor_power_mw | 20.251 | 20.233 |
| CPU s, plain / stepped | about 810 | 627 / 646 |

With gear the first FB period was 12.887 ns at 6 ps and 12.944 ns at 8 ps on f7cbb0c (the section
above), and the phase pass of the reference run gave 12.947 ns at 8 ps. Trap at 8 ps gives 12.847
ns, nearer the 12.81 ns that the KVCO pass and gear's h-squared trend put the ring at, and the plain
run's phase error grows by 273 ps over ten cycles (542 ps with gear at 6 ps on f7cbb0c). The phase and ten-cycle runs
now use trap at 8 ps, with reruns at 6 and 4 ps after a stop on the time step.

**Phase pass state.** The ten-cycle runs repeated the phase pass from 0 ns to their EN edge, 7 to
14 ns of a 135 to 145 ns run. The phase pass now writes its state every nanosecond with `stop when
time gt` and `wrnodev` (each stop is deleted once it fires, since it would fire again at every later
point), and the ten-cycle runs start from the last state at least 0.2 ns before EN rises.

**Runs.** `signoff sim signoff/atrevo.toml loop --corner fast` and the same bench at tt under a
scratch configuration that includes signoff/atrevo.toml, side by side on the tree of f23ff21
(started a few minutes before that commit, which changed only comments, tests and the error of an
unreadable state time):

| figure | tt | fast |
|---|---|---|
| settle_time_us, settle_vctrl_v | 0.6272, 1.4002 | 1.4464, 1.5699 |
| xtor_start, ring and FB | 2.4302 GHz, 75.770 MHz, no continuation | 2.2975 GHz, 71.732 MHz, no continuation |
| first FB period, phase pass (trap) | 12.8365 ns | 12.8891 ns |
| ten-cycle runs start from | xtor_phase_1, 2.001 ns | xtor_phase_6, 7.001 ns |
| ring cycles a REF cycle, both runs | 31.996 to 32.002 | 31.998 to 32.006 |
| step response after 1 and 10 cycles (transistors) | -40.1, -9.9 ps | -39.5, -9.3 ps |
| step response after 1 and 10 cycles (loop model) | -39.1, -14.3 ps | -38.5, -12.9 ps |
| xtor_count_ok, xtor_sign_ok | 1, 1 | 1, 1 |
| xtor_power_mw | 20.19 (20.25 on 08ed383) | 21.20 |
| step_err_pct | 11.50 (6.44 on 08ed383) | 9.09 |

| pass, CPU s | tt | fast |
|---|---|---|
| xtor_coarse, start_bias, fit | 14, 3, 93 | 11, 22, 140 |
| xtor_start | 222 (484 before) | 247 (565 + 363 in CI) |
| settle | 290 (300 before) | 295 (21 + 375 in CI) |
| xtor_phase | 170 | 172 |
| xtor_plain, xtor_step | 522, 541 (about 810 each before) | 660, 666 |
| bench in all (ngspice passes), wall | 1911 s, 1250 s | 2302 s, 1479 s |
| signoff call, CPU and wall | 1936 s, 1251 s | 2376 s, 1480 s |

Every pass ran once, with no rerun and no continuation, and every loop row was met at both corners.
The bench's CPU at tt fell from 2790 to 1911 s on the same loaded machine (31 %), and at fast to
2302 s, against 2661 s in CI. Neither reaches 1500 s, and fast took 24.7 minutes of wall time
here, over the 20 minutes sought. The ten-cycle runs are still 55 % of the CPU.

The step response after ten cycles moved from about -12.3 ps with gear at 6 ps to -9.9 ps with
trap at 8 ps, so step_err_pct rose by 5 points at tt. Trap's ring is nearer its converged period,
but no 4 ps run has been made to show which of the two responses is right, so the method change
is not yet confirmed. Slow was not run on this change.

### Reference runs at 4 ps

Both ten-cycle runs were run by hand at 4 ps with gear and with trap, from one phase-pass state at
tt (the decks of the trap change, started at 2.001 ns, on the cells of f23ff21), about 870 s of CPU
each.

| method at 4 ps | first FB period | step response, cycles 1 and 10 | plain run's phase error, cycles 0 to 10 |
|---|---|---|---|
| gear | 12.837 ns | -40.1, -9.5 ps | 0.8 rising to 209.1 ps |
| trap | 12.812 ns | -40.0, -4.3 ps | -2.6, up to 52.0, back to 25.4 ps |

Gear still slows the ring at 4 ps (its plain run drifts by 209 ps over ten cycles), while trap
stays within 52 ps, so trap at 8 ps is kept. The step response after ten cycles still differs by
5 ps between trap at 4 and at 8 ps (-4.3 against -9.3 ps), with neither plain run in lock, so
step_err_pct carries a few points of integration error until the runs start in lock.

## Ten-cycle runs started in lock: first attempt

We tried to start the ten-cycle runs in lock on a branch that was not merged. It made three
changes:
- PRESET falls 10 ns before the start pass saves its state. When PRESET was released in the run
  from the state, VCTRL was pulled by 2 mV at tt, and the filter took 30 ns to restore it.
- The phase pass runs again with VCTRL moved by the ring's period error over KVCO, until 32 ring
  periods at the end of the pass are within 0.5 ps of REF's. It takes one to three runs of about
  160 s of CPU each.
- REF starts at the first FB edge 20 ns after the restart.

The plain run then had to keep every FB period within 2 ps of REF's and its phase error within
10 ps. A 0 V probe between cp and the filter gave the charge per cycle for the near-lock gain.

`signoff sim signoff/atrevo.toml loop --corner tt,slow,fast -j 3` on the cells of 49900df gave the
figures below.

| corner | VCTRL, settled to corrected | 32 ring periods at the end | first FB period | plain run, worst period and phase |
|---|---|---|---|---|
| tt | 1.40021 to 1.40534 V (two runs) | 12.80033 ns | 12.8019 ns | -12.51 ps, -89.68 ps |
| slow | 1.31771 to 1.32425 V (three runs) | 12.80015 ns | 12.8037 ns | -20.52 ps, -172.61 ps |
| fast | 1.56986 to 1.57020 V (one run) | 12.80006 ns | 12.8081 ns | -19.78 ps, -137.54 ps |

- The open-loop frequency is now right to within 0.1 ps of the FB period.
- Once EN rises and REF runs, the FB period shortens by 12 to 20 ps within ten cycles. The phase
  error runs to -90 ps at tt, -173 ps at slow and -138 ps at fast.
- The closed loop therefore pulls VCTRL away from the open-loop point. The settling run locks
  with a static phase error near -12 ps, so the pump has a net charge per cycle at zero error.
  That charge, or a kick when the PFD is enabled, is the likely cause; it was not isolated.
- With that check the ten-cycle rows have no figure, so the change was not merged.

The next step is to measure the pump's charge per cycle with the probe over the first REF
cycles. The run would then start at the settled phase error rather than at zero, or move the
filter's state by that charge.

## Ten-cycle runs started in lock: second attempt

We ran the plain ten-cycle deck of `signoff sim signoff/atrevo.toml loop --corner tt` on the cells
of 7983402 again by hand from the same phase-pass state, with every filter node set to a corrected
VCTRL (1.39887 V, the settled 1.39465 V plus the first FB period's error of 32.9 ps over KVCO),
about 500 s of CPU each:

| run (tt) | FB period minus REF's, cycles 1 to 10, ps | FB minus REF, edges 0 to 10, ps |
|---|---|---|
| bench's deck, settled VCTRL | 32.9, 38.1, 32.8, 28.4, 23.8, 19.7, 16.3, 14.0, 11.5, 9.4 | -0.5 rising to 226.5 |
| corrected VCTRL, REF on FB | 21.4, 2.2, 0.9, -1.6, -4.7, -7.2, -8.7, -9.6, -10.4, -10.8 | 0.8, up to 25.3, down to -28.0 |
| the same, REF 19 ps later (the settling run's phase) | 21.4, 3.4, 2.5, 0.1, -3.0, -5.6, -7.3, -8.7, -9.5, -9.9 | -18.2, up to 9.2, down to -34.7 |
| corrected VCTRL, EN held low (no pump) | 21.4, 2.6, 2.6, 0.7, -2.2, -4.7, -6.5, -7.7, -8.6, -9.5 | 0.6, up to 28.0, down to -11.1 |

- With the pump idle the FB period still falls from +21 to -10 ps over ten cycles, while VCTRL
  stays within 0.03 mV of 1.3989 V after the third cycle. The drift that the first attempt saw
  after EN rose is therefore in the ring and its bias after the restart, not in the loop.
- A 90 ns run of the idle deck with every node saved shows, between the means over 15 to 30 ns and
  over 75 to 90 ns, the ring HBTs' thermal nodes rising by 3.5 mK, the V2I's Miller node by 1.8 mV,
  its mirror node falling by 1.7 mV and VREFSW rising by 0.55 mV. Which of them moves the ring was
  not found.
- No bench change was made. A start in lock needs the ring and its bias settled at the corrected
  VCTRL before REF's first edge, which a longer open-loop pass would give at about 1.5 s of CPU a
  ring cycle at tt.

## Ten-cycle runs started in lock: third attempt

Both earlier attempts restarted the ring within 13 ns of PRESET's release, where VCTRL steps from
VPRE to the settled VCTRL (72 mV at tt). We ran, by hand, the plain ten-cycle deck of
`signoff sim signoff/atrevo.toml loop` on the cells of 7983402 from its own state (xtor_phase_0 at
tt, xtor_phase_10 at slow) with EN held low and REF off for 300 ns, VCTRL held by the filter:

| FB period minus REF's, ps | near 29 ns | 55 ns | 106 ns | 157 ns | 208 ns | 259 ns | 298 ns |
|---|---|---|---|---|---|---|---|
| tt, VCTRL 1.39467 V | 38.75 | 32.91 | 25.14 | 22.13 | 20.68 | 20.04 | 19.54 |
| slow, VCTRL 1.31010 V | 30.83 | 31.56 | 27.64 | 25.37 | 24.22 | 23.55 | 23.35 (285 ns) |

- The open-loop ring settles for hundreds of nanoseconds after that step, by about 19 ps at tt and
  8 ps at slow beyond its first period, and is still drifting by 0.1 to 0.2 ps a period at 250 ns.
  VCTRL stays within 0.1 mV. The ten-cycle runs (128 ns) therefore start inside this drift.
- From the state at 250 ns, with the filter moved by the period error over KVCO (2.40 mV at tt for
  18.75 ps, 3.21 mV at slow for 22.3 ps) and REF's first edge on the FB edge that the held run gave
  about 22 ns later, the closed ten-cycle run gave:

| run (from 250 ns) | FB period minus REF's, cycles 1 to 10, ps | FB minus REF, edges 0 to 10, ps |
|---|---|---|
| tt, REF on FB | 2.5, 2.5, 2.1, 1.4, 1.1, 0.7, 0.4, 0.1, -0.1, -0.3 | -13.6, rising to -2.8, -3.2 |
| tt, REF 19 ps later | 2.6, 3.3, 3.0, 2.5, 2.1, 1.7, 1.4, 1.2, 1.0, 0.8 | -32.7, rising to -13.1 |
| slow, REF on FB | -4.9, -6.9, -7.2, -7.3, -7.3, -7.1, -6.9, -6.6, -6.3, -5.9 | -28.3, falling to -94.6 |
| slow, REF 19 ps later | -4.8, -6.4, -6.4, -6.3, -6.3, -6.1, -5.8, -5.5, -5.2, -4.9 | -47.3, falling to -105.0 |

- At tt the run comes within 0.5 ps of the 2 ps period bound and settles near -3 ps of phase, so the
  transistor loop's static phase is near -3 ps, not the settling model's -19 ps. The first edge is
  13.6 ps off because the corrected ring had run only one FB period before REF's edge.
- At slow the same correction moved the period by 29.7 ps against the 22.3 ps that KVCO of the kvco
  pass predicts, so one step of trim is not enough there.
- Each run took about 1000 s of CPU for the 300 ns hold and 600 s for the ten cycles.
- No bench change was made. The in-lock start needs, at each corner, an open-loop hold of about
  250 ns at the settled VCTRL, a trim of VCTRL repeated on a short held run until the FB period is
  within about 1 ps of REF's, and REF's first edge on an FB edge of that run, at about 1000 to
  1300 s more CPU a corner.

## Ten-cycle runs started in lock: fourth attempt

A bench on a branch that was not merged, built on the third attempt's recipe:
- xtor_hold: the whole loop from the start pass's state, PRESET released, EN low, held open for
  250 ns at the settled VCTRL; its FB period error is the mean of its last two periods, and its
  drift the slope through its last six.
- Trims from the hold's state with the filter at a new VCTRL, EN low, 44.6 ns each, judged on the
  period that ends on the third FB edge; the first VCTRL by KVCO, the next by the line through the
  last two trims, until that period is within 1 ps of its aim.
- REF's first edge on the last trim's third FB edge, the step 10 ps, and the loop model with the
  gain deck's charge near lock in place of the DC current. The plain run had to keep every FB
  period within 2 ps of REF's and every FB edge within 10 ps, or the ten-cycle rows got no figure.

`signoff sim signoff/atrevo.toml loop --corner tt,slow,fast -j 3` on the cells of 02f719d with the
branch's benches, first with the trim aimed at zero:

| corner | hold: VCTRL, FB period error | trims: VCTRL, FB period error | plain run, worst period and edge |
|---|---|---|---|
| tt | 1.394650 V, +20.27 ps | 1.397245 V, +0.41 ps | -1.87 ps, -10.62 ps |
| slow | 1.310042 V, +23.96 ps | 1.313492 V, +7.01 ps; 1.314917 V, +0.04 ps | at 6 ps: -19.15 ps, -175.41 ps |
| fast | 1.565142 V, -22.85 ps | 1.562285 V, -4.43 ps; 1.561597 V, +1.12 ps; 1.561736 V, +0.14 ps | stopped by hand |

- At tt the ring kept drifting by about 0.2 ps a period through the ten cycles, so the phase ran to
  -10.62 ps, 0.62 ps outside the bound.
- At slow both ten-cycle runs stopped on their time step at 8 ps and ran again at 6 ps, where the
  ring runs about 19 ps of FB period faster than in the trims at 8 ps.

The trim was then aimed above zero by the hold's drift over half the run (4.5 times the drift a
period, +1.04 ps at tt for -0.232 ps a period). At tt one trim gave +1.41 ps at 1.397112 V, and
the plain run stayed in lock, its worst period +1.20 ps and worst edge +3.16 ps:

| cycles 0 to 10, ps | response to the 10 ps step |
|---|---|
| transistors | -10.0, -10.3, -9.9, -9.3, -8.7, -8.1, -7.3, -6.7, -6.1, -5.5, -4.9 |
| loop model, gain near lock 1.874 times ICP | -10.0, -9.7, -9.0, -8.2, -7.4, -6.7, -5.9, -5.3, -4.6, -4.1, -3.5 |

step_err_pct was 14.15 (at most 20), the count and sign were ok and the power 20.52 mW. At slow
the trims reached +1.09 ps against an aim of +1.02 ps, and the ten-cycle runs stopped on their 8 ps
step again; they and fast were stopped by hand before they ended.

- The hold took 1022 to 1381 s of CPU a corner and each trim 225 to 262 s, against 166 s for the
  phase pass that they replace, so the bench costs about 1300 to 2000 s more a corner.
- The change was not merged: at slow the trims and the ten-cycle runs need one time step, 6 ps
  there, so that the trimmed period holds in the runs that it was trimmed for.

## Ten-cycle runs started in lock: fifth attempt

The fourth attempt's trims cost 225 to 262 s of CPU each and still missed at slow, where the trims
and the runs used different steps. Two changes replace them:
- The hold, the trims' place and the ten-cycle runs share one step, 6 ps. In the clean-clone run of
  412e939 the ten-cycle runs at slow stopped at 8 ps and ran at 6 ps, where their mean step was
  5.97 ps against the phase pass's 8.00 ps, and the ring ran 0.42 ps a cycle (13 ps of FB period)
  faster from the same state with VCTRL within 0.1 mV. That was the step, not the pump.
- REF's period is the held ring's FB period in place of a trim of VCTRL. A curve
  a + b exp(-t / tau) fitted to the hold's FB periods from 40 ns gives the next ten, and REF runs at
  the middle of their range. From the third attempt's table at tt the same curve, fitted up to
  157 ns, gave 20.30, 19.49 and 19.16 ps at 208, 259 and 298 ns against 20.68, 20.04 and 19.54.
The hold starts at the fit's VCTRL for 2.5 GHz, so it runs beside the settling run. From the fit of
the clean-clone run of 412e939 that VCTRL is 1.39456, 1.31117 and 1.56492 V at tt, slow and fast,
within 1.2 mV of the settled VCTRL.

`signoff sim signoff/atrevo.toml loop --corner tt,slow,fast -j 3` on the cells of 71ffc5a with
REF's first edge on the hold's last FB edge:

| corner | hold's FB periods from 12.8 ns, ps, near 15, 53, 105, 156 and 194 ns | tau | REF's period | plain run, worst period and edge |
|---|---|---|---|---|
| tt | 20.29, 19.02, 11.25, 8.27, 7.43 | 52.8 ns | 12.80684 ns | -1.66 ps, -10.90 ps |
| slow | 11.08, 12.08, 8.54, 5.83, 4.76 | 88.3 ns | 12.80372 ns | -0.54 ps, +2.18 ps |
| fast | 13.39, -16.33, -31.40, -34.70, -36.20 | 33.5 ns | 12.76428 ns | -2.30 ps, -16.57 ps |

At slow the plain run stayed in lock and step_err_pct was 8.13. At tt and fast two things moved it:
- Restart. The first FB period was 1.4 to 2.2 ps shorter than the hold's. A run by hand from the
  same state with EN low and REF off gave the same first period to 0.1 ps (12.8052 ns at tt,
  12.7623 ns at fast): a run restarted from a saved state runs its ring 0.16 ps (tt) and 0.24 ps
  (fast) a cycle fast at first, and that fades over some 10 ns. The state holds no internal node of
  the HBTs, which the restart's operating point solves at DC.
- Static phase. At tt VCTRL rose by 0.11 mV in the first cycle and the phase ran from +1.0 to
  -10.9 ps, still falling by 1.56 ps a cycle. The settling run at tt locks at -19.08 ps
  (settle_phase_ps), where the pump's net charge is zero, and -20.85 ps at fast, against +1.66 ps at
  slow. The same deck by hand with REF 19.08 ps later held every FB edge within 1.5 ps of
  -19.08 ps and every period after the first within 0.45 ps of REF's (first period -1.79 ps).

The bench therefore starts the ten-cycle runs from a state at least 20 ns before REF's first edge,
and puts that edge after the hold's last FB edge by the settling run's static phase error, from
which the run's edges are judged. `signoff sim signoff/atrevo.toml loop --corner tt,slow,fast -j 3`
with that change (6 ps, 200 ns hold):

| corner | static phase | REF's period | plain run, worst period and edge from the static phase | step_err_pct | power | CPU, wall |
|---|---|---|---|---|---|---|
| tt | -19.08 ps | 12.80675 ns | +0.43 ps, +0.85 ps | 10.19 | 20.49 mW | 4170 s, 2589 s |
| slow | +1.66 ps | 12.80371 ns | +0.68 ps, +1.85 ps | 7.53 | 20.74 mW | 3830 s, 2338 s |
| fast | -20.85 ps | 12.76436 ns | -1.01 ps, -7.67 ps | 2.17 | 21.72 mW | 4988 s, 2946 s |

Every row of the loop bench was met at every corner, with 32 ring cycles in every REF cycle and the
right sign. Two things kept it from being merged as it stood:
- At fast the ring ran 0.5 to 1 ps of FB period faster through the ten cycles than the hold's curve
  gave, so the phase ran to 7.67 ps from the static phase. Fitted from 80 ns, the curve of the same
  hold gives -36.13 to -37.04 ps from 12.8 ns against -35.55 to -35.73 ps from 40 ns; at tt the two
  differ by less than 0.1 ps.
- The bench took 2946 s of wall time at fast, the hold 1454 s and each ten-cycle run about 1090 s
  of it. In the clean-clone run of 412e939 the start pass at fast took 436 s of wall time for
  348 s of CPU, so beside CI's other benches the bench would come close to its 60-minute time-out.

The next run took 7 ps for the hold and both runs (14 % fewer points than 6 ps), a 180 ns hold
fitted from 80 ns, and a restart 12 ns before REF's first edge; the ring's fast start after a
restart fades over some 10 ns (0.236, 0.164, 0.142, 0.081 and 0.043 ps a cycle short in the idle
run at fast, 1.6 ns at a time). At 7 ps the held ring runs slower than at 6 ps (FB period
+13.8 ps at tt against +7.1 ps).

| corner | tau | REF's period | plain run's FB periods from REF's, ps | worst edge from the static phase | step_err_pct | CPU, wall |
|---|---|---|---|---|---|---|
| tt | 103.5 ns | 12.81210 ns | 2.05, 2.21, 2.10, 1.88 falling to 0.37 | | no figure | |
| slow | 131.2 ns | 12.80901 ns | 1.27, 1.33 falling to -0.48 | +5.54 ps | 7.26 | 2982 s, 1773 s |
| fast | 69.6 ns | 12.77008 ns | 0.91, 1.17 falling to -0.52 | +3.28 ps | 2.14 | 3910 s, 2194 s |

At every corner the first periods were 1 to 2 ps long and fell as the loop pulled the phase: fitted
on seven periods from 80 ns, the curve gave more drift than the ring had, and REF ran short. At tt
the second period was 2.21 ps long, beyond the 2 ps bound, so the ten-cycle rows had no figure
there. The bench took 1773 and 2194 s of wall time at slow and fast, the hold at tt 900 s of CPU
and each ten-cycle run about 670 s.

The bench then went to a 200 ns hold fitted from 60 ns, at 7 ps with the 12 ns restart.
`signoff sim signoff/atrevo.toml loop --corner tt,slow,fast -j 3` on the cells of 71ffc5a:

| corner | tau | REF's period | plain run, worst period and edge from the static phase | response after 1 and 10 cycles, transistors and model | step_err_pct | power | CPU, wall |
|---|---|---|---|---|---|---|---|
| tt | 56.0 ns | 12.81330 ns | +0.55 ps, +1.23 ps | -10.0, -4.8; -9.7, -3.5 ps | 12.74 | 20.49 mW | 3412 s, 2086 s |
| slow | 93.7 ns | 12.80911 ns | +0.79 ps, +3.18 ps | -10.1, -4.3; -9.8, -4.0 ps | 7.96 | 20.74 mW | 3266 s, 1975 s |
| fast | 48.8 ns | 12.77062 ns | -0.80 ps, -3.66 ps | -9.5, -3.0; -9.5, -3.7 ps | 7.43 | 21.72 mW | 4306 s, 2467 s |

The ten-cycle runs start in lock at every corner, 32 ring cycles in each REF cycle with the right
sign, and the model with the gain near lock (1.874, 1.929 and 1.721 times ICP) agrees within 20 %.
This is the bench as merged. At fast it took 2467 s of wall time (the hold 1190 s and each ten-cycle
run about 880 s of CPU), against 2342 s for the former bench in the clean-clone run of 412e939.

## Settling run at slow in the clean-clone run of 8091407

With 320 REF cycles the settling run at slow did not lock in the clean-clone run of 8091407 (the
re-centred cells, 100 ps step). Its phase error fell from -46 ps at 2.9 us to -0.9 ps at 4.18 us
and was still creeping. Over the last 128 cycles it moved by 43 ps against the 20 ps that the lock
check allows, so the bench stopped without settle_time_us and the loop rows at slow had no figure.
The cycle count goes back to 400. The same deck with its stop moved to 400 cycles, run by hand
(338 s of CPU), locked after 2.125 us, with 11.0 ps of drift over the last 128 cycles and a final
phase error of 7.0 ps.

`signoff sim signoff/atrevo.toml loop --corner slow` on e27008f then met every loop row at slow:
it locked after 2.125 us, count and sign were ok, power was 20.50 mW and step_err_pct 16.50. It
took 2651 s of CPU and 1500 s of wall time. Both ten-cycle runs stopped on their time step at 8 ps
with trap and were rerun at 6 ps, which cost about 560 s of CPU. A step that holds at slow the first
time is still needed.

## With the filter placed for the temperature ends

The filter of 181b97d (RZ 5.97 kohm, C1 109.2 pF, C2 1.21 pF; model notes) raises the loop's
bandwidth. The bench's step model, fitted at the settled VCTRL, gives 2.01, 1.93 and 1.81 MHz with
69.3, 68.7 and 69.5 degrees at tt, slow and fast. `signoff sim signoff/atrevo.toml loop -j 3`
on the cells of 181b97d, with the model and spur benches and a fault run of the model bench beside
it for its first 20 minutes:

| corner | tau | REF's period | plain run, worst period and edge from the static phase | response after 1 and 10 cycles, transistors and model | step_err_pct | power | CPU, wall |
|---|---|---|---|---|---|---|---|
| tt | 53.8 ns | 12.81339 ns | +0.71 ps, +1.72 ps | -10.0, -3.6; -9.4, -2.5 ps | 12.98 | 20.49 mW | 3036 s, 1970 s |
| slow | 84.9 ns | 12.80931 ns | +0.75 ps, +3.35 ps | -10.0, -3.1; -9.6, -2.9 ps | 10.81 | 20.74 mW | 2971 s, 1867 s |
| fast | 58.3 ns | 12.77004 ns | +1.17 ps, +2.85 ps | -9.4, -2.6; -9.2, -2.7 ps | 2.16 | 21.72 mW | 3688 s, 2357 s |

Every loop row is met at every corner. The settling run locked after 0.333, 2.675 and 1.664 us at a
static phase error of -19.14, -2.35 and -22.16 ps. The step decays faster than before in both the
transistors and the model (-3.6 against -4.8 ps after ten cycles at tt), and at tt the model runs
ahead of the transistors by 0.6 to 1.3 ps a cycle. At fast the bench took 65 % of its 60-minute
time-out.
