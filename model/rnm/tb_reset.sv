// Reset test of atrevo_ctrl: random inputs and clocks, every output watched for X or Z.
`timescale 1ns/1ps
module tb_reset;

  localparam int THERM_BITS = 15;
  localparam int OUTPUTS = 22;
  localparam real RUN_NS = 40000.0;
  localparam real SECOND_RESET_NS = 25000.0;

  logic rst_n, ref_clk, fb_clk, vco8_clk, pherr;
  logic [THERM_BITS-1:0] therm;
  logic reg_we;
  logic [1:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic [3:0] code;
  logic sen, strobe, preset, pfd_en, pherr_clr, out_en, out_byp, out_rstn, lock, lor;

  atrevo_ctrl #(.THERM_BITS(THERM_BITS)) dut (
    .rst_n(rst_n), .ref_clk(ref_clk), .fb_clk(fb_clk), .vco8_clk(vco8_clk), .pherr(pherr), .therm(therm),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .code(code), .sen(sen), .strobe(strobe), .preset(preset), .pfd_en(pfd_en), .pherr_clr(pherr_clr),
    .out_en(out_en), .out_byp(out_byp), .out_rstn(out_rstn), .lock(lock), .lor(lor));

  wire [OUTPUTS-1:0] watched = {reg_rdata, code, sen, strobe, preset, pfd_en, pherr_clr, out_en, out_byp,
                                out_rstn, lock, lor};

  task automatic report_unknown(input int i);
    case (i)
      0: $display("UNKNOWN lor");
      1: $display("UNKNOWN lock");
      2: $display("UNKNOWN out_rstn");
      3: $display("UNKNOWN out_byp");
      4: $display("UNKNOWN out_en");
      5: $display("UNKNOWN pherr_clr");
      6: $display("UNKNOWN pfd_en");
      7: $display("UNKNOWN preset");
      8: $display("UNKNOWN strobe");
      9: $display("UNKNOWN sen");
      10, 11, 12, 13: $display("UNKNOWN code[%0d]", i - 10);
      default: $display("UNKNOWN reg_rdata[%0d]", i - 14);
    endcase
  endtask

  // RANDOM STIMULUS
  integer seed_ref = 11, seed_fb = 23, seed_vco8 = 37, seed_data = 41;

  function automatic real span(input int stream, input real low, input real high);
    integer draw;
    case (stream)
      0: draw = $random(seed_ref);
      1: draw = $random(seed_fb);
      2: draw = $random(seed_vco8);
      default: draw = $random(seed_data);
    endcase
    return low + (high - low) * ($unsigned(draw) % 1000) / 1000.0;
  endfunction

  initial begin
    ref_clk = 0;
    forever #(span(0, 5.0, 10.0)) ref_clk = ~ref_clk;
  end
  initial begin
    fb_clk = 0;
    forever #(span(1, 4.0, 25.0)) fb_clk = ~fb_clk;
  end
  initial begin
    vco8_clk = 0;
    forever #(span(2, 1.0, 3.0)) vco8_clk = ~vco8_clk;
  end
  initial forever begin
    pherr = $random(seed_data);
    therm = $random(seed_data);
    reg_we = ($unsigned($random(seed_data)) % 8) == 0;
    reg_addr = $random(seed_data);
    reg_wdata = $random(seed_data);
    #(span(3, 2.0, 9.0));
  end

  // RESET AND WATCH
  logic [OUTPUTS-1:0] unknown = '0;

  initial begin
    rst_n = 0;
    #(200.0) rst_n = 1;
    #(SECOND_RESET_NS - 200.0) rst_n = 0;
    #(300.0) rst_n = 1;
  end

  initial begin
    #(1.0);
    while ($realtime < RUN_NS) begin
      for (int i = 0; i < OUTPUTS; i++)
        if (watched[i] !== 1'b0 && watched[i] !== 1'b1) unknown[i] = 1'b1;
      #(0.5);
    end
    for (int i = 0; i < OUTPUTS; i++) if (unknown[i]) report_unknown(i);
    $display("RESET UNKNOWN OUTPUTS %0d OF %0d", $countones(unknown), OUTPUTS);
    $finish;
  end

endmodule
