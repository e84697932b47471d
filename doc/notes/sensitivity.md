# Sensitivity of the ring to one cause at a time

The detector must move the code as the ring needs it for each physical cause, but the kit's
corners move rppd, cmim, the HBT and the MOS devices together and pair each with a temperature end.
We therefore ran the vco bench at tt with exactly one cause moved: one library section swapped in
the tt header that signoff writes, or the temperature alone. The bench captures the code with the
sensor on transistors, finds KVCO at 2.5 GHz with that code and with code 3 forced, and reads
f(0.6 V), f(1.2 V) and f(1.8 V) with the captured code.

`make sensitivity` runs it outside CI. It runs the vco bench once at tt through signoff
(`--at temp=27`), then benches/sensitivity.py copies that run's header once for each case with one
section swapped, and runs benches/vco.py with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and the
corner variables set as signoff sets them, two cases at a time. A case whose frequencies all stay
within 0.1% of the reference fails, since its header was then not used. The table is written to
build/sensitivity/cases/table.md.

## Results

The code needed is the fractional code whose V2I scale (0.65, 0.833, 1, 1.2, 1.44 and 1.728 times
code 3 for codes 1 to 6) brings KVCO to the reference's 1.504 GHz/V, taking KVCO as proportional to
the scale. It is estimated from the captured code and from code 3, and the estimate from the code
nearer the answer is the better one.

| cause | count/code | KVCO captured | KVCO code 3 | f(0.6 V) | f(1.8 V) | f(1.2 V) | code needed (from captured / code 3) | bench |
|---|---|---|---|---|---|---|---|---|
| none | 3/3 | 1.504 | 1.504 | 1.347 | 3.065 | 2.187 | 3.00 / 3.00 | reference |
| res_wcs | 5/5 | 1.921 | - | 1.636 | 3.786 | 2.834 | 3.66 / - | missing pushing_ghz_v, drift_fmin_ghz, drift_fmax_ghz |
| res_bcs | 1/1 | - | 1.671 | 1.416 | 2.472 | 1.730 | - / 2.42 | complete |
| mos_ss | 4/4 | - | - | - | - | - | - / - | missing fmin_ghz, fmax_ghz, f_1v2_ghz, kvco_ghz_v, kvco_1g6_ghz_v, kvco_2g8_ghz_v, vctrl_2g5_v, pushing_ghz_v |
| mos_ff | 3/3 | 1.515 | 1.515 | 1.351 | 3.074 | 2.191 | 2.96 / 2.96 | missing pushing_ghz_v |
| hbt_wcs | 3/3 | - | - | - | - | - | - / - | missing fmin_ghz, fmax_ghz, f_1v2_ghz, kvco_ghz_v, kvco_1g6_ghz_v, kvco_2g8_ghz_v, vctrl_2g5_v, pushing_ghz_v |
| hbt_bcs | 4/4 | - | - | - | - | - | - / - | missing fmin_ghz, fmax_ghz, f_1v2_ghz, kvco_ghz_v, kvco_1g6_ghz_v, kvco_2g8_ghz_v, vctrl_2g5_v, pushing_ghz_v |
| cap_wcs | 3/3 | 1.371 | 1.371 | 1.252 | 2.873 | 2.045 | 3.51 / 3.51 | complete |
| cap_bcs | 3/3 | 1.654 | 1.654 | 1.458 | 3.284 | 2.351 | 2.48 / 2.48 | complete |
| temp_-40 | 3/3 | 1.697 | 1.697 | 1.386 | 3.249 | 2.287 | 2.34 / 2.34 | complete |
| temp_125 | 4/4 | 1.479 | 1.261 | 1.421 | 3.216 | 2.379 | 4.09 / 3.97 | complete |

Runs: the reference is `signoff sim signoff/atrevo.toml vco --corner tt --at temp=27 --samples 0`
on the cells of 58467bf, before the swing reference change, and every case ran benches/sensitivity.py
on that run's header and netlist. The vco bench moved from 58467bf to c217bf3 while the cases ran;
between them it only added the rule that judges the forced code against its own window and the
retries of points whose operating point fails, which change no figure that is measured. res_bcs
and temp_125 are from the second pass with the bench of 0b4570a. The -40 and 125 C cases give the
same figures as signoff's own tt runs at those temperatures in the CI run of 63a68e8 (code 3 and 4,
KVCO 1.697 and 1.479 GHz/V, f(0.6 V) 1.386 and 1.421 GHz), which checks that a copied header runs as
signoff's does. Every case that was measured moved a frequency by more than 0.1 %.

MOS ss, HBT wcs and HBT bcs are not measured. Their captures ran (counts 4, 3 and 4), but every sweep
point at the corner temperature failed its operating point in ptat_bias's core HBT (NaN in the
self-heating node). In a second pass with the bench of c217bf3, which continues a failed point from
a solved one at another temperature, MOS ss still failed at every point and HBT wcs gave only
f(1.8 V) = 2.971 GHz (3.065 in the reference). A more robust start of the sweep deck, or the same
cases on a sensor without that fault, is needed before their weights can be read.

## What the detector must sense

The resistor library moves rppd, rhigh and rsil together, so "rppd" below means that library.

| cause | count moves | the ring needs |
|---|---|---|
| rppd +10 % (res wcs) | +2 | +0.66 |
| rppd -10 % (res bcs) | -2 | -0.58 |
| cmim +10 % (cap wcs) | 0 | +0.51 |
| cmim -10 % (cap bcs) | 0 | -0.52 |
| MOS ff | 0 | -0.04 |
| MOS ss | +1 | not measured |
| HBT wcs | 0 | not measured |
| HBT bcs | +1 | not measured |
| -40 C | 0 | -0.66 |
| 125 C | +1 | +0.97 to +1.09 |

The detector weights rppd about three times as heavily as the ring needs. It gives temperature
too little weight: the ring needs about 0.66 code from 27 to -40 C and about 1 code from 27 to
125 C, and the count did not move at -40 C and moved by one at 125 C. The cmim spread moves the need
by half a code for 10 % and the detector cannot see it, so it belongs in the KVCO budget as an
unsensed term (KVCO is 1.371 and 1.654 GHz/V at cap wcs and bcs against 1.504, -9 and +10 %), or
must be made a smaller share of the ring's delay. The MOS libraries move the ring very little (ff:
KVCO 1.515 against 1.504). A detector that sensed rppd with about a third of today's weight and
temperature with about 0.01 code per degree (1.7 codes over -40 to 125 C) would follow the ring
for the causes measured here. The weights are for the detector's redesign, which is later work.

## The reweighted detector

The fourth cut of the detector (sensor bring-up notes) moves by the amounts below in DC operating
points of ptat_bias and the detector alone, at tt with one library swapped or the temperature
moved. `make sensitivity` was not rerun on it, so the ring's side of the table is still that of
the old detector's runs and the counts are not from the vco bench.

| cause | position moves, codes | the ring needs |
|---|---|---|
| rppd +10 % (res wcs) | +1.49 | +0.66 |
| rppd -10 % (res bcs) | -1.73 | -0.58 |
| MOS ss | +0.27 | not measured |
| MOS ff | -0.35 | -0.04 |
| HBT wcs | -0.24 | not measured |
| HBT bcs | +0.18 | not measured |
| -40 C | -0.14 | -0.66 |
| 125 C | +1.02 | +0.97 to +1.09 |

The weights follow what the 3-bit code needs at the kit's corners rather than the ring's need for
each cause. rppd still weighs about twice what the ring needs, because it stands in for cmim and
for the MOS and HBT shares that move with it in the corners, and the count stays flat from 27 to
-40 C because code 2 at tt -40 C misses range_high. A finer code would let both weights come down
to the ring's own.

With the vco bench, on the reference `signoff sim signoff/atrevo.toml vco --corner tt` of 97ebf08
(benches/sensitivity.py with `--only`, benches of cd7121e), res bcs captured count 1, as with the
old detector, and gave f(0.6 V) 1.417 and f(1.8 V) 2.477 GHz with code 1 and KVCO 1.679 GHz/V with
code 3 forced, so it needs code 2.42 and the count is still about one code low. res wcs captured
count 4 (the old detector 5, where the ring needs 3.66), but its sweep stopped on a bench fault
(failed points at 27 C and at a drift temperature were grouped under one anchor), which d9f44f8
mends. The rerun with d9f44f8 captured count 4 again and was stopped unfinished after 37 sessions,
most of them DC starts, so res wcs has no KVCO on this detector yet. MOS, HBT, cmim and the
temperature cases were not rerun.
