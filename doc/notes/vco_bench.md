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

## Cost of the DC start

The DC start now runs its op, its VCTRL sweep and the cool op as separate decks, each only when
the ones before it failed. At tt -40 C the op solves in about 5 s, while the sweep that used to
follow it ran some 35 s longer and then failed. Later sessions at a code and temperature with a
solved state start from the state nearest in VCTRL, with VCTRL and X at the deck's own VCTRL.
From such a state the op solves by gmin stepping, whereas the bench's guesses fail at 0.6, 1.2
and 1.8 V and need source stepping elsewhere. Points at a moved VDDA keep the bench's guesses.
From a state solved at the corner VDDA the +50 mV point moved by 9 kHz, so pushing_ghz_v read
0.03513 GHz/V instead of 0.03521 GHz/V.

We ran `signoff sim signoff/atrevo.toml vco --corner C --at temp=T --samples 0 -j 1` on main
(f8632ca) and on this branch (d04785b) side by side, one pair for each row. The fast -40 C pair
started six minutes apart. The machine was shared with other simulations, and its load changed
the same pair's times by up to 1.7 times from one run to the next, so only a pair's ratio should
be read. The wall time comes from `time`, and the CPU time is its user and system time.

| corner, temperature | wall, before / after | CPU, before / after | sessions | failed ops | DC start decks |
|---|---|---|---|---|---|
| tt, -40 C | 4.5 / 2.5 min | 272 / 148 s | 12 / 8 | 7 in 4 sessions / 3 in 1 | 3 in 90 s / 1 in 5 s |
| fast, 125 C | 4.5 / 3.6 min | 270 / 215 s | 13 / 10 | 7 in 6 sessions / 4 in 3 | 4 in 85 s / 3 in 44 s |
| fast, -40 C | 8.8 / 9.8 min | 529 / 587 s | 5 / 5 | none | none |

Sessions exclude the capture deck. A failed op is a transient op, DC op or DC sweep that did not
solve. At fast -40 C every op solved from the bench's guesses and both runs ran the same decks,
so their difference is the load alone. Every figure agreed to the printed digit at all three
points, and every measured frequency agreed within 1 kHz. An earlier tt -40 C pair (main against
7dcb94f, before the moved-VDDA rule) took 7.6 / 4.0 min and 458 / 239 s.

## Temperature ends at the corner's own temperature

slow pairs with 125 C and fast with -40 C, and signoff runs the rows' temperature ends in folders
of their own (CORNER_temp_T) beside the corner runs. The bench took a run at the corner's own
temperature for a corner run, so in the CI run of e76835f the slow 125 C and fast -40 C
temperature ends repeated the drift, curvature, forced code and pushing of their corner runs
(318 and 394 s of CPU, against 299 and 406 s for the corner runs). A run in a CORNER_temp_ folder
is now a temperature end whatever its temperature. `signoff sim signoff/atrevo.toml vco --corner
fast --at temp=-40 --samples 0 -j 1` on a3b590a then took 117 s and gave the same code 1, window
1.627 to 2.861 GHz and KVCO 1.554 GHz/V.

## Points that no row reads

A mismatch sample is judged on kvco_ghz_v alone (kvco_mismatch), and a temperature end on
fmin_ghz, fmax_ghz and kvco_ghz_v. The bench ran these, plus two things that no row reads:

- **KVCO at 1.6 and 2.8 GHz.** The corner runs searched both and measured their slopes, about seven
  transients, for kvco_1g6_ghz_v and kvco_2g8_ghz_v. The model bench measures those points for
  its fits, so the vco bench now searches 2.5 GHz alone (and the forced typical code's 2.5 GHz).
- **The window's low end in a sample.** A sample now runs 1.2 and 1.8 V first and 0.6 V only where
  2.5 GHz lies below f(1.2 V), as the spur bench does. Such a sample prints no fmin_ghz. A target
  above f(1.8 V) is still told as outside the window.

We also tried the model bench's tuned points (50 steps a cycle of the predicted frequency and 12
cycles) for the 2.5 GHz search. KVCO then read 1.506 against 1.511 GHz/V at tt, 1.697 against 1.703
at tt -40 C and 1.483 against 1.487 at tt 125 C, and the temperature ends took no less CPU (127 and
88 s against 122 and 79 s, on a shared machine), so the vco bench keeps the 5 ps step. The divider
and spur benches, whose figures only start from the search, take the tuned points.

## Mismatch sample 3 at tt

Sample 3 took about four times as long as the others because its operating point failed at both
window points from the bench's guesses. The DC start then ran the op, which failed after 56 s of
CPU, and the VCTRL sweep from 0.6 V, which failed after 54 s, before the cool op (self-heating off)
solved in 2 s, and every later session started from that state. A sample's DC start now tries the
cool op first, as the divider bench does. The corner runs and temperature ends keep their order.
This was seen in the run with the tuned search above (sample 3: 10 sessions, 176 s of ngspice CPU,
against 67 to 97 s for the others), and the sample runs were not repeated after the change.

## Runs at tt

`signoff sim signoff/atrevo.toml vco --corner tt --samples 0 -j 3` on main (08ed383) against the same
with `-j 1` on a919272 for the corner and its temperature ends, and `signoff sim
signoff/atrevo.toml vco --corner tt -j 2` on ffbd5aa for the samples, whose CPU before is the
clean-clone run of 4faa9f3 (wall minutes on a loaded machine, about one CPU each). The CPU is the
bench's own ngspice time, and the machine was shared with two other jobs.

| run | CPU before, s | CPU after, s | figures before | figures after |
|---|---|---|---|---|
| tt | 225 | 139 | KVCO 1.511, fmin 1.347, fmax 3.070, pushing 0.02501, drift 1.377, 2.934 | the same |
| tt -40 C | 122 | 118 | KVCO 1.703, fmin 1.386, fmax 3.249 | the same |
| tt 125 C | 79 | 80 | KVCO 1.487, fmin 1.423, fmax 3.225 | the same |
| samples 1 to 8 | about 1010 (16.9 min) | 622 (67 to 85 each) | KVCO 1.457 to 1.559 (README, 97ebf08) | KVCO 1.457 to 1.559, code 3 in each |

Sample 3 took 81 s, and samples 3, 5 and 8 each needed the cool op. The temperature ends run as
before, so their difference is the machine's load.
