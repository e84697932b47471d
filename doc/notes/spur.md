# Reference spur

The spur bench (benches/spur.py) measures the reference spur at 2.5 GHz from the pfd, both
lvlshift, cp and lpf in lock, with the KVCO that the vco bench's method gives at the same corner.

## Bench

Each run captures the code with the vco bench's sensor deck, finds the VCTRL of 2.5 GHz and its
KVCO with the vco bench's search, and then runs two decks:

- **Offset.** The model bench's gain deck holds VCTRL at that point and moves FB 10 ps either side
  of REF. The line through the two charges per REF cycle gives the phase error at which the pump's
  net charge is zero, the error that the loop settles to in lock.
- **Ripple.** pfd, both level shifters, cp and lpf run with REF and FB at 78.125 MHz through
  100 ohm, FB at that error behind REF, and VCTRL free on the filter from an initial condition at
  the 2.5 GHz point. The run lasts 8 REF cycles at a 10 ps step. Over the last 6 cycles a straight
  line is taken out of VCTRL, which removes the drift of a slightly wrong error, and the component
  at the reference frequency is found by a Fourier integral over the simulator's own time points.

The search starts from VCTRL 1.2 and 1.8 V, since 2.5 GHz lies above f(1.2 V) at every corner,
and runs 0.6 V as well only where it does not, as in the mismatch samples that capture code 6. It
then interpolates and refines as the vco bench does.

The spur is the first sideband of a carrier frequency-modulated by that ripple,
20 log10(KVCO V1 / (2 fref)), with V1 the ripple's amplitude. The V2I's pole, which lowers the
ripple's effect on the ring, is left out, so the figure is high by the V2I's loss at 78 MHz.
The loop bandwidth is below 3 MHz, so the loop itself does not move at the reference frequency
and holding the phase error fixed stands for the loop in lock.

## Results

From `signoff sim signoff/atrevo.toml spur --corner slow` on the cells of 87f6aa8, schematic:
code 5, VCTRL 1.319 V, KVCO 1.337 GHz/V, offset 10.9 ps, ripple 13.2 uV and a spur of
-78.95 dBc (at most -35). A run at a 5 ps step over 24 cycles gave 13.0 uV and -79.06 dBc.

With 8 mismatch samples at slow (`signoff sim signoff/atrevo.toml spur --corner slow --samples 8`
on the cells of eb57e33) the spur was -78.23 to -66.03 dBc, the worst in sample 2. The ripple
deck of sample 6 failed its operating point without the shunt and ran with it. A first run of
the samples, before the ripple deck retried with the shunt, had lost that sample.

With the bench of e4291bc the spur is -79.02 dBc at slow and -78.19 to -66.13 dBc over the eight
samples, the worst again in sample 2 (run time below).

## Run time

A run of the bench at slow on f7cbb0c took 140 s of CPU (`signoff sim signoff/atrevo.toml spur
--corner slow --samples 0`), and its decks ran for 20 s (capture), 70 s (seven sweep points in four
sessions), 27 s (the gain deck) and 38 s (the ripple deck, 21378 time points). Two parts were cut:

- **Ripple deck.** Its 10 ps step stays, since on the same run's deck a 20 ps step gave 14.996 uV
  (-77.83 dBc) and a 40 ps step 19.72 uV (-75.45 dBc) against 13.182 uV (-78.95 dBc). The run is
  now 8 REF cycles with the ripple taken on the last 6, which gave 13.084 uV (-79.02 dBc) in
  23.6 s of CPU. 10 cycles with the last 8 gave 13.156 uV (-78.97 dBc), and the KLU solver gave
  the 16-cycle figures unchanged and no faster.
- **Search.** The 0.6 V point is no longer run where 2.5 GHz lies above f(1.2 V), since the
  search's first interpolation only uses the two points either side. That is one point of seven
  at the corner and in five of the eight samples.

The gain deck is the model bench's and was not changed.

| run | code | VCTRL, V | KVCO, GHz/V | spur before, dBc | spur after, dBc |
|---|---|---|---|---|---|
| slow | 5 | 1.3193 | 1.3373 | -78.95 | -79.02 |
| sample 1 | 5 | 1.2469 | 1.3649 | -73.38 | -73.57 |
| sample 2 | 6 | 1.0220 | 1.5281 | -66.03 | -66.13 |
| sample 3 | 6 | 1.1218 | 1.5127 | -78.23 | -78.19 |
| sample 4 | 5 | 1.2487 | 1.3514 | -66.66 | -66.85 |
| sample 5 | 6 | 1.0577 | 1.5700 | -72.72 | -72.91 |
| sample 6 | 5 | 1.2848 | 1.3779 | -75.26 | -75.46 |
| sample 7 | 5 | 1.2877 | 1.3674 | -72.24 | -72.43 |
| sample 8 | 5 | 1.3156 | 1.3350 | -74.88 | -75.08 |

Code, VCTRL, KVCO and the offset are unchanged in every run, and the spur moved by 0.20 dB at
most. The runs are `signoff sim signoff/atrevo.toml spur --corner slow -j 2`, before on f7cbb0c
and after on e4291bc. The nine runs took 1484 s of CPU (1359 s wall) before and 1289 s (1101 s
wall) after, with eleven to thirteen other ngspice runs on the machine in both, which inflates
each deck's CPU time. The ripple deck's time points halved (10946 at slow) and six of the nine
runs have one sweep point fewer.

The search's refinement and slope points now run as the model bench's tuning points (50 steps a
cycle of the predicted frequency and 12 cycles), and a sample whose operating point fails starts
from the cool op first, as the vco bench's samples do. `signoff sim signoff/atrevo.toml spur
--corner slow --samples 0` on main (08ed383) took 129 s of CPU and on 999570a 100 s, on a machine
shared with two other jobs. The coarser step reads the ring slightly slow, so VCTRL moved from
1.3193 to 1.3276 V, KVCO from 1.3373 to 1.3301 GHz/V and the offset from 10.91 to 10.56 ps, and the
spur from -79.02 to -79.08 dBc (at most -35). The samples were not run on this change.
