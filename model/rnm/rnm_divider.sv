// Divide-by-32 feedback divider with the VCO/8 tap.
`timescale 1ns/1fs
module rnm_divider (
  input  logic ring,
  output logic vco8,
  output logic fb
);

  real fb_delay, vco8_delay;          // ns
  int count;
  logic vco8_pending = 0, fb_pending = 0;

  initial begin
    fb_delay = rnm_pkg::get("div.fb_delay") * 1e9;
    vco8_delay = rnm_pkg::get("div.vco8_delay") * 1e9;
    count = 0;
    vco8 = 0;
    fb = 0;
  end

  // /2 on the ring, then /16; the VCO/8 tap is the third stage
  always @(posedge ring) begin
    automatic logic next_vco8, next_fb;
    count = (count + 1) % 32;
    next_vco8 = count[2];
    next_fb = count[4];
    if (next_vco8 != vco8_pending) begin
      vco8_pending = next_vco8;
      fork
        automatic logic vco8_value = next_vco8;
        begin #(vco8_delay); vco8 = vco8_value; end
      join_none
    end
    if (next_fb != fb_pending) begin
      fb_pending = next_fb;
      fork
        automatic logic fb_value = next_fb;
        begin #(fb_delay); fb = fb_value; end
      join_none
    end
  end

endmodule
