// Detector and strobed comparator bank as a thermometer from a position.
`timescale 1ns/1fs
module rnm_sensor #(
  parameter int BITS = 15
) (
  input  logic sen,
  input  logic strobe,
  output logic [BITS-1:0] therm       // bit 0 = lowest threshold
);

  real position;                      // codes: comparator i trips when position > i + 0.5
  real settle, early_offset, t_decide; // ns, codes, ns
  longint word;                       // a forced word, or -1
  real t_enabled;

  function automatic logic [BITS-1:0] thermometer(real p);
    logic [BITS-1:0] w;
    for (int i = 0; i < BITS; i++) w[i] = (p > i + 0.5);
    return w;
  endfunction

  initial begin
    position = rnm_pkg::get("sensor.position");
    settle = rnm_pkg::get("sensor.settle") * 1e9;
    early_offset = rnm_pkg::get("sensor.early_offset");
    t_decide = rnm_pkg::get("sensor.t_decide") * 1e9;
    word = longint'(rnm_pkg::get("sensor.word"));
    t_enabled = 0.0;
    therm = '0;
  end

  always @(posedge sen) t_enabled = $realtime;

  // A strobe before the detector has settled reads a position that is still high.
  always @(posedge strobe) begin
    automatic logic [BITS-1:0] decision;
    if (!sen) decision = '0;
    else if (word >= 0) decision = word[BITS-1:0];
    else if ($realtime - t_enabled < settle) decision = thermometer(position + early_offset);
    else decision = thermometer(position);
    fork
      automatic logic [BITS-1:0] value = decision;
      begin #(t_decide); therm = value; end
    join_none
  end

endmodule
