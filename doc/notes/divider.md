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
