# Atrevo

Atrevo is the 2.5 GHz transmit clock of a 5 Gb/s half-rate serializer on IHP SG13G2. It is an
integer-N charge-pump PLL that multiplies a 78.125 MHz reference by 32, and a 50 to 87.5 MHz
reference gives 1.6 to 2.8 GHz. The oscillator is a four-stage differential ring of emitter-coupled
npn13G2 stages whose tail current sets the delay, with the swing held by a replica against a
reference made from a 1/rppd current through rppd. At start-up a detector senses the rppd sheet
resistance and the temperature, strobed comparators turn that into a thermometer, and the resulting
code switches the control resistor and a compensation current in the V2I converter. The code is
captured once and held, so the tuning curve stays near typical at every corner and a lost reference
never re-decides it. The control logic atrevo_ctrl (rtl/) sequences the start-up, detects lock and
loss of reference, and holds the register block.

```
 REF -> pfd -UP/DN-> lvlshift x2 -> cp (+ replica buffer) -+- VCTRL -> v2i (Rm(code), Icomp(code)) -ITAIL-> ring_bias
  ^      | PHERR                        ^ PRESET        lpf                ^ CODE                              |
  |      v                              |                                  |                          4 x ecl_stage ring
  |   atrevo_ctrl (REF domain, LOR watchdog on FB and VCO/8)               |       swing_replica (VBP, IZTC reference)
  |      ^ THERM                                                           |                                  |
  |   ptat_bias -> detector -> comparator bank --------------------------->+                   d2s -> outgate -> CLKOUT
  +-- FB <- cml2cmos <- div2_cml x4 <- div2_hbt <- ring tap                                    3 dummy d2s
```

The analog supply is 2.5 V (sg13_hv MOS, npn13G2, rppd, cap_cmim) and the PFD, level-shifter inputs,
comparator outputs, divider output, output gate and logic run on 1.2 V (sg13_lv and sg13g2_stdcell).

The analog side still has the first cut's 3-bit code from seven comparators (codes 1 to 6, a step of
1.2), while atrevo_ctrl is built for the 4-bit code from 15 comparators of the architecture. The
V2I, detector and comparator bank move to 4 bits in later work (review item R12).

## Results

No whole CI run covers the committed tree. The last clean-clone `.ci/run` (commit 6512142, with
the compensated V2I of commit 257d67b) was stopped after about 53 minutes, before its verdict, once
its vco runs showed that the operating point failed at slow 125 C on the pushing point, at tt
-40 C and at fast 125 C, so kvco, both drift rows and pushing had no slow figure and the run could
not pass. The V2I was then returned to its first cut (doc/notes/v2i.md, "Held back from the merged
cells"). The figures below name their runs. All
are on the schematic with the estimated wire loads. Those marked model come from the Python loop
model or the real-number loop fitted to transistor runs at the same corner.

**vco bench** (`signoff sim signoff/atrevo.toml vco --corner C`, final cells, one run a corner)

| figure | tt 27 C | slow 125 C | fast -40 C | limit |
|---|---|---|---|---|
| captured code | 3 | 5 | 1 | counts 1 to 6 |
| KVCO at 2.5 GHz, GHz/V | 1.510 | 1.336 | 1.553 | 1.301 to 1.690 (tt 1.47 to 1.53) |
| f(0.6 V), GHz | 1.348 | 1.403 | **1.628** | at most 1.6 |
| f(1.8 V), GHz | 3.072 | 3.103 | 2.864 | at least 2.8 (3.5 at slow for the schematic ring) |
| drift, worst f(0.6 V) and f(1.8 V), GHz | 1.377, 2.936 | 1.450, 3.103 | 1.628, 2.772 | at most 2.5, at least 2.5 |
| pushing, GHz/V | 0.026 | 0.104 | 0.015 | at most 0.15 (project row) |

| temperature ends | tt -40 C | tt 125 C | slow -40 C | slow 125 C | fast -40 C | fast 125 C |
|---|---|---|---|---|---|---|
| code | 3 | 4 | 5 | 5 | 1 | 2 |
| f(0.6 V), f(1.8 V), GHz | 1.386, 3.251 | 1.425, 3.228 | 1.532, 3.523 | 1.403, 3.103 | **1.628**, 2.864 | 1.499, 2.903 |
| KVCO at 2.5 GHz, GHz/V | **1.702** | 1.487 | **1.771** | 1.336 | 1.553 | 1.380 |
| pushing, GHz/V | 0.036 | 0.064 | 0.318 | 0.104 | 0.015 | 0.073 |

The swing reference (half an IZTC unit through rppd below VDDA) took pushing at tt from 0.655 to
0.026 GHz/V. KVCO at -40 C (tt and slow) is above its window because the detector does not weigh
temperature yet (doc/notes/sensitivity.md). kvco_mismatch was not rerun after the swing change.

**v2i bench** (first-cut cell, `signoff sim ... v2i --corner tt`): 28.2 dB of peaking at code 1 and
8.7 dB at code 6, bandwidth 199.9 MHz. The compensated cell of 257d67b gave at most 0.88 dB and at
least 48.7 MHz at every corner (doc/notes/v2i.md) and is held back.

**model bench** (model, fitted at the corner, cells of commit 6512142 with the compensated V2I,
`signoff sim ... model`): bandwidth 1.704 and 1.696 MHz at 1.6 and 2.8 GHz at tt, 2.115 and 1.539
MHz at slow; phase margin 62.4 and 61.8 degrees at tt, 61.0 and 61.6 at slow. The real-number loop
with atrevo_ctrl at the same fits locked in 7.35 us at tt and 7.42 us at slow, flagged LOR 4.26 and
4.35 REF periods after the last edge at 50 MHz, and relocked in 3.58 and 3.93 us after a long loss.
At fast 1.6 GHz is below code 1's curve and the bench stops. With the first-cut V2I the tt response
leads at 2 MHz, so the bench finds no single-pole equivalent and stops at tt.

**loop bench** (`signoff sim ... loop --corner tt`, final cells)

The settling run keeps pfd, the two lvlshift, cp, lpf, v2i and ring_bias on transistors and
replaces the ring and dividers by a phase integrator fitted at the same corner to settled vco_core
points. The ten-cycle runs hold the whole atrevo_pll on transistors, start in lock from one saved
state, and run with and without a 200 ps reference phase step.

| figure (tt, cells of commit c6e9f05) | value | limit |
|---|---|---|
| settle_code, settle_locked | 3, 1 | locked |
| settle_time_us, settle_vctrl_v, settle_phase_ps | 0.397, 1.398, -11.8 | |
| ring cycles in each REF cycle, both runs | 31.990 to 32.004 | 32 |
| step response, ps (transistors) | -200.1, -196.8, -183.7 ... -70.0, -60.1 | right sign |
| xtor_power_mw | 18.91 | at most 30 |
| step_err_pct (phase-integrator deck, not yet the loop model) | 8.6 | at most 20 |

The run took 3157 s of CPU and 1921 s of wall time, 2.6 s of CPU a ring cycle in the ten-cycle
runs. Slow and fast were not run on these cells (see signoff/pending).

**logic bench** (CI run of 6512142): 20 cases, 0 failures, 0 outputs unknown after reset, in
1.3 minutes. atrevo_ctrl lints clean in Verilator and synthesises to 587 sg13g2_stdcell cells.

**pfd bench** (CI run of 6512142): PHERR clear at +-0.5 ns and set at +-0.7 ns at every corner.

**outgate deck** (`signoff sim ... outgate`, commit 7b4d09e): CLKOUT runs at CKV after REF is lost
in bypass at every corner, with the shortest pulse 0.456, 0.374 and 0.459 of the period at tt, slow
and fast. The slow figure is the VCO branch's steady pulse, and the row ref_lost_min_pulse_ratio is
pending.

**CI time.** In the CI run of 6512142 the benches took, from each run folder's first to last file:
vco 6 to 11 minutes a corner, loop 36 minutes at tt, model 4 to 6, v2i under 1, pfd 1.5 and logic
1.3. The loop bench at slow reran its ten-cycle runs at a smaller step, and the run was stopped at
53 minutes, so CI time (R18) is not met yet.

The open rows, with their figures, are in signoff/pending, which CI prints. The spur and
output-path benches, the jitter budget, the vco_core layout, the flow, the circuit fault on a model
row and the datasheet are not built yet.


## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice 45, Verilator 5.046,
Icarus Verilog, Yosys, Python 3 and the sign-off command `signoff`, which judges every figure
against the specification's limits. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items, signoff/pending.

| command | what it does |
|---|---|
| `make main` | builds every netlist from its schematic and runs the closed-loop lock run at typical (`signoff sim signoff/atrevo.toml loop --corner tt`), printing its figures |
| `make test` | runs the tests of our own measurement code and models |

Other targets: `make lint` (Verilator lint of atrevo_ctrl), `make synth` (Yosys on sg13g2_stdcell)
and `make sensitivity` (the vco bench at tt with one cause moved at a time, outside CI).

`.ci/run` installs what it needs, builds, runs `signoff run` on each configuration in signoff/,
prints signoff/pending, lints and synthesises the logic and runs the tests.

## Tree

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols, written by cells/schgen.py from the descriptions in cells/src/, each device with the reason for its size |
| spice/ | the levels above the leaf cells: vco_core, divider, sensor and atrevo_pll |
| rtl/ | atrevo_ctrl and its synthesis script |
| model/ | the Python loop model and its fits (model/), and the real-number SystemVerilog models with their testbenches (model/rnm/) |
| benches/ | the bench scripts (vco, v2i, model, loop, logic), the pfd and outgate decks, the measurement code and the fitted phase integrator of the settling run |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | tests of the measurement code and models, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the design review table, the logic's description and the bring-up notes |

Leaf-cell schematics are generated from cells/src/*.txt and committed with their generator. Edit
the description, not the .sch file.
