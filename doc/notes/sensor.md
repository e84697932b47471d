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
