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
