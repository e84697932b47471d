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

Second cut (ring, replica and V2I reworked, schematic, IZTC from a bench reference):

- **Replica floor.** VBP could not fall below 0.75 to 0.95 V because the amplifier's nMOS pair sat
  near VREFSW minus VGS. Its inputs now go through npn followers into a 20/2 um pair with a
  3.5 kohm rppd tail, so VBP can reach 0.45 V. The swing error stays within -5.2 to +6.7 mV at
  every corner up to 1.2 times the current that gives 3.5 GHz at slow 125 C.
- **Replica gain.** With 0.5 and 1 um lengths the swing error grew to 21 mV at 500 uA. Lengths of
  2 um give a gain near 60.
- **Switching pair size.** Nx=2 gave no speed at 1.3 mA and Nx=4 was slower and worse over
  temperature, so the pair stays at Nx=1.
- **Swing size.** 0.48 V improved the temperature ratio only from 1.117 to 1.082 and cost 15 % of
  the gain, 0.30 V was worse. The swing stays at 0.38 V.
- **Temperature-falling swing reference.** A VBE/R current through the divider's top resistor
  improved the -40/125 C frequency ratio from 1.062 to 1.024, but the operating point failed at
  125 C (NaN in the ring_bias HBT self-heating), so it was reverted.
- **One scale cannot hold both slope and offset.** The KVCO scale over the f(1.2 V) scale runs from
  0.85 (fast -40 C) to about 1.24 (slow 125 C), because the ring's local gain at 2.5 GHz moves more
  than its mean f/I (10.8 GHz/mA at tt -40 C against 8.2 at tt 125 C). The code step was raised to
  19 % so that KVCO stays within +-15 %, at the cost of f(1.2 V) reaching 2.39 GHz at some codes.
- **Top frequency at slow 125 C.** The ring alone reaches 3.55 GHz at 450 uA, but with f(1.2 V)
  near 2.2 GHz and KVCO within its window, f(1.8 V) is 3.10 GHz at code 6, below the 3.5 GHz aim
  for the loaded schematic. This stays open.

Third cut (code matrix reconciled with the sensor, schematic):

- **Geometric codes.** The ring's need for V2I scale is close to exponential in process and
  temperature (ln scale about 0.26 per process step and 0.0018 per degree), so equal linear steps
  either leave gaps at code 1 or overshoot at code 6. The matrix now gives 0.65, 0.833, 1, 1.2, 1.44
  and 1.728 times the code 3 conductance and offset for codes 1 to 6. Code 3 is the typical code
  and carries 1.005 times the former code 4 (12.8 kohm, 31.2 uA). Binary branches alone cannot make
  these ratios, so two extra branches, each behind two series switches, add 0.073 at codes 5 and 7
  and 0.222 at codes 6 and 7. The vco bench's typical code is 3.
- **Code 1.** With code 1 at 0.694, the vco bench at fast -40 C gave count 1, fmin 1.632 GHz (over
  the 1.6 GHz limit), fmax 2.866 GHz, KVCO 1.582 GHz/V and 2.249 GHz/V with code 3 forced. Code 1
  was lowered to 0.65, which should bring KVCO near 1.48 GHz/V and f(0.6 V) under 1.6 GHz. This
  has not been rerun.
- **Operating point of the sweep deck.** The vco bench's sweep deck fails its operating point
  (NaN in the HBT self-heating) at tt 27 C and tt 125 C and at fast 125 C. A one-point deck at tt
  27 C and VCTRL 0.6 V fails the same way with the second cut's V2I and bias core in place of the new
  ones, so the failure does not come from the code matrix. Until it is mended, kvco, kvco_typical,
  the 125 C range rows and the drift pairs that use 77 C or 10 C are not measured.
- Figures from the runs that did complete (vco bench, schematic): tt -40 C captured code 3 and gave
  fmin 1.422 GHz, fmax 3.462 GHz, f(1.2 V) 2.462 GHz and KVCO 1.838 GHz/V. The tt drift pair
  captured at 27 C with code 3 and used at -23 C gave f(0.6 V) 1.413 GHz and f(1.8 V) 3.412 GHz.
- **Level shifters in the vco bench.** The sweep deck's operating point failures above came with
  the new lvlshift in the deck. The bench now drives CODE0 to CODE2 and EN at 2.5 V through its
  source resistance, as the shifters deliver them, and a one-point deck at tt 27 C and 0.6 V then
  converged. The level shifters stay in the loop bench's whole atrevo_pll.
