# Phase detector and pump bring-up

Failures met while building pfd, lvlshift, cp and lpf on the schematic, with the runs in the
pump work folder (tt 27 C, slow 125 C, fast -40 C).

- **Reset pulse too long with kit flip-flops.** A PFD built from sg13g2_dfrbp_1 gave a reset pulse
  of 472 to 547 ps at tt, because reset to output passes four stages inside the flop. The flops
  are now our own edge flops from sg13_lv devices with a wide reset gate, and the pulse is 214 ps
  at tt, 286 ps at slow and 163 ps at fast.
- **PHERR window moved with corner.** An rppd and MIM ramp switched at 0.70 to 0.75 ns at slow,
  because rppd and MIM are both high at wcs. A pMOS gate capacitance (which moves against rppd)
  with a wider switch brought the corner ratio from 1.39 to about 1.25. The flag now switches
  at 0.600 to 0.625 ns (tt), 0.650 to 0.675 ns (slow) and 0.525 to 0.550 ns (fast).
- **Reset delay spread like a gate.** A small rppd with a gate load in the reset path spread about
  +-20 %, because a weak series pMOS drives it and an nMOS detects a slow ramp. Its length was set
  to keep 150 to 300 ps over the corners.
- **Level shifter rise and fall mismatch.** The first lvlshift had -82 ps between rise and fall.
  Sizing the cross-coupled pMOS against the output inverter ratio brought it to +10 ps at tt.
- **Level shifter dead zone.** The cross-coupled shifter takes 395 ps at tt and 623 ps at slow, so
  at zero phase error the reset-width UP pulse reached only 0.125 V at slow and a 108 ps runt at
  fast. The loop would have a dead zone at the pump. Wider inputs and current limiting did not
  mend it, so the cell was redesigned as a faster shifter (see the lvlshift note).
- **Generator name clash.** R1 and XR1 (and C1, XC1) collided once xschem prefixed X. Devices were
  renamed.
- **Measures in .control.** `.meas` inside `.control` cannot see `.param` values, so the pfd bench
  uses `.meas` cards.

## Pump bench

The pump bench (benches/pump.py) runs the model bench's pump deck on its own: cp with IZTC from
ptat_bias, UP and DN driven through 1 kΩ, and VCTRL swept by DC from 0.4 to 2.0 V with the pump
idle, UP held and DN held. The idle current is taken out of the other two, and the bench reads
ICP up and down at VCTRL 1.4 V. The rows icp_up and icp_down hold each current between 26.4 and
39.6 uA (33 uA ±20 %) at every corner.

| corner | icp_up_ua | icp_down_ua | up against down, % | run time, s |
|---|---|---|---|---|
| tt, 27 C | 33.099 | 33.094 | +0.02 | 3 |
| slow, 125 C | 30.325 | 30.339 | -0.05 | 3 |
| fast, -40 C | 36.414 | 36.406 | +0.02 | 5 |

These are the runs `signoff sim signoff/atrevo.toml pump --corner C -j 1` on 9e9d541, with the
cells built from that commit. Both rows are met at every corner. The least margin is 3.2 uA,
against the upper bound at fast. The tt and slow currents agree within 0.6 % with the model bench's
ICP at its 1.6 and 2.8 GHz points (model notes).

The fault cp_bias_mirror_half (MPA drawn at half width) is now judged on icp_up instead of on the
model bench's bw_2g8, so it no longer needs the model bench at every corner.
