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

Fourth cut (swing reference from a 1/rppd current, schematic):

The swing reference was a divider from VDDA (VREFSW = 0.84 VDDA), so the swing grew with the supply.
It is now a copy of IZTC, which follows 1/rppd, through rppd below VDDA. M6 (half an IZTC unit,
about 5.2 uA) feeds the sink M7 and M8, which pulls 0.4 V across R1 (77 kohm). C2 holds VREFSW to
VDDA. Q5's base current drops about 5 mV across R1, so R12 of the same value sits in series with
Q4's base and the two drops cancel. swing_replica gains the port IREF, which vco_core ties to IZTC.

Replica swing (VDDA minus the replica low level) at the operating point, VCTRL 1.4 V with the
corner's code, before and after:

| | tt, code 3 | slow, code 5 | fast, code 1 |
|---|---|---|---|
| swing, divider reference, mV | 400.3 | 382.5 | 419.4 |
| swing, IZTC reference, mV | 400.4 | 402.1 | 402.1 |
| dswing/dVDDA, divider reference, mV/V | 157 | 156 | 157 |
| dswing/dVDDA, IZTC reference, mV/V | 10 | 13 | 9 |

- **Pushing left by the V2I.** With the swing flat, the bench's sweep deck at slow 125 C, code 5
  and the 2.5 GHz VCTRL, run by hand at VDDA 50 mV either side, gave +0.152 GHz/V of pushing. At
  the operating point the V2I's output current rose 8.8 %/V with VDDA at slow
  (2.6 %/V at tt, 1.3 %/V at fast) while VCTRL across Rm stayed put, because the output pMOS M14
  has only 0.6 V across it at 2.375 V (ITAIL sits at VBN plus the helper's VBE, 1.74 V). The
  ring_bias helper Q2 now has eight emitters, which lowers ITAIL by 73 mV at slow and brought the
  V2I's share to 6.5 %/V and the pushing at slow to 0.104 GHz/V. The rest can only be removed in
  the V2I (a longer or cascoded M14, or M13 and M14 at equal drain voltages).
- **A 100 kHz filter breaks the start.** With C2 at 20 pF (a 100 kHz pole with R1) the loop bench's
  start pass stopped at 95 ns with "timestep too small" at an npn13G2 of the divider's level stage.
  The coarse pass ends once IZTC is up, with VREFSW still 3 mV below VDDA, and with a 1.5 us time
  constant the ring ran on a few tens of millivolts of swing through the whole start. C2 is now
  0.4 pF, a 5 MHz pole that settles within 160 ns. A pole near 100 kHz needs a start-up path that
  pulls VREFSW down while the reference settles, which is not built. At high frequency C2 against
  the 15 fF wire estimate leaves about 4 % of a VDDA ripple on the swing.
- **Short reference resistors.** One or two IZTC units (10 or 20 uA) through 38 or 19 kohm gave a
  swing 1.9 % high at slow and 1.0 % low at fast, because rppd's end resistance is a larger share
  of a short resistor than of ptat_bias's R2. R1 stays at 148.8 um.
- **Moved supply in the vco bench.** A fresh operating point at VDDA 50 mV off failed in the bias
  core's HBTs at slow and in three of the one-cause cases, so the bench reaches the moved supply
  with alter from the solved point at the corner's VDDA. Any point whose operating point fails is
  tried once more the same way from a solved point, at the same temperature where there is one,
  else moved there by `option temp` without a reset (which matched a deck at that temperature
  exactly in a one-transistor check).
- **Drift point at -23 C.** With the new reference, the tt drift point at -23 C failed its operating
  point from the nodesets, and also when continued from 27 C. Nodesets on VREFSW (2.1 V) and NREF
  (0.8 V) fixed it, and the tt drift pair is measured again (1.377 and 2.936 GHz).

vco bench before and after (schematic; before: cells of 58467bf, after: cells of d65cb95):

| figure | tt 27 C | slow 125 C | fast -40 C | limit |
|---|---|---|---|---|
| captured code | 3, 3 | 5, 5 | 1, 1 | |
| KVCO at 2.5 GHz, GHz/V | 1.504, 1.510 | 1.362, 1.336 | 1.512, 1.553 | 1.301 to 1.690 (tt 1.47 to 1.53) |
| pushing, GHz/V | 0.655, 0.026 | not run, 0.104 | not run, 0.015 | at most 0.15 |
| f(0.6 V), GHz | 1.347, 1.348 | 1.455, 1.403 | 1.627, 1.628 | at most 1.6 |
| f(1.8 V), GHz | 3.065, 3.072 | 3.166, 3.103 | 2.751, 2.864 | at least 2.8 (3.5 at slow) |
| drift, worst f(0.6 V) and f(1.8 V), GHz | 1.377, 2.929; 1.377, 2.936 | 1.505, 3.166; 1.450, 3.103 | 1.627, 2.663; 1.628, 2.772 | at most 2.5, at least 2.5 |

| KVCO at the temperature ends, GHz/V | tt -40 C | tt 125 C | slow -40 C | slow 125 C | fast -40 C | fast 125 C |
|---|---|---|---|---|---|---|
| before | 1.697 | 1.479 | 1.788 | 1.362 | 1.512 | not measured |
| after | 1.702 | 1.487 | 1.771 | 1.336 | 1.553 | 1.380 |
| code after | 3 | 4 | 5 | 5 | 1 | 2 |
| pushing after | 0.036 | 0.064 | 0.318 | 0.104 | 0.015 | 0.073 |

Each cell gives the figure before, then after. Before is the vco bench at tt on the cells of
58467bf (`signoff sim ... vco --corner tt --at temp=27`, with the pushing figure added) and, for
slow, fast and the temperature ends, the clean-clone CI run of 63a68e8 (the same cells). After is
`signoff sim signoff/atrevo.toml vco --corner tt,slow,fast --samples 0` on the cells of d65cb95
with the vco bench of 89c4c47, and the tt drift pair from the same run at tt alone with the vco bench of 8703d22 (the -23 C point needed the nodesets on the swing reference).

The loop bench at tt on the cells of d65cb95 (`signoff sim signoff/atrevo.toml loop --corner tt`,
27 minutes of wall time) settled with code 3 and locked (settle_locked 1, 0.243 us, VCTRL 1.395 V,
-6.9 ps), counted 32 ring cycles in each of the ten REF cycles of both runs, gave the right sign of
correction (-200 to -66 ps), xtor_power_mw 18.90 and step_err_pct 11.99.

At slow -40 C the pushing is 0.318 GHz/V. That is not a condition of the pushing row, and it was
not traced further, but it fits the V2I output losing headroom as it cools, since ITAIL sits two
VBEs up and both grow at -40 C.

Ring top at slow (open):

The row ring_top_slow asks for 3.5 GHz at VCTRL 1.8 V with the code captured at slow 125 C. After
the swing change that code (5) gives 3.103 GHz (3.166 before, with the divider's smaller swing at
2.375 V). The tuning curve there is concave: KVCO is 1.665 GHz/V at 1.6 GHz, 1.336 at 2.5 GHz and
1.242 at 2.8 GHz, and 2.5 GHz lies at VCTRL 1.317 V. To reach 3.5 GHz at 1.8 V the curve would need
a mean slope of 2.07 GHz/V over the last 0.48 V, 1.55 times its KVCO at 2.5 GHz. Even a straight
curve at the top of the KVCO window (1.69 GHz/V) through the highest f(1.2 V) of the plan
(2.35 GHz) only reaches 3.36 GHz at 1.8 V. So the figure is not limited by the ring's speed but by
the tuning law: with the KVCO window and the 2.2 +-0.15 GHz point at 1.2 V, 3.5 GHz at 1.8 V needs a
curve that steepens above 2.5 GHz, which an ECL ring fed by a linear V2I does not give (it
compresses, 0.93 of the KVCO at 2.8 GHz). More ring speed alone therefore cannot meet the row as
written. The ring's own reserve would be shown by the same corner with the highest code or VCTRL
above 1.8 V, which is what the extraction margin needs, so the row is better restated on that;
meeting it as it stands needs the V2I to steepen the curve above 2.5 GHz within the KVCO window.
The ring and the tail do reach it with more current. Points run with the vco bench's sweep on the
header and netlist of the slow run above (cells of d65cb95, slow 125 C) gave 3.103 GHz with code 5
at 1.8 V, 3.522 GHz with code 6 at 1.8 V, 3.817 GHz with code 6 at 2.0 V, and above 4 GHz with code 6
at 2.2 V (the 5 ps step is then over a 50th of the period, so no figure). Neither the ring's speed
nor the tail's headroom is the limit at this corner.

## The drawn block

vco_core (spice/vco_core.spice) now holds exactly what is drawn in Magic: the V2I, ring_bias,
swing_replica and the four ecl_stage cells. The four d2s converters sit one level up, in
atrevo_pll and in every bench deck that holds the ring (vco_core_lines in benches/vco.py), one on
each ring tap as before, so the ring nets leave the block as ports.

The V2I output (ITAILV) and ring_bias's input (ITAILR) are two ports joined one level up. The loop
bench's fit deck and the v2i bench put their sense source between them, which they did before by
rewriting the block's netlist, and which an extracted block would not allow. The vco bench at tt
gave the same figures before and after the change (code 3, f(0.6 V) 1.347 GHz, f(1.8 V)
3.070 GHz, KVCO 1.511 GHz/V, and at -40 C 1.386, 3.249 and 1.703; signoff sim vco --corner tt
--samples 0 on eb57e33).

A bench includes a hand-written level only where signoff's netlist does not already define its
subcircuits (capture.own_levels), so that a drawn block's extracted netlist is not redefined by
its schematic level.

## Re-centring on the drawn wiring

On its drawn wiring the ring ran at 0.83 to 0.89 of the schematic, because each ring net carried
about 44 fF in differential operation (35 to 37 fF of grounded wiring and twice the pair's 7.7 to
8.6 fF of coupling) against the schematic's 15 fF estimate. Three changes move the load from the
delay capacitors into the wiring, so that the schematic and the drawn block see the same total:

- The ring pairs in vco_core are drawn 4 um apart (were 1 um, and 3 um for the fold runs), which
  brings the pair coupling down to 3.0 to 5.1 fF and the differential load to 33.6 to 39.7 fF a net,
  36.6 fF on average (Layout, Ring).
- C1 and C2 of ecl_stage fall from 7.3 by 7.3 um (81 fF) to 6.25 by 6.25 um (60 fF), by the
  difference between the new differential load and the former 15 fF estimate.
- The wire estimate on each stage output is now 36.6 fF, the mean differential load of the eight
  ring nets from the extraction after the change.

The schematic runs are `signoff sim signoff/atrevo.toml vco --corner C --samples 0 -j 1 --at temp=T`
and the drawn block's the same on the scratch configuration of Layout, vco bench at three corners.
With `--at` each corner runs at its own temperature in a folder of its own, so these runs leave
out the drift, pushing and curvature points. The figures before are the README's (schematic, 67f9071)
and the layout notes' (drawn, 4b639c0, 2c61f7c and 05a2f7e). After is the cells of e542c20, with the
bench of 75f20c0 for the runs that print pmos_share_pct.

| figure | tt 27 C | slow 125 C | fast -40 C |
| --- | --- | --- | --- |
| code, schematic and drawn | 3, 3 | 5, 5 | 1, 1 |
| f(0.6 V) before, schematic and drawn, GHz | 1.347, 1.147 | 1.401, 1.251 | 1.627, 1.344 |
| f(1.8 V) before, schematic and drawn, GHz | 3.070, 2.620 | 3.102, 2.709 | 2.861, 2.393 |
| KVCO before, schematic and drawn, GHz/V | 1.511, 1.146 | 1.337, 1.050 | 1.554, none |
| ratio before, f(0.6 V), f(1.8 V), KVCO | 0.852, 0.853, 0.758 | 0.893, 0.873, 0.785 | 0.826, 0.836, none |
| f(0.6 V) after, schematic and drawn, GHz | 1.346, 1.423 | 1.400, 1.524 | 1.626, 1.671 |
| f(1.8 V) after, schematic and drawn, GHz | 3.068, 3.146 | 3.100, 3.227 | 2.859, 2.895 |
| f(1.2 V) after, schematic and drawn, GHz | 2.186, 2.293 | 2.336, 2.468 | 1.956, 2.032 |
| KVCO after, schematic and drawn, GHz/V | 1.509, 1.488 | 1.336, 1.372 | 1.553, 1.465 |
| ratio after, f(0.6 V), f(1.8 V), KVCO | 1.057, 1.025, 0.986 | 1.089, 1.041, 1.027 | 1.028, 1.013, 0.943 |
| runs after, schematic and drawn (below) | s1tt, d1tt | s4slow, d3slow | s2fast, d1fast |
| CPU s after, schematic and drawn | 102, 338 | 92, 305 | 124, 272 |

| run | configuration, corner and temperature | commit | CPU s, wall s |
| --- | --- | --- | --- |
| s1tt | signoff/atrevo.toml, tt 27 C | e542c20 | 102, 116 |
| d1tt | scratch_drawn.toml, tt 27 C | e542c20 | 338, 354 |
| d1fast | scratch_drawn.toml, fast -40 C | e542c20 | 272, 286 |
| s2fast | signoff/atrevo.toml, fast -40 C | 75f20c0 | 124, 127 |
| d2fast | scratch_drawn.toml, fast -40 C | 75f20c0 | 262, 267 |
| s4slow | signoff/atrevo.toml, slow 125 C | 75f20c0 | 92, 92 |
| d3slow | scratch_drawn.toml, slow 125 C | 75f20c0 | 305, 308 |
| s3fast, s3tt | signoff/atrevo.toml, fast -40 C and tt 27 C, load resistors of 2.35 kohm | 75f20c0 and the change below | 138, 139; 110, 111 |
| s5fast, s5tt | signoff/atrevo.toml, fast -40 C and tt 27 C, load resistors of 1.66 kohm | 75f20c0 and the change below | 117, 117; 137, 140 |

Each run is `signoff sim CONFIG vco --corner C --samples 0 -j 1 --at temp=T`, one at a time on
one core, with at most three ngspice processes of these runs at once. d2fast gives the same
frequencies as d1fast, since the two commits hold the same cells.

The schematic's own figures hardly move (at most 0.002 GHz and 0.002 GHz/V), so the change keeps
the schematic rows where they were. The drawn block now runs faster than the schematic, by 5.7 %
at f(0.6 V) and 2.5 % at f(1.8 V) at tt, 8.9 and 4.1 % at slow and 2.8 and 1.3 % at fast. The 3 %
aim is met at f(1.8 V) at tt and fast and at both points at fast, but not at f(0.6 V) at tt nor at
slow. Fitting the tt ratios before and after to a load of C1, plus k times the differential wiring,
plus a device share, gives k of 0.90 at f(1.8 V) and 0.82 at f(0.6 V), so the drawn wiring acts as
about 30 to 33 fF. The gap is not in the bias: at VCTRL 0.6 V the operating points of the two
agree within 0.1 % in the stage's degeneration voltage and within 3 mV on VBN, VBP and the replica's
low level at slow and at fast (s4slow against d3slow, s2fast against d2fast). Nor is it in the
pMOS junctions, whose areas and perimeters in the schematic (ng 24) and the extraction (24 single
fingers) agree, or in coupling to the other ring nets, which is under 0.3 fF a net. Its cause has
not been found, and the estimate stays at the extracted 36.6 fF until it is.

### Load resistors at fast -40 C

At fast and -40 C with code 1 and VCTRL 0.6 V the replica's pMOS carries 0.14 % of its tail current
on the schematic (s2fast) and on the drawn block (d2fast, from the DC start's node voltages), so the
swing loop is saturated there and the ring runs at the R1 C floor. R1 and R2 of 1.2 kohm (1.08 kohm
at bcs) give the 86 uA replica tail (258 uA a stage) only 0.31 V. Two sizes were tried on the
schematic, with R4 to R6 of swing_replica scaled the same way, and neither is committed:

| R1, R2 (and R4 to R6) | corner | f(0.6 V), GHz | f(1.8 V), GHz | KVCO, GHz/V | pmos_share_pct | run |
| --- | --- | --- | --- | --- | --- | --- |
| w 1 l 4.35 um, 1.19 kohm (now) | fast -40 C | 1.626 | 2.859 | 1.553 | 0.14 | s2fast |
| | tt 27 C | 1.346 | 3.068 | 1.509 | | s1tt |
| | slow 125 C | 1.400 | 3.100 | 1.336 | 33.1 | s4slow |
| w 0.5 l 4.35 um, 2.35 kohm | fast -40 C | 1.153 | 3.102 | 1.564 | 33.6 | s3fast |
| | tt 27 C | 1.349 | 3.137 | 1.402 | 52.1 | s3tt |
| w 0.5 l 3.0 um, 1.66 kohm | fast -40 C | 1.214 | 3.002 | 1.603 | 6.45 | s5fast |
| | tt 27 C | 1.272 | 3.113 | 1.460 | 32.3 | s5tt |

With 2.35 kohm the shunt conducts at fast -40 C and f(0.6 V) falls from 1.626 to 1.153 GHz, while
f(1.8 V) rises to 3.102 GHz, so the fast cold curve spans more than the 1.55 to 3.0 GHz aimed at.
At tt the curve steepens below 1.3 V and flattens above it, so KVCO at 2.5 GHz falls to 1.402 GHz/V,
out of kvco_typical, and the V2I's M, Rm and Icomp would have to be refit with it. The drawn R1 of
0.5 um width fits the cell as it is (DRC and LVS pass with it, `signoff run signoff/vco_core.toml
--only drc,lvs,pex -j 2`), but it was not committed, because the refit of the V2I that it needs
has not been made.

The pmos_share_pct figures of s4slow and of the drawn block were computed again from their node
voltages with the load of the cells that ran, since the bench reads the load resistors from the
cell description when it prints the figure, and that description had moved on during those runs.

### Whole corners after the change

The whole vco bench (corner, drift, pushing and both temperature ends) on the schematic,
`signoff sim signoff/atrevo.toml vco --corner tt,slow,fast --samples 0 -j 2` on 9b33e8b
(1507 s of CPU, 912 s wall), and on the drawn block at tt, `signoff sim signoff/scratch_drawn.toml
vco --corner tt --samples 0 -j 1` on 9b33e8b (1320 s of CPU, 1371 s wall):

| figure | tt, schematic | tt, drawn | slow, schematic | fast, schematic |
| --- | --- | --- | --- | --- |
| code | 3 | 3 | 5 | 1 |
| f(0.6 V), f(1.8 V), GHz | 1.346, 3.068 | 1.423, 3.146 | 1.400, 3.100 | **1.626**, 2.859 |
| KVCO at 1.6, 2.5 and 2.8 GHz, GHz/V | 1.445, 1.509, 1.423 | 1.392, 1.488, 1.398 | 1.660, 1.336, 1.243 | none, 1.553, 1.541 |
| drift, worst f(0.6 V) and f(1.8 V), GHz | 1.376, 2.932 | 1.455, 3.012 | 1.447, 2.692 | 1.626, 2.768 |
| pushing, GHz/V | 0.025 | 0.017 | **not measured** | 0.014 |
| pmos_share_pct | 5.6 | 6.0 | 33.1 | 0.14 |

| temperature end | tt -40 C | tt 125 C | slow -40 C | fast 125 C |
| --- | --- | --- | --- | --- |
| schematic: code, f(0.6 V), f(1.8 V), KVCO | 3, 1.385, 3.247, **1.701** | 4, 1.422, 3.224, 1.485 | 4, 1.277, 3.102, 1.490 | 2, 1.498, 2.898, 1.380 |
| drawn: code, f(0.6 V), f(1.8 V), KVCO | 3, 1.465, 3.318, 1.660 | 4, 1.516, 3.294, 1.475 | not run | not run |
| pmos_share_pct, schematic and drawn | 5.0, 5.6 | 20.7, 20.9 | 18.8 | -0.2 |

The schematic gives the README's figures to within 0.002 GHz and 0.002 GHz/V at every corner and
temperature end, so range_low at fast -40 C, kvco_temperature_ends at tt -40 C and ring_top_slow
are missed as before. On the drawn block at tt every vco row now holds, kvco_temperature_ends
included (1.660 GHz/V at -40 C), where before range_high, kvco and kvco_typical were missed.

At slow the pushing point at VDDA +50 mV stopped in the transient operating point with "timestep
too small" at xsensor_bias.xq1a, an HBT of ptat_bias, so pushing_ghz_v was not printed and the row
has no figure. The bench reaches that point with alter from the state solved at the corner VDDA,
and VCTRL of 2.5 GHz is now 1.3206 V. With the former cells (C1 and C2 of 81 fF, 15 fF estimate) the
same bench measures the point, `signoff sim signoff/atrevo.toml vco --corner slow --samples 0 -j 2`
with the cells of 08ed383 and the bench of 9b33e8b (425 s of CPU): VCTRL 1.319 V, 2.4947 and
2.5049 GHz at VDDA -50 and +50 mV, pushing 0.1026 GHz/V, and every other figure within 0.002 of the
new cells'. The ring itself is unchanged there, so the failure is one of the bench's start at a
moved supply, which met this point by chance before. It must be mended (for example a moved-VDDA
point that fails from the solved state tried once more from its own DC operating point, as the
flat block's points are) before this change can go to main, since the pushing row at slow is met
there today.

A share of -0.2 % at fast 125 C is the floor of the measurement. The resistor current is read with
the typical rppd ratio and the tail current from the emitter, so the figure is good to a few tenths
of a percent, and a share near zero means that the pMOS is off.

The drawn block at fast, `signoff sim signoff/scratch_drawn.toml vco --corner fast --samples 0 -j 1`
on 243337a (1344 s of CPU, 1342 s wall): code 1, f(0.6 V) **1.671** and f(1.8 V) 2.895 GHz, KVCO
1.465 GHz/V at 2.5 GHz (VCTRL 1.525 V) and 1.443 at 2.8 GHz, 1.6 GHz below the curve, drift 1.671
and 2.807 GHz, pushing 0.0055 GHz/V and pmos_share_pct 0.14. At fast 125 C it takes code 2 with
1.533 and 2.920 GHz and KVCO 1.318 GHz/V (share -0.18). So at fast the drawn block now reaches
2.5 GHz and covers range_high, and misses range_low as the schematic does, which is the load resistor
and code 1 repair above. The drawn block was not run at slow as a whole corner.
