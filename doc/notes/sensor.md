# Sensor bring-up

Failures met while building ptat_bias, detector and comparator on the schematic (first cut).

- **IPTAT moved with MOS corner.** The unit pMOS mirror of the core was in triode (its drain sits
  about 1.7 V up), and IPTAT moved +-2.3 % with MOS corner. Wide core pMOS and an nMOS copy feeding
  the IPTAT diode brought it to +-1.2 %.
- **Count followed MOS corner.** A VGS difference goes as 1/sqrt(mu Cox), so the count moved 1.2
  codes with the MOS corner alone. Scaling one VGS by 1.26 with a resistor divider cancels the
  mobility part and leaves 0.17 code.
- **Temperature slope flat or reversed.** Every term was PTAT against a PTAT step. The step now
  comes from a current flat in temperature and the sense voltage carries the PTAT part.
- **Hysteresis as large as the step.** A cross-pair ratio of 1.2 gave 20 mV of hysteresis against a
  20 mV step. A ratio of 1.1 gives 6.8 mV at tt.
- **Capture flop took wrong values** with a 20 ns maximum time step, and trap ringing showed on
  VDDD. Sensor benches run with a 2 ns maximum step.
- **Operating point with EN low.** Idle comparator and detector nodes float with EN low at some
  conditions, and the operating point fails. Benches use `.option rshunt=1e12`.
- **Count followed temperature, not process.** The first cut moved about 4 codes over -40 to 125 C
  and only about 0.7 code for 10 % of rppd (tt 27 C: 4.02; res wcs 4.68; res bcs 3.25), while
  the oscillator's need follows the RC product of rppd and the ring's MIM and hardly temperature.
  At -40 C the three corners all gave count 2, though they need codes 2 to 5. The detector was
  reweighted toward rppd (see below).
- **ptat_bias operating point.** With EN high, ptat_bias has no reliable operating point at slow
  125 C and fast 10 C (NaN in the HBT self-heating node of the core transistor), and the whole
  vco sweep deck failed there. `.option rshunt=1e9` and nodesets on the bias lines fixed tt at
  -40 C but not those two conditions.

Second cut (detector reweighted toward rppd, schematic):

- **Slope changed with rppd.** With the sensing nMOS at its zero-TC point, the temperature slope
  moved 0.7 code between res wcs and bcs and the curve bowed by 0.9 code, because the overdrive's
  mobility drift scales with the overdrive. A sink now takes the PTAT share out, so the device
  carries VBE/R alone and its overdrive stays flat over temperature.
- **HBT area spread in mismatch.** The kit gives every HBT instance a 10 % area spread, which put
  1.2 codes of sigma on the delta-VBE core once the mismatch runs swapped the resistor, HBT and
  capacitor libraries as well as the MOS ones. The core now has 8 + 8 separate HBTs and a 6:1
  current ratio, and the sigma at tt 27 C is 0.31 code (8 seeds).
- **Supply sensitivity.** IPTAT moved +-1.35 % for +-5 % of VDDA through channel-length modulation
  in the core. Longer core devices brought it to +-0.5 %.
- **Slow start-up at slow 125 C.** The position was still moving 3 us after EN because of the gate
  area on the core's pMOS line. Halving the mirror widths fixed it. The first strobe must still
  come at least 2 us after EN.
- **Hysteresis against a smaller step.** 8.9 mV of hysteresis against the new 10.25 mV step was too
  much. A cross pair of 1.02 times the diode and a 20/4 um input pair give about 2.5 mV.
- With rshunt=1e12 the operating point failed with EN low; the sensor benches use 1e10.

Third cut (reconciled with the switched V2I, schematic, vco bench capture):

- **Bin plan.** The V2I now steps by a factor of 1.2 a code with the typical code at 3, so the count
  should follow ln of the V2I scale that the ring needs, 3.5 + ln(scale/1.005)/0.182. The step
  resistors R5 to R10 went from 3.7 to 4.84 um (13.2 mV step), which brings the process weight down
  to about 0.7 of the old one in codes. In DC operating points this placed tt at 2.83/3.50/4.61,
  slow at 4.20/4.85/5.74 and fast at 1.27/1.92/3.15 for -40/27/125 C, within 0.3 code of the target
  except slow and fast at 75 to 125 C.
- **The bench strobes before the detector has settled.** The vco bench strobes 64 REF cycles
  (0.82 us) after EN. With the second cut, its own capture gave count 7 at tt 125 C and at slow
  125 C (positions 50 and 140), because the core, the IPTAT copy and the detector's ladder and sink
  mirrors carried about 8 pF of gate between them. Those devices now have a quarter of the gate area
  at the same W/L (core pMOS 10/4 um, IPTAT copy 8/8 um, ladder pMOS 20/4 um, M11 16/4 um, sinks
  4/8 um). The core then settles by 0.8 us. At tt 27 C the position is 0.2 code above its final
  value at the first strobe, and at tt 125 C it is 0.66 code above, because the ladder foot (NARROW)
  still charges the comparator inputs.
- **Counts read above the position.** In the bench's capture, every count came out between 0.5
  and 1.5 code above (VSENSE - VTH1)/step + 1 at the first strobe (tt 27 C: position 2.53, count 3;
  tt -40 C: 2.26, count 3; tt 125 C: 3.28, count 4; an earlier cut gave 5.06 and count 6 at 125 C).
  This was not traced to a cause in the comparator. The slope and offset were therefore fitted to
  the captured counts, not to DC, which ended at R1 45.7 um, R12 42.1 um and R11 10.25 um, close to
  the second cut's slope.
- Captured counts with that detector (bench capture deck, schematic): tt 3/3/4 at -40/27/125 C,
  slow 4 at -40 C and 5 at 75 C, fast 1 at -40 and 10 C and 2 at 125 C. Slow 125 C gave no count,
  because the capture's operating point with EN low failed (NaN in the HBT self-heating).
- **Mismatch.** With the bench's mismatch headers (capture deck only, tt 27 C), seed 1 failed its
  operating point, as it did with the second-cut cells. Seeds 2 to 8 gave positions 1.53, 1.83,
  2.66, 1.90, 3.72, 3.23 and 2.87 (counts 2, 2, 3, 3, 4, 4, 3) against 2.53 and count 3 without
  mismatch, a spread of about 0.75 code. The quarter-area mirrors roughly doubled the sigma of the
  second cut (0.31 code), so settling and matching now pull against each other and the typical
  code does not survive the mismatch run yet.
- **Back to the second cut, with a later strobe.** The quarter-area mirrors traded matching for
  speed, and the early strobe was the real cause. The detector and bias core were returned to the
  second cut, the ladder foot R11 was lengthened from 3.2 to 4.8 um (about -0.4 code, so that tt
  27 C sits in the middle of code 3, the V2I's typical code), and the bias settle before the first
  strobe became 256 REF cycles (3.3 us), which covers the 2 us that the detector needs. The capture
  drives EN and STROBE at 2.5 V through its source resistance and leaves the level shifters out,
  since with the new lvlshift in the deck the operating point of the sensor and ring fails (a
  one-point deck at tt 27 C converged once the shifters were replaced by driven 2.5 V sources).
  The temperature slope that the ring needs (about +1.6 codes from -40 to 125 C) is not in this
  detector, so the hot and cold ends of each corner are expected to miss the KVCO window.

Fourth cut (temperature weight on the 3-bit code, schematic):

- **Which code each end needs.** With steps of 1.2 the tuning curve moves by about 1.19 a code at
  both ends of the window, so each corner and temperature end has exactly one code that holds its
  rows. tt -40 C needs code 3, although its KVCO is then 1.703 GHz/V, because code 2 gives
  f(1.8 V) 2.736 GHz (range_high, at least 2.8). The others need tt 27 C code 3, tt 125 C code 4,
  slow -40 C code 4, slow 125 C code 5, fast -40 C code 1 and fast 125 C code 2. Scaled by 1.19,
  code 6 at slow 125 C and code 3 at fast 125 C would put f(0.6 V) near 1.67 and 1.78 GHz (an
  estimate, not run), over the 1.6 GHz of range_low. The detector must therefore
  rise about one code from 27 to 125 C and hardly at all from -40 to 27 C.
- **rppd weight.** A third of the old rppd weight (0.66 code for 10 %) cannot place the corners.
  At -40 C slow must sit 1 to 2 codes above tt and fast 1.3 to 2.3 codes below it, since cmim,
  the HBT and the MOS devices move with rppd in the kit's corners and add about 1 code that the
  detector cannot see apart from rppd. With a third of the weight slow -40 C would read code 3.
  The weight is now about 0.75 of the old one, which still stands in for cmim.
- **First attempt, a linear temperature slope.** The ladder step went from 3.7 to 4.8 um, R1 from
  43 to 55.5 um and R12 from 48.2 to 20.1 um (tilt), and R11 to 4.2 um. In DC operating points tt
  read 2.64, 3.14 and 4.02 at -40, 27 and 125 C, and the capture deck gave counts 2, 3 and 4. The
  vco bench at tt (`signoff sim signoff/atrevo.toml vco --corner tt --samples 0` on 49c4832 with
  this detector) gave code 2 at -40 C with KVCO 1.432 GHz/V but f(1.8 V) 2.736 GHz,
  which misses range_high, and its 0.6 V point failed the DC start. The attempt was not kept.
- **A bent temperature curve.** M2 at half its width (20 um) leaves its VGS a larger CTAT share
  with more curvature, and the count then stays flat from -40 to 27 C and rises above it. R1
  15.75 um and R12 53.75 um set a slope of about 1.2 codes over -40 to 125 C, the step resistors
  R5 to R10 of 4 um (11 mV a step) set the corner weight, and R11 8 um sets the offset.

DC positions ((VSENSE - VTH1)/step + 1, ptat_bias and detector alone, EN high, the detector of
f0f3f8e with R11 at 8 um; 97ebf08 lowers every position by 0.12):

| case | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 3.02 | 3.16 | 4.18 |
| res wcs | 4.45 | 4.65 | 5.68 |
| res bcs | 1.37 | 1.43 | 2.41 |
| mos ss | 3.29 | 3.43 | 4.50 |
| mos ff | 2.67 | 2.81 | 3.79 |
| hbt wcs | 2.90 | 2.92 | 3.63 |
| hbt bcs | 3.11 | 3.34 | 4.59 |
| slow | 4.57 | 4.66 | 5.41 |
| fast | 1.28 | 1.43 | 2.62 |

rppd alone now moves the count +1.49 and -1.73 codes at 27 C (the old cut +2.00 and -2.31), and
temperature alone moves it -0.14 and +1.02 codes from 27 C (the old cut +0.05 and +0.09). The
capture deck reads 0.15 to 0.23 code above these positions at the first strobe: tt 3.20, 3.35
and 4.41, slow 4.78 and 5.67 at -40 and 125 C, fast 1.44 and 2.85, that is counts 3, 3, 4, 4, 5,
1 and 2. The narrowest margins are tt -40 C and fast 125 C, both 0.15 code from the next count.

- **Mismatch.** In DC operating points with the mismatch libraries (16 seeds, tt 27 C) the
  position is 3.34 with a sigma of 0.27 code, 0.18 above the typical models. With one library's
  mismatch at a time the sigma was 0.21 code from the MOS devices (spread over a dozen devices of
  0.04 to 0.10 code each, the largest M1 of the detector and M6 of ptat_bias), 0.33 from the HBTs
  (all of it the 8 + 8 core HBTs of ptat_bias, since the position moves 0.22 code for 1 % of
  IPTAT) and 0.08 from the resistors. Doubling the core to 16 + 16 HBTs gave 0.25 code in the
  same run, too little to be worth the change.
- **Operating points of mismatch samples.** Samples 3 and 8 of the vco bench at tt failed their
  operating point from every start, with NaN in the self-heating node of ptat_bias's Q1A. The bias
  core alone solves for sample 3 at the same draws (IPTAT line 1.0119 V, as in sample 1), and
  with selft=0 on every HBT the whole sweep deck of sample 3 solves at once. That state, given
  back as nodesets with self-heating on, solves again at IPTAT 1.0119 V, so the circuit has its
  normal operating point and the fault is Newton's. The vco bench's DC start now ends with that
  cool start (c6944a2). On the cells of 49c4832 it solved sample 3 at code 3 and 1.2 V
  (2.093 GHz) and sample 8 at code 3 and 0.6 V (1.344 GHz), run through the bench's own sweep
  class on the sample headers that signoff writes.

vco bench on the cells of f0f3f8e (`signoff sim signoff/atrevo.toml vco --corner C --samples 0`,
benches of c6944a2, each corner with both temperature ends):

| corner, temperature | code | f(0.6 V), f(1.8 V), GHz | KVCO, GHz/V | pushing, GHz/V | old cut: code, KVCO |
|---|---|---|---|---|---|
| tt 27 C | 3 | 1.347, 3.070 | 1.511 | 0.025 | 3, 1.511 |
| tt -40 C | 3 | 1.386, 3.249 | 1.703 | 0.035 | 3, 1.703 |
| tt 125 C | 4 | 1.423, 3.225 | 1.487 | 0.064 | 4, 1.487 |
| slow 125 C | 5 | 1.401, 3.102 | 1.337 | 0.103 | 5, 1.337 |
| slow -40 C | 4 | 1.278, 3.104 | 1.492 | 0.270 | 5, 1.770 |
| fast -40 C | 1 | 1.627, 2.861 | 1.554 | 0.014 | 1, 1.554 |
| fast 125 C | 2 | 1.499, 2.900 | 1.381 | 0.072 | 2, 1.381 |

Only slow -40 C changed its code, and every other figure is the old one. The drift figures are
unchanged (worst f(0.6 V), f(1.8 V): tt 1.377, 2.934, slow 1.448, 3.102, fast 1.627, 2.769 GHz).
kvco_temperature_ends is now met at slow and fast and at tt 125 C, and missed only at tt -40 C,
which the 3-bit code cannot mend (see above). range_low is still missed at fast -40 C with code 1.

The vco bench at tt with its eight mismatch samples (`signoff sim signoff/atrevo.toml vco --corner
tt` on the cells of f0f3f8e, benches of c6944a2) gave these counts and KVCO. The positions are
(VSENSE - VTH1)/step + 1 at the first strobe, from each sample's own capture deck rerun with the
detector's nodes saved.

| sample | position | code | f(0.6 V), f(1.2 V), f(1.8 V), GHz | KVCO, GHz/V |
|---|---|---|---|---|
| 1 | 3.74 | 3 | 1.378, 2.320, 3.203 | 1.559 |
| 2 | 3.95 | 4 | 1.591, 2.675, 3.613 | 1.767 |
| 3 | 3.56 | 3 | 1.329, 2.093, 2.960 | not measured |
| 4 | 3.35 | 3 | 1.394, 2.309, 3.177 | 1.521 |
| 5 | 3.65 | 3 | 1.340, 2.215, 3.083 | 1.494 |
| 6 | 3.27 | 3 | 1.359, 2.240, 3.133 | 1.545 |
| 7 | 3.42 | 3 | 1.345, 2.249, 3.136 | 1.538 |
| 8 | 3.25 | 3 | 1.344, 2.211, 3.095 | not measured |

Every sample now solved the window's three points, samples 3 and 8 through the cool start. Their
2.5 GHz search points (1.481468 and 1.396158 V) solved in the cool start too, but the DC start
refused them, because it compared the solved VCTRL with the point's value and not with the
six-digit value the deck had set. cd7121e compares with the deck's value. Sample 2 took code 4
although its position was 3.95, so its fourth comparator decided about 0.05 code early. The
positions spread from 3.25 to 3.95 about a mean of 3.52, so R11 went from 8 to 8.5 um
(-0.12 code), which moves sample 2 to about 3.83 and sample 8 to 3.13. The capture deck then
reads 3.08 at tt -40 C, still code 3.

vco bench on the cells of 97ebf08 with the benches of cd7121e (`signoff sim signoff/atrevo.toml
vco --corner tt`, then `--corner slow --samples 0` and `--corner fast --samples 0`). Every code at
the three corners and their temperature ends is that of f0f3f8e, so the table above stands for
97ebf08 too, with the same figures. The one change is the slow drift pair captured at 75 C, which
now takes code 4 and gives f(0.6 V) 1.184 and f(1.8 V) 2.694 GHz at 125 C (drift_reach_high, at
least 2.5, is met). The eight tt samples all captured code 3:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| KVCO, GHz/V | 1.559 | 1.525 | 1.457 | 1.521 | 1.494 | 1.545 | 1.538 | 1.523 |

so kvco_mismatch is met (1.457 to 1.559 GHz/V, at most 1.690). Samples 3 and 8 needed the cool
start at some points. The margins are thin: tt -40 C reads 3.08 and fast 125 C about 2.73 in the
capture deck, and the samples' spread (about 0.25 code) is near what the 1.2 step allows.
make sensitivity, the model and loop benches and the v2i bench were not run on these cells. The
v2i bench does not depend on the detector, since it forces the codes.
