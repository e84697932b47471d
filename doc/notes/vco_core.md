# Ring oscillator core bring-up

Failures met while building ecl_stage, swing_replica, ring_bias, d2s and v2i on the schematic
(first cut, tap loaded with 30 fF a side, wire loads in).

- **Replica amplifier stuck.** The first mirror (hv pMOS 4/1) and pair (10/1) were too weak, so
  both sat in triode and VBP stuck at 0.75 V. Devices of 20/0.5 fixed it.
- **Swing not held.** Ring pMOS loads of 12 um lost regulation above about 0.75 mA. They were
  widened to 42 um.
- **Ring far too fast.** The bare ring ran at 8 to 9 GHz on 0.45 mA stages. An 80 fF cap_cmim on
  each output brings 2.5 GHz onto 0.25 mA tail units.
- **V2I gate could not rise.** A pMOS pair driving the pass gate directly cannot lift it above its
  own tail node (about 1.6 V). Folding it into the nMOS pair's mirror fixed this.
- **V2I input range.** An nMOS-only pair fails below about 0.9 V (hv nMOS VGS is about 0.73 V at
  10 uA) and a pMOS-only pair above about 1.45 V at slow, so the op-amp has a complementary pair.
- **Operating point.** Transients stopped with "timestep too small" at the ring_bias HBT at tt
  -40 C and slow 125 C for some codes. A bench `.nodeset` on the V2I gate, ITAIL, VBN and VBP
  fixed it.
- **Fast supply ramp.** With a 1 ns ramp and `uic`, the V2I compensation capacitor couples the
  gate up with VDDA, and the bias takes more than 10 ns to settle. Benches start from the
  operating point instead.
- **Top frequency and KVCO hot.** At slow 125 C the first cut topped out at 2.70 GHz at 1.8 V, and
  KVCO fell from 1.685 GHz/V (tt -40 C) to 1.26 GHz/V (tt 125 C) while f(1.2 V) was held. VBP reached
  the replica amplifier's floor (about 0.95 V), so the swing grew with current and the frequency
  flattened. The ring and replica were reworked (see below).
