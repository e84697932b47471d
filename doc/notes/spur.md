# Reference spur

The spur bench (benches/spur.py) measures the reference spur at 2.5 GHz from the pfd, both
lvlshift, cp and lpf in lock, with the KVCO that the vco bench's method gives at the same corner.

## Bench

Each run captures the code with the vco bench's sensor deck, finds the VCTRL of 2.5 GHz and its
KVCO with the vco bench's sweep, and then runs two decks:

- **Offset.** The model bench's gain deck holds VCTRL at that point and moves FB 10 ps either side
  of REF. The line through the two charges per REF cycle gives the phase error at which the pump's
  net charge is zero, the error that the loop settles to in lock.
- **Ripple.** pfd, both level shifters, cp and lpf run with REF and FB at 78.125 MHz through
  100 ohm, FB at that error behind REF, and VCTRL free on the filter from an initial condition at
  the 2.5 GHz point. The run lasts 16 REF cycles at a 10 ps step. Over the last 10 cycles a straight
  line is taken out of VCTRL, which removes the drift of a slightly wrong error, and the component
  at the reference frequency is found by a Fourier integral over the simulator's own time points.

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
