# Atrevo

Atrevo is the 2.5 GHz transmit clock of a 5 Gb/s half-rate serializer on IHP SG13G2. It is an
integer-N charge-pump PLL that multiplies a 78.125 MHz reference by 32, and a 50 to 87.5 MHz
reference gives 1.6 to 2.8 GHz. The oscillator is a four-stage differential ring of emitter-coupled
npn13G2 stages whose tail current sets the delay. At start-up a detector senses the rppd sheet
resistance and the temperature, seven strobed comparators turn that into a thermometer, and the
resulting 3-bit code switches the control resistor and a compensation current in the V2I converter.
The code is captured once and held, so the tuning curve stays near typical at every corner and a
lost reference never re-decides it.

```
 REF -> pfd -UP/DN-> lvlshift x2 -> cp (+ replica buffer) -+- VCTRL -> v2i (Rm(code), Icomp(code)) -ITAIL-> ring_bias
  ^      | PHERR                        ^ PRESET        lpf                ^ CODE[2:0]                         |
  |      v                              |                                  |                          4 x ecl_stage ring
  |   (logic, not built yet)            |        ptat_bias -> detector -> 7 x comparator -> THERM      | swing_replica (VBP)
  |                                                                                                   +-> d2s -> outgate -> CLKOUT
  +-- FB <- cml2cmos <- div2_cml x4 <- div2_hbt <- ring tap                                           +-> 3 dummy d2s
```

The analog supply is 2.5 V (sg13_hv MOS, npn13G2, rppd, cap_cmim) and the PFD, level-shifter inputs,
comparator outputs, divider output and output gate run on 1.2 V (sg13_lv and sg13g2_stdcell).

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit 63a68e8 (a whole
`signoff run signoff/atrevo.toml`, 31.5 minutes on 8 cores, verdict SIGNOFF OPEN), on the schematic
with the estimated wire loads. Nothing here is from the model or from an extracted layout yet. The
code is the one that the sensor captured on transistors in the same run.

**vco bench** (sensor, v2i and vco_core on transistors, ring tap loaded by div2_hbt)

| figure | tt 27 C | slow 125 C | fast -40 C | limit |
|---|---|---|---|---|
| captured count and code | 3 | 5 | 1 | counts 1 to 6 |
| KVCO at 2.5 GHz, GHz/V | 1.504 | 1.362 | 1.512 | 1.301 to 1.690 (tt 1.47 to 1.53) |
| KVCO at 2.5 GHz with code 3 forced, GHz/V | 1.504 | 1.286 at -40 C | 2.076 | reported |
| f(0.6 V), GHz | 1.347 | 1.455 | **1.627** | at most 1.6 |
| f(1.2 V), GHz | 2.187 | 2.401 | 1.890 | 2.2 +-0.15 (plan) |
| f(1.8 V), GHz | 3.065 | 3.166 | **2.751** | at least 2.8 (3.5 at slow for the schematic ring) |
| KVCO at 1.6 and 2.8 GHz, GHz/V | 1.439, 1.416 | 1.704, 1.264 | outside the window | curvature bounds (plan) |
| drift, worst f(0.6 V) and f(1.8 V), GHz | 1.377, 2.929 | 1.505, 3.166 | 1.627, 2.663 | at most 2.5, at least 2.5 |

| range rows at the temperature ends | tt -40 C | tt 125 C | slow -40 C | slow 125 C | fast -40 C | fast 125 C |
|---|---|---|---|---|---|---|
| code | 3 | 4 | 5 | 5 | 1 | 2 |
| f(0.6 V), GHz | 1.386 | 1.421 | 1.600 | 1.455 | **1.627** | not measured |
| f(1.8 V), GHz | 3.249 | 3.216 | 3.555 | 3.166 | **2.751** | not measured |
| KVCO at 2.5 GHz, GHz/V | 1.697 | 1.479 | 1.788 | 1.362 | 1.512 | not measured |

At fast 125 C the sweep's operating point fails (NaN in an npn13G2 self-heating node). In the eight
fixed-seed mismatch samples at tt, six captured code 4 instead of 3 and gave KVCO 1.72 to 1.81 GHz/V
where measured (the sweeps of samples 2 and 8 failed their operating point), so kvco_mismatch is
missed.

**pfd bench** (pfd driving two lvlshift into the pump)

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| PHERR at +-0.5 ns | 0, 0 | 0, 0 | 0, 0 | 0 |
| PHERR at +-0.7 ns | 1, 1 | 1, 1 | 1, 1 | 1 |
| reset pulse, ps | 199 | 264 | 151 | 150 to 300 (plan) |
| UP and DN skew, ps | 1.1 | 2.6 | 0.4 | under 20 (plan) |

**loop bench**

The settling run keeps pfd, the two lvlshift, cp, lpf, v2i and ring_bias on transistors and
replaces the ring and dividers by a phase integrator fitted at the same corner to a vco_core
transient (tt: 1.870, 2.264, 2.651 and 3.007 GHz at 0.176, 0.214, 0.251 and 0.287 mA of tail
current). It starts from the captured code and the preset VCTRL with a 2 ns phase error. The
ten-cycle runs hold the whole atrevo_pll on transistors, start in lock from one saved state, and
run with and without a 200 ps reference phase step.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| settle_code | 3 | 5 | 1 | |
| settle_locked | 1 | not reached | not reached | 1 |
| settle_time_us | 1.19 | | | |
| settle_vctrl_v | 1.416 | | | |
| settle_phase_ps | -6.7 | | | |
| xtor_count_ok (32 ring cycles in each of ten REF cycles, both runs) | 1 | | | 1 |
| xtor_sign_ok (step minus no step: -200, -196, -184, ... -67 ps) | 1 | | | 1 |
| xtor_power_mw | 19.0 | | | at most 30 |
| step_err_pct | 14.2 | | | at most 20 |

step_err_pct compares the ten-cycle transistor runs with the same step applied to a deck built
like the settling run's (the fitted phase integrator in place of the ring and dividers, the rest on
transistors), not yet with the loop model, which is not written. At slow the whole-loop coarse
start stops at 3.5 ns ("timestep too small" at an npn13G2 of cml2cmos) and at fast the ring fit's
operating point fails (NaN in an npn13G2 self-heating node, then gmin and source stepping fail), so
neither corner reaches the settling run. Each ten-cycle run took about 880 s of CPU for 361 ring
cycles (2.4 s a ring cycle), so the whole loop on transistors cannot settle within 30 minutes a
corner, and the two-run scheme stands (doc/notes/loop.md). The loop bench took 27 minutes of wall
time at tt.

The open rows, with their figures, are in signoff/pending, which CI prints. The logic, the RNM and
Python models, the spur and output-path benches, the vco_core layout, the flow, the four faults and
the datasheet are not built yet.


## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice 45, Python 3 and the
sign-off command `signoff`, which judges every figure against the specification's limits. The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list of open items, signoff/pending.

| command | what it does |
|---|---|
| `make main` | builds every netlist from its schematic and runs the closed-loop lock run at typical (`signoff sim signoff/atrevo.toml loop --corner tt`), printing its figures |
| `make test` | runs the tests of our own measurement code |

`.ci/run` installs what it needs, builds, runs `signoff run` on each configuration in signoff/,
prints signoff/pending and runs the tests.

## Tree

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols, written by cells/schgen.py from the descriptions in cells/src/, each device with the reason for its size |
| spice/ | the levels above the leaf cells: vco_core, divider, sensor and atrevo_pll |
| benches/ | the vco and loop bench scripts, the pfd deck, the measurement code and the fitted phase integrator of the settling run |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
| doc/ | the design review table, the logic's rules and the bring-up notes |

Leaf-cell schematics are generated from cells/src/*.txt and committed with their generator. Edit
the description, not the .sch file.
