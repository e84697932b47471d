# loop bench bring-up

The loop bench (benches/loop.py) runs per corner the sensor capture, a fit of the ring frequency
against its tail current, a 400-cycle settling run with the ring and dividers replaced by the
behavioural phase integrator, and ten REF cycles of the whole atrevo_pll on transistors with and
without a 200 ps reference phase step. Every deck takes IZTC from the real ptat_bias.

## Whole loop on transistors

The operating point of the whole atrevo_pll does not converge, so the transistor runs start in
three passes.

| pass | start | stimulus | maximum step |
|---|---|---|---|
| xtor_start | 5 ns supply ramp, uic, filter nodes at VPRE | PRESET high, EN low, REF low, 300 ns | 20 ps |
| xtor_phase | saved state as .ic, no uic, filter at the settled VCTRL | PRESET falls at 0.5 ns, EN low | 8 ps |
| xtor_plain, xtor_step | the same state | REF edges on FB's, EN 2 ns ahead | 8 ps |

The start pass must show the ring running and FB at ring/32 over its last 40 ns, and it saves
every node with `wrnodev`. The phase pass finds the first FB edge after 3 ns, on which REF's first
edge is placed in both ten-cycle runs, so both runs share one state and one phase.

In the start pass at tt, ptat_bias starts about 150 ns after the ramp, the ring at 166 ns, and
over the last 40 ns the ring ran at 2.595 GHz with FB at 81.07 MHz (ring/32) at VCTRL = VPRE
(1.392 V). The pass took 871 s of CPU for 15023 time points.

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
- **Standard cells.** lvlshift, pfd, cml2cmos, outgate and the comparator use kit standard cells,
  which neither the header nor the cell netlist includes. The bench writes loop_cells.spice, which
  includes the kit's standard-cell netlist and then the cells, and passes it to every deck and to
  the capture.
- **Repeated time points.** wrdata of the ten-cycle runs holds 68 time points written twice at
  breakpoints, which read_columns rejects. The bench drops the repeats before reading.
- **Model edge timing.** At a 200 ps maximum step the first FB edge of the model runs moved by
  36 ps between the plain and the stepped run. The ten-cycle model runs now use 20 ps.

## Measured cost

One run from the saved state at tt (build/work/loop2/r2, xtor_plain, 8 ps maximum step,
17295 time points, 352 ring cycles) took 1265 s of CPU, so the whole transistor loop costs
3.59 s of CPU per ring cycle, about 73 ms a time point. The stepped run took 1236 s.

| run (tt) | CPU s |
|---|---|
| fit (vco_core, real ptat_bias) | 164 |
| xtor_start | 871 |
| settle | 455 |
| xtor_phase (of which about 90 s gmin stepping) | 255 |
| xtor_plain, xtor_step | 1265, 1236 |
| model_plain, model_step at 200 ps | 25, 23 |

This is about 72 minutes of CPU before the capture, well over the 40-minute aim. The start pass
spends some 8000 of its 15023 points waiting for ptat_bias at 20 ps.
