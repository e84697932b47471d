// Three-state phase-frequency detector with reset delay and the sticky phase-error flag.
`timescale 1ns/1fs
module rnm_pfd (
  input  logic ref_clk,
  input  logic fb,
  input  logic en,
  input  logic clr,
  output logic up,
  output logic dn,
  output logic pherr,
  output real  error_ns,              // last completed comparison less the offset, positive when REF leads
  output real  error_time,            // ns, when that comparison ended
  output int   compare_id
);

  real t_clk_out, t_reset, t_window, t_offset;  // ns
  real t_up_out, t_dn_out;
  real t_up, t_dn;
  int reset_generation, window_generation;
  logic detect, latched;

  initial begin
    t_clk_out = rnm_pkg::get("pfd.t_clk_out") * 1e9;
    t_reset = rnm_pkg::get("pfd.t_reset") * 1e9;
    t_window = rnm_pkg::get("pfd.t_pherr") * 1e9;
    t_offset = rnm_pkg::get("pfd.offset") * 1e9;
    // the outputs balance with REF ahead by t_offset
    t_up_out = t_clk_out + t_offset / 2.0;
    t_dn_out = t_clk_out - t_offset / 2.0;
    if (t_up_out < 0.0 || t_dn_out < 0.0)
      $fatal(1, "rnm_pfd: offset %0.4f ns exceeds twice the clock-to-output delay %0.4f ns", t_offset, t_clk_out);
    up = 0;
    dn = 0;
    detect = 0;
    latched = 0;
    compare_id = 0;
    error_ns = 0.0;
    error_time = 0.0;
    reset_generation = 0;
    window_generation = 0;
  end

  // EDGE FLOPS
  always @(posedge ref_clk) if (en) fork
    begin #(t_up_out); if (en && !up) begin up = 1; t_up = $realtime; end end
  join_none

  always @(posedge fb) if (en) fork
    begin #(t_dn_out); if (en && !dn) begin dn = 1; t_dn = $realtime; end end
  join_none

  always @(negedge en) begin
    up = 0;
    dn = 0;
  end

  // RESET PATH
  always @(posedge up or posedge dn) if (up && dn) begin
    error_ns = t_dn - t_up;
    error_time = $realtime;
    compare_id++;
    reset_generation++;
    fork
      automatic int reset_mine = reset_generation;
      begin #(t_reset); if (reset_mine == reset_generation) begin up = 0; dn = 0; end end
    join_none
  end

  // PHASE-ERROR FLAG
  // The detector times the interval in which only one output is high, and is cleared at its end.
  always @(up or dn) begin
    window_generation++;
    detect = 0;
    if (up != dn) fork
      automatic int window_mine = window_generation;
      begin #(t_window); if (window_mine == window_generation) detect = 1; end
    join_none
  end

  // set wins over clear
  always @(detect or clr) begin
    if (detect) latched = 1;
    else if (clr) latched = 0;
  end

  assign pherr = detect | latched;

endmodule
