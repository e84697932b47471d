// Glitch-free enable and bypass gate, behavioural, with the asynchronous clear of the reference branch by LOR.
`timescale 1ns/1fs
module rnm_outgate (
  input  logic ckv,
  input  logic ckr,
  input  logic en,
  input  logic byp,
  input  logic rstn,
  input  logic lor,
  output logic clkout,
  output logic ckvd                    // CKV delayed, the clock that CLKOUT copies
);

  real t_delay;                       // CKV to its delayed copy, ns
  real t_cq;                          // flop delay, ns, shorter than t_delay and longer than t_delay less half a period
  logic syncv, syncv2, gatev;
  logic syncr1, syncr2, gater;
  logic reqv, reqr;

  initial begin
    t_delay = rnm_pkg::get("outgate.t_delay") * 1e9;
    t_cq = rnm_pkg::get("outgate.t_cq") * 1e9;
    {syncv, syncv2, gatev, syncr1, syncr2, gater} = '0;
    ckvd = 0;
  end

  // BRANCH REQUESTS
  assign reqv = en & ~byp & ~gater;
  assign reqr = en & byp & ~gatev;

  // VCO BRANCH
  // GATEV must move only while the delayed clock is low, so the flops carry their own delay.
  always @(posedge ckv) if (rstn) fork
    automatic logic [2:0] next = {reqv, syncv, syncv2};
    begin #(t_cq); if (rstn) {syncv, syncv2, gatev} = next; end
  join_none

  always @(negedge rstn) {syncv, syncv2, gatev} = 3'b000;

  always @(ckv) fork
    automatic logic value = ckv;
    begin #(t_delay); ckvd = value; end
  join_none

  // REFERENCE BRANCH
  always @(posedge ckr) if (rstn && !lor) fork
    automatic logic [1:0] next = {reqr, syncr1};
    begin #(t_cq); if (rstn && !lor) {syncr1, syncr2} = next; end
  join_none

  always @(negedge rstn or posedge lor) {syncr1, syncr2} = 2'b00;

  // latch open while CKR is low
  always @* begin
    if (!rstn || lor) gater = 0;
    else if (!ckr) gater = syncr2;
  end

  assign clkout = (ckvd & gatev) | (ckr & gater);

endmodule
