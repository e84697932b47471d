// Ring oscillator with a per-code tuning table, phase integrated from the filter's exact VCTRL.
`timescale 1ns/1fs
module rnm_vco #(
  parameter int CODE_BITS = 4
) (
  input  logic [CODE_BITS-1:0] code,
  input  real  seg_time,
  input  real  seg_c0, seg_c1, seg_k1, seg_l1, seg_k2, seg_l2,
  input  int   seg_id,
  output logic clk,
  output real  freq                   // Hz, at the last update
);

  localparam int MAX_POINTS = 64;
  localparam int CODES = 1 << CODE_BITS;
  localparam real MAX_STEP = 1.0;     // ns without an edge, so a stopped ring sees VCTRL come back
  localparam int NEWTON_STEPS = 40;
  localparam real TOLERANCE = 1e-9;  // cycles

  real vpoint[MAX_POINTS];
  real fpoint[CODES][MAX_POINTS];
  int points;

  // copy of the filter segment in use, so a change can be integrated up to its own time
  real s_time, s_c0, s_c1, s_k1, s_l1, s_k2, s_l2;
  logic [CODE_BITS-1:0] s_code;

  real t_last;                        // exact time of the last update, ns
  real phase;                         // cycles since the last edge, below 0.5
  int generation;
  logic started;

  function automatic real vctrl_at(real t);
    real s;
    s = t - s_time;
    return s_c0 + s_c1 * s + s_k1 * $exp(s_l1 * s) + s_k2 * $exp(s_l2 * s);
  endfunction

  // TUNING TABLE
  function automatic real table_freq(int c, real v);
    int i;
    real f;
    if (v <= vpoint[0]) f = fpoint[c][0];
    else if (v >= vpoint[points-1]) f = fpoint[c][points-1];
    else begin
      i = 0;
      while (v > vpoint[i+1]) i++;
      f = fpoint[c][i] + (fpoint[c][i+1] - fpoint[c][i]) * (v - vpoint[i]) / (vpoint[i+1] - vpoint[i]);
    end
    return (f > 0.0) ? f : 0.0;
  endfunction

  // frequency in cycles per ns
  function automatic real rate_at(real t);
    return table_freq(int'(s_code), vctrl_at(t)) * 1e-9;
  endfunction

  // Simpson over one smooth piece; the segment has no kink inside
  function automatic real cycles_between(real a, real b);
    return (b - a) / 6.0 * (rate_at(a) + 4.0 * rate_at((a + b) / 2.0) + rate_at(b));
  endfunction

  task automatic adopt();
    s_time = seg_time;
    s_c0 = seg_c0;
    s_c1 = seg_c1;
    s_k1 = seg_k1;
    s_l1 = seg_l1;
    s_k2 = seg_k2;
    s_l2 = seg_l2;
    s_code = code;
  endtask

  task automatic advance_to(real t);
    if (t > t_last) phase = phase + cycles_between(t_last, t);
    t_last = t;
  endtask

  // NEXT EDGE OR WAKE-UP
  // The crossing of half a cycle is bracketed within MAX_STEP and found by Newton steps kept
  // inside the bracket.
  task automatic schedule();
    real t_edge, g, low, high, rate;
    bit crossing;
    freq = rate_at(t_last) * 1e9;
    low = t_last;
    high = t_last + MAX_STEP;
    crossing = (phase >= 0.5) || (phase + cycles_between(t_last, high) >= 0.5);
    t_edge = high;
    if (phase >= 0.5) t_edge = t_last;
    else if (crossing) begin
      rate = rate_at(t_last);
      t_edge = (rate > 0.0) ? t_last + (0.5 - phase) / rate : (low + high) / 2.0;
      for (int k = 0; k < NEWTON_STEPS; k++) begin
        if (t_edge <= low || t_edge >= high) t_edge = (low + high) / 2.0;
        g = phase + cycles_between(t_last, t_edge) - 0.5;
        if (g > -TOLERANCE && g < TOLERANCE) break;
        if (g < 0.0) low = t_edge;
        else high = t_edge;
        rate = rate_at(t_edge);
        t_edge = (rate > 0.0) ? t_edge - g / rate : (low + high) / 2.0;
      end
    end
    generation++;
    fork
      automatic int mine = generation;
      automatic real wait_ns = (t_edge > $realtime) ? t_edge - $realtime : 0.0;
      automatic real when = t_edge;
      automatic bit is_edge = crossing;
      begin
        #(wait_ns);
        if (mine == generation) wake(when, is_edge);
      end
    join_none
  endtask

  task automatic wake(real when, bit is_edge);
    if (is_edge) begin
      clk = ~clk;
      phase = 0.0;
      t_last = when;
    end else begin
      advance_to(when);
    end
    schedule();
  endtask

  initial begin
    points = int'(rnm_pkg::get("vco.points"));
    if (points < 2 || points > MAX_POINTS) $fatal(1, "rnm_vco: vco.points out of range");
    for (int i = 0; i < points; i++) vpoint[i] = rnm_pkg::get($sformatf("vco.vctrl.%0d", i));
    for (int c = 0; c < CODES; c++)
      for (int i = 0; i < points; i++)
        fpoint[c][i] = rnm_pkg::has($sformatf("vco.f.%0d.%0d", c, i))
                       ? rnm_pkg::get($sformatf("vco.f.%0d.%0d", c, i)) : 0.0;
    clk = 0;
    phase = 0.0;
    t_last = 0.0;
    generation = 0;
    started = 0;
    #0;
    adopt();
    started = 1;
    schedule();
  end

  // VCTRL or the code changed: finish the old piece exactly, then go on with the new one
  always @(seg_id or code) if (started) begin
    advance_to($realtime);
    adopt();
    schedule();
  end

endmodule
