# Divider and output gate bring-up

Failures met while building div2_hbt, div2_cml, cml2cmos and outgate on the schematic.

- **Glitch-free gate gave runts.** The usual flip-flop and low-phase latch gave a shortest pulse of
  0.29 of the 2.8 GHz period at slow 125 C. At slow the kit flip-flop's clock to Q is 282 ps (207 ps
  tt, 151 ps fast) and the latch takes about 285 ps, both above half a period (178 ps). The latch
  was dropped, and the gated clock is delayed through buf_1 cells, which track clock to Q over
  corners (79 ps a cell at slow).
- **Five delay buffers were not enough.** The ratio was 0.35 at slow because the gate edge was
  slow and landed on the delayed clock's rising edge. Six buffers and a stronger last flip-flop
  fixed it.
- **Late-settling synchronizer.** At slow, with the control edge at 0.55 of the REF period, a late
  first flip-flop pushed out the second one's output and gave 0.379. A third synchronizer stage
  gives 0.423. The margin is thin, and is listed under the output-path row.
- **cml2cmos stuck low.** A five-transistor mirror load left the low level at the tail voltage
  (about 0.35 V), with 423 ps rise and 41 % duty at 0.2 V input swing. A symmetric load with a
  rail-to-rail output fixed it.
- **Bench runs overwrote each other.** Two benches wrote the same netlist copy in one folder, and
  four runs died. Each bench now writes its own copy.

## VCO/8 clock

The LOR watchdog's REF synchronizer in atrevo_ctrl runs on VCO/8. The divider now brings that
clock out at 1.2 V through a second cml2cmos on the third stage (Q8P, Q8N), so the third stage
carries the converter's emitter followers in every deck that holds the divider, and atrevo_pll
has a VCO8 port in place of the CML pair. The loop bench loads VCO8 with 22.8 fF, the six
flip-flop clock pins of atrevo_ctrl on that clock (2.97 fF each in the typical Liberty) and a 5 fF
wire.

The same cell serves both outputs. Run outside the benches at the ring top, with vco_core's tap
driving the whole divider (benches/divider.py, VCTRL 1.8 V, the code captured at each corner), the
converter followed Q8 at 384 MHz (tt), 388 MHz (slow) and 358 MHz (fast), with every VCO8 period
exactly eight ring cycles and every FB period 32.

## Divider latency

benches/divider.py runs vco_core's own tap into the transistor divider and both converters from
the vco bench's start machinery. A 50 uA kick into one output of each stage at the start breaks
the latches' balanced operating point. The latency to FB and to VCO8 is the sum of the stage
delays, each taken from the latest crossing of the stage's input before each crossing of its
output, which holds while every stage delay is under half its input period. The model bench
measures both latencies at its 1.6 and 2.8 GHz points and the real-number divider takes their
mean, in place of the design values of 300 ps and 150 ps.

## Divider bench

The divider bench (benches/divider.py) captures the code at the run's corner and temperature,
sweeps the ring at VCTRL 0.6, 1.2 and 1.8 V, finds the VCTRL of 1.6 and 2.8 GHz by interpolation
with one refinement, and runs vco_core's tap into the whole divider at those two points and at
1.8 V, the ring top. Each run settles for 8 ring cycles and then counts over at least 64. It
counts the ring cycles between FB edges and between VCO8 edges, takes the smallest peak
differential swing of the five stages, and prints the latencies. A frequency beyond the captured
code's window is left to the range rows. The rows divider_count and divider_swing (at least
200 mV, half the design swing) hold at the corner and at both temperature ends.

| corner, temperature | code | 1.6 GHz point: ring, smallest swing | 2.8 GHz point | ring top | largest swing | VCO/8 latency, longest |
|---|---|---|---|---|---|---|
| tt, 27 C | 3 | 1.60 GHz, 238 mV | 2.80 GHz, 397 mV | 3.07 GHz, 437 mV | 496 mV | 818 ps |
| tt, -40 C | 3 | 1.59 GHz, 231 mV | 2.80 GHz, 379 mV | 3.25 GHz, 439 mV | 487 mV | 782 ps |
| tt, 125 C | 4 | 1.60 GHz, 252 mV | 2.80 GHz, 431 mV | 3.22 GHz, 505 mV | 587 mV | 855 ps |
| slow, 125 C | 5 | 1.60 GHz, 291 mV | 2.80 GHz, 519 mV | 3.10 GHz, 585 mV | 666 mV | 996 ps |
| slow, -40 C | 4 | 1.61 GHz, 268 mV | 2.80 GHz, 448 mV | 3.10 GHz, 501 mV | 559 mV | 854 ps |
| fast, -40 C | 1 | off the curve | 2.80 GHz, 320 mV | 2.86 GHz, 326 mV | 363 mV | 561 ps |
| fast, 125 C | 2 | 1.56 GHz, **191 mV** | 2.80 GHz, 354 mV | 2.90 GHz, 368 mV | 437 mV | 758 ps |

These are `signoff sim signoff/atrevo.toml divider --corner C` on the cells of bc4aac1 (slow with
the first count, below), with every FB period 32 ring cycles and every VCO8 period 8. The runs took
230 to 805 s of ngspice CPU each, the most where the operating point needed the DC start. The first stage has the smallest swing
everywhere. divider_swing is missed at fast and 125 C, where code 2 puts the 1.6 GHz point at a
tail current low enough for 191 mV, and the largest swing reaches 666 mV at slow on the ring top,
where the latch pairs' base-collector junctions are forward biased by most of it. Both follow from
the stage tails taking the ring's VBN, and the stage bias from IZTC (below) replaces it.

- **Counting on ring edges.** At slow 125 C the 1.6 GHz point first counted one VCO8 period as 9
  ring cycles, because VCO8's latency was within 0.1 ps of a whole number of ring periods and the
  intervals' ends fell on ring edges. FB, with 32 every time, showed that no edge was lost. Each
  output edge is now tied to the ring edge its mean phase behind it.

## Stage bias from IZTC

The stage tails take their unit from div_bias, inside the divider, in place of the ring's VBN.
This bias was taken out once (b85d216), because the whole-loop start of the loop bench at fast
stopped with it. The cause was in the start, and the bias is back with that start repaired (below,
and the loop notes, "Start with the divider biased from IZTC").

div_bias mirrors 25 units of the IZTC line (250 uA) into a diode-connected copy of the unit tail
(npn13G2 over 1 kohm of rppd), and the tails of div2_hbt and div2_cml copy it as before. IZTC goes
as 1/rppd, so the unit drops a nearly constant voltage across its rppd degeneration and the swing
across the rppd loads holds near 400 mV over process, VCTRL and temperature. DC operating points
of ptat_bias, div_bias and the first two stages put 246 to 251 mV across the unit's degeneration at
tt, slow and fast from -40 to 125 C. The base currents of all the tails are about 1 % of the unit,
so the bias needs no helper, and the diode's node carries a 0.6 pF MIM against tail kickback.

The divider's port IB became IZTC. atrevo_pll and the divider bench connect it to the IZTC line of
ptat_bias, and VBN no longer carries the divider tails.

| corner, temperature | code | 1.6 GHz point: ring, smallest swing | 2.8 GHz point | ring top | largest swing | VCO/8 latency, longest |
|---|---|---|---|---|---|---|
| tt, 27 C | 3 | 1.60 GHz, 393 mV | 2.80 GHz, 376 mV | 3.07 GHz, 374 mV | 432 mV | 677 ps |
| tt, -40 C | 3 | 1.59 GHz, 391 mV | 2.80 GHz, 378 mV | 3.25 GHz, 374 mV | 421 mV | 627 ps |
| tt, 125 C | 4 | 1.60 GHz, 393 mV | 2.80 GHz, 371 mV | 3.22 GHz, 368 mV | 449 mV | 743 ps |
| slow, 125 C | 5 | 1.60 GHz, 375 mV | 2.80 GHz, 359 mV | 3.10 GHz, 356 mV | 443 mV | 910 ps |
| slow, -40 C | 4 | 1.61 GHz, 382 mV | 2.80 GHz, 369 mV | 3.10 GHz, 366 mV | 418 mV | 749 ps |
| fast, -40 C | 1 | off the curve | 2.80 GHz, 387 mV | 2.86 GHz, 387 mV | 424 mV | 522 ps |
| fast, 125 C | 2 | 1.56 GHz, 406 mV | 2.80 GHz, 384 mV | 2.90 GHz, 383 mV | 453 mV | 610 ps |

These are `signoff sim signoff/atrevo.toml divider --corner C` on the cells of 8e96b50, with
every FB period 32 ring cycles and every VCO8 period 8, so divider_count and divider_swing are met
at every corner and temperature end. The smallest swing is still the first stage's, now 356 mV
(slow 125 C, ring top), and it falls by about 20 mV from the 1.6 GHz point to the ring top. The
largest swing drops from 666 to 453 mV, and the longest VCO/8 latency falls at every corner (910
against 996 ps at slow 125 C).

The ring frequencies at the bench's points agree with those on bc4aac1 to the table's 0.01 GHz, so
the first stage's emitter followers, now at a fixed half unit, load the tap as before. The tap
loads of the vco, v2i and jitter benches and of the loop bench's fit deck still bias their div2_hbt
from VBN.

The reference branch adds 250 uA, and every tail now runs at the full unit across the range. A DC
operating point of the whole divider at tt with the clock held draws 2.10 mA from VDDA and 0.46 mA
from VDDD, about 5.8 mW against the 5 mW of the power budget. The loop bench at tt
(`signoff sim signoff/atrevo.toml loop --corner tt` on the cells of 8e96b50) keeps every row,
with 20.26 mW of power against 19.41 mW on fbec78b, lock, count and correction sign met and
step_err_pct 6.03.

### The whole-loop start at fast

In the clean-clone CI run of 4cb7706 the loop bench's fine start pass at fast (-40 C) stopped at
42.9 ns with the time step too small in the VCO/8 converter's input follower
(xdiv.xlevel8.xq2), and it did the same in `signoff sim signoff/atrevo.toml loop --corner fast`
on 4f5d8b1, where the bias came back. In that pass the divider's tails reach their unit from IZTC
some 20 ns before the ring has any current, so the divider runs free (the first stage near
4.5 GHz) at the pass's 20 ps step. On VBN the tails had stayed off until the ring ran. With the
follower's self-heating off the run stopped at the same instant in another divider HBT, so the
follower was not the origin. The fine start passes now run at 10 ps at every corner (loop notes,
"Start with the divider biased from IZTC").

`signoff sim signoff/atrevo.toml divider --corner fast -j 2` on 4f5d8b1 (the bias back, the
bench unchanged) gave the figures of the table above at fast:

| run | code | smallest swing | largest swing | FB latency, longest | VCO/8 latency, longest |
|---|---|---|---|---|---|
| fast, -40 C | 1 | 386.77 mV (ring top) | 423.52 mV | 705.99 ps | 521.88 ps |
| fast, -40 C (end) | 1 | 386.77 mV | 423.52 mV | 705.99 ps | 521.88 ps |
| fast, 125 C (end) | 2 | 383.24 mV (ring top) | 453.13 mV | 833.43 ps | 610.38 ps |

Every FB period was 32 ring cycles and every VCO8 period 8, so divider_count, divider_swing and
divider_swing_temperature_ends are met at fast (383.24 mV, at least 200). The three runs took
604 s of CPU and 733 s of wall time.

## Bench run time

The runs below had the IZTC stage bias.

The divider bench took 225 to 528 s of ngspice CPU a run, about 46 CPU-minutes over its nine runs,
and the three divider transients took most of it. They ran at the ring sweep's 5 ps largest step,
65 to 125 steps a ring cycle, so every run was step-bound. A failed operating point at fast 125 C
added some 140 s more. The bench now runs as follows:

- **Time step.** The divider runs take a largest step of a 50th of the expected ring period (0.9 of
  the point's frequency), 14 ps at the 1.6 GHz point and 7 to 8 ps at 2.8 GHz and the ring top.
  Sampling the old 5 ps waveforms every 20 ps moved no latency by 1 ps, so the edges need no finer
  step. The trapezoidal phase error slows the ring by 0.15 to 0.3 % against 5 ps (0.4 % at 10 ps
  on the ring top at tt, 2.2 % at 20 ps).
- **Settling.** 8 ring cycles after the ring's 2.5 ns start, in place of 24. On the old waveforms
  the smallest and largest swings agree within 0.1 mV from 4 cycles on, at tt, slow and fast.
- **Count window.** 64 ring cycles at 0.9 of the point's frequency, about 71 at the point, in place
  of two and a half FB periods. A run with fewer than 64 ring cycles after settling now fails. FB
  shows one or two periods of 32 ring cycles, as before.
- **Converter latency.** FB's converter rises 38 ps faster than it falls (tt, -40 C), so a window
  holding one more edge of one kind moved fb_delay_ps by up to 4 ps. The rising and the falling
  delays are now averaged apart and then together.
- **Cool op first.** A divider deck whose transient operating point fails starts from the op with
  self-heating off, and then from the op and the VCTRL sweep as before. At fast 125 C the 2.8 GHz
  deck's op and sweep each ran about 60 s before failing, while the cool op solved in 3 s.

The model bench's latency runs (measure_point without a count) keep 48 ring cycles after settling,
with the same step and settling.

| run | CPU before | CPU after | smallest swing | VCO/8 latency, longest | FB latency, longest |
|---|---|---|---|---|---|
| tt, 27 C | 225 s | 125 s | 373.5 / 373.5 mV | 676.8 / 677.1 ps | 922.9 / 923.0 ps |
| tt, -40 C | 325 s | 198 s | 374.3 / 374.2 mV | 627.3 / 627.5 ps | 860.4 / 856.6 ps |
| tt, 125 C | 255 s | 159 s | 367.9 / 368.0 mV | 742.7 / 743.5 ps | 1019.2 / 1019.5 ps |
| slow, 125 C | 313 s | 171 s | 356.1 / 356.2 mV | 909.9 / 910.1 ps | 1242.0 / 1242.2 ps |
| slow, -40 C | 380 s | 217 s | 366.4 / 366.3 mV | 749.4 / 750.7 ps | 1025.8 / 1025.9 ps |
| slow, 125 C (end) | 265 s | 149 s | 356.1 / 356.2 mV | 909.9 / 910.1 ps | 1242.0 / 1242.2 ps |
| fast, -40 C | 238 s | 157 s | 386.8 / 386.8 mV | 521.9 / 521.9 ps | 707.8 / 706.0 ps |
| fast, -40 C (end) | 250 s | 158 s | 386.8 / 386.8 mV | 521.9 / 521.9 ps | 707.8 / 706.0 ps |
| fast, 125 C | 528 s | 243 s | 383.2 / 383.2 mV | 610.1 / 610.4 ps | 833.2 / 833.4 ps |

The figures are before / after. The runs are `signoff sim signoff/atrevo.toml divider --corner C
-j 2` on the cells of c876a23, before on c876a23 (/work/runs/divcpu_before_C) and after on
3a9d1d9 (/work/runs/divcpu_C). The tt runs after are on 7052a5a, which lacks only the cool op
first, and no tt deck needed a DC start. Every FB period is 32 ring cycles and every VCO8 period 8 in every
run, so divider_count and divider_swing keep their verdicts at every corner and temperature end.
The nine runs take 26 CPU-minutes in place of 46. The capture (20 to 25 s) and the ring sweep (35
to 120 s) are now most of what is left. The largest part of the sweep is at fast 125 C, where
the 0.6 and 1.2 V points failed from the bench's guesses in every run, and the op of 1.2 V failed
for 33 s before the VCTRL sweep solved it.

### Ring sweep

The ring sweep that places the 1.6 and 2.8 GHz points now runs its refinement points as the model
bench's tuning points do (50 steps a cycle of the frequency predicted from the curve, 12 cycles),
since only the VCTRL of each point comes from it, and each divider run measures its own ring. A
point whose operating point fails starts from the cool op first, as the divider runs already did.
At tt -40 C (`signoff sim signoff/atrevo.toml divider --corner tt --at temp=-40`) main (08ed383)
took 255 s of CPU and 999570a, with the tuned points but before the cool op first, 258 s, on a
machine shared with two other jobs. The smallest swings were 391.4 / 391.35 mV at 1.6 GHz, 377.87 /
377.85 mV at 2.8 GHz and 374.22 / 374.22 mV at the ring top, and every latency moved by 0.05 ps at
most, with FB and VCO8 dividing by 32 and 8 at every point. At that temperature end the ring sweep
took about 75 s of the 255, so the tuned points cannot save much there. The cool op first was not
run at a temperature end whose op fails (fast 125 C, where that op ran 33 s before failing).
