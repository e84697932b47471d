# Random jitter estimate and supply jitter

The random jitter of the loop at 2.5 GHz is an estimate. ngspice has no periodic noise analysis and
its devices are silent in a transient, so no run shows random jitter directly. We take the ring's
impulse sensitivity function (ISF) from small charge kicks in one noiseless transient and the device
noise from `.noise` at bias points taken from the same cycle, and carry each source to the output
phase through the loop model's noise transfers. The phase noise is integrated from 10 kHz to 20 MHz.
The equations are in model/jitter.py and the decks in benches/jitter.py, which the model bench calls
at the captured code and the 2.5 GHz VCTRL. The random-jitter estimate runs at slow only, where its
row is judged. The supply-jitter figure runs at every corner.

## Sources and paths

| share | devices | path to the output phase | measured by |
|---|---|---|---|
| rj_ring_ps | the four ecl_stage cells, the next stage's inputs and the d2s on each node | ISF of the output pair and of the tail, then the loop's high-pass 1 / (1 + G) | kicks, and `.noise` of one stage at 12 bias phases |
| rj_v2i_ps | v2i, ring_bias and ptat_bias | VBN, with KVCO over the gain from VCTRL to VBN, then 1 / (1 + G) | `.noise` of vco_core at its DC point at the 2.5 GHz VCTRL |
| rj_swing_ps | swing_replica and ptat_bias | VBP, with df/dVBP, then 1 / (1 + G) | the same `.noise` run, and a transient with 0.1 uA into the swing reference |
| rj_pump_ps | cp and its ptat_bias | pump_noise of the loop model | `.noise` of cp on and idle, weighted by the on-time of a pfd, lvlshift and cp run in lock |
| rj_rz_ps | lpf | rz_noise of the loop model | `.noise` of lpf alone |

VBN carries every path from VCTRL to the ring, so the ring's sensitivity to VBN is KVCO divided by
the low-frequency gain from VCTRL to VBN. The `.noise` run gives that gain as its output over its
input-referred noise. VBP is the swing replica's only output into the ring. Its sensitivity comes from
two short transients at the 2.5 GHz VCTRL, the second with 0.1 uA pushed into the swing reference
VREFSW, as the change of frequency over the change in the mean of VBP.

The loop model is fitted at 2.5 GHz as at the other two points: ICP from the pump's DC sweep, RZ, C1
and C2 from the filter's impedance and the V2I pole from the v2i bench's AC run, all at the 2.5 GHz
VCTRL, with KVCO from the tuning curve and REF at 78.125 MHz.

## Impulse sensitivity

One transient of the vco bench's sweep deck (ptat_bias, vco_core, div2_hbt load) carries 24
differential kicks into RING3P and RING3N, then 12 kicks into the tail of stage 3. Kicks are 5 cycles
and 1/24 or 1/12 of a cycle apart, so they step through the phases. The run uses trap at 205 steps a
cycle (the kit and tool notes ask for 200 for jitter), and the bench refuses a longer step.

Each kick is a 10 ps triangle of 0.3 fC. The cap_cmim and wire load alone put 0.1 pF on a node that
swings 280 mV (28 fC), and the devices add their own capacitance, so a kick is about 1% of the swing
charge or less. In a development run at the same point with 0.6 fC the rms of both ISFs moved by 0.5%
at most and the ring's share by 0.2%, so the response is still linear.

The tap's zero crossings in both directions are fitted either side of each kick by one straight line,
with a separate intercept on each side and an offset between rising and falling crossings. Two cycles
after each kick are left out while its amplitude settles. Each fit spans at most one kick spacing,
because the ring's period still creeps as its bias and self-heating settle. The kick's phase is read
from the line before it, counted from the tap's rising crossing. In its first 6 ns the unkicked ring's
phase strayed from such a line by up to 56 fs, so the kicks begin at 10 ns. From 6 ns on, fits across
points without a kick read under 10 fs, against kick responses of 100 to 700 fs.

The ISF of the output pair is antisymmetric about half a cycle, as a differential ring's must be, and
its mean is about 0.1% of its rms. The tail's ISF repeats every half cycle and keeps a mean near a
tenth of its rms. That mean is the path by which slow tail-current noise moves the frequency.

## Device noise and conversion

One ecl_stage is held at 12 bias points, with its inputs at the levels of RING2P and RING2N sampled
over one unkicked cycle and VBN and VBP at their means. The next stage and a d2s load its outputs. Two
`.noise` sweeps at each point (1 kHz to 10 GHz) refer every device's output noise to a differential
current at the output pair and to a current into the tail. Each is divided by the transimpedance that
the run's total output and input-referred noise give. The stage's tail transistor and its degeneration
go through the tail's ISF, and every other device through the output pair's.

Each device is a separate source whose density follows the bias phase. With h the ISF in rad/C and S
the device's density at each phase, the one-sided phase noise at offset f is

    S_phi(f) = [ mean(h sqrt(S(f)))^2 + mean(h^2 S(f0)) - mean(h sqrt(S(f0)))^2 ] / (2 pi f)^2

where f0 is the carrier and the means run over the cycle. The first term carries the device's noise
near DC, flicker included, through the ISF's mean. The rest folds its white noise down from the
harmonics. The four stages add in power. A frequency noise S_f becomes S_f / f^2. Every sweep must
cover 10 kHz to 20 MHz, and every noise deck sets ngspice's sparse solver, because KLU breaks
`.noise`.

The tests hold these equations to known answers: kicks on a synthetic oscillator give back its ISF, a
flat floor and a 1/f^2 density integrate to their closed forms, and white noise through a cosine ISF
gives its mean square.

## Assumptions

- A stage held at a DC point stands for the stage at that phase of the cycle, with ideal sources on
  its inputs and bias lines. The bias lines' own noise is counted in its own share.
- The four stages and their nodes are alike, so one stage and one node pair are measured and the
  result is taken four times. The output kicks are differential, so the common-mode ISF is taken as
  zero.
- A device's noise keeps its sign through the cycle at the node where it is referred. The tail's noise
  changes sign at the outputs with the pair's state, which is why it has its own node.
- The pump's noise is its on-state density times the on-time over the REF period, plus its idle
  density for the rest. For flicker this overstates the share, which is 0.4 ps.
- ptat_bias reaches both VBN and VBP and is counted in the V2I share and in the swing share.
- The ripple on VDDA is a sine of 20 mV amplitude, and the figure is twice the peak phase deviation.
  Reading 20 mV as peak to peak halves it.

## Results

The figures are from `signoff sim signoff/atrevo.toml model --corner slow --out /tmp/jit_slow` and
`--corner tt --out /tmp/jit_tt` on commit b6ba206, and `--corner fast --out /tmp/jit_fast` on
344f697. The slow run repeated on accffcf (`--out /tmp/jit_slow2`) gave the same figures. All are on the schematic with wire loads, through the model. The
random jitter is an estimate. At fast the bench printed its 2.5 GHz figures but still exits with 1,
because 1.6 GHz lies outside code 1's curve and the real-number loop stops there (model notes), so
signoff keeps no fast figure.

| figure | slow 125 C | tt 27 C | fast -40 C | budget | limit |
|---|---|---|---|---|---|
| code | 5 | 3 | 1 | | |
| VCTRL at 2.5 GHz, V | 1.3228 | 1.4055 | 1.562 | | |
| KVCO at 2.5 GHz, GHz/V | 1.3355 | 1.5088 | 1.5524 | | |
| loop bandwidth at 2.5 GHz, MHz | 1.682 | 1.821 | 1.796 | | |
| rj_ring_ps | 6.13 | | | 2.0 | |
| rj_v2i_ps | 8.34 | | | 1.5 | |
| rj_swing_ps | 38.1 | | | 0.5 | |
| rj_pump_ps | 0.37 | | | 1.0 | |
| rj_rz_ps | 1.19 | | | 0.8 | |
| rj_ps | **39.5** | | | 3 | at most 8 |
| pushing at 2.5 GHz, GHz/V | 0.1028 | 0.0253 | 0.0136 | | |
| supply_jitter_pp_ps | **280** | **62.6** | **33.0** | | at most 5 (stretch) |

The bench's other figures did not move (at slow bw_1g6_mhz 2.1149 and pm_2g8_deg 61.591, as in a run
on 49c4832 without the estimate). At slow the bench reported 478 s of ngspice CPU time on accffcf against
226 s on 49c4832 without the estimate, and its wall time grew from 3.8 to 7.7 minutes, 3.5 of them in
the kick transient. The run on b6ba206 shared the machine with the tt run and reported 649 s.

The measured inputs at slow:

| quantity | value |
|---|---|
| ISF of the output pair, mean and rms | -2.6e10 and 2.13e13 rad/C |
| ISF of the tail, mean and rms | 6.8e11 and 7.25e12 rad/C |
| ring node swing | 280 mV |
| gain from VCTRL to VBN | 0.236 |
| df/dVBP | -3.96 GHz/V |
| pump on-time in lock | 253 ps a REF cycle |
| RZ noise | 10.75 nV/sqrt(Hz), as 4kT RZ gives at 125 C |

The breakdowns below were computed from the slow run's spectra and kick waveform with the bench's own
functions, one device at a time. Open loop at 1 MHz, the ring gives -86.7 dBc/Hz, the V2I and bias
-83.9 dBc/Hz and the swing reference -70.4 dBc/Hz.

## What dominates

The row misses by a factor of five, and the swing reference alone gives 38 ps. The largest devices
in that share, each taken alone, are M8, M7 and M6 of swing_replica (the mirror that sets the current
through R1, 15.4, 15.4 and 13.1 ps), the thermal noise of R12 (14.4 ps) and of R1 (13.1 ps), then
ptat_bias's M20 and the followers Q4 and Q5 (6.6 to 7.4 ps). The ring follows its swing closely, since
tail current over swing sets its delay, and df/dVBP is nearly three times KVCO.

The reference node VREFSW has R1 (about 85 kohm at slow) in parallel with C2 (about 0.44 pF), a pole
near 4 MHz, so the reference's noise reaches VBP across the whole loop bandwidth. The architecture's
leaf-cell table plans a filter below about 100 kHz. The design review's table (R13) records why the
cell has 5 MHz instead: a 100 kHz filter left the swing unsettled through the loop's start, so a
slower filter needs its own start-up path.

Without the swing reference the estimate would be 10.4 ps, still above the row. The V2I share (8.3 ps)
comes mostly from the output pair M13 and M14 of v2i (4.8 and 3.6 ps) and ring_bias's degeneration R1
(2.7 ps). The ring's own share (6.1 ps, 5.9 through the output pair and 1.6 through the tails) comes
from the switching pair Q1 and Q2 (3.2 ps each) and the pMOS loads M1 and M2 (2.4 ps each).

The supply figure misses its stretch row by far at every corner. The pushing is within its own row
(at most 0.15 GHz/V), but 5 ps peak to peak for 20 mV of ripple needs a pushing of about 2 MHz/V, so
the pushing row does not carry the supply-jitter row. The worst ripple frequency is 0.59 MHz at slow,
0.66 MHz at tt and 0.71 MHz at fast, inside the loop bandwidth, where the high-pass has not yet cut
the ripple's phase.

## Swing runs' VBP levels

The clean-clone CI run of 4faa9f3 stopped the model bench at slow in the estimate with a TypeError,
because the swing runs' VBP levels had been given the name `levels`, which already held the stage's
input levels from the kicks, and the stage deck then read a list where it expects the kick levels by
node. a027209 gave the VBP levels their own name, and 5dd3e4d renamed them `vbp_levels`, since
`bias` names the V2I noise share further down. `signoff sim signoff/atrevo.toml model --corner slow`
on a clone of a027209 ran through (bw_2g8 1.535 MHz, random jitter 39.59 ps).
