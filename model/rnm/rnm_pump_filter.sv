// Charge pump, preset buffer and loop filter, integrated exactly between input changes.
`timescale 1ns/1fs
module rnm_pump_filter (
  input  logic up,
  input  logic dn,
  input  logic preset,
  input  logic discharge,             // test hook: both capacitors to 0 V on the rising edge
  input  real  leak,                  // conductance from VCTRL to ground, S
  output real  seg_time,              // ns
  output real  seg_c0, seg_c1, seg_k1, seg_l1, seg_k2, seg_l2,  // VCTRL(s) with s in ns
  output int   seg_id
);

  real icp_up, icp_dn, rz, c1, c2, rout, vpre;

  // state at seg_time: v on C2 (VCTRL), m on C1 below RZ
  real v0, m0;
  real m_c0, m_c1, m_k1, m_k2;

  // VCTRL at a time in ns, from the present segment
  function automatic real vctrl_at(real t);
    real s;
    s = t - seg_time;
    return seg_c0 + seg_c1 * s + seg_k1 * $exp(seg_l1 * s) + seg_k2 * $exp(seg_l2 * s);
  endfunction

  function automatic real m_at(real t);
    real s;
    s = t - seg_time;
    return m_c0 + m_c1 * s + m_k1 * $exp(seg_l1 * s) + m_k2 * $exp(seg_l2 * s);
  endfunction

  // NEW SEGMENT FROM THE STATE AT NOW
  // Time inside the solution is in ns, so rates are per ns.
  task automatic start_segment();
    real current, g, a11, a12, a21, a22, b1, tr, det, disc, l1, l2, d;
    real vinf, minf, y1, y2, ay1, ay2, total, tau, q0, dinf, delta0;

    current = (up ? icp_up : 0.0) - (dn ? icp_dn : 0.0);
    g = (preset ? 1.0 / rout : 0.0) + leak;
    seg_time = $realtime;

    if (g <= 0.0) begin
      // no path to a fixed voltage: total charge ramps, the RZ drop relaxes
      total = c1 + c2;
      tau = rz * c1 * c2 / total * 1e9;
      q0 = c1 * m0 + c2 * v0;
      delta0 = v0 - m0;
      dinf = current * rz * c1 / total;
      seg_l1 = -1.0 / tau;
      seg_l2 = 0.0;
      seg_c0 = (q0 + c1 * dinf) / total;
      seg_c1 = current / total * 1e-9;
      seg_k1 = c1 * (delta0 - dinf) / total;
      seg_k2 = 0.0;
      m_c0 = seg_c0 - dinf;
      m_c1 = seg_c1;
      m_k1 = seg_k1 - (delta0 - dinf);
      m_k2 = 0.0;
    end else begin
      a11 = -(g + 1.0 / rz) / c2 * 1e-9;
      a12 = 1.0 / (rz * c2) * 1e-9;
      a21 = 1.0 / (rz * c1) * 1e-9;
      a22 = -1.0 / (rz * c1) * 1e-9;
      b1 = (current + (preset ? vpre / rout : 0.0)) / c2 * 1e-9;
      tr = a11 + a22;
      det = a11 * a22 - a12 * a21;
      disc = $sqrt(tr * tr - 4.0 * det);
      l2 = (tr - disc) / 2.0;
      l1 = det / l2;                 // the slow root, accurate when it is small
      d = l1 - l2;

      // steady state: m equals v, and the current into VCTRL is zero
      vinf = (current + (preset ? vpre / rout : 0.0)) / g;
      minf = vinf;
      y1 = v0 - vinf;
      y2 = m0 - minf;
      ay1 = a11 * y1 + a12 * y2;
      ay2 = a21 * y1 + a22 * y2;

      // exp(A s) = alpha I + beta A, alpha = (l1 e2 - l2 e1) / d, beta = (e1 - e2) / d
      seg_l1 = l1;
      seg_l2 = l2;
      seg_c0 = vinf;
      seg_c1 = 0.0;
      seg_k1 = (-l2 * y1 + ay1) / d;
      seg_k2 = (l1 * y1 - ay1) / d;
      m_c0 = minf;
      m_c1 = 0.0;
      m_k1 = (-l2 * y2 + ay2) / d;
      m_k2 = (l1 * y2 - ay2) / d;
    end
    seg_id = seg_id + 1;
  endtask

  task automatic update();
    v0 = vctrl_at($realtime);
    m0 = m_at($realtime);
    start_segment();
  endtask

  initial begin
    icp_up = rnm_pkg::get("cp.icp_up");
    icp_dn = rnm_pkg::get("cp.icp_dn");
    rz = rnm_pkg::get("lpf.rz");
    c1 = rnm_pkg::get("lpf.c1");
    c2 = rnm_pkg::get("lpf.c2");
    rout = rnm_pkg::get("cp.rout");
    vpre = rnm_pkg::get("cp.vpre");
    v0 = rnm_pkg::get("lpf.v_start");
    m0 = v0;
    seg_id = 0;
    start_segment();
  end

  always @(up or dn or preset or leak) if (seg_id > 0) update();

  always @(posedge discharge) begin
    v0 = 0.0;
    m0 = 0.0;
    start_segment();
  end

endmodule
