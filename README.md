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

RESULTS_TABLE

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
