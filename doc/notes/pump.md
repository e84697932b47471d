# Phase detector and pump bring-up

Failures met while building pfd, lvlshift, cp and lpf on the schematic, with the runs in the
pump work folder (tt 27 C, slow 125 C, fast -40 C).

- **Reset pulse too long with kit flip-flops.** A PFD built from sg13g2_dfrbp_1 gave a reset pulse
  of 472 to 547 ps at tt, because reset to output passes four stages inside the flop. The flops
  are now our own edge flops from sg13_lv devices with a wide reset gate, and the pulse is 214 ps
  at tt, 286 ps at slow and 163 ps at fast.
- **PHERR window moved with corner.** An rppd and MIM ramp switched at 0.70 to 0.75 ns at slow,
  because rppd and MIM are both high at wcs. A pMOS gate capacitance (which moves against rppd)
  with a wider switch brought the corner ratio from 1.39 to about 1.25. The flag now switches
  at 0.600 to 0.625 ns (tt), 0.650 to 0.675 ns (slow) and 0.525 to 0.550 ns (fast).
- **Reset delay spread like a gate.** A small rppd with a gate load in the reset path spread about
  +-20 %, because a weak series pMOS drives it and an nMOS detects a slow ramp. Its length was set
  to keep 150 to 300 ps over the corners.
- **Level shifter rise and fall mismatch.** The first lvlshift had -82 ps between rise and fall.
  Sizing the cross-coupled pMOS against the output inverter ratio brought it to +10 ps at tt.
- **Level shifter dead zone.** The cross-coupled shifter takes 395 ps at tt and 623 ps at slow, so
  at zero phase error the reset-width UP pulse reached only 0.125 V at slow and a 108 ps runt at
  fast. The loop would have a dead zone at the pump. Wider inputs and current limiting did not
  mend it, so the cell was redesigned as a faster shifter (see the lvlshift note).
- **Generator name clash.** R1 and XR1 (and C1, XC1) collided once xschem prefixed X. Devices were
  renamed.
- **Measures in .control.** `.meas` inside `.control` cannot see `.param` values, so the pfd bench
  uses `.meas` cards.

## Pump bench

The pump bench (benches/pump.py) runs the model bench's pump deck on its own: cp with IZTC from
ptat_bias, UP and DN driven through 1 kΩ, and VCTRL swept by DC from 0.4 to 2.0 V with the pump
idle, UP held and DN held. The idle current is taken out of the other two, and the bench reads
ICP up and down at VCTRL 1.4 V. The rows icp_up and icp_down hold each current between 13.2 and
19.8 uA (16.5 uA ±20 %) at every corner. The table below is from the 33 uA pump that came before
the loop was placed for the detector's gain near lock (model notes); with half the output the bench
gives 16.55, 15.16 and 18.21 uA up at tt, slow and fast (`signoff sim signoff/atrevo.toml pump` on
the cells of 7983402).

| corner | icp_up_ua | icp_down_ua | up against down, % | run time, s |
|---|---|---|---|---|
| tt, 27 C | 33.099 | 33.094 | +0.02 | 3 |
| slow, 125 C | 30.325 | 30.339 | -0.05 | 3 |
| fast, -40 C | 36.414 | 36.406 | +0.02 | 5 |

These are the runs `signoff sim signoff/atrevo.toml pump --corner C -j 1` on 9e9d541, with the
cells built from that commit. Both rows are met at every corner. The least margin is 3.2 uA,
against the upper bound at fast. The tt and slow currents agree within 0.6 % with the model bench's
ICP at its 1.6 and 2.8 GHz points (model notes).

The fault cp_bias_mirror_half (MPA drawn at half width) is now judged on icp_up instead of on the
model bench's bw_2g8, so it no longer needs the model bench at every corner.

## Detector gain near lock

The pfd bench runs pfd, both lvlshift and cp at phase errors of ±10, ±20 and ±40 ps and at zero,
with REF and FB through 100 Ω with 100 ps edges and VCTRL held at 1.4 V, the 2.5 GHz point. The
charge per REF cycle is the integral of the current into VCTRL over the cycle around the second
REF edge. Two more pumps with UP or DN held on give the DC current. The bench prints
kpd_ua (the slope at ±10 ps), kpd_ratio (kpd_ua over the DC current) and offset_ps (the error at
which the charge is zero). The model and loop benches measure the same slope in their own gain
deck and print it, and the loop model takes that slope in place of the DC current (see the gain in
the closed loop).

| corner | kpd_ua | DC current, uA | kpd_ratio | offset_ps |
|---|---|---|---|---|
| tt, 27 C | 60.02 | 32.90 | 1.825 | -6.2 |
| slow, 125 C | 63.20 | 33.18 | 1.905 | 7.2 |
| fast, -40 C | 55.61 | 32.62 | 1.705 | -1.5 |

These are `signoff sim signoff/atrevo.toml pfd --corner C` on the cells of bc4aac1, with the
pumps on the bench's 10 uA reference. The reset pulse was 199, 264 and 150 ps. The row
detector_gain (0.9 to 1.1) is missed at every corner.

- **Step size.** With the bench's first 10 ps step the slope at tt read 1.68 and varied by 10 %
  between the ±10, ±20 and ±40 ps pairs. A 2 ps step gave 1.85, 1.82 and 1.70 and a 4 ps step
  1.84, 1.81 and 1.69, so the bench runs at 4 ps.
- **Operating point.** With ptat_bias beside nine pumps the operating point failed at slow and
  fast (NaN in the bias core's HBTs). A 1 GΩ shunt on every node, as in the pump deck, mended
  those corners and broke tt. The pfd bench therefore biases its pumps from a 10 uA reference and
  a diode, and the model bench, whose gain deck holds only two pumps a point beside ptat_bias,
  runs that deck again with the shunt when its operating point fails. With ptat_bias the same
  cells gave 1.824, 1.913 and 1.691.
- **Run time.** The deck took 213 s of CPU at tt (`signoff sim signoff/atrevo.toml pfd --corner
  tt` on f7cbb0c), 6521 time points, so every step is the 4 ps limit and the cost is the device
  count. Three cuts were tried on copies of that deck at tt, and none was kept:
  - The KLU solver gave every figure to five digits (kpd_ratio 1.82450, offset -6.182 ps) in 152 s.
    As the bench's deck (`.option method=trap klu`) it took 161 and 163 s at tt and slow, but at
    fast the operating point failed with NaN on every net after gmin and source stepping.
  - The charge taken around the first REF edge, with the edges at 10 ns and the run stopped at
    17 ns, took 101 s, but gave kpd_ratio 1.854 and an offset of -6.31 ps (1.6 and 2.0 % off), a
    reset pulse of 200.8 ps against 198.6 ps, and charges at -10 ps 13 % off, so the first
    cycle after the clear is not yet a cycle in lock.
  - Without a largest step (4 ps only as the print step) the run had taken 141 s of CPU and not
    finished when it was stopped, so it was no faster than the 4 ps limit.
- **Cases that no row reads.** detector_gain reads the charges at ±10 ps and the DC current alone,
  so the deck no longer holds the cases at ±20 and ±40 ps (a pfd, two level shifters and a pump
  each), nor the zero-error case with its own pump and filter, whose VCTRL no measure read. The
  reset pulse and the UP/DN skew are now taken on the zero-error charge case, whose FB edge is the
  same. The PHERR cases, the run's length and the 4 ps step are unchanged. Without the removed
  cases' FB sources (697f31b) kpd_ratio at fast read 1.675 and the offset -2.87 ps, against 1.705
  and -1.50 ps, because those sources' breakpoints had put time points at 20 and 40 ps either side
  of the REF edge. With the four sources kept, each driving only a resistor, every figure is as
  before. `signoff sim signoff/atrevo.toml pfd --corner C`, before on main (08ed383) and after on
  8dd3fb3, one corner at a time with two to three other ngspice runs of ours and those of two
  other jobs on the machine:

  | corner | CPU before, s | CPU after, s | kpd_ratio before, after | offset_ps before, after | reset pulse before, after, ps |
  |---|---|---|---|---|---|
  | tt | 265 | 118 | 1.8245, 1.8245 | -6.18, -6.18 | 198.58, 198.58 |
  | slow | not run | 100 | 1.905 (README), 1.9044 | 7.2 (README), 7.21 | 264 (README), 263.87 |
  | fast | 254 | 101 | 1.7053, 1.7053 | -1.50, -1.50 | 150.26, 150.26 |

  The slow figures before are the README's, from the cells of bc4aac1. The PHERR flags are the
  same at every corner (clear at ±0.5 ns, set at ±0.7 ns).
- **Where the charge comes from.** At tt with REF 40 ps ahead, UP and DN at the pfd outputs are
  234.7 and 177.9 ps wide, 56.8 ps apart, and at the level shifter outputs 228.5 and 173.0 ps.
  The DN flop, which fired last, is cleared 14 ps before the UP flop, so the detector has a gain
  near 1.4. The pump then gives about 1.2 times ICP for each picosecond of width difference.

Attempts at a gain of one, each at tt from the same deck with a 10 ps step (so the figures are
about 10 % low against the bench):

1. The series pull-up pair of the reset gate split into two stacks in opposite order: 1.69, 1.81
   and 1.73 at ±10, ±20 and ±40 ps against 1.68, 1.80 and 1.69, so the order of the stack is not
   the cause.
2. The same with a second xnor2 on swapped inputs, so YU and YD carry equal loads: 1.60, 1.75,
   1.67.
3. The reset delay resistor at twice its length, for a longer pulse: 1.38, 1.53, 1.48.
4. The outputs cleared from the delayed reset directly (nor2 of the flop state and RSTD), the reset
   gate and the xnors moved onto buffered copies of YU and YD, the reset edge squared by two
   inverters, and the symmetric gate and equal loads of 1 and 2. The last-fired node no longer
   carries the reset gate's Miller kick, and the width difference for 40 ps came to 40.2 ps at
   the pfd and 40.3 ps after the level shifters. The gain was 1.09, 1.35, 1.27 at tt, 1.45, 1.36,
   1.36 at slow and 1.28, 1.18, 1.17 at fast, with offsets of -37, -11 and -16 ps, so the pump's
   share stays. Its operating point failed in the pfd bench deck at tt with the shunt and at fast
   without it (gmin and source stepping both failed, with the nets at NaN), and with a 10 uA
   reference in place of ptat_bias too, so it was not taken.

## The gain in the closed loop

The model bench measures the same slope at its 1.6 and 2.8 GHz points with ptat_bias (1.744 and
1.854 at tt, 1.782 and 1.899 at slow, 1.876 at fast 2.8 GHz) and the loop bench at the settled
VCTRL. We first gave the loop model that gain in place of the DC current and placed the filter
for it (RZ 2.68 kΩ, C1 211 pF, C2 8.45 pF, so that RZ times the gain stayed). The model bench then
met every bandwidth and margin row, but the whole loop on transistors with the 40 ps step did not
follow it. At tt the response after 1 to 10 cycles was -40.2, -39.5, -36.9, -35.4, -32.8, -30.7,
-28.4, -26.6, -24.6 and -23.0 ps, where the model gave -39.1 to -13.3 ps (step_err_pct 24.1, and
20.8 at slow). The same model with the DC current gives -39.5 to -23.7 ps, within 1 ps of the
transistors. The filter went back to 4.7 kΩ, 120 pF and 4.8 pF.

Those ten-cycle runs did not start in lock. Their first FB period after the restart was 30 to
200 ps off REF's, so the phase error grew through the run and the detector worked where its
incremental gain is close to one. That is why they followed the DC current, and it said nothing of
the gain in lock. In lock the detector and pump deliver the 1.8 to 1.9 times ICP of the gain deck,
so the loop is now placed for that gain with half the pump current and half of C2 (model notes,
the loop placed for the gain near lock). The loop model and the jitter estimate carry the gain near
lock. The ten-cycle runs now start in lock with a 10 ps step, and the loop bench's step model takes
the gain near lock: step_err_pct 12.74, 7.96 and 7.43 at tt, slow and fast (loop notes, ten-cycle runs started
in lock). The real-number pump keeps the DC current.

With half the pump current the loop at fast 125 C and 1.6 GHz, where KVCO is lowest, ran at 1.085
MHz with 54.6 degrees, under the bandwidth and margin rows at the temperature ends. The pump stays
at 16.5 uA, and the filter was placed again for the whole spread, RZ 5.97 kohm, C1 109.2 pF and C2
1.21 pF (model notes, the filter placed for the temperature ends).
