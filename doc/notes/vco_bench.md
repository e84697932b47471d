# vco bench bring-up

- **Operating point of the sweep deck.** Points failed with NaN in the HBT self-heating node and
  "timestep too small", at 47 to 170 s of CPU for each failed point. The deck now carries
  `.option rshunt=1e9` (about 1 nA a volt) and nodesets on the bias lines, the V2I gate and VBP.
- **Flip-flops at mid-rail.** The outgate's flip-flops on CLKV also stalled the operating point.
  CLKV is loaded by 10.7 fF instead, the Liberty pin capacitance of what CKV drives in outgate.
- **Temperature within one session.** `.options temp=` is overridden by the header's `.temp`, and
  `reset` brings the header's temperature back, so each point runs `alterparam`, `reset`,
  `option temp=T`, then the transient. This matched a fresh deck with `.temp T` exactly (npn VBE,
  MOS drain current, rppd current), and a test keeps it so.
- **Sensor cost in the sweep.** With the whole sensor in the deck a point cost 53 s of CPU against
  13 s with ptat_bias alone. The sweep takes IZTC from ptat_bias alone, and the detector and
  comparators, which put only gate loads on IPTAT, run in the capture deck.
- **Mismatch samples.** A sample runs the capture and the sweep points that kvco_ghz_v needs. The
  sensor is placed first in both decks, so a sample draws the same offsets in both (checked with
  seed 1: VSENSE agreed to 1e-9 V).
- **Header check in read_columns.** A wrdata file without its header line was read with its first
  row as names, because the error raised inside the `try` was caught by its own `except`. Fixed,
  and a test covers it.
- **Start from the DC operating point.** With the compensated V2I the transient's operating point
  failed at every first point at tt -40 C and at most points at fast 125 C, while the DC operating
  point from the same guesses solved. ngspice solves a transient's operating point afresh, so an
  op before it does not help. A point that fails, and that continuation from a solved point does
  not reach, is solved in DC in its own session (alone, and else with VCTRL swept up from 0.6 V
  in steps of at most 10 mV), written as an ASCII raw file, and run again with nodesets on every
  node of that state.
  The guesses also cover the V2I's reference and clamp nodes, with X at the point's VCTRL (V2I
  notes, operating point beside the merged cells).
