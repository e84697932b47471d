// Start-up sequencer, lock detector, reference-loss watchdog and register block of Atrevo.
module atrevo_ctrl #(
  parameter int THERM_BITS    = 15,   // comparators; counts 1..14 are codes
  parameter int DEFAULT_CODE  = 4,    // applied from reset
  parameter int SETTLE_CYCLES = 256,  // 2.93 us at 87.5 MHz
  parameter int STROBE_GAP    = 4,    // REF cycles from one strobe to the next
  parameter int APPLY_CYCLES  = 16,
  parameter int PRESET_CYCLES = 64,
  parameter int LOCK_CYCLES   = 128,
  parameter int LOR_EDGES     = 4     // FB edges without a REF edge
) (
  input  logic                  rst_n,
  input  logic                  ref_clk,
  input  logic                  fb_clk,
  input  logic                  vco8_clk,
  input  logic                  pherr,
  input  logic [THERM_BITS-1:0] therm,
  input  logic                  reg_we,
  input  logic [1:0]            reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0]            reg_wdata,  // bits 6:4 are reserved in every register
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0]            reg_rdata,
  output logic [3:0]            code,
  output logic                  sen,
  output logic                  strobe,
  output logic                  preset,
  output logic                  pfd_en,
  output logic                  pherr_clr,
  output logic                  out_en,
  output logic                  out_byp,
  output logic                  out_rstn,
  output logic                  lock,
  output logic                  lor
);

  localparam int STROBES       = 4;
  localparam int SAMPLE_CYCLES = STROBES * STROBE_GAP;
  localparam int CODE_MAX      = THERM_BITS - 1;
  localparam int COUNT_BITS    = $clog2(THERM_BITS + 1);
  localparam int TIMER_LIMIT   = SETTLE_CYCLES > PRESET_CYCLES ? SETTLE_CYCLES : PRESET_CYCLES;
  localparam int TIMER_BITS    = $clog2((TIMER_LIMIT > SAMPLE_CYCLES ? TIMER_LIMIT : SAMPLE_CYCLES) + 1);
  localparam int LOCK_BITS     = $clog2(LOCK_CYCLES + 1);

  localparam logic [1:0] ADDR_CTRL     = 2'd0;
  localparam logic [1:0] ADDR_CODE_OVR = 2'd1;
  localparam logic [1:0] ADDR_STATUS   = 2'd2;
  localparam logic [1:0] ADDR_THERM    = 2'd3;

  typedef enum logic [2:0] {
    RECOVER, BIAS, SAMPLE, APPLY, PRESET, LOOP
  } state_t;

  // The sensor's bias core also feeds IZTC to the pump and the V2I, so the ring
  // runs only while SEN is high. SEN is therefore held high from reset on.
  assign sen = 1'b1;

  // RESET SYNCHRONIZERS
  // Every domain is reset by an active-high level that RST_N asserts directly
  // and that each domain's own two flops release.
  logic       reset_pin;
  logic [1:0] ref_release;
  logic [1:0] vco8_release;
  logic [1:0] fb_release;
  logic       ref_reset;
  logic       vco8_reset;
  logic       fb_reset;

  assign reset_pin = ~rst_n;

  always_ff @(posedge ref_clk or posedge reset_pin)
    if (reset_pin) ref_release <= '0;
    else           ref_release <= {ref_release[0], 1'b1};

  always_ff @(posedge vco8_clk or posedge reset_pin)
    if (reset_pin) vco8_release <= '0;
    else           vco8_release <= {vco8_release[0], 1'b1};

  always_ff @(posedge fb_clk or posedge reset_pin)
    if (reset_pin) fb_release <= '0;
    else           fb_release <= {fb_release[0], 1'b1};

  assign ref_reset  = reset_pin | ~ref_release[1];
  assign vco8_reset = reset_pin | ~vco8_release[1];
  assign fb_reset   = reset_pin | ~fb_release[1];
  assign out_rstn   = ~ref_reset;

  // REF EDGES ON THE VCO/8 TAP
  logic [2:0] ref_sample;  // two synchronizer stages and the previous level
  logic       ref_edge;

  always_ff @(posedge vco8_clk or posedge vco8_reset)
    if (vco8_reset) begin
      ref_sample <= '0;
      ref_edge   <= 1'b0;
    end else begin
      ref_sample <= {ref_sample[1:0], ref_clk};
      ref_edge   <= ref_sample[1] & ~ref_sample[2];
    end

  // FB EDGE COUNT SINCE THE LAST REF EDGE
  // The count is a shift register cleared by the REF edge pulse. When the clear
  // releases near an FB edge only the first stage can change, and it has a whole
  // FB period to settle before the next stage takes it.
  logic [LOR_EDGES-1:0] fb_count;
  logic                 watch_clear;

  assign watch_clear = fb_reset | ref_edge;

  always_ff @(posedge fb_clk or posedge watch_clear)
    if (watch_clear) fb_count <= '0;
    else             fb_count <= {fb_count[LOR_EDGES-2:0], 1'b1};

  assign lor = fb_count[LOR_EDGES-1];

  // LOSS HELD IN THE REF DOMAIN
  // ref_lost is set by LOR without a REF edge and holds PRESET, the PFD enable,
  // LOCK and the lock counter. It is cleared only in RECOVER once both LOR
  // synchronizer stages read low, so that LOR cannot fall near the clearing edge.
  // It is an asynchronous clear and also the input of its own synchronizer,
  // which the lint reports as a mixed use.
  /* verilator lint_off SYNCASYNCNET */
  logic       ref_lost;
  /* verilator lint_on SYNCASYNCNET */
  logic       lost_force;
  logic [1:0] lost_sync;
  logic [1:0] lor_sync;
  logic       lost_seen;
  logic       lost_release;

  assign lost_force = lor | ref_reset;

  always_ff @(posedge ref_clk or posedge lost_force)
    if (lost_force)        ref_lost <= 1'b1;
    else if (lost_release) ref_lost <= 1'b0;

  always_ff @(posedge ref_clk or posedge ref_reset)
    if (ref_reset) begin
      lost_sync <= '1;
      lor_sync  <= '1;
    end else begin
      lost_sync <= {lost_sync[0], ref_lost};
      lor_sync  <= {lor_sync[0], lor};
    end

  assign lost_seen = lost_sync[1];

  // REF DOMAIN STATE
  state_t                state;
  state_t                state_next;
  logic [TIMER_BITS-1:0] timer;
  logic [TIMER_BITS-1:0] elapsed;
  logic                  timer_restart;
  logic                  strobe_reg;
  logic                  preset_reg;
  logic                  pfd_en_reg;
  logic                  out_en_reg;
  logic                  out_byp_reg;
  logic                  override;
  logic [3:0]            code_override;
  logic [1:0]            therm_page;
  logic                  lor_seen;
  logic [3:0]            cal_code;
  logic [THERM_BITS-1:0] therm_voted;
  logic                  cal_done;
  logic                  cal_fail;
  logic [3:0]            code_reg;
  logic                  code_pending;

  logic                  write_ctrl;
  logic                  write_code;
  logic                  write_status;
  logic                  write_therm;
  logic                  restart;
  logic                  override_next;
  logic [3:0]            code_override_next;
  logic [3:0]            cal_code_next;
  logic [3:0]            applied_next;
  logic [3:0]            code_next;
  logic                  code_write;
  logic                  sample_done;

  logic [THERM_BITS-1:0][1:0] zeros;  // zero decisions of each bit
  logic [THERM_BITS-1:0] voted;
  logic [COUNT_BITS-1:0] ones;
  logic                  monotonic;
  logic [3:0]            measured;
  logic                  measure_fail;
  logic                  vote_now;
  logic                  strobe_now;

  // DETECTOR VOTE
  // Each bit counts its zero decisions up to two. A bit is one when at most one
  // of the four decisions was zero, so a tie of two against two gives zero.
  always_comb begin
    ones = '0;
    for (int i = 0; i < THERM_BITS; i++) begin
      voted[i] = zeros[i] != 2'd2;
      ones = ones + COUNT_BITS'(voted[i]);
    end
  end

  assign monotonic = (voted & (voted + 1'b1)) == '0;

  always_comb begin
    if (ones == '0) begin
      measured     = 4'd1;
      measure_fail = 1'b1;
    end else if (ones == COUNT_BITS'(THERM_BITS)) begin
      measured     = 4'(CODE_MAX);
      measure_fail = 1'b1;
    end else begin
      measured     = 4'(ones);
      measure_fail = !monotonic;
    end
  end

  assign vote_now   = state == SAMPLE && elapsed % TIMER_BITS'(STROBE_GAP) == TIMER_BITS'(STROBE_GAP - 1);
  assign strobe_now = state_next == SAMPLE && (state != SAMPLE || elapsed % TIMER_BITS'(STROBE_GAP) == '0);

  // REGISTER WRITES
  function automatic logic [3:0] limit_code(input logic [3:0] value);
    if (value == 4'd0)             limit_code = 4'd1;
    else if (value > 4'(CODE_MAX)) limit_code = 4'(CODE_MAX);
    else                           limit_code = value;
  endfunction

  assign write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
  assign write_code   = reg_we && reg_addr == ADDR_CODE_OVR;
  assign write_status = reg_we && reg_addr == ADDR_STATUS;
  assign write_therm  = reg_we && reg_addr == ADDR_THERM;
  assign restart      = write_ctrl && reg_wdata[3];

  assign override_next      = write_ctrl ? reg_wdata[2] : override;
  assign code_override_next = write_code ? reg_wdata[3:0] : code_override;
  assign cal_code_next      = sample_done ? measured : cal_code;
  assign applied_next       = override_next ? limit_code(code_override_next) : cal_code_next;

  // The comparison is with the code that this edge applies, so a second write
  // that undoes a pending change is not missed.
  always_comb
    if (sample_done)       code_next = applied_next;
    else if (code_pending) code_next = override ? limit_code(code_override) : cal_code;
    else                   code_next = code_reg;

  assign code_write = (write_ctrl || write_code) && applied_next != code_next;

  // SEQUENCE
  assign elapsed     = timer + 1'b1;
  assign sample_done = state == SAMPLE && elapsed == TIMER_BITS'(SAMPLE_CYCLES);

  always_comb begin
    state_next = state;
    case (state)
      RECOVER: if (!lost_seen) begin
        if (cal_done && !restart) state_next = PRESET;
        else                      state_next = BIAS;
      end
      BIAS:    if (elapsed == TIMER_BITS'(SETTLE_CYCLES)) state_next = SAMPLE;
      SAMPLE:  if (sample_done) state_next = APPLY;
      APPLY:   if (elapsed == TIMER_BITS'(APPLY_CYCLES)) state_next = PRESET;
      PRESET:  if (elapsed == TIMER_BITS'(PRESET_CYCLES)) state_next = LOOP;
      default: ;
    endcase

    if (code_write && (state == APPLY || state == PRESET || state == LOOP)) state_next = PRESET;
    if (restart && state != RECOVER) state_next = BIAS;
    if (lost_seen && state != RECOVER) state_next = RECOVER;
  end

  assign lost_release  = state == RECOVER && !lor_sync[0] && !lor_sync[1];
  assign timer_restart = state_next != state || restart || (code_pending && state == PRESET);

  // SEQUENCE REGISTERS
  always_ff @(posedge ref_clk or posedge ref_reset)
    if (ref_reset) begin
      state        <= RECOVER;
      timer        <= '0;
      strobe_reg   <= 1'b0;
      preset_reg   <= 1'b1;
      pfd_en_reg   <= 1'b0;
      code_reg     <= 4'(DEFAULT_CODE);
      code_pending <= 1'b0;
      cal_code     <= 4'(DEFAULT_CODE);
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
      therm_voted  <= '0;
      for (int i = 0; i < THERM_BITS; i++) zeros[i] <= '0;
    end else begin
      state      <= state_next;
      timer      <= timer_restart ? '0 : elapsed;
      strobe_reg <= strobe_now;
      preset_reg <= state_next != LOOP;
      pfd_en_reg <= state_next == LOOP;

      if (state_next == SAMPLE && state != SAMPLE)
        for (int i = 0; i < THERM_BITS; i++) zeros[i] <= '0;
      else if (vote_now)
        for (int i = 0; i < THERM_BITS; i++)
          if (!therm[i] && zeros[i] != 2'd2) zeros[i] <= zeros[i] + 1'b1;

      code_pending <= code_write;
      code_reg     <= code_next;
      cal_code     <= cal_code_next;
      if (sample_done) therm_voted <= voted;
      if (restart) begin
        cal_done <= 1'b0;
        cal_fail <= 1'b0;
      end else if (sample_done) begin
        cal_done <= 1'b1;
        cal_fail <= measure_fail;
      end
    end

  // LOCK DETECT
  // PHERR is sampled on the falling REF edge, which leaves half a period for the
  // sample to settle before the rising edge uses it. The flag is cleared only on
  // entry to loop close and after each set flag, because a clear in every cycle
  // would have to end at a REF edge, where it races the flag of an early FB.
  logic                 pherr_seen;
  logic                 clear_reg;
  logic                 lock_reg;
  logic [LOCK_BITS-1:0] lock_count;
  logic                 in_loop;

  always_ff @(negedge ref_clk or posedge ref_reset)
    if (ref_reset) pherr_seen <= 1'b0;
    else           pherr_seen <= pherr;

  assign in_loop = state == LOOP && state_next == LOOP;

  always_ff @(posedge ref_clk or posedge ref_lost)
    if (ref_lost) begin
      clear_reg  <= 1'b1;
      lock_reg   <= 1'b0;
      lock_count <= '0;
    end else begin
      if (state_next != LOOP) clear_reg <= 1'b1;
      else if (!in_loop)      clear_reg <= 1'b0;
      else                    clear_reg <= !clear_reg && pherr_seen;

      if (!in_loop || clear_reg || pherr_seen) begin
        lock_reg   <= 1'b0;
        lock_count <= '0;
      end else begin
        if (lock_count != LOCK_BITS'(LOCK_CYCLES)) lock_count <= lock_count + 1'b1;
        lock_reg <= lock_count >= LOCK_BITS'(LOCK_CYCLES - 1);
      end
    end

  // REGISTER BLOCK
  logic [15:0] therm_wide;
  logic [15:0] therm_live;
  logic [7:0]  therm_byte;
  logic [7:0]  read_data;

  assign therm_wide = 16'(therm_voted);
  assign therm_live = 16'(therm);

  assign therm_byte = therm_page[1] ? (therm_page[0] ? therm_live[15:8] : therm_live[7:0])
                                    : (therm_page[0] ? therm_wide[15:8] : therm_wide[7:0]);

  always_comb
    case (reg_addr)
      ADDR_CTRL:     read_data = {5'b0, override, out_byp_reg, out_en_reg};
      ADDR_CODE_OVR: read_data = {4'b0, code_override};
      ADDR_STATUS:   read_data = {lor_seen, lock_reg, cal_fail, cal_done, cal_code};
      default:       read_data = therm_byte;
    endcase

  always_ff @(posedge ref_clk or posedge ref_reset)
    if (ref_reset) begin
      out_en_reg    <= 1'b0;
      out_byp_reg   <= 1'b0;
      override      <= 1'b0;
      code_override <= 4'(DEFAULT_CODE);
      therm_page    <= '0;
      lor_seen      <= 1'b0;
      reg_rdata     <= '0;
    end else begin
      reg_rdata     <= read_data;
      override      <= override_next;
      code_override <= code_override_next;
      if (write_ctrl) begin
        out_en_reg  <= reg_wdata[0];
        out_byp_reg <= reg_wdata[1];
      end
      if (write_therm) therm_page <= reg_wdata[1:0];
      if (lost_seen && state != RECOVER) lor_seen <= 1'b1;
      else if (write_status && reg_wdata[7]) lor_seen <= 1'b0;
    end

  // OUTPUTS
  assign code      = code_reg;
  assign strobe    = strobe_reg;
  assign preset    = preset_reg | ref_lost;
  assign pfd_en    = pfd_en_reg & ~ref_lost;
  assign pherr_clr = clear_reg;
  assign lock      = lock_reg;
  assign out_en    = out_en_reg & (out_byp_reg | ~ref_lost);
  assign out_byp   = out_byp_reg;

`ifndef SYNTHESIS
  // PARAMETER CHECKS
  initial begin
    if (THERM_BITS < 3 || THERM_BITS > 16) $fatal(1, "atrevo_ctrl: THERM_BITS %0d outside 3..16", THERM_BITS);
    if (DEFAULT_CODE < 1 || DEFAULT_CODE > CODE_MAX) $fatal(1, "atrevo_ctrl: DEFAULT_CODE %0d is not a code", DEFAULT_CODE);
    if (STROBE_GAP < 2) $fatal(1, "atrevo_ctrl: STROBE_GAP %0d leaves no low time between strobes", STROBE_GAP);
    if (LOR_EDGES < 2) $fatal(1, "atrevo_ctrl: LOR_EDGES %0d below 2", LOR_EDGES);
    if (SETTLE_CYCLES < 1 || APPLY_CYCLES < 1 || PRESET_CYCLES < 1 || LOCK_CYCLES < 1)
      $fatal(1, "atrevo_ctrl: a sequence length is below one cycle");
  end

  // ASSERTIONS
  logic [3:0] code_last;
  logic       lock_last;

  always @(posedge ref_clk or posedge ref_reset)
    if (ref_reset) begin
      code_last <= 4'(DEFAULT_CODE);
      lock_last <= 1'b0;
    end else if (!ref_reset) begin  // skips an unknown reset
      if (code != code_last && (lock_last || lock))
        $error("atrevo_ctrl: code changed from %0d to %0d while LOCK was high", code_last, code);
      if (lock && (state != LOOP || !pfd_en || preset))
        $error("atrevo_ctrl: LOCK high outside loop close");
      if (code == 4'd0 || code > 4'(CODE_MAX))
        $error("atrevo_ctrl: code %0d is not a valid code", code);
      if (strobe && state != SAMPLE)
        $error("atrevo_ctrl: STROBE high outside detector sample");
      if (state != LOOP && (!preset || pfd_en || !pherr_clr))
        $error("atrevo_ctrl: loop not held open outside loop close");
      if (cal_fail && !cal_done)
        $error("atrevo_ctrl: cal_fail without cal_done");
      code_last <= code;
      lock_last <= lock;
    end

  // LOR acts without REF, so it is checked half an FB period after each FB edge.
  always @(negedge fb_clk or posedge fb_reset)
    if (fb_reset) begin
    end else if (lor && (lock || !preset || pfd_en || (out_en && !out_byp)))
      $error("atrevo_ctrl: LOR high with LOCK, PFD enable or output on, or with PRESET low");
`endif

endmodule
