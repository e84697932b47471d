// Drives rnm_runt_check with CKV and a CLKOUT that follows it through a gate delay, one scenario a run.
`timescale 1ns/1fs
module tb_runt_check;

  logic ckv = 0, copy = 0, cut = 0, fill = 0;
  wire clkout = (copy & ~cut) | fill;
  real ref_period, gate;               // gate: ns, CKV to CLKOUT in this bench
  string tap;                          // the check sees CKV delayed as CLKOUT does, or direct
  bit direct = 0;
  wire ckv_check = direct ? ckv : copy;
  bit enabled = 0;
  int runts;
  real width, period;
  string scenario;

  rnm_runt_check check (.clkout(clkout), .ckv(ckv_check), .ref_period(ref_period), .enabled(enabled),
    .runts(runts), .width(width), .period(period));

  always @(ckv) copy <= #(gate) ckv;

  task automatic cycles(real half, int count);
    repeat (count) begin
      ckv = 1; #(half);
      ckv = 0; #(half);
    end
  endtask

  // cuts the end of the high pulse that CLKOUT starts at gate from now, leaving keep of it
  task automatic cut_high(real keep);
    fork
      begin #(gate + keep); cut = 1; #(0.1); cut = 0; end
    join_none
  endtask

  // holds CLKOUT high over the start of the low pulse that starts at gate + half from now
  task automatic fill_low(real half, real extra);
    fork
      begin #(gate + half - 0.01); fill = 1; #(0.01 + extra); fill = 0; end
    join_none
  endtask

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "tb_runt_check: +scenario missing");
    if (!$value$plusargs("tap=%s", tap)) $fatal(1, "tb_runt_check: +tap missing");
    direct = tap == "direct";
    if (!$value$plusargs("ref_period=%f", ref_period)) $fatal(1, "tb_runt_check: +ref_period missing");
    if (!$value$plusargs("gate=%f", gate)) $fatal(1, "tb_runt_check: +gate missing");
    #1;

    // the check starts once CKV has run a few cycles through the gate, as after a reset
    cycles(scenario == "code_step" ? 0.1284 : scenario == "code_step_up" ? 0.4398 : 0.2, 10);
    enabled = 1;

    // 2.5 GHz, half periods of 200 ps
    if (scenario == "steady") cycles(0.2, 10);
    // one high pulse cut to 150 ps or to 170 ps (the limit is 160 ps)
    else if (scenario == "short_high" || scenario == "near_high") begin
      cycles(0.2, 4);
      cut_high(scenario == "short_high" ? 0.15 : 0.17);
      cycles(0.2, 6);
    end
    // one low pulse cut to 150 ps from its start
    else if (scenario == "short_low") begin
      cycles(0.2, 4);
      fill_low(0.2, 0.05);
      cycles(0.2, 6);
    end
    // A code step takes the ring from 3.894 to 2.253 GHz between two half cycles, so CLKOUT carries
    // a 128.4 ps high pulse and then 221.9 ps ones.
    else if (scenario == "code_step") begin
      cycles(0.1284, 8);
      cycles(0.2219, 8);
    end
    // and a step the other way, from 1.137 to 1.990 GHz
    else if (scenario == "code_step_up") begin
      cycles(0.4398, 4);
      cycles(0.2513, 8);
    end
    else $fatal(1, "tb_runt_check: scenario %s unknown", scenario);
    #1;
    $display("RUNTS %0d WIDTH %0.4f PERIOD %0.4f", runts, width, period);
    $finish;
  end

endmodule
