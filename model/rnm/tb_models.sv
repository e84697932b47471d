// Known-answer checks of the real-number models, run before the loop cases.
`timescale 1ns/1fs
module tb_models;

  logic up = 0, dn = 0, preset = 0, discharge = 0, ref_clk = 0, fb_in = 0, en = 0, clr = 0;
  logic [3:0] code;
  real leak = 0.0;
  real seg_time, seg_c0, seg_c1, seg_k1, seg_l1, seg_k2, seg_l2;
  int seg_id;
  logic ring, vco8, fb, pd_up, pd_dn, pherr;
  real freq, error_ns, error_time;
  int compare_id;
  int failures = 0;

  rnm_pump_filter filter (.up(up), .dn(dn), .preset(preset), .discharge(discharge), .leak(leak),
    .seg_time(seg_time), .seg_c0(seg_c0), .seg_c1(seg_c1), .seg_k1(seg_k1), .seg_l1(seg_l1),
    .seg_k2(seg_k2), .seg_l2(seg_l2), .seg_id(seg_id));
  rnm_vco vco (.code(code), .seg_time(seg_time), .seg_c0(seg_c0), .seg_c1(seg_c1), .seg_k1(seg_k1),
    .seg_l1(seg_l1), .seg_k2(seg_k2), .seg_l2(seg_l2), .seg_id(seg_id), .clk(ring), .freq(freq));
  rnm_divider divider (.ring(ring), .vco8(vco8), .fb(fb));
  rnm_pfd pfd (.ref_clk(ref_clk), .fb(fb_in), .en(en), .clr(clr), .up(pd_up), .dn(pd_dn), .pherr(pherr),
    .error_ns(error_ns), .error_time(error_time), .compare_id(compare_id));

  function automatic real vctrl();
    return filter.vctrl_at($realtime);
  endfunction

  task automatic check(string name, real value, real expected, real tolerance);
    if (value > expected + tolerance || value < expected - tolerance) begin
      failures++;
      $display("MODEL FAIL %s: %g, expected %g +- %g", name, value, expected, tolerance);
    end else $display("MODEL PASS %s: %g", name, value);
  endtask

  // rising ring edges in a window, as a frequency in Hz
  task automatic count_ring(real window_ns, output real hz);
    int edges;
    real t0, t1;
    edges = 0;
    @(posedge ring) t0 = $realtime;
    t1 = t0;
    while ($realtime < t0 + window_ns) begin
      @(posedge ring);
      edges++;
      t1 = $realtime;
    end
    hz = edges / (t1 - t0) * 1e9;
  endtask

  task automatic pfd_pair(real lead_ns);
    // REF at 100 ns steps, FB lead_ns later (negative: earlier)
    fork
      begin #(10.0); ref_clk = 1; #5; ref_clk = 0; end
      begin #(10.0 + lead_ns); fb_in = 1; #5; fb_in = 0; end
    join
    #20;
  endtask

  real hz, expected, v_before, v_after, ctot, icp, vpre, q, rate, offset_ns;
  int ring_edges, fb_edges, vco8_edges;
  bit counting = 0;

  always @(posedge ring) if (counting) ring_edges++;
  always @(posedge fb) if (counting) fb_edges++;
  always @(posedge vco8) if (counting) vco8_edges++;

  initial begin
    code = 4'd7;
    icp = rnm_pkg::get("cp.icp_up");
    vpre = rnm_pkg::get("cp.vpre");
    ctot = rnm_pkg::get("lpf.c1") + rnm_pkg::get("lpf.c2");
    offset_ns = rnm_pkg::get("pfd.offset") * 1e9;

    // PRESET TO VPRE
    preset = 1;
    #(20000.0);
    check("preset_vctrl_v", vctrl(), vpre, 1e-4);

    // VCO AT VPRE AGAINST THE TABLE
    expected = vco.table_freq(7, vpre);
    count_ring(2000.0, hz);
    check("vco_code7_ghz", hz * 1e-9, expected * 1e-9, 1e-6 * expected * 1e-9);
    code = 4'd8;
    #(10);
    expected = vco.table_freq(8, vpre);
    count_ring(2000.0, hz);
    check("vco_code8_ghz", hz * 1e-9, expected * 1e-9, 1e-6 * expected * 1e-9);

    // DIVIDER RATIOS
    ring_edges = 0;
    fb_edges = 0;
    vco8_edges = 0;
    counting = 1;
    #(3200);
    counting = 0;
    check("ring_per_fb", real'(ring_edges) / fb_edges, 32.0, 32.0 / fb_edges + 0.01);
    check("ring_per_vco8", real'(ring_edges) / vco8_edges, 8.0, 8.0 / vco8_edges + 0.01);

    // CHARGE STEP: 10 ns of UP moves the settled VCTRL by ICP * 10 ns / (C1 + C2)
    preset = 0;
    #(1000);
    v_before = vctrl();
    up = 1;
    #(10);
    up = 0;
    #(2000);
    v_after = vctrl();
    q = icp * 10e-9;
    check("charge_step_mv", (v_after - v_before) * 1e3, q / ctot * 1e3, 1e-3);
    // a long UP pulse leaves an RZ drop of ICP * RZ * C1 / (C1 + C2), seen at VCTRL through C1 / (C1 + C2)
    v_before = vctrl();
    up = 1;
    #(300);
    rate = (vctrl() - v_before);
    up = 0;
    #(2000);
    check("rz_step_mv", (rate - (vctrl() - v_before)) * 1e3,
          icp * rnm_pkg::get("lpf.rz") * (rnm_pkg::get("lpf.c1") / ctot) ** 2 * 1e3, 0.05);

    // PHERR WINDOW
    en = 1;
    clr = 1;
    #5 clr = 0;
    pfd_pair(0.5);
    check("pfd_error_p05_ns", error_ns, 0.5 - offset_ns, 1e-6);
    check("pherr_p05", pherr, 0, 0);
    pfd_pair(0.7);
    check("pfd_error_p07_ns", error_ns, 0.7 - offset_ns, 1e-6);
    check("pherr_p07", pherr, 1, 0);
    clr = 1;
    #5 clr = 0;
    pfd_pair(-0.5);
    check("pfd_error_m05_ns", error_ns, -0.5 - offset_ns, 1e-6);
    check("pherr_m05", pherr, 0, 0);
    pfd_pair(-0.7);
    check("pherr_m07", pherr, 1, 0);

    $display("MODEL CHECKS %0d FAILED", failures);
    $finish;
  end

endmodule
