Design review
=============

The plan was reviewed before circuit work by reviewers who had only the requirements and the plan,
and was fixed as below. A second review of the plan added cases C1 to C5. The last column names the
test or run that covers each case, and says plainly where the part that would cover it is not built
yet. Figures come from the schematic runs named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - Leaving the sampling delay and the V2I pole out of the bandwidth put the fast corner at
       1.6 GHz at 3.6 MHz and the slow corner at 54 degrees.
     - ICP 33 uA, curvature bounds on KVCO at 1.6 and 2.8 GHz shaped in the V2I, bandwidth defined
       with the sampling delay and the V2I pole.
     - vco bench prints kvco_1g6_ghz_v and kvco_2g8_ghz_v at every corner and at -40 and 125 C.
       The model bench (bw_1g6, pm_1g6, bw_2g8) is not built yet and is pending.
   * - R2
     - high
     - 2.5 GHz at 1.2 V left f(0.6 V) at exactly 1.6 GHz, so a corner with low KVCO missed
       range_low.
     - 2.2 GHz at 1.2 V and 2.5 GHz near 1.4 V, held by the code at every corner and temperature.
     - vco bench range_low and range_high at every corner at -40 and 125 C.
   * - R3
     - high
     - A 3.3 GHz schematic target left 15 % for extraction, against a possible 20 to 55 %.
     - Wire loads on every inter-cell net, 3.5 GHz at 1.8 V at slow and 125 C on the loaded
       schematic, 1.35 times the typical tail current allowed.
     - vco bench fmax_ghz at slow, held by the row ring_top_slow, which is missed (3.166 GHz at
       code 5) and listed. The extracted vco_core is not drawn yet and is pending.
   * - R4
     - high
     - With REF stopped, LOCK stayed high and VCTRL ran to ground, since every REF register
       stopped.
     - FB-domain watchdog for LOR, acting without REF, with PRESET and the default code from reset.
     - logic bench cases ref_stop_50m, ref_stop_87m5 and ref_long_loss (LOR, PRESET held, relock),
       on the real-number models at design values.
   * - R5
     - high
     - The lock counter sampled a wide-pulse flag before a 0.6 ns pulse could raise it, so a
       +2 ns step in lock went unseen.
     - A sticky PHERR flag in the pfd cell, set by an UP or DN pulse over 0.6 ns.
     - pfd bench at +-0.5 and +-0.7 ns at every corner, held by the rows pherr_quiet,
       pherr_quiet_negative, pherr_set and pherr_set_negative, and the logic bench cases
       phase_step_late and phase_step_early (LOCK falls after a +-2 ns step and the loop relocks).
   * - R6
     - medium
     - A stuck DN and a two-flop synchronizer in the FB domain put LOR at 7.6 to 8.0 REF periods.
     - Four FB edges, REF synchronizer clocked by the VCO/8 tap (brought out of the divider).
     - logic bench cases ref_stop_50m and acquire_50m_fast_chip (LOR within 8 periods, no false
       LOR), and lor_detect in the model bench (the real-number loop at each corner's fits).
   * - R7
     - medium
     - A code override or restart written in lock changed the code with LOCK still high.
     - Such a write clears LOCK in its own cycle, and preset and loop close run again.
     - logic bench cases override_in_lock, code_ovr_in_lock and restart_in_lock, with the check
       that the code never changes while LOCK is high.
   * - R8
     - medium
     - The drift pairs went outside -40 to 125 C and missed the worst pairs inside it.
     - Every pair of capture and use temperatures 50 C apart inside the range that includes the
       corner temperature, worst printed.
     - vco bench drift_fmin_ghz and drift_fmax_ghz (tt 27 to 77 and -23, slow 75 and 125 both
       ways, fast 10 and -40 both ways).
   * - R9
     - medium
     - A whole transistor settling run of about 3 us would take 25 to 60 minutes a corner.
     - Settling run with a fitted phase integrator, ten REF cycles on transistors.
     - loop bench, whose CPU time per ring cycle is recorded in doc/notes/loop.md.
   * - C1
     - high
     - REF late at reset release, or pausing during calibration, sets LOR, and the return from LOR
       skips calibration, so the unmeasured default code stays.
     - After LOR the logic restarts from preset only if cal_done is set, else from bias settle.
     - logic bench cases ref_late, ref_pause_settle and ref_pause_sample.
   * - C2
     - high
     - After a long REF loss VCTRL leaks to ground, VCO/8 can no longer sample REF and LOR never
       clears.
     - PRESET is asserted asynchronously while LOR is set, and the restart runs preset again.
     - logic bench case ref_long_loss (filter discharged to 0 V). relock_time in the model bench
       runs the same case on each corner's fits.
   * - C3
     - high
     - A detector whose sense voltage and ladder are both resistor ratios cancels rppd, so a
       typical-MOS chip with high rppd keeps the typical code.
     - The detector senses rppd through a threshold-cancelled VGS difference at IPTAT.
     - Sensor runs with only resistors moved (position 6.03 at res wcs, 1.71 at res bcs) and only
       MOS moved (+0.07 and -0.12 code), made on the second-cut detector before its ladder foot
       moved every position by about -0.4 code (doc/notes/sensor.md). The vco bench on the same split
       corners has not been run and is listed under crossing_runs.
   * - C4
     - medium
     - The logic rejected the end codes that the detector could give, so a good extreme chip would
       flag cal_fail and run on an untested code.
     - One table everywhere: counts 1 to N-1 give codes 1 to N-1, counts 0 and N set cal_fail and
       apply the nearest valid code.
     - The capture used by the vco and loop benches raises on counts 0 and 7 of the present
       seven-comparator bank. The logic (15 comparators) is held to the rule by the logic bench
       cases cal_count_0, cal_count_15, cal_count_14 and cal_not_monotonic.
   * - C5
     - medium
     - A millivolt of starting error in VCTRL swamps the ten-cycle phase-step response.
     - The ten cycles run twice from the same state, with and without the step, and the figures
       come from the difference.
     - loop bench xtor_sign_ok and step_err_pct.

Review of the first loop
------------------------

The first landed loop was reviewed from its netlists, benches, notes and CI logs, and added R10 to
R19. The last column names the run that covers each, or says what is still open. Figures are from
the runs named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - R10
     - high
     - The V2I's two-stage loop was compensated only by 150 fF at GATE, and VCTRL to tail current
       peaked +10.5 dB at code 3 and +20 dB at code 1 near 100 MHz at tt.
     - Miller capacitor of 1 pF with a 10 kohm rppd zero from GATE to X, and an op-amp current from
       a constant-gm reference scaled by the code (commit 257d67b, back since 8c6ae63). Its vco
       operating points failed beside the other merged cells. Power-up transients showed no second
       state, so the repair is in the bench's start: guesses for the V2I's own nodes, and a point
       that still fails starts from nodesets of its own DC operating point (doc/notes/v2i.md).
     - v2i bench (AC at VCTRL 1.4 V, codes 1 and 6) with the rows v2i_peaking and v2i_bandwidth,
       met at every corner (at most 0.88 dB, at least 49.0 MHz). Still open: 6.96 dB of peaking
       at tt at 0.83 V, where the pMOS pair works alone, and the fast 125 C operating point at
       0.771 V. The model bench and the loop model take the V2I pole from the same method.
   * - R11
     - high
     - The detector weighted rppd about four times as heavily as the ring needs and hardly sensed
       temperature, so the corners passed only because they move rppd and temperature together.
     - Each cause measured alone with the vco bench (``make sensitivity``, outside CI). The
       detector is reweighted (f0f3f8e, 97ebf08) to the codes that the 3-bit code needs at the
       kit's corners: rppd +-10 % moves the count +1.49 and -1.73 codes and temperature -0.14 and
       +1.02 codes to -40 and 125 C, in DC operating points. That is still not the ring's need for
       each cause, because with steps of 1.2 each corner and temperature end has one code that
       holds all its rows.
     - doc/notes/sensitivity.md and doc/notes/sensor.md. kvco_temperature_ends is met everywhere
       but tt -40 C (1.703 GHz/V with code 3, where code 2 would miss range_high), which waits for
       the 4-bit code, and stays pending with detector_weights.
   * - R12
     - high
     - Codes stepped by 1.2, leaving too little of the KVCO window for the sensor's spread, and 6 of
       8 mismatch samples took code 4.
     - A 4-bit code from 15 comparators. atrevo_ctrl is built for it. The V2I, the detector and the
       comparator bank still have 3 bits and 7 comparators.
     - kvco_mismatch, met on 97ebf08 (all eight tt samples capture code 3, 1.457 to 1.559 GHz/V,
       after the vco bench's start solved samples 3, 5 and 8). The sensor's spread of about 0.25
       code of the 1.2 step is about 0.6 code of a 1.08 step, so the 4-bit code also needs a
       better matched sensor. The logic bench runs the 15-comparator code table.
   * - R13
     - high
     - The swing reference was a divider from VDDA, and the ring pushed -0.66 GHz/V at tt.
     - Half an IZTC unit (a 1/rppd current) through rppd below VDDA, filtered at 5 MHz. A 100 kHz
       filter left the swing unsettled through the loop's start, so a slower filter needs its own
       start-up path.
     - The vco bench's pushing_ghz_v with the row pushing at every corner. Still open: the model
       bench's random-jitter estimate at slow (39.5 ps against 8, ``signoff sim ... model --corner
       slow`` on accffcf) takes 38.1 ps from the swing reference, whose pole near 4 MHz lies above
       the loop bandwidth, so the slower filter with its own start-up path is needed. The supply
       jitter stretch row (280 ps peak to peak at slow) needs pushing near 2 MHz/V, far below the
       pushing row's 0.15 GHz/V (doc/notes/jitter.md).
   * - R14
     - medium
     - With REF stopped in bypass, the gate's REF branch held GATER high, so CLKOUT froze at REF's
       last level.
     - outgate gets a LOR input that clears the REF branch without a CKR edge.
     - outgate deck (REF stopped high, stopped low, and LOR racing a running REF) with the rows
       ref_lost_runs and ref_lost_min_pulse_ratio, and the logic bench case bypass_ref_stop. Both
       rows are met at every corner since the VCO branch's gating NAND was made a nand2_2 behind
       two buf_2 (0.485, 0.436 and 0.478 at tt, slow and fast, cells of 3025259). Still open: at
       slow CKV's 161 ps high phase is under the kit flops' minimum pulse, so enable at some EN
       phases makes a short first pulse (doc/notes/outgate.md), which no_runt will judge.
   * - R15
     - high
     - step_err_pct compared the transistor loop with a partly behavioural transistor deck.
     - The loop bench fits the project's loop model (model/loop.py) at the settled VCTRL with the
       model bench's own measurements (KVCO, ICP up and down, RZ, C1, C2, V2I pole) and runs its
       time-domain response to the same 200 ps step from lock, with the pump as a current pulse
       each REF cycle. The phase-integrator deck only serves the settling run now.
     - model_agreement: 4.87 % at tt (``signoff sim ... loop --corner tt`` on 469f58d), 6.56 % at
       slow and 5.02 % at fast (``signoff sim ... loop --corner C`` on f8632ca), met at every
       corner (doc/notes/loop.md).
   * - R16
     - high
     - Lock was never reached at slow or fast.
     - At slow the 5 ns supply ramp moved VDDA up to 240 mV in one step while the last divider
       stages sat balanced, and the 150 ns coarse pass ended before ptat_bias started. At fast the
       fit's hand-picked guesses were stale. The coarse start now ramps over 20 ns with a 400 ns
       bound and a check that ptat_bias started, and the fit runs without guesses, retrying once
       with the vco bench's guesses when its operating point fails.
     - lock, met at every corner by the settling run (tt 0.627 and slow 2.112 us in the CI run of
       ce80a2b, fast 1.446 us in ``signoff sim ... loop --corner fast`` on 49c4832, whose loop-model
       KVCO pass now retries failed points through the vco bench's starts). The ten-cycle runs
       started 10 % fast at slow and 14 % slow at fast, because the start pass ended before
       ptat_bias had settled. The restart now takes every bias net from a DC operating point at the
       settled VCTRL, and its first FB period is 12.869 ns at slow and 12.994 ns at fast, so count,
       correction_sign and model_agreement are met at every corner (runs of f8632ca and 469f58d,
       doc/notes/loop.md).
   * - R17
     - medium
     - The loaded schematic ring topped out at 3.166 GHz at slow and 125 C.
     - Analysed, not fixed. The ring reaches 3.52 GHz at 1.8 V with code 6, so the limit is the
       tuning law (KVCO at most 1.69 GHz/V with f(1.2 V) near 2.2 GHz), not the ring.
     - ring_top_slow, pending.
   * - R18
     - medium
     - CI took about 45 minutes before the new benches and faults.
     - Faults on short benches (the logic bench and the vco bench), fit points only where needed.
     - CI wall time and each bench's minutes in the README: 35.4 minutes and 210.3 minutes of
       CPU in the clean-clone CI run of a3b590a, with the loop bench at fast the longest (28.9
       of its 60 minutes). The faults run on short benches (the pump bench, the V2I code table and
       the logic bench, 53 s in all), the loop's whole-loop decks run on KLU, and the vco bench
       skips the sweeps and points that no row judges. Met (the aim of 30 minutes is not).
   * - R19
     - low
     - Leaf schematics are written by cells/schgen.py as a grid joined by labels.
     - Draw the leaf schematics as their own source.
     - Later work, with the flow and the datasheet.

Review of the second landing
----------------------------

The landed main of 2801c48 was reviewed from its netlists, benches, models and notes, with short
runs of the pump and phase detector, the V2I, the divider and vco_core at the corners.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - R21
     - high
     - The LOR watchdog's REF synchronizer runs on VCO/8, but the circuit brought out only the
       third stage's CML pair, which is no logic level, so only the real-number divider had a
       VCO/8 clock (150 ps behind the ring).
     - A second cml2cmos on the third stage gives VCO8 at 1.2 V, and atrevo_pll brings it out in
       place of the CML pair. The model bench measures the divider's FB and VCO/8 latencies with
       vco_core's tap driving the transistor divider, and the real-number divider takes them.
     - lor_detect with the fitted delays, met at every corner in the CI run of fbec78b: 4.25, 4.34
       and 4.12 periods at tt, slow and fast, with
       VCO/8 latencies of 816 and 656 ps (tt), 996 and 795 ps (slow) at the 1.6 and 2.8 GHz points
       and 561 ps (fast, 2.8 GHz), ``signoff sim ... model --corner C`` on the cells of this change.
       The loop bench at tt with the converter's load on the third stage kept every loop row
       (power 19.41 mW, step_err_pct 5.10).
   * - R20
     - high
     - The phase detector and pump deliver far more charge per picosecond near lock than their DC
       current, and the model bench took ICP from a DC sweep.
     - The pfd bench grew to pfd, both lvlshift and cp and measures the charge per REF cycle at
       ±10, ±20 and ±40 ps, and the model and loop benches measure the same gain and print it.
       model_agreement's step is 40 ps. Four attempts at a gain of one are in the phase detector
       and pump notes. With the measured gain in the model, and the filter placed for it, the
       model missed the transistors' 40 ps step by 24 %, but those runs start out of lock (R34).
       The loop is placed for the gain instead (R36).
     - detector_gain, pending at 1.882, 1.937 and 1.780 (tt, slow, fast, cells of 7983402). The
       planted return of the series reset stack waits for the symmetric reset (pending).
   * - R25
     - medium
     - The transistor divider ran only at 2.5 GHz, and its tails follow the ring's VBN, so no
       bench checked division or swing at the range ends or the ring top.
     - The divider bench runs vco_core's tap into the divider and both converters at 1.6 GHz,
       2.8 GHz and 1.8 V at every corner and temperature end, with rows on the count and the
       smallest swing. The stage tails take a unit from the IZTC line through div_bias in place
       of the ring's VBN, so the swing is set apart from the ring current. The loop bench's fine
       start runs at 10 ps, because the divider runs free before the ring has current and the
       start stopped there at fast at 20 ps (divider and loop notes).
     - divider_count and divider_swing met at every corner and temperature end, the smallest
       swing 356 mV and the largest 453 mV (divider notes, ``signoff sim ... divider --corner C``
       on 8e96b50), at fast again 383.24 mV at the least (4f5d8b1); before the bias, 191 mV at
       fast 125 C and 666 mV at slow on the ring top (bc4aac1).
   * - R22
     - high
     - The V2I is stable at VCTRL 1.4 V only, where its rows are judged, and peaks near 7 dB at
       0.83 to 0.95 V.
     - Open. It goes with the repairs inside vco_core after the layout.
     - v2i_peaking and v2i_bandwidth, still judged at 1.4 V; the model bench prints the peaking at
       its 1.6 GHz point (6.96 dB at tt).
   * - R23
     - medium
     - The real-number loop keeps VPRE, the detector, the divider delay and the buffer's output
       resistance at design values.
     - The model bench fits VPRE and the replica buffer's output resistance from a PRESET sweep of
       cp, the detector's reset width and offset from its gain deck, and the divider's FB and VCO/8
       latencies (R21), and prints each. The real-number loop runs with them. The logic bench's
       values sit in one table that names the design or run behind each, and its fast chip runs
       the curve of code 1 at fast and -40 C. The pump keeps the DC current (R20).
     - lock_time, lor_detect and relock_time met with the fitted values at tt, slow and fast
       (7.48, 7.58, 7.33 us; 4.25, 4.34, 4.12 periods; 3.60, 2.73, 3.71 us), ``signoff sim ...
       model --corner C`` on the cells of 65f7362 (loop model notes, fits at each corner). The
       logic bench passed its 20 cases with the table.
   * - R24
     - medium
     - At fast and -40 C the swing loop saturates at the 0.6 V point, so the ring runs at the load
       resistor's floor and range_low is missed.
     - Open. It goes with the repairs inside vco_core after the layout.
     - range_low, pending at 1.627 GHz.
   * - R26
     - high
     - The random-jitter estimate at slow is 39.5 ps, 38.1 of it from the swing reference.
     - Open. It goes with the repairs inside vco_core after the layout.
     - random_jitter, pending at 39.5 ps (CI run of fbec78b).
   * - R27
     - medium
     - The 4-bit code serves a single 0.8 % miss, kvco_temperature_ends at tt and -40 C, and
       needs eight more comparators, a 4-bit V2I matrix and a sensor with a third of today's
       spread.
     - The 3-bit code stays until the specification stands. range_low at fast and -40 C goes with
       R24 and the ring's re-centring.
     - kvco_temperature_ends, pending at 1.703 GHz/V (tt, -40 C).
   * - R28
     - medium
     - At fast and -40 C code 1's curve is squeezed at both ends, f(0.6 V) 1.627 GHz and
       f(1.8 V) 2.861 GHz, before any layout wiring.
     - Open. It goes with the ring's re-centring on its drawn wiring (R30).
     - range_low pending; range_high on the flat block is not judged yet (vco_core_layout pending).
   * - R29
     - medium
     - No planted fault moves a row of the loop model.
     - A planted fault draws the filter's zero resistor at a third of its length, judged on
       bw_2g8.
     - The fault lpf_zero_resistor_third: bw_2g8 1.032, 0.931 and 1.151 MHz at tt, slow and fast
       with it, against 2.100, 2.166 and 2.098 MHz without it (model notes, fault on a model row).
   * - R30
     - high
     - On its drawn wiring the ring does not cover the range, and at fast and -40 C it has no
       2.5 GHz point.
     - Partly done. The ring pairs are drawn 4 um apart, C1 and C2 of ecl_stage fell to 60 fF and
       the schematic's wire estimate is the extracted differential load (36.6 fF), so the drawn
       block runs at 0.94 to 1.09 of the schematic. The load resistors, the lowest code and the V2I
       refit are open: any R1 that makes the pMOS shunt conduct at fast -40 C pulled tt KVCO below
       kvco_typical.
     - vco bench on the flat block and on the schematic at tt, slow and fast (ring oscillator core
       notes, re-centring on the drawn wiring); vco_core_layout and range_low pending.
   * - R31
     - medium
     - The analog configuration's bench never simulated the drawn block, and the v2i bench's
       hierarchical probes did not exist on it.
     - One mapping of names inside vco_core (benches/drawn.py) for every bench. The v2i bench of
       signoff/vco_core.toml names vco_core and its row has ``cell = "vco_core"``.
     - v2i_code_table on the flat block, 1.607, 1.977 and 1.158 % at tt, slow and fast; pending
       because ptat_bias, d2s and the divider stage beside it are not drawn.
   * - R32
     - high
     - The clean-clone CI run takes 260 to 300 CPU-minutes, too long for a two-core machine.
     - Partly done. The spur bench's search and ripple deck, the outgate deck on KLU, the model
       bench's steps, the pfd deck's unread cases and the vco bench's unread points were cut. The
       loop bench's start is shorter and its settling run needs no rerun.
     - Open: the clean-clone run of 5be1369, alone on the machine, gave 328.7 CPU-minutes (CI
       time in the README).
   * - R33
     - medium
     - The divider's IZTC stage bias was taken out because the whole-loop start at fast stopped.
     - The bias is back. The start stopped because the divider runs free near 4.5 GHz before the
       ring has current, with 11 steps a cycle at 20 ps, so the fine start runs at 10 ps at
       every corner.
     - divider_swing_temperature_ends met at fast (383.2 mV at 125 C); the loop bench at fast
       met every row with the bias (divider and loop notes).
   * - R34
     - high
     - The ten-cycle runs do not start in lock, which hides the detector's gain near lock.
     - A 200 ns open-loop hold; REF at the held ring's fitted period and the static phase; runs
       at 7 ps; model with the gain near lock.
     - step_err_pct 12.74, 7.96, 7.43 for a 10 ps step, every period within 0.8 ps (loop bench,
       clean-clone CI run of f3b7f69; loop notes).
   * - R35
     - high
     - At ss, -40 C and VDDD 1.14 V the d2s gives CKV 0.18 to 0.79 V and no CLKOUT.
     - Tapered CMOS stages and a lower output threshold.
     - divider bench, clock_out rows at every corner and temperature end.
   * - R36
     - high
     - Near lock the loop ran at 3.5 to 4.2 MHz with 39 to 55 degrees of margin.
     - Pump output and C2 at half, model in lock.
     - bw and pm rows at every corner and temperature end (R37).
   * - R37
     - high
     - Fast 125 C, 1.6 GHz: the halved pump gave 1.085 MHz, 54.6 degrees; no row judged it.
     - Rows at both ends; RZ 5.97 kohm, C1 109 pF, C2 1.21 pF.
     - 1.30 to 2.74 MHz, at least 60.0 degrees (181b97d).
