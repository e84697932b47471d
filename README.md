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

The last clean-clone CI run, of 5be1369, passed with every failed item on signoff/pending (CI time,
below). The project has five planted faults,
one of them on a model row. The figures below name their runs. All are on the schematic with the estimated wire
loads. Those marked model come from the Python loop model or the real-number loop fitted to
transistor runs at the same corner. Since the model runs of 9da8c3b the detector was reweighted
(97ebf08), which leaves the captured code at every corner temperature as it was.

**vco bench** (the clean-clone CI run of 515d2c0, with the tapered d2s of 9b00649 on every tap)

| figure | tt 27 C | slow 125 C | fast -40 C | limit |
|---|---|---|---|---|
| captured code | 3 | 5 | 1 | counts 1 to 6 |
| KVCO at 2.5 GHz, GHz/V | 1.524 | 1.355 | 1.565 | 1.301 to 1.690 (tt 1.47 to 1.53) |
| f(0.6 V), GHz | 1.349 | 1.404 | **1.630** | at most 1.6 |
| f(1.8 V), GHz | 3.083 | 3.120 | 2.871 | at least 2.8 (3.5 at slow for the schematic ring) |
| drift, worst f(0.6 V) and f(1.8 V), GHz | 1.378, 2.948 | 1.451, 2.707 | 1.630, 2.779 | at most 2.5, at least 2.5 |
| pushing, GHz/V | 0.025 | 0.103 | 0.014 | at most 0.15 (project row) |

| temperature ends | tt -40 C | tt 125 C | slow -40 C | slow 125 C | fast -40 C | fast 125 C |
|---|---|---|---|---|---|---|
| code | 3, with 2 possible | 4 | 4 | 5 | 1 | 2 |
| f(0.6 V), f(1.8 V), GHz | 1.387, 3.262 | 1.425, 3.244 | 1.279, 3.118 | 1.404, 3.120 | **1.630**, 2.871 | 1.500, 2.912 |
| KVCO at 2.5 GHz, GHz/V | **1.715** | 1.505 | 1.508 | 1.355 | 1.565 | 1.394 |
| pushing, GHz/V | 0.035 | 0.064 | 0.270 | 0.103 | 0.014 | 0.072 |

The temperature ends skip the curvature points, and the pushing row is judged at the corner
temperature. Since 3780794 the temperature ends no longer measure pushing, so their pushing figures
above are from the runs of 67f9071, where slow -40 C gave 0.270 GHz/V, over the 0.15 that the row
holds at the corner temperature. The detector now follows the codes that the 3-bit code needs at the kit's corners
(doc/notes/sensor.md). tt -40 C sits 0.08 code above the threshold between codes 2 and 3 in the
capture deck (3.08, sensor notes), so a part can capture either code there. Code 3 gives KVCO 1.703
GHz/V and f(1.8 V) 3.249 GHz (`signoff sim signoff/atrevo.toml vco --corner tt` on the cells of
97ebf08), over the 1.690 of kvco_temperature_ends; code 2 gives KVCO 1.432 GHz/V but f(1.8 V) 2.736
GHz on the schematic (the vco run of 49c4832, whose detector captured code 2 there), which
misses range_high. The 3-bit code cannot hold both, so this waits for the 4-bit code. The eight mismatch
samples at tt (the same CI run) captured code 3, with KVCO 1.471 to 1.573 GHz/V; the spread of the
detector's position under mismatch (a sigma of 0.27 code, sensor notes) leaves code 2 possible at
tt. The tapered d2s loads its tap buffer more, so less of the buffer's swing couples back
into the ring, which in the d2s's design deck ran 0.2 to 0.5 % faster at the same tail current
than with the earlier d2s (doc/notes/clock_output.md).

**v2i bench** (`signoff sim ... v2i --corner C` on 9e9d541): at most 0.88 dB of peaking (fast,
code 1) and at least 49.0 MHz of bandwidth (slow, code 1) at VCTRL 1.4 V. The first cut peaked
28.2 dB at tt. The tail current of codes 1 to 6 at 1.4 V follows the resistor matrix's design
ratios to within 1.62, 1.98 and 1.19 % at tt, slow and fast (at most 5), and with code bits 0 and
1 swapped the table is 18 % off.

**pump bench** (`signoff sim ... pump` on the cells of 7983402): the pump sources 16.55, 15.16 and
18.21 uA and sinks 16.55, 15.17 and 18.20 uA at VCTRL 1.4 V at tt, slow and fast (13.2 to 19.8).
Its output mirrors and switches are drawn at half the bias branch's size, because near lock the
detector and pump deliver 1.8 to 1.9 times ICP (pfd bench below).
Away from 1.4 V the compensated V2I still peaks 6.96 dB at tt at the 1.6 GHz point (0.83 V),
which no row judges yet.

**model bench** (model, `signoff sim ... model` on the cells of 181b97d, every corner and both temperature ends)

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| bandwidth at 1.6 and 2.8 GHz, MHz | 1.996, 2.100 | 2.738, 2.166 | none, 2.098 | 1.2 to 3.0 |
| phase margin at 1.6 and 2.8 GHz, deg | 64.6, 64.6 | 60.2, 60.0 | none, 66.3 | at least 55 |
| lock, real-number loop with atrevo_ctrl, us | 7.80 | 8.32 | 7.64 | at most 40 |
| LOR after the last REF edge at 50 MHz, periods | 4.22 | 4.30 | 4.10 | at most 8 |
| relock after a long loss, us | 4.17 | 3.08 | 4.08 | at most 20 |
| random jitter 10 kHz to 20 MHz, ps rms (estimate) | | **35.8** | | at most 8 (slow) |
| supply jitter, 20 mV on VDDA, ps peak to peak | **49.7** | **221** | **27.8** | at most 5 (stretch) |

| temperature ends | tt -40 C | tt 125 C | slow -40 C | slow 125 C | fast -40 C | fast 125 C |
|---|---|---|---|---|---|---|
| code | 3 | 4 | 4 | 5 | 1 | 2 |
| bandwidth at 1.6 and 2.8 GHz, MHz | 1.685, 2.137 | 2.507, 2.411 | 2.453, 1.935 | 2.738, 2.166 | none, 2.098 | 1.299, 2.228 |
| phase margin at 1.6 and 2.8 GHz, deg | 65.1, 65.5 | 62.3, 62.5 | 61.6, 63.5 | 60.2, 60.0 | none, 66.3 | 60.4, 63.8 |

The loop model is the loop in lock. It takes the detector-and-pump charge per REF cycle per second
of phase error measured near lock at each point (1.56 to 2.08 times ICP) in place of the DC pump
current, and the ring's lag behind its tail current, fitted to a 10 uA tail step as
(1 - b s tau) / (1 + s tau) (tau 4.1 to 17.2 ns). The bench prints the same loop with the DC current
and no lag, and with each cause alone (doc/notes/model.md, loop near lock). The temperature ends
run the loop model alone, at the code captured there, and their KVCO at 1.6 GHz spans 0.860 GHz/V
(fast 125 C, code 2) to 1.699 GHz/V (slow -40 C). The filter is placed for that spread: RZ 5.97
kohm, C1 109.2 pF and C2 1.21 pF with the 16.5 uA pump (doc/notes/model.md, the filter placed for
the temperature ends).

The real-number loop runs with every block figure that the bench fits at the corner: the tuning
curve at the captured code, the pump currents, the filter, VPRE and the replica buffer's output
resistance (1.397, 1.327 and 1.467 V through 3.91, 5.52 and 2.94 kohm at tt, slow and fast), the
detector's reset width (191, 255, 144 ps) and offset (-5.09, 0.50, -11.78 ps), and the divider's FB
and VCO/8 latencies (doc/notes/model.md, fits at each corner). The real-number pump keeps the DC
current.

At fast 1.6 GHz lies below code 1's curve at 0.6 V (the range_low miss), so that point has no
figure. The real-number loop's runt check now judges each CLKOUT pulse by the CKV half cycles
behind the gate (doc/notes/rnm.md), and with it the tt and slow fits of 9da8c3b give the same
loop figures. The random
jitter is an estimate from `.noise` at the cycle's bias points and the ring's impulse sensitivity
from charge kicks (doc/notes/jitter.md). Of its 35.8 ps the swing reference gives 34.5, the V2I and
bias 7.7, the ring 5.7, RZ 1.3 and the pump 0.3 (the architecture's budget is 3 ps in all). Its
2.5 GHz loop takes the gain near lock and the ring's lag measured at its own VCTRL.

The model bench's tuning points run at 50 steps a cycle of their predicted frequency and its kick
transient on KLU. The rows bw_*_lock and pm_*_lock read the same loop as bw_* and pm_*. A planted
fault draws the filter's zero resistor at a third of its length (tests/faults/), and signoff's
fault run checks that bw_2g8 misses with it (doc/notes/model.md, fault on a model row).

**loop bench** (`signoff sim ... loop` on the schematic cells of 181b97d, the three corners side by side)

The settling run keeps pfd, the two lvlshift, cp, lpf, v2i and ring_bias on transistors and
replaces the ring and dividers by a phase integrator fitted at the same corner to settled vco_core
points. The ten-cycle runs hold the whole atrevo_pll on transistors and start in lock. A 200 ns
open-loop hold at the VCTRL where the ring's fit runs at 2.5 GHz, with every bias net from a DC
operating point there, lets the ring settle after its restart. REF then runs at the FB period that
a settling curve fitted to the hold gives for the next ten cycles (within 0.5 % of 12.8 ns), and
its first edge falls at the settling run's static phase error, where the pump's net charge is
zero. The run without the step must keep every FB period within 2 ps of REF's and every FB edge
within 10 ps of that phase; the other run takes a 10 ps reference phase step. The hold and both
runs share one step, 7 ps. The project's loop model is fitted at the settled VCTRL with the model
bench's measurements, takes the detector-and-pump charge near lock in place of the DC current, and
is given the same step.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| code, locked | 3, 1 | 5, 1 | 1, 1 | locked |
| settle_time_us, settle_vctrl_v | 0.333, 1.395 | 2.675, 1.310 | 1.664, 1.565 | |
| static phase error of the settling run, ps | -19.14 | -2.35 | -22.16 | |
| REF's period in the ten-cycle runs, ns | 12.81339 | 12.80931 | 12.77004 | within 0.5 % of 12.8 |
| run without the step: worst FB period, worst edge from the static phase, ps | +0.71, +1.72 | +0.75, +3.35 | +1.17, +2.85 | 2, 10 |
| 32 ring cycles in each REF cycle, both runs | yes | yes | yes | yes |
| step response after 1 and 10 cycles, ps (transistors) | -10.0, -3.6 | -10.0, -3.1 | -9.4, -2.6 | right sign |
| step response after 1 and 10 cycles, ps (loop model) | -9.4, -2.5 | -9.6, -2.9 | -9.2, -2.7 | |
| gain near lock in the model, times ICP | 1.874 | 1.929 | 1.721 | |
| xtor_power_mw | 20.49 | 20.74 | 21.72 | at most 30 (tt) |
| step_err_pct | 12.98 | 10.81 | 2.16 | at most 20 |
| CPU s, wall s (the three corners side by side) | 3036, 1970 | 2971, 1867 | 3688, 2357 | |

Every loop row is met at every corner. At tt the power was 20.19 mW on f23ff21 (loop notes), and
the d2s's design deck puts the tapered cells' share of the rise at up to 0.42 mW.
The whole-loop decks run on ngspice's KLU solver, which gives the sparse solver's
waveforms and cut the bench's CPU by about a third (the restart passes about twice as fast, the
ten-cycle runs 1.2 to 1.5 times), and leave out the initial condition on the two nets that only
kit resistors touch (doc/notes/loop.md).

**logic bench** (`signoff sim ... logic` on 181b97d): 20 cases, 0 failures, 0 outputs unknown
after reset. atrevo_ctrl lints clean in Verilator and synthesises to 587 sg13g2_stdcell cells (CI
run of fbec78b).

**pfd bench** (`signoff sim ... pfd` on the cells of 7983402): PHERR clear at +-0.5 ns and set at
+-0.7 ns at every corner. With pfd, both lvlshift and cp and VCTRL held at 1.4 V, the charge per REF
cycle at 10 ps either side of lock is 1.882, 1.937 and 1.780 times the DC pump current at tt, slow
and fast (detector_gain, 0.9 to 1.1, pending), with offsets of -12.2, 1.3 and -6.0 ps. The loop is
placed for this gain, and the loop model carries it (phase detector and pump notes). The deck
holds a 1 Tohm shunt on every node, without which its operating point failed at fast.

**divider bench** (`signoff sim ... divider` on the cells of 9b00649, every corner and temperature
end, schematic): vco_core's tap drives the transistor divider and both converters at the 1.6 GHz,
2.8 GHz and 1.8 V points. The stage tails copy div_bias, 25 units of the IZTC line, so the swing
no longer follows the ring current. FB takes exactly 32 ring cycles and VCO8 exactly 8 everywhere,
and the smallest stage swing is 356.0 mV (slow 125 C, ring top), so divider_swing and its
temperature ends are met (at least 200). The whole-loop start at fast, which had stopped with this
bias, holds since the fine start runs at 10 ps (doc/notes/divider.md, doc/notes/loop.md).

The same decks hold outgate on CKV, enabled, and judge the clock output at 1.6 and 2.8 GHz. The d2s
now tapers its CMOS stages (8u/4u into 4u/2u) and sets its output threshold low, so CKV reaches
both rails at every point, slow -40 C included, and CLKOUT rises once a ring
cycle with its shortest pulse 0.445 of the period at the least (slow -40 C, 2.8 GHz), which meets
clock_out_pulse (at least 0.40). At slow and 2.8 GHz CLKOUT itself swings only 0.146 to 1.024 V,
because outgate's nand2_2 output drives the bench's 23.7 fF through a 179 ps half period at 1.14 V,
so clock_out_runs, which asks for both rails within 10 % of VDDD, stays open at slow
(doc/notes/clock_output.md).

**spur bench** (`signoff sim ... spur` on the cells of 181b97d, schematic): pfd, both lvlshift,
cp and lpf run in lock at 78.125 MHz with FB at the phase error where the pump's net charge is
zero, and the ripple on VCTRL at the reference frequency, with the KVCO of the vco bench's method at
the same corner, gives -73.92 dBc (at most -35). Eight mismatch samples at slow give -72.95 to
-60.36 dBc (doc/notes/spur.md).

**layout** (signoff/vco_core.toml, kind analog): vco_core, the V2I, ring_bias, swing_replica and
the four ring stages, is drawn by Magic scripts (layout/), 554.0 by 128.8 um, with zero DRC errors
in the kit's KLayout deck and an LVS match for the block and for each of its four cells. The ring
is folded two by two with each ring pair 4 um apart, so each ring net carries 33.6 to 39.7 fF in
differential operation (grounded wiring and twice the pair coupling), which the schematic's wire
estimate (36.6 fF) and its 60 fF delay capacitors now share. The d2s
converters sit one level up. The PLL's benches still simulate the schematic, but every bench maps
its probes, guesses and initial conditions onto the flat block through one module
(benches/drawn.py), and each point of the flat block starts from its own operating point solved with
the HBTs' self-heating off. On the extracted layout (the vco bench in a scratch configuration that
lists vco_core, on e542c20, at each corner's own temperature) the captured codes are 3, 5 and 1 at
tt, slow and fast, f(0.6 V) is 1.423, 1.524 and 1.671 GHz, f(1.8 V) 3.146, 3.227 and 2.895 GHz, and
KVCO 1.488, 1.372 and 1.465 GHz/V, 0.94 to 1.09 of the schematic (doc/notes/vco_core.md,
re-centring on the drawn wiring). The drawn block now runs up to 9 % faster than the schematic at
f(0.6 V), for a cause not yet found, and the load resistors, the lowest code and the V2I refit that
range_low at fast -40 C needs are not done. The analog configuration's row, the V2I's code table, is judged on the flat
block and gives 1.607, 1.977 and 1.158 % at tt, slow and fast (at most 5), but stays pending
because ptat_bias, d2s and the divider stage beside it are not drawn. The layout fault (the tail
via of ecl_stage left out) is caught by LVS.

![vco_core layout](doc/vco_core_layout.png)

**outgate deck** (`signoff sim ... outgate --corner C` on the cells of 3025259): CLKOUT runs at CKV
after REF is lost in bypass at every corner, with the shortest pulse 0.485, 0.436 and 0.478 of the
period at tt, slow and fast, since the gating NAND became a nand2_2 behind two buf_2. At slow the
kit flops on CKV no longer retime the enable, so some EN phases make a short first pulse in a design
deck (doc/notes/outgate.md), which the output-path bench will judge.

**CI time.** The clean-clone CI run of 5be1369 (empty HOME, `.ci/run`, nothing else running on
the machine) took 62.8 minutes of wall time and 328.7 CPU-minutes, so on a two-core machine it
would not finish within CI's 120 minutes. It ended in SIGNOFF OPEN for both configurations, with
all five faults caught, and 628 tests passed; its figures are those of the runs on 181b97d above.
Its loop bench took 2827, 2741 and 3321 s of CPU and 1963, 1886 and 2280 s of wall time (of its 60
minutes) at tt, slow and fast, 63 % of the time-out at fast. The other benches print no wall time;
from the times of each run folder's first and last files, the longest run of each took 607 s of the
model bench's 30 minutes, 477 s of the divider's 30, 302 s of the vco's 30, 265 s for the outgate
deck and 180 s for the pfd deck (30 minutes each), 131 s of the spur's 15, 77 s of the v2i's 10 and
7 s of the pump's 5, each under a third of its time-out. The run of 91b2ab7 before it, with the
same figures, took 62.0 minutes and 314.9 CPU-minutes. The run of f3b7f69 before it took 68.0
minutes and 348.7 CPU-minutes, with the loop bench at fast at 69 % of its time-out. The run of 412e939 before it, with the former ten-cycle runs,
took 65.2 minutes and 343.0 CPU-minutes. The run of 8309a48 before
that, before the loop was placed for the gain near lock, took 50.7 minutes and 277.7 CPU-minutes, and
the run of 515d2c0 before that 61.6 minutes and 342.3 CPU-minutes. The run of d3d78f9 before
that took 69.1 minutes and 380.9 CPU-minutes, with up to four other bench runs beside it in its last 11 minutes, and failed at fast on two starts that 8809219 mends: a note on standard error
written into the middle of a marker of the v2i bench's code table (ngspice now runs with its output
line-buffered), and the model bench's V2I pole at 2.8 GHz, whose operating point failed on the
schematic (it now starts again from its state solved with self-heating off).

The cuts since 4faa9f3, each measured on a single bench run with its figures kept (doc/notes/loop.md,
vco_bench.md, pump.md, spur.md):
- The loop bench solves its start bias at VPRE, starts the ring in 60 ns, and settles at 100 ps,
  which needs no rerun at fast. At tt it fell from 2811 to 1936 s of CPU on a shared machine.
- The pfd deck drops the charge cases that no row reads (265 to 118 s at tt).
- The vco bench no longer searches 1.6 and 2.8 GHz, and a mismatch sample tries the cool start
  first (eight samples from about 1010 to 622 s).

The loop bench's open-loop hold and its two ten-cycle runs are its largest cost, about 1000 to
1200 s and 700 to 900 s of CPU each a corner, on trap at 7 ps (doc/notes/loop.md, ten-cycle runs
started in lock); the start solves its bias at VPRE and runs 60 ns. The spur bench's search and ripple deck, the outgate deck on KLU and
the model bench's tuning points at 50 steps a cycle were cut with their figures kept.

The open rows, with their figures, are in signoff/pending, which CI prints. The output-path bench,
the 4-bit code and the detector's weights, the PLL's benches on the extracted vco_core, the flow
and the datasheet are not built yet.


## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice 45, Verilator 5.046,
Icarus Verilog, Yosys, Magic, a Python with KLayout's module (`$PYTHON_EXE`), Python 3 and the
sign-off command `signoff`, which judges every figure
against the specification's limits. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items, signoff/pending.

| command | what it does |
|---|---|
| `make main` | builds every netlist from its schematic and runs the closed-loop lock run at typical (`signoff sim signoff/atrevo.toml loop --corner tt`), showing each pass as it ends and then its figures |
| `make test` | runs the tests of our own measurement code and models |

Other targets: `make layout` (Magic draws vco_core and its cells into build/layout/), `make plot`
(the layout picture in doc/), `make lint` (Verilator lint of atrevo_ctrl), `make synth` (Yosys on
sg13g2_stdcell) and `make sensitivity` (the vco bench at tt with one cause moved at a time, outside
CI).

`.ci/run` installs what it needs, builds, runs `signoff run` on each configuration in signoff/,
prints signoff/pending, lints and synthesises the logic and runs the tests.

## Tree

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols, written by cells/schgen.py from the descriptions in cells/src/, each device with the reason for its size |
| spice/ | the levels above the leaf cells: vco_core (the drawn block), divider, sensor and atrevo_pll |
| layout/ | the Magic scripts that draw vco_core and its cells, the kit devices they place, and the plot script |
| rtl/ | atrevo_ctrl and its synthesis script |
| model/ | the Python loop model and its fits (model/), and the real-number SystemVerilog models with their testbenches (model/rnm/) |
| benches/ | the bench scripts (vco, v2i, pump, divider, spur, model, loop, logic), the pfd and outgate decks, the measurement code and the fitted phase integrator of the settling run |
| signoff/ | the PLL's configuration, the drawn block's configuration (vco_core.toml), the locked limits and the open items |
| tests/ | tests of the measurement code and models, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the design review table, the logic's description and the bring-up notes |

Leaf-cell schematics are generated from cells/src/*.txt and committed with their generator. Edit
the description, not the .sch file.
