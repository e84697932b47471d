// Drives rnm_runt_check with pulses of known width, one scenario a run.
`timescale 1ns/1fs
module tb_runt_check;

  logic clkout = 0;
  real ring_freq = 0.0, ref_period = 12.8, delay = 0.17;
  bit enabled = 1;
  int runts;
  real width, period;
  string scenario;

  rnm_runt_check check (.clkout(clkout), .ring_freq(ring_freq), .ref_period(ref_period), .delay(delay),
    .enabled(enabled), .runts(runts), .width(width), .period(period));

  task automatic pulses(real high, real low, int count);
    repeat (count) begin
      clkout = 1; #(high);
      clkout = 0; #(low);
    end
  endtask

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "tb_runt_check: +scenario missing");
    if (!$value$plusargs("delay=%f", delay)) $fatal(1, "tb_runt_check: +delay missing");
    if (!$value$plusargs("ref_period=%f", ref_period)) $fatal(1, "tb_runt_check: +ref_period missing");
    ring_freq = 2.5e9;
    #1;
    // 2.5 GHz ring, half periods
    if (scenario == "steady") pulses(0.2, 0.2, 8);
    // a 150 ps high pulse and a 170 ps one at 2.5 GHz (limit 160 ps)
    else if (scenario == "short_high") begin pulses(0.2, 0.2, 2); pulses(0.15, 0.2, 1); pulses(0.2, 0.2, 2); end
    else if (scenario == "near_high") begin pulses(0.2, 0.2, 2); pulses(0.17, 0.2, 1); pulses(0.2, 0.2, 2); end
    // the same short pulse low
    else if (scenario == "short_low") begin pulses(0.2, 0.2, 2); pulses(0.2, 0.15, 1); pulses(0.2, 0.2, 2); end
    // The ring steps from 3.894 to 2.253 GHz 70 ps before CLKOUT starts a 172.3 ps pulse, which
    // the gate made from a CKV half cycle run at 3.894 GHz.
    else if (scenario == "code_step") begin
      ring_freq = 3.894e9;
      #2;
      pulses(0.1284, 0.1284, 4);
      ring_freq = 2.253e9;
      #(0.07);
      clkout = 1;
      #(0.1723);
      clkout = 0;
      #(0.2219);
      pulses(0.2219, 0.2219, 4);
    end
    else $fatal(1, "tb_runt_check: scenario %s unknown", scenario);
    #1;
    $display("RUNTS %0d WIDTH %0.4f PERIOD %0.4f", runts, width, period);
    $finish;
  end

endmodule
