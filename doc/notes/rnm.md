# Real-number loop models and the logic bench

The logic bench closes the loop around atrevo_ctrl with event-driven SystemVerilog models of the
PFD, pump and filter, ring, divider, sensor and output gate (model/rnm/). Every model reads its
values from a parameter file that the bench writes (one `key value` a line, SI units), so nothing
fitted is built into the models. The logic bench writes design values, and the loop figures at a
corner are run with that corner's fits (see below).

## Equations

**Pump and filter.** VCTRL sits on C2, and RZ in series with C1 hangs from VCTRL to ground. The
pump injects I = ICP_up·UP − ICP_dn·DN. PRESET connects the cp buffer (VPRE behind its output
resistance R_out), and a leak conductance G_leak can be set for tests. With x = (VCTRL, V_C1):

- C2·dVCTRL/dt = I + G_p·(VPRE − VCTRL) − G_leak·VCTRL − (VCTRL − V_C1)/RZ, with G_p = 1/R_out while PRESET is high
- C1·dV_C1/dt = (VCTRL − V_C1)/RZ

The inputs are constant between events, so each interval is solved exactly. With no conductance
to ground the charge Q = C1·V_C1 + C2·VCTRL ramps at I, and the RZ drop relaxes to
I·RZ·C1/(C1+C2) with τ = RZ·C1·C2/(C1+C2). Otherwise VCTRL(s) = V∞ + k1·e^(λ1·s) + k2·e^(λ2·s),
from the eigenvalues of the 2×2 system (e^(As) = αI + βA). The filter publishes each interval as
these coefficients, and the ring integrates its phase from them.

**Ring.** f = F(code, VCTRL), linear between table points, clamped at the ends, and never
negative. The phase in cycles is ∫f dt, done by Simpson's rule over pieces that hold no filter or
code change, so the integral is exact to far below a femtosecond. Each half cycle gives an edge,
found by Newton steps inside a bracket of at most 1 ns. A stopped ring wakes every 1 ns to see
VCTRL return. Edge times are kept as reals and are rounded only when they are scheduled (1 fs).

**Divider.** FB is the ring divided by 32 (/2, then /16) and the VCO/8 tap is the third stage.
Each output follows the ring edge by its own delay.

**PFD.** UP rises t_clk_out after a REF edge and DN after an FB edge, while EN is high. Both high
resets both after t_reset. EN low clears both. The phase error of a comparison is
t(DN) − t(UP), positive when REF leads. PHERR is set once exactly one of UP and DN has been high
for t_pherr, holds until CLR is high with no such interval in progress, and a set wins over CLR.

**Sensor.** Comparator i decides position > i + 0.5 at each STROBE rising edge (count 0 to N), or
a forced word where a case asks for one. A strobe less than the settle time after SEN rises reads
the position plus an early offset. THERM holds between strobes.

**Output gate.** The cell's own rules, behaviourally: the VCO branch asks for the gate when EN is
high, BYP low and the REF branch shut, through three flops on CKV whose output gates CKV delayed
by t_delay. The REF branch asks with BYP high and the VCO branch shut, through two flops on CKR and
a latch open while CKR is low. RSTN clears both, and LOR clears the REF branch asynchronously.

## Design values

The logic bench runs the models at the values of DESIGN_TABLE in benches/logic.py, which names the
design figure or the run behind each. The model bench replaces the pump, filter, divider, detector
and buffer values with its fits at the corner (loop model notes, fits at each corner).

| quantity | value | from |
|---|---|---|
| KVCO | 1.5 GHz/V at 1.4 V, f(1.2 V) = 2.196 GHz, f = 2.5 GHz + 1.5 GHz/V·d − 0.1 GHz/V²·d², d = VCTRL − 1.4 V | the typical curve of the plan |
| table | VCTRL 0 to 2.4 V in 0.2 V steps and 2.5 V, 0 Hz at 0 V | |
| code step | 1.08, higher codes faster, the chip's typical curve at its measured code | the 4-bit code |
| fast chip | code 1 at fast and −40 °C: 1.627, 1.957, 2.5 and 2.861 GHz at 0.6, 1.2, 1.567 and 1.8 V, straight between and beyond | `signoff sim vco --corner fast` on the cells of 65f7362 |
| ICP up, down | 33 µA, 33 µA | cp design |
| RZ, C1, C2 | 4.7 kΩ, 120 pF, 4.8 pF | lpf design |
| VPRE, R_out | 1.397 V, 3.91 kΩ | `signoff sim model --corner tt` on the cells of 65f7362 |
| N | 32, FB 1005 ps and VCO/8 736 ps behind the ring | the same run, mean of the 1.6 and 2.8 GHz points |
| PFD | t_clk_out 100 ps, t_reset 191 ps, offset −0.57 ps, t_pherr 0.6 ns | clock to output and window by design, reset and offset from the same run |
| sensor | settle 2 µs, early offset 1.5 codes, 1 ns decision | sensor bring-up notes |
| outgate | t_delay 345 ps (CKV to CKVD), flop delay 240 ps (the third CKV flop) | the cell at tt |
| VCTRL at power-up | 0 V, with RST_N released after 200 ns, so PRESET charges the filter while the logic runs | |

The detector's offset moves the outputs apart: UP follows REF by t_clk_out + offset/2 and DN
follows FB by t_clk_out − offset/2, so the outputs balance with REF ahead by the offset.

## Bench

benches/logic.py builds the models, atrevo_ctrl and model/rnm/tb_logic.sv with Verilator
(`--binary --timing`, one job), and runs one case a run with fixed phases (seed 2026). Model checks
(model/rnm/tb_models.sv) run first: VCTRL at VPRE after preset, the ring against its table to
1 ppm, the divide ratios, the charge of a 10 ns UP pulse against ICP·10 ns/(C1+C2), the RZ step
and the PHERR window at ±0.5 and ±0.7 ns. A failed model check stops the bench with no figure.

Every case runs three checks throughout, besides atrevo_ctrl's own assertions (an RTL `$error`
fails the case):

- the code never changes while LOCK is high or in the time step in which it falls,
- after a comparison whose phase error exceeds 0.7 ns, LOCK is low 1 ns after the next rising
  REF edge (PHERR is read on the falling edge and acted on at the rising one),
- no CLKOUT pulse is shorter than 0.4 of the shorter of the REF period and the ring's shortest
  period over that pulse. CLKOUT comes from the behavioural output gate above, so this checks the
  enable, bypass, reset and LOR sequence that the logic drives into the gate's rules.

| case | what it checks |
|---|---|
| lock_50m, lock_78m125, lock_87m5 | LOCK within 40 µs of reset release, code equal to the count, STATUS, no LOR, LOCK held 3 µs, CLKOUT carries the ring |
| cal_count_0, cal_count_15, cal_not_monotonic | cal_fail set, code 1, 14 and the count of ones, and the loop still locks |
| cal_count_14 | the highest valid count is a code like any other: cal_fail clear, code 14, as in lock_78m125 |
| ref_late | REF first 10 µs after reset release: one calibration, the measured code at LOCK |
| ref_pause_settle, ref_pause_sample | REF stopped for 3 µs in bias settle or after the second strobe: LOR, a fresh calibration of four strobes, the measured code at LOCK |
| ref_stop_50m, ref_stop_87m5 | REF stopped in lock: LOR within 8 REF periods of the last REF edge, with LOCK low, PRESET high and the PFD and output disabled; REF back after 2 µs at another phase: LOCK within 20 µs, the held code, no calibration, STATUS.lor set |
| ref_long_loss | REF stopped in lock, the filter discharged to 0 V after LOR, REF back after 40 µs: VCTRL at VPRE on return, LOCK within 20 µs |
| phase_step_late, phase_step_early | a 0.3 ns step keeps LOCK for 3 µs; a 2 ns step drops it; LOCK again within 20 µs |
| acquire_50m_fast_chip | a chip whose code is 1 acquires at 50 MHz from the default code 4 with no LOR, and count 1 gives code 1 with cal_fail clear |
| override_in_lock, code_ovr_in_lock, restart_in_lock | a CODE_OVR write with override clear changes nothing; override set, a new CODE_OVR, override clear and restart each drop LOCK on the write edge, change the code on the next edge (restart at code apply), and relock |
| bypass_ref_stop | in bypass CLKOUT carries REF; REF stopped high: LOR, out_en and out_byp held, CLKOUT low rather than frozen high; REF back: CLKOUT carries REF; bypass cleared: CLKOUT carries the ring |

The register port runs on REF, so bypass can be cleared only after REF is back.

The reset test (model/rnm/tb_reset.sv, Icarus, `-DSYNTHESIS` so only the synthesized code runs)
drives random clocks and inputs from fixed seeds through two resets over 40 µs and lists every
output bit that was ever X or Z from 1 ns after the first reset.

## Results

From `signoff sim signoff/atrevo.toml logic --corner tt` with the design values of the table above
(atrevo_ctrl as of cefcefa): all 20 cases passed and no output was unknown in the reset test
(failures 0, cases 20, reset_unknown_outputs 0). The bench takes 45 to 75 s of wall time on this
shared machine. With the earlier values (VPRE 1.4 V, R_out 5 kΩ, reset 200 ps, no offset, divider
delays of 300 and 150 ps and the typical curve for the fast chip) the same cases passed on 621eb3e
with figures within 0.4 µs of these, except acquire_50m_fast_chip (14.06 µs then).

| case | LOCK after reset release or the event, µs | LOR after the last REF edge, REF periods |
|---|---|---|
| lock_50m, lock_78m125, lock_87m5 | 14.06, 7.33, 7.46 | |
| cal_count_0, cal_count_15, cal_not_monotonic, cal_count_14 | 7.46, 7.78, 7.45, 7.12 | |
| ref_late | 7.39 from REF's first edge | |
| ref_pause_settle, ref_pause_sample | 7.26, 7.14 from REF's return | 5.08, 4.66 |
| ref_stop_50m, ref_stop_87m5 | 8.08, 4.01 from REF's return | 4.36, 4.12 |
| ref_long_loss | 3.19 from REF's return (VCTRL 1.397 V on return) | 4.15 |
| phase_step_late, phase_step_early | 1.79, 1.79 from the 2 ns step | |
| acquire_50m_fast_chip | 16.88, on the fast chip's own curve | no LOR |
| override_in_lock | 4.47 from the write | |
| code_ovr_in_lock | 3.92, 4.29, 3.41 from the three writes | |
| restart_in_lock | 7.00 from the restart | |
| bypass_ref_stop | 3.47 from REF's return | 4.15 |

## Loop figures at a corner

The model bench measures every block at a corner and keeps its fits as one record (the captured
code, the ring's curve at that code, and the pump and filter values at the 1.6 and 2.8 GHz
points). `loop_figures(record, folder)` in benches/rnm_loop.py turns the record into the models'
parameter file, builds tb_logic once in the folder and runs three cases from fixed phases (seed
2026). It returns lock_us, lor_periods and relock_us and prints no figure lines of its own.

| parameter | from the record |
|---|---|
| VCO table, captured code | the measured curve, linear between its points; below the lowest point the line through the two lowest, stopped at 0 Hz and taken down to 0 V; above the highest the line through the two highest, up to 2.5 V (VDDA) and held above |
| VCO table, other codes | the captured code's table times 1.2 to the power of the code difference, the V2I's conductance ratio between neighbouring codes |
| ICP up and down, RZ, C1, C2 | the mean over the measured points that carry no error |
| FB and VCO/8 delays | the mean over the same points of the divider's latency, measured with vco_core's tap driving the transistor divider and both converters (benches/divider.py) |
| PFD reset width and offset | the mean over the same points of the gain deck's figures (loop model notes) |
| VPRE, R_out | the line through the replica buffer's current within 30 mV of its zero, with PRESET high |
| sensor position | the captured code, so the calibration gives that code with cal_fail clear |
| everything else | the design values above (PFD clock to output and window, sensor timing, output gate) |

The code step of 1.2 is the V2I's, while the design values keep the step near 1.08 of the loop
budget in the Atrevo architecture. In these three cases the step only sets the ring's frequency at
the default code 4 before the calibration. Curve points that the sweep lacks (absent, null or NaN)
are left out. A record raises if its code is not an integer from 1 to 14, its ratio is not 32, its
curve has fewer than two measured points or an end slope that is not positive, or no point carries
one of the nine fitted values, or it lacks the buffer's fit.

| figure | case | scenario | read from |
|---|---|---|---|
| lock_us | rnm_lock_78m125 | lock at 78.125 MHz | LOCK after reset release, calibration included |
| lor_periods | rnm_ref_stop_50m | ref_stop at 50 MHz, REF away 2 µs | LOR in REF periods after the last REF edge |
| relock_us | rnm_long_loss | long_loss at 78.125 MHz, filter discharged after LOR, REF away 40 µs | LOCK after REF's return |

Every check of tb_logic runs in these cases as in the logic bench. A case that runs to its end and
fails its scenario is the loop's miss: its figure is returned as a miss with the case's reason, and
the model bench prints that reason and leaves the figure out, so signoff fails the row that lacks
it while the bench's other figures stand. A case that reaches its 200 µs of simulated time or lacks
its INFO line raises, and so do a garbled INFO line and a failed build or run.

We ran `loop_figures` on commit 109cdbc with tests/cases/rnm_design_record.json, written by its
generator from the design curve (2.5 GHz at 1.4 V, 1.5 GHz/V) at 0.6, 0.8223, 1.2, 1.4, 1.6027 and
1.8 V, with code 3, ICP 33.03 µA up and 33.05 µA down, RZ 4687 Ω, C1 120.52 pF and C2 4.83 pF.
It gave lock_us 7.28, lor_periods 4.37 and relock_us 3.67 (VCTRL 1.400 V on REF's return) in 24 s
of wall time, the Verilator build included.
The logic bench shares its parameter writer with this function since f242302, and it printed
the same lines with that change as on 4ba4e6a (`signoff sim signoff/atrevo.toml logic --corner tt`),
with the same parameter files byte for byte.

## Problems met

- **Runt check against the wrong period.** The first runt check compared each CLKOUT pulse with
  the ring's period at the pulse's end. In acquire_50m_fast_chip the code step from 4 to 1 took the
  ring from 3.15 to 2.5 GHz, so a 159 ps half period made at 3.15 GHz was judged against 400 ps and
  failed. The check now takes the shortest ring period in force over the pulse.
- **Runt check blind to the gate's delay.** At the fast fits (model bench at fast in the
  clean-clone CI run of ce80a2b) rnm_ref_stop_50m failed at 5.780 us on a 172.3 ps CLKOUT pulse
  against a 443.8 ps period. A debug print of the same case showed the code step from 4 to 1 at
  5780.0 ns, which took the ring from 3.894 to 2.253 GHz. CLKOUT follows CKV through the gate's
  170 ps delay (outgate.t_delay), so the pulse that ended at 5780.10 ns was a ring half cycle
  mostly run at 3.894 GHz (257 ps period). The check reset its top frequency at each CLKOUT edge
  from the ring's present frequency, which by then was already 2.253 GHz. The check is now its own
  module (rnm_runt_check) with a test bench in tests/cases that replays such steps. A first version
  took the ring's frequency through the gate's delay, and passed at those fits. With the gate's
  values from the cell (345 ps and 240 ps) it failed rnm_lock_78m125 at fast on a 129.8 ps pulse,
  because the ring model can finish a half cycle at the rate in force before a code step, and a
  version on CKV's full periods failed cal_count_14 in the logic bench, because a full period
  across a step mixes two rates. The check now reads the gate's own delayed CKV (CKVD), takes the
  shortest CKV half cycle over each CLKOUT pulse, the one in force at its start included, and
  judges the pulse against twice that or REF's period, whichever is shorter. The ring model has no
  duty error, so a half cycle is half the period in force. With the fits of the model bench at each
  corner on 9da8c3b, benches/rnm_loop.py gives lock 7.35, 7.42 and 7.50 us, LOR 4.26, 4.35 and 4.12
  periods and relock 3.58, 3.93 and 3.74 us at tt, slow and fast, and the logic bench passes its
  20 cases. Verilator stopped with DIDNOTCONVERGE on a check that judged each pulse 1 ps after its
  edge in a forked process, so the check instead counts a CKV edge at the same instant itself.
- **Ring edge search ran past half a cycle.** The first ring model chose between an edge and a
  1 ns wake-up from the rate at the start of the step. As VCTRL rose the phase passed half a cycle
  inside the step and no edge was ever scheduled again. The search now brackets the crossing with
  the integrated phase over the whole step.
- **A pause case that hung.** With a slip that skips calibration the sample-stage pause waited
  for a second strobe that never came, and the case ran into its time limit. Waits on the logic
  now end at a deadline and fail the case instead.
- **Older Verilator.** The Verilator 5.032 in /usr/bin rejects the fork-local copies of the models
  (LIFETIME), so the bench needs the 5.046 that comes first on the PATH here.

## Bench checked against slips in the logic

Each slip below was made by hand in a copy of the RTL and the bench rerun on it (not committed):

| slip | result |
|---|---|
| a set PHERR ignored while LOCK is high (the committed fault, rerun on 1cf07df and 7881cd7) | failures 2: phase_step_late and phase_step_early, on the window check |
| PRESET not held by LOR | failures 4: ref_stop_50m, ref_stop_87m5, ref_long_loss and bypass_ref_stop, with the RTL's own LOR assertion |
| recovery to preset whatever cal_done says | lock and calibration cases fail on their code, and the sample-stage pause hung (the bench then stopped with no figure, before its waits were bounded) |
| LOR_EDGES of 8 | failures 6: every case that stops REF misses LOR within 8 periods |
| a code write in loop close that keeps the state | failures 2: override_in_lock and code_ovr_in_lock, LOCK high after the write edge |
| reg_rdata left out of reset | reset_unknown_outputs 8 |

All but the fault were run on 9476d58 with the 5 µs reset of that commit.
