// Pixel logic
module pixel_logic (
  input  logic        CLKF,
  input  logic        CLKC,
  input  logic        EN,
  input  logic        RST_N,
  input  logic [4:0]  TRIM,
  input  logic [10:1] Q,
  input  logic        STOP,
  output logic [30:0] TUNE,
  output logic        ARM,
  output logic        SCLK,
  output logic [13:0] A,
  output logic [13:0] B,
  output logic        PH,
  output logic [10:1] QCAP,
  output logic        HIT
);

  // The bank latches reset to zero, so the seed must stay zero
  localparam logic [13:0] SEED = 14'd0;

  // XNOR feedback on taps 14, 13, 12 and 2, so the all-zero seed is a valid state
  function automatic logic [13:0] lfsr_next(input logic [13:0] state);
    return {state[12:0], ~(state[13] ^ state[12] ^ state[11] ^ state[1])};
  endfunction

  // Trim thermometer. TUNE[15] is TRIM[4] itself, so it takes a buffer to keep
  // the two ports on nets of their own.
  logic [30:0] thermometer;

  always_comb
    for (int i = 0; i < 31; i++)
      thermometer[i] = (TRIM > i);

  assign TUNE[30:16] = thermometer[30:16];
  assign TUNE[14:0]  = thermometer[14:0];

  sky130_fd_sc_hd__buf_2 tune_buffer (.A(thermometer[15]), .X(TUNE[15]));

  // Frame state
  logic reset_n;
  logic enable_q;
  logic enable_prior;
  logic frame_live;
  logic waiting;
  logic hit_kept;

  // Frame enable, and its copy one edge later. They are registered on CLKF
  // itself, because they must see every edge.
  always_ff @(posedge CLKF or negedge reset_n)
    if (!reset_n) begin
      enable_q     <= 1'b0;
      enable_prior <= 1'b0;
    end else begin
      enable_q     <= EN;
      enable_prior <= enable_q;
    end

  // The frame with the edge after EN_q falls
  assign frame_live = enable_q | enable_prior;

  // waiting is low from the capture until hit_kept has taken the hit after
  // the frame, and hit_kept then holds HIT until the next t = 0. waiting and
  // the first stage's flags have no asynchronous reset, because a reset flop
  // is too slow at the slow corner: their gates run while the frame is off,
  // and so in reset, and clear them through their inputs. reset_n keeps HIT
  // known until then.
  assign ARM = enable_q & waiting;
  assign HIT = (~waiting & reset_n) | (hit_kept & ~enable_q);

  // Sampler clock. It runs while the frame is off, so the samplers flush,
  // stops while the frame is armed and waiting, starts at the STOP and stops
  // again after the capture until the frame ends. STOP is asynchronous to
  // CLKF: the fine TDC delays the STOP's rising edge ahead of its line by more
  // than the gate's worst late pulse, so a pulse released from inside the
  // gate's setup window always finds tap 1 low. A2 takes a copy of waiting
  // instead of ARM, which gives the same enable (B1_N already covers EN_q low)
  // one gate sooner after the capture, and keeps other loads off the kept pair.
  logic sampler_enable;
  logic sampler_run;

  sky130_fd_sc_hd__a21bo_1 sampler_enable_gate (
    .A1   (STOP),
    .A2   (sampler_run),
    .B1_N (enable_q),
    .X    (sampler_enable)
  );

  sky130_fd_sc_hd__dlclkp_2 sampler_gate (
    .CLK  (CLKF),
    .GATE (sampler_enable),
    .GCLK (SCLK)
  );

  // Reset synchronizer. SCLK runs while the frame is off, and so in reset.
  logic [1:0] reset_sync;

  always_ff @(posedge SCLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Late clock. The bank copy and capture gates and their delay buffer need
  // CLKF only from the STOP on, and at the edge after EN_q falls for a capture
  // there, so one gate stops all their clock pins while the frame waits. STOP
  // reaches it as it reaches the sampler gate.
  logic frame_clock_enable;
  logic clkf_frame;

  sky130_fd_sc_hd__nand2b_1 frame_enable_gate (
    .A_N (STOP),
    .B   (enable_q),
    .Y   (frame_clock_enable)
  );

  sky130_fd_sc_hd__dlclkp_4 frame_gate (
    .CLK  (CLKF),
    .GATE (frame_clock_enable),
    .GCLK (clkf_frame)
  );

  // Capture clocks. Each is a clock through one gate of its own, driving at
  // most 7 registers straight from the gate, and at most 11 for QCAP and PH.
  // The sample gate runs on CLKF at every edge from the STOP to the capture,
  // the same edges as SCLK, and while the frame is off. The flag gate runs on
  // CLKF at the same edges and also at the edge after t = 0. The bank copy
  // gates run with the sample gate in the frame, from the late clock 0.56 ns
  // later (slow corner), which gives the banks that much more time. The
  // capture gates run at the capture edge, for QCAP and PH from the late clock
  // itself and for A and B from its delayed copy.
  logic sample_enable, bank_copy_enable, flag_enable;
  logic frame_off, frame_starting;
  logic clkf_late;
  logic capture;
  logic [1:0] sample_clock;
  logic flag_clock;
  logic [1:0] bank_copy_clock_a, bank_copy_clock_b;
  logic capture_clock_q;
  logic [1:0] capture_clock_a, capture_clock_b;

  // Gate enables
  assign frame_off      = ~enable_q;
  assign frame_starting = ~(enable_q & enable_prior);

  sky130_fd_sc_hd__a21o_1 sample_enable_gate (
    .A1 (STOP),
    .A2 (waiting),
    .B1 (frame_off),
    .X  (sample_enable)
  );

  sky130_fd_sc_hd__and2_1 bank_copy_enable_gate (
    .A (STOP),
    .B (waiting),
    .X (bank_copy_enable)
  );

  sky130_fd_sc_hd__a21o_1 flag_enable_gate (
    .A1 (STOP),
    .A2 (waiting),
    .B1 (frame_starting),
    .X  (flag_enable)
  );

  sky130_fd_sc_hd__clkdlybuf4s25_2 clkf_delay (.A(clkf_frame), .X(clkf_late));

  sky130_fd_sc_hd__dlclkp_4 sample_gate_0 (
    .CLK  (CLKF),
    .GATE (sample_enable),
    .GCLK (sample_clock[0])
  );

  sky130_fd_sc_hd__dlclkp_4 sample_gate_1 (
    .CLK  (CLKF),
    .GATE (sample_enable),
    .GCLK (sample_clock[1])
  );

  sky130_fd_sc_hd__dlclkp_2 flag_gate (
    .CLK  (CLKF),
    .GATE (flag_enable),
    .GCLK (flag_clock)
  );

  sky130_fd_sc_hd__dlclkp_4 capture_gate_q (
    .CLK  (clkf_frame),
    .GATE (capture),
    .GCLK (capture_clock_q)
  );

  // Bank copy and bank capture gates, one for each half of a bank
  for (genvar half = 0; half < 2; half++) begin : late
    sky130_fd_sc_hd__dlclkp_4 bank_copy_gate_a (
      .CLK  (clkf_late),
      .GATE (bank_copy_enable),
      .GCLK (bank_copy_clock_a[half])
    );

    sky130_fd_sc_hd__dlclkp_4 bank_copy_gate_b (
      .CLK  (clkf_late),
      .GATE (bank_copy_enable),
      .GCLK (bank_copy_clock_b[half])
    );

    sky130_fd_sc_hd__dlclkp_4 capture_gate_a (
      .CLK  (clkf_late),
      .GATE (capture),
      .GCLK (capture_clock_a[half])
    );

    sky130_fd_sc_hd__dlclkp_4 capture_gate_b (
      .CLK  (clkf_late),
      .GATE (capture),
      .GCLK (capture_clock_b[half])
    );
  end

  // Dual-edge counter banks. Bank A takes f(B) while CLKC is high and bank B
  // takes f(A) while CLKC is low. Each bank opens on the CLKF falling edge
  // inside its CLKC phase, 1 ns from any CLKC or CLKF rising edge, so neither
  // the first stage nor CLKC's skew races a bank. The banks count from t = 0
  // to the edge after the frame ends and are held at the seed otherwise.
  logic [13:0] bank_a, bank_b;
  logic [13:0] next_a, next_b;
  logic        freeze;
  logic        enable_a, enable_b;
  logic        clkf_n, clock_a, clock_b;

  assign next_a = lfsr_next(bank_b);
  assign next_b = lfsr_next(bank_a);

  sky130_fd_sc_hd__and2b_1 bank_a_enable (.A_N(freeze), .B(CLKC), .X(enable_a));
  sky130_fd_sc_hd__nor2_1  bank_b_enable (.A(freeze), .B(CLKC), .Y(enable_b));

  sky130_fd_sc_hd__clkinv_2 clkf_inverter (.A(CLKF), .Y(clkf_n));

  sky130_fd_sc_hd__dlclkp_4 bank_a_gate (
    .CLK  (clkf_n),
    .GATE (enable_a),
    .GCLK (clock_a)
  );

  sky130_fd_sc_hd__dlclkp_4 bank_b_gate (
    .CLK  (clkf_n),
    .GATE (enable_b),
    .GCLK (clock_b)
  );

  // Drive the bank resets, one buffer a bank
  logic reset_bank_a, reset_bank_b;

  sky130_fd_sc_hd__buf_4 bank_a_reset (.A(frame_live), .X(reset_bank_a));
  sky130_fd_sc_hd__buf_4 bank_b_reset (.A(frame_live), .X(reset_bank_b));

  // Kit latches with reset, instantiated so the reset stays off the data path
  for (genvar i = 0; i < 14; i++) begin : bank
    sky130_fd_sc_hd__dlrtp_1 latch_a (
      .D       (next_a[i]),
      .GATE    (clock_a),
      .RESET_B (reset_bank_a),
      .Q       (bank_a[i])
    );

    sky130_fd_sc_hd__dlrtp_1 latch_b (
      .D       (next_b[i]),
      .GATE    (clock_b),
      .RESET_B (reset_bank_b),
      .Q       (bank_b[i])
    );
  end

  // First stage. At every edge from the STOP on it takes the samplers' Q and
  // both banks, and the CLKC phase half a period later. A sample counts only if the first stage already
  // ran at the edge before in this frame, so the sample was taken by an SCLK
  // edge after t = 0 and a sample left in the samplers never captures.
  logic [10:1] sample_q;
  logic        sample_phase;
  logic [13:0] sample_a, sample_b;
  logic        sampled, sample_valid;

  always_ff @(posedge sample_clock[0]) begin
    sample_q[6:1] <= Q[6:1];
    sampled       <= enable_q;
  end

  always_ff @(posedge sample_clock[1]) begin
    sample_q[10:7] <= Q[10:7];
    sample_valid   <= sampled & enable_q;
  end

  // CLKC phase, sampled halfway between CLKC edges. The first stage takes it
  // at the falling edge after each of its edges, where CLKC has the opposite
  // level to the half period before the edge, so it keeps the inverse. The
  // capture reads it a whole period later.
  always_ff @(negedge sample_clock[1])
    sample_phase <= ~CLKC;

  for (genvar half = 0; half < 2; half++) begin : copy
    always_ff @(posedge bank_copy_clock_a[half])
      sample_a[7*half +: 7] <= bank_a[7*half +: 7];

    always_ff @(posedge bank_copy_clock_b[half])
      sample_b[7*half +: 7] <= bank_b[7*half +: 7];
  end

  // Capture decision, a whole cycle after the first stage takes the sample.
  // It may still come at the edge after the frame ends, for a sample taken at
  // the frame's second-last edge. The banks freeze from the first bank opening
  // after the first stage took them, which saves their power to the frame end.
  // The decision gate is instantiated so that its late inputs stay one gate
  // from the capture gates.
  assign freeze = sample_q[1] & sample_valid;

  sky130_fd_sc_hd__and3_2 capture_gate_enable (
    .A (sample_q[1]),
    .B (sample_valid),
    .C (waiting),
    .X (capture)
  );

  // Second stage. It takes the first stage only at the capture edge: waiting
  // falls after that edge and closes the capture gates a whole cycle before
  // the next one, a path that is timed like any other, so no data-side hold
  // is needed, and its multiplexers would not fit the cycle at the slow corner.
  always_ff @(posedge capture_clock_q or negedge RST_N)
    if (!RST_N) begin
      QCAP <= '0;
      PH   <= 1'b0;
    end else begin
      QCAP <= sample_q;
      PH   <= sample_phase;
    end

  for (genvar half = 0; half < 2; half++) begin : hold
    always_ff @(posedge capture_clock_a[half] or negedge RST_N)
      if (!RST_N) A[7*half +: 7] <= SEED[7*half +: 7];
      else        A[7*half +: 7] <= sample_a[7*half +: 7];

    always_ff @(posedge capture_clock_b[half] or negedge RST_N)
      if (!RST_N) B[7*half +: 7] <= SEED[7*half +: 7];
      else        B[7*half +: 7] <= sample_b[7*half +: 7];
  end

  // Hit flags. hit_kept takes the hit at the first edges after the frame and
  // clears at the edge after t = 0, and waiting rises only once hit_kept has
  // the hit, so HIT does not glitch. hit_kept drives HIT while EN_q is low, so
  // it resets at once.
  logic waiting_next;

  assign waiting_next = (waiting & ~freeze) | (~enable_prior & hit_kept) | ~reset_n;

  always_ff @(posedge flag_clock)
    waiting <= waiting_next;

  sky130_fd_sc_hd__dfxtp_1 sampler_run_flop (
    .CLK (flag_clock),
    .D   (waiting_next),
    .Q   (sampler_run)
  );

  always_ff @(posedge flag_clock or negedge RST_N)
    if (!RST_N) hit_kept <= 1'b0;
    else        hit_kept <= ~enable_q & (~waiting | hit_kept);

endmodule
