// Closed-loop testbench of atrevo_ctrl with the real-number models, one case a run.
`timescale 1ns/1fs
module tb_logic;

  localparam int THERM_BITS = 15;
  localparam real WINDOW_NS = 0.7;         // upper end of the PHERR window
  localparam real RUNT_RATIO = 0.4;        // of the shorter period
  localparam real LOCK_LIMIT_US = 40.0;    // from a valid reference
  localparam real RELOCK_LIMIT_US = 20.0;  // from the reference's return or a code change
  localparam real LOR_LIMIT_PERIODS = 8.0; // from the last REF edge
  localparam real HOLD_US = 3.0;           // LOCK must stay this long once flagged
  localparam real SETTLE_NS = 1.0;         // outputs are read this long after a REF edge
  localparam real RESET_NS = 200.0;        // the filter starts at 0 V, so PRESET charges it after release

  // REGISTER MAP
  localparam logic [1:0] CTRL = 2'd0;
  localparam logic [1:0] CODE_OVR = 2'd1;
  localparam logic [1:0] STATUS = 2'd2;
  localparam int CTRL_OUT_EN = 0;
  localparam int CTRL_BYPASS = 1;
  localparam int CTRL_OVERRIDE = 2;
  localparam int CTRL_RESTART = 3;
  localparam int STATUS_CAL_DONE = 4;
  localparam int STATUS_CAL_FAIL = 5;
  localparam int STATUS_LOCK = 6;
  localparam int STATUS_LOR = 7;

  // NETS
  logic rst_n, ref_clk, fb, vco8, ring, pherr;
  logic [THERM_BITS-1:0] therm;
  logic reg_we;
  logic [1:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic [3:0] code;
  logic sen, strobe, preset, pfd_en, pherr_clr, out_en, out_byp, out_rstn, lock, lor;
  logic up, dn, discharge, clkout, ckv_delayed;
  real leak;
  real seg_time, seg_c0, seg_c1, seg_k1, seg_l1, seg_k2, seg_l2;
  int seg_id;
  real ring_freq, error_ns, error_time;
  int compare_id;

  atrevo_ctrl #(.THERM_BITS(THERM_BITS)) dut (
    .rst_n(rst_n), .ref_clk(ref_clk), .fb_clk(fb), .vco8_clk(vco8), .pherr(pherr), .therm(therm),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .code(code), .sen(sen), .strobe(strobe), .preset(preset), .pfd_en(pfd_en), .pherr_clr(pherr_clr),
    .out_en(out_en), .out_byp(out_byp), .out_rstn(out_rstn), .lock(lock), .lor(lor));

  rnm_pfd pfd (.ref_clk(ref_clk), .fb(fb), .en(pfd_en), .clr(pherr_clr), .up(up), .dn(dn), .pherr(pherr),
    .error_ns(error_ns), .error_time(error_time), .compare_id(compare_id));

  rnm_pump_filter filter (.up(up), .dn(dn), .preset(preset), .discharge(discharge), .leak(leak),
    .seg_time(seg_time), .seg_c0(seg_c0), .seg_c1(seg_c1), .seg_k1(seg_k1), .seg_l1(seg_l1),
    .seg_k2(seg_k2), .seg_l2(seg_l2), .seg_id(seg_id));

  rnm_vco vco (.code(code), .seg_time(seg_time), .seg_c0(seg_c0), .seg_c1(seg_c1), .seg_k1(seg_k1),
    .seg_l1(seg_l1), .seg_k2(seg_k2), .seg_l2(seg_l2), .seg_id(seg_id), .clk(ring), .freq(ring_freq));

  rnm_divider divider (.ring(ring), .vco8(vco8), .fb(fb));

  rnm_sensor #(.BITS(THERM_BITS)) sensor (.sen(sen), .strobe(strobe), .therm(therm));

  rnm_outgate gate (.ckv(ring), .ckr(ref_clk), .en(out_en), .byp(out_byp), .rstn(out_rstn), .lor(lor),
    .clkout(clkout), .ckvd(ckv_delayed));

  // CASE STATE
  string case_name, scenario;
  bit failed = 0;
  string reason = "";
  real ref_period;                         // ns
  int expect_code;

  task automatic fail(string why);
    if (!failed) reason = why;
    failed = 1;
    $display("INFO %s failed at %0.3f us: %s", case_name, $realtime * 1e-3, why);
  endtask

  function automatic real us(real t);
    return t * 1e-3;
  endfunction

  // REFERENCE SOURCE
  // Edges come at exact times. A stop ends the source after the next falling edge, or after
  // the next rising edge when stop_high is set, and a shift moves every later edge.
  bit ref_running = 0, ref_stop_request = 0, ref_stop_high = 0;
  real ref_next_rise = 0.0, ref_shift = 0.0, last_ref_rise = -1.0;
  int ref_edges = 0;

  initial begin
    ref_clk = 0;
    forever begin
      wait (ref_running);
      if (ref_next_rise > $realtime) #(ref_next_rise - $realtime);
      ref_clk = 1;
      last_ref_rise = $realtime;
      ref_edges++;
      if (ref_stop_request && ref_stop_high) begin
        ref_running = 0;
        ref_stop_request = 0;
      end else begin
        #(ref_period / 2.0);
        ref_clk = 0;
        if (ref_stop_request) begin
          ref_running = 0;
          ref_stop_request = 0;
        end
      end
      ref_next_rise = last_ref_rise + ref_period + ref_shift;
      ref_shift = 0.0;
    end
  end

  task automatic ref_start(real first_rise);
    ref_next_rise = first_rise;
    ref_running = 1;
  endtask

  task automatic ref_stop(bit high);
    ref_stop_high = high;
    ref_stop_request = 1;
    wait (!ref_running);
  endtask

  // return after a whole number of periods and a fraction, counted from the last edge
  task automatic ref_return(real away_ns, real fraction);
    real start;
    start = last_ref_rise + $ceil(away_ns / ref_period) * ref_period + fraction * ref_period;
    ref_start(start);
    wait (ref_edges > 0 && last_ref_rise >= start);
  endtask

  // REGISTER PORT
  logic [7:0] ctrl_shadow = 8'h00;
  real write_edge;

  task automatic reg_write(logic [1:0] addr, logic [7:0] data);
    @(negedge ref_clk);
    reg_we = 1;
    reg_addr = addr;
    reg_wdata = data;
    @(posedge ref_clk);
    write_edge = $realtime;
    @(negedge ref_clk);
    reg_we = 0;
    reg_wdata = 8'h00;
    if (addr == CTRL) ctrl_shadow = data & ~(8'h1 << CTRL_RESTART);
  endtask

  task automatic reg_read(logic [1:0] addr, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    @(posedge ref_clk);
    #(SETTLE_NS);
    data = reg_rdata;
  endtask

  task automatic set_ctrl(int bit_index, bit value);
    logic [7:0] data;
    data = ctrl_shadow;
    data[bit_index] = value;
    reg_write(CTRL, data);
  endtask

  // EVENT RECORDS
  int lor_rises = 0, lock_falls = 0, lock_rises = 0, strobes = 0, code_changes = 0;
  real lor_rise_time = -1.0, lock_rise_time = -1.0, lock_fall_time = -1.0, code_change_time = -1.0;

  always @(posedge lor) begin
    lor_rises++;
    lor_rise_time = $realtime;
  end
  always @(posedge lock) begin
    lock_rises++;
    lock_rise_time = $realtime;
  end
  always @(negedge lock) begin
    lock_falls++;
    lock_fall_time = $realtime;
  end
  always @(posedge strobe) strobes++;

  // BENCH ASSERTIONS
  bit checks_on = 0;

  // no code change while LOCK is high, nor in the time step in which it falls
  always @(code) begin
    code_changes++;
    code_change_time = $realtime;
    if (checks_on && (lock || lock_fall_time == $realtime))
      fail($sformatf("code changed to %0d while LOCK was high", code));
  end

  // A completed comparison outside the window must see LOCK low just after the first rising
  // REF edge that follows it, since PHERR is read on the falling edge and acted on at the next
  // rising edge.
  bit window_pending = 0;
  real window_error;

  always @(compare_id) if (checks_on && (error_ns > WINDOW_NS || error_ns < -WINDOW_NS)) begin
    window_pending = 1;
    window_error = error_ns;
  end

  always @(posedge ref_clk) if (window_pending) begin
    window_pending = 0;
    fork
      automatic real seen = window_error;
      begin
        #(SETTLE_NS);
        if (lock) fail($sformatf("LOCK high after a phase error of %0.3f ns", seen));
      end
    join_none
  end

  // no output pulse under 0.4 of the shorter period
  int runts;
  real runt_width, runt_period;

  rnm_runt_check #(.RATIO(RUNT_RATIO)) runt (.clkout(clkout), .ckv(ckv_delayed), .ref_period(ref_period),
    .enabled(checks_on), .runts(runts), .width(runt_width), .period(runt_period));

  always @(runts) if (runts > 0)
    fail($sformatf("CLKOUT pulse of %0.1f ps against a %0.1f ps period", runt_width * 1e3, runt_period * 1e3));

  // HELPERS
  task automatic reset_and_start(real ref_delay_ns);
    rst_n = 0;
    reg_we = 0;
    reg_addr = CTRL;
    reg_wdata = 8'h00;
    #(RESET_NS);
    rst_n = 1;
    checks_on = 1;
    ref_start($realtime + ref_delay_ns);
  endtask

  // waits for LOCK until the limit; returns the time in ns, or -1
  task automatic wait_lock(real from_ns, real limit_us, output real t);
    while (!lock && $realtime < from_ns + limit_us * 1e3) #(1.0);
    t = lock ? $realtime : -1.0;
  endtask

  task automatic expect_lock(string what, real from_ns, real limit_us);
    real t;
    wait_lock(from_ns, limit_us, t);
    if (t < 0.0) fail($sformatf("no LOCK within %0.0f us of %s", limit_us, what));
    else $display("INFO %s LOCK %0.2f us after %s", case_name, us(t - from_ns), what);
  endtask

  // LOCK flagged must stay for HOLD_US with the expected code
  task automatic expect_steady(string what);
    int falls;
    falls = lock_falls;
    #(HOLD_US * 1e3);
    if (lock_falls != falls || !lock) fail($sformatf("LOCK dropped within %0.1f us of %s", HOLD_US, what));
  endtask

  task automatic expect_code_now(int value, string what);
    if (code != value) fail($sformatf("code %0d at %s, expected %0d", code, what, value));
  endtask

  task automatic expect_status(bit cal_done, bit cal_fail, int measured, string what);
    logic [7:0] status;
    reg_read(STATUS, status);
    if (status[STATUS_CAL_DONE] != cal_done || status[STATUS_CAL_FAIL] != cal_fail || status[3:0] != measured)
      fail($sformatf("STATUS %02h at %s, expected cal_done %0d, cal_fail %0d, code %0d",
                     status, what, cal_done, cal_fail, measured));
  endtask

  task automatic enable_output();
    real limit;
    limit = $realtime + LOCK_LIMIT_US * 1e3;
    while (!out_rstn && $realtime < limit) #(1.0);
    if (!out_rstn) begin
      fail("out_rstn still low, the register port cannot be written");
      return;
    end
    repeat (2) @(posedge ref_clk);
    set_ctrl(CTRL_OUT_EN, 1);
  endtask

  // CLKOUT cycles over a window against the cycles of the clock it should carry
  int ring_rises = 0, clkout_rises = 0;
  always @(posedge ring) ring_rises++;
  always @(posedge clkout) clkout_rises++;

  task automatic expect_clkout(bit from_ref, real window_ns, string what);
    int ring_start, ref_start_count, out_start, counted, wanted;
    ring_start = ring_rises;
    ref_start_count = ref_edges;
    out_start = clkout_rises;
    #(window_ns);
    counted = clkout_rises - out_start;
    wanted = from_ref ? ref_edges - ref_start_count : ring_rises - ring_start;
    if (counted < wanted - 2 || counted > wanted + 2)
      fail($sformatf("%0d CLKOUT cycles in %0.0f ns %s, expected %0d of %s", counted, window_ns, what,
                     wanted, from_ref ? "REF" : "the ring"));
  endtask

  // LOR after a stop, counted from the last REF edge
  task automatic expect_lor(string what);
    real limit, periods;
    limit = last_ref_rise + LOR_LIMIT_PERIODS * ref_period;
    while (!lor && $realtime < limit) #(0.01);
    if (!lor) begin
      fail($sformatf("no LOR within %0.0f REF periods of the last REF edge (%s)", LOR_LIMIT_PERIODS, what));
      return;
    end
    periods = ($realtime - last_ref_rise) / ref_period;
    $display("INFO %s LOR %0.2f REF periods after the last REF edge", case_name, periods);
    #(SETTLE_NS);
    if (lock) fail("LOCK high with LOR set");
    if (!preset) fail("PRESET low with LOR set");
    if (pfd_en) fail("PFD enabled with LOR set");
  endtask

  // SCENARIOS
  task automatic locked_from_reset();
    lock_from_reset();
    if (failed) return;
    expect_code_now(expect_code, "lock");
    expect_status(1, 0, expect_code, "lock");
    expect_steady("lock");
  endtask

  task automatic run_lock();
    locked_from_reset();
    if (failed) return;
    expect_clkout(0, 200.0, "in lock");
    if (lor_rises != 0) fail($sformatf("LOR rose %0d times from reset to lock", lor_rises));
  endtask

  task automatic run_cal_fail();
    real start;
    reset_and_start(0.0);
    start = $realtime;
    expect_lock("reset release", start, LOCK_LIMIT_US);
    expect_code_now(expect_code, "lock");
    expect_status(1, 1, expect_code, "lock");
  endtask

  task automatic run_ref_late();
    real late_us, arrival;
    if (!$value$plusargs("late_us=%f", late_us)) $fatal(1, "tb_logic: +late_us missing");
    reset_and_start(late_us * 1e3);
    wait (ref_edges > 0);
    arrival = last_ref_rise;
    enable_output();
    expect_lock("REF's first edge", arrival, LOCK_LIMIT_US);
    if (failed) return;
    expect_code_now(expect_code, "lock");
    expect_status(1, 0, expect_code, "lock");
    if (strobes != 4) fail($sformatf("%0d strobes, expected the four of one calibration", strobes));
    expect_steady("lock");
  endtask

  task automatic run_ref_pause();
    string stage;
    real away_us, fraction, back;
    int strobes_before;
    if (!$value$plusargs("stage=%s", stage)) $fatal(1, "tb_logic: +stage missing");
    if (!$value$plusargs("away_us=%f", away_us)) $fatal(1, "tb_logic: +away_us missing");
    if (!$value$plusargs("return_phase=%f", fraction)) $fatal(1, "tb_logic: +return_phase missing");
    reset_and_start(0.0);
    enable_output();
    if (stage == "settle") repeat (100) @(posedge ref_clk);
    else if (stage == "sample") begin
      while (strobes < 2 && $realtime < RESET_NS + LOCK_LIMIT_US * 1e3) #(1.0);
      if (strobes < 2) begin
        fail("no second strobe within the lock time");
        return;
      end
    end else $fatal(1, "tb_logic: unknown stage %s", stage);
    ref_stop(0);
    expect_lor("pause");
    ref_return(away_us * 1e3, fraction);
    back = last_ref_rise;
    strobes_before = strobes;
    expect_lock("REF's return", back, LOCK_LIMIT_US);
    if (failed) return;
    expect_code_now(expect_code, "lock");
    expect_status(1, 0, expect_code, "lock");
    if (strobes - strobes_before != 4)
      fail($sformatf("%0d strobes after REF returned, expected a fresh calibration of four", strobes - strobes_before));
  endtask

  task automatic lock_from_reset();
    real start;
    reset_and_start(0.0);
    start = $realtime;
    enable_output();
    expect_lock("reset release", start, LOCK_LIMIT_US);
  endtask

  task automatic run_ref_stop();
    real away_us, fraction, back;
    int strobes_before;
    logic [7:0] status;
    if (!$value$plusargs("away_us=%f", away_us)) $fatal(1, "tb_logic: +away_us missing");
    if (!$value$plusargs("return_phase=%f", fraction)) $fatal(1, "tb_logic: +return_phase missing");
    lock_from_reset();
    if (failed) return;
    #(2000.0);
    strobes_before = strobes;
    ref_stop(0);
    expect_lor("REF stopped in lock");
    #(200.0);
    if (out_en) fail("out_en high with LOR set and bypass clear");
    ref_return(away_us * 1e3, fraction);
    back = last_ref_rise;
    expect_lock("REF's return", back, RELOCK_LIMIT_US);
    if (failed) return;
    if (lor) fail("LOR still high in lock");
    expect_code_now(expect_code, "relock");
    if (strobes != strobes_before) fail("a calibration ran after a loss with the code held");
    reg_read(STATUS, status);
    if (!status[STATUS_LOR]) fail("STATUS.lor not set after a loss of reference");
    expect_steady("relock");
  endtask

  task automatic run_long_loss();
    real away_us, fraction, back, vpre, v;
    if (!$value$plusargs("away_us=%f", away_us)) $fatal(1, "tb_logic: +away_us missing");
    if (!$value$plusargs("return_phase=%f", fraction)) $fatal(1, "tb_logic: +return_phase missing");
    vpre = rnm_pkg::get("cp.vpre");
    lock_from_reset();
    if (failed) return;
    #(2000.0);
    ref_stop(0);
    expect_lor("REF stopped in lock");

    // the filter fully discharged, as after a long leak
    #(100.0);
    discharge = 1;
    #(1.0);
    discharge = 0;
    ref_return(away_us * 1e3, fraction);
    v = filter.vctrl_at($realtime);
    $display("INFO %s VCTRL %0.3f V when REF returned", case_name, v);
    if (v < vpre - 0.05 || v > vpre + 0.05) fail($sformatf("VCTRL %0.3f V at REF's return, not held at VPRE", v));
    back = last_ref_rise;
    expect_lock("REF's return", back, RELOCK_LIMIT_US);
    if (failed) return;
    expect_code_now(expect_code, "relock");
    expect_steady("relock");
  endtask

  task automatic run_phase_step();
    real step_ns, small_ns, start;
    int falls;
    if (!$value$plusargs("step_ns=%f", step_ns)) $fatal(1, "tb_logic: +step_ns missing");
    small_ns = step_ns > 0.0 ? 0.3 : -0.3;
    lock_from_reset();
    if (failed) return;
    #(2000.0);

    // a step inside the window leaves LOCK
    falls = lock_falls;
    ref_shift = small_ns;
    #(HOLD_US * 1e3);
    if (lock_falls != falls) fail($sformatf("LOCK dropped after a %0.1f ns step", small_ns));

    // a step outside the window drops LOCK, and the loop relocks
    falls = lock_falls;
    ref_shift = step_ns;
    @(posedge ref_clk);
    @(posedge ref_clk);
    start = last_ref_rise;
    repeat (2) @(posedge ref_clk);
    #(SETTLE_NS);
    if (lock_falls == falls) fail($sformatf("LOCK held after a %0.1f ns step", step_ns));
    expect_lock("the step", start, RELOCK_LIMIT_US);
    if (failed) return;
    expect_code_now(expect_code, "relock");
    expect_steady("relock");
  endtask

  task automatic run_acquire();
    locked_from_reset();
    if (failed) return;
    if (lor_rises != 0) fail($sformatf("false LOR during acquisition (%0d rises)", lor_rises));
  endtask

  // a write that changes the code: LOCK low on the write edge, the new code on the next edge
  task automatic check_code_write(int old_code, int new_code, string what);
    real edge_time;
    edge_time = write_edge;
    if (lock) fail($sformatf("LOCK high after the write edge of %s", what));
    if (lock_fall_time < 0.0 || lock_fall_time < edge_time || lock_fall_time > edge_time + SETTLE_NS)
      fail($sformatf("LOCK did not fall on the write edge of %s", what));
    if (code_change_time >= edge_time && code_change_time <= edge_time + SETTLE_NS)
      fail($sformatf("code changed on the write edge of %s", what));
    @(posedge ref_clk);
    #(SETTLE_NS);
    if (code != new_code) fail($sformatf("code %0d on the edge after %s, expected %0d", code, what, new_code));
    expect_lock(what, edge_time, RELOCK_LIMIT_US);
    if (failed) return;
    expect_code_now(new_code, "relock");
    expect_steady("relock");
  endtask

  task automatic run_override();
    int falls;
    lock_from_reset();
    if (failed) return;
    #(1000.0);

    // a new CODE_OVR with override clear changes nothing
    falls = lock_falls;
    reg_write(CODE_OVR, expect_code + 2);
    #(1000.0);
    if (lock_falls != falls) fail("LOCK dropped on a CODE_OVR write with override clear");
    expect_code_now(expect_code, "a CODE_OVR write with override clear");

    set_ctrl(CTRL_OVERRIDE, 1);
    #(SETTLE_NS);
    check_code_write(expect_code, expect_code + 2, "override set");
  endtask

  task automatic run_code_ovr();
    lock_from_reset();
    if (failed) return;
    reg_write(CODE_OVR, expect_code + 1);
    set_ctrl(CTRL_OVERRIDE, 1);
    #(SETTLE_NS);
    check_code_write(expect_code, expect_code + 1, "override set");
    if (failed) return;
    reg_write(CODE_OVR, expect_code - 1);
    #(SETTLE_NS);
    check_code_write(expect_code + 1, expect_code - 1, "a new CODE_OVR");
    if (failed) return;
    set_ctrl(CTRL_OVERRIDE, 0);
    #(SETTLE_NS);
    check_code_write(expect_code - 1, expect_code, "override clear");
  endtask

  task automatic run_restart();
    real edge_time;
    int strobes_before;
    lock_from_reset();
    if (failed) return;
    #(1000.0);
    strobes_before = strobes;
    reg_write(CTRL, ctrl_shadow | (8'h1 << CTRL_RESTART));
    edge_time = write_edge;
    if (lock) fail("LOCK high after the restart edge");
    if (lock_fall_time < edge_time || lock_fall_time > edge_time + SETTLE_NS)
      fail("LOCK did not fall on the restart edge");
    expect_status(0, 0, expect_code, "the restart");
    expect_lock("the restart", edge_time, LOCK_LIMIT_US);
    if (failed) return;
    if (strobes - strobes_before != 4)
      fail($sformatf("%0d strobes after the restart, expected four", strobes - strobes_before));
    expect_code_now(expect_code, "relock");
    expect_status(1, 0, expect_code, "relock");
    expect_steady("relock");
  endtask

  // The register port runs on REF, so bypass can be cleared only once REF is back. The loss
  // itself must leave the gate's REF branch cleared rather than frozen at REF's last level.
  task automatic run_bypass();
    real away_us, fraction, back;
    if (!$value$plusargs("away_us=%f", away_us)) $fatal(1, "tb_logic: +away_us missing");
    if (!$value$plusargs("return_phase=%f", fraction)) $fatal(1, "tb_logic: +return_phase missing");
    lock_from_reset();
    if (failed) return;
    set_ctrl(CTRL_BYPASS, 1);
    #(500.0);
    expect_clkout(1, 20.0 * ref_period, "in bypass");
    ref_stop(1);
    expect_lor("REF stopped high in bypass");
    if (!out_en || !out_byp) fail("out_en or out_byp dropped by LOR in bypass");
    #(200.0);
    if (clkout) fail("CLKOUT frozen high after REF stopped in bypass");
    ref_return(away_us * 1e3, fraction);
    back = last_ref_rise;
    repeat (16) @(posedge ref_clk);
    expect_clkout(1, 20.0 * ref_period, "in bypass after REF returned");
    set_ctrl(CTRL_BYPASS, 0);
    #(200.0);
    expect_clkout(0, 200.0, "after bypass was cleared");
    expect_lock("REF's return", back, RELOCK_LIMIT_US);
  endtask

  // RUN
  real limit_us, ref_mhz;

  initial begin
    if (!$value$plusargs("name=%s", case_name)) $fatal(1, "tb_logic: +name missing");
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "tb_logic: +scenario missing");
    if (!$value$plusargs("ref_mhz=%f", ref_mhz)) $fatal(1, "tb_logic: +ref_mhz missing");
    if (!$value$plusargs("expect_code=%d", expect_code)) $fatal(1, "tb_logic: +expect_code missing");
    if (!$value$plusargs("limit_us=%f", limit_us)) $fatal(1, "tb_logic: +limit_us missing");
    ref_period = 1e3 / ref_mhz;
    discharge = 0;
    leak = 0.0;
    rst_n = 0;
    reg_we = 0;
    reg_addr = CTRL;
    reg_wdata = 8'h00;

    case (scenario)
      "lock":       run_lock();
      "cal_fail":   run_cal_fail();
      "ref_late":   run_ref_late();
      "ref_pause":  run_ref_pause();
      "ref_stop":   run_ref_stop();
      "long_loss":  run_long_loss();
      "phase_step": run_phase_step();
      "acquire":    run_acquire();
      "override":   run_override();
      "code_ovr":   run_code_ovr();
      "restart":    run_restart();
      "bypass":     run_bypass();
      default:      $fatal(1, "tb_logic: unknown scenario %s", scenario);
    endcase

    if (failed) $display("FAIL %s: %s", case_name, reason);
    else $display("PASS %s", case_name);
    $display("DONE %s", case_name);
    $finish;
  end

  // A case that cannot finish within its simulated time is an error of the bench, not a result.
  initial begin
    #(1.0);
    #(limit_us * 1e3);
    $display("TIMEOUT %s after %0.0f us of simulated time", case_name, limit_us);
    $finish;
  end

endmodule
