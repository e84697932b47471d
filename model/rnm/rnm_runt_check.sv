// Counts CLKOUT pulses shorter than a fraction of the shorter of the REF period and CKV's period.
`timescale 1ns/1fs
module rnm_runt_check #(
  parameter real RATIO = 0.4
) (
  input  logic clkout,
  input  logic ckv,                    // as the gate passes it to CLKOUT, after its delay
  input  real  ref_period,             // ns
  input  bit   enabled,
  output int   runts,
  output real  width,                  // ns, of the last pulse
  output real  period                  // ns, the shorter period it was judged against
);

  logic ckv_read = 0;                  // CKV as the block below last read it
  real last_ckv = -1.0;
  real half = 0.0;                     // CKV's last half cycle
  real shortest = 0.0;                 // CKV's shortest half cycle over the pulse
  real last_edge = -1.0;

  initial runts = 0;

  // The model's ring has no duty error, so each CKV half cycle is half the period in force then.
  // Half cycles are used because a full period across a code step mixes two rates.
  always @(ckv) begin
    if (last_ckv >= 0.0) half = $realtime - last_ckv;
    last_ckv = $realtime;
    ckv_read = ckv;
    if (half > 0.0 && (shortest == 0.0 || half < shortest)) shortest = half;
  end

  // A CKV edge at the same instant as a CLKOUT edge may not have been read yet, and its half
  // cycle then counts here.
  always @(clkout) begin
    real ending, shortest_now;
    ending = (ckv !== ckv_read && last_ckv >= 0.0) ? $realtime - last_ckv : 0.0;
    shortest_now = shortest;
    if (ending > 0.0 && (shortest_now == 0.0 || ending < shortest_now)) shortest_now = ending;
    if (enabled && !(ref_period > 0.0)) $fatal(1, "rnm_runt_check: REF period %f ns", ref_period);
    period = ref_period;
    if (shortest_now > 0.0 && 2.0 * shortest_now < period) period = 2.0 * shortest_now;
    width = $realtime - last_edge;
    if (enabled && last_edge >= 0.0 && width < RATIO * period) runts = runts + 1;
    last_edge = $realtime;
    shortest = ending > 0.0 ? ending : half;
  end

endmodule
