// Counts CLKOUT pulses shorter than a fraction of the shorter of the REF and ring periods.
`timescale 1ns/1fs
module rnm_runt_check #(
  parameter real RATIO = 0.4
) (
  input  logic clkout,
  input  real  ring_freq,              // Hz, as the ring runs now
  input  real  ref_period,             // ns
  input  real  delay,                  // ns, CKV to CLKOUT through the gate
  input  bit   enabled,
  output int   runts,
  output real  width,                  // ns, of the last pulse
  output real  period                  // ns, the shorter period it was judged against
);

  real freq_seen = 0.0;                // the ring's frequency as CLKOUT shows it
  real freq_top = 0.0;
  real last_edge = -1.0;

  initial runts = 0;

  // CLKOUT follows CKV through the gate's delay, so a code step reaches CLKOUT that much later.
  always @(ring_freq) begin
    if (!(delay >= 0.0)) $fatal(1, "rnm_runt_check: gate delay %f ns", delay);
    freq_seen <= #(delay) ring_freq;
  end

  always @(freq_seen) if (freq_seen > freq_top) freq_top = freq_seen;

  // the shortest ring period in force over the pulse
  always @(clkout) begin
    if (enabled && !(ref_period > 0.0)) $fatal(1, "rnm_runt_check: REF period %f ns", ref_period);
    period = ref_period;
    if (freq_top > 0.0 && 1e9 / freq_top < period) period = 1e9 / freq_top;
    width = $realtime - last_edge;
    if (enabled && last_edge >= 0.0 && width < RATIO * period) runts = runts + 1;
    last_edge = $realtime;
    freq_top = freq_seen;
  end

endmodule
