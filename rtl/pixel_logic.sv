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

  // Trim thermometer
  always_comb
    for (int i = 0; i < 31; i++)
      TUNE[i] = (TRIM > i);

  // Frame state
  logic reset_n;
  logic enable_q;
  logic enable_prior;
  logic frame_first, frame_last, frame_live;
  logic waiting;
  logic hit_kept;

  // Frame enable, and its copy one edge later. They are registered on CLKF
  // itself, with the PH sample, because they must see every edge.
  always_ff @(posedge CLKF or negedge reset_n)
    if (!reset_n) begin
      enable_q     <= 1'b0;
      enable_prior <= 1'b0;
    end else begin
      enable_q     <= EN;
      enable_prior <= enable_q;
    end

  // Cycle after t = 0, cycle after EN_q falls, and the frame with that last cycle
  assign frame_first = enable_q & ~enable_prior;
  assign frame_last  = ~enable_q & enable_prior;
  assign frame_live  = enable_q | enable_prior;

  // waiting is low from the capture to the edge after the frame ends. HIT
  // follows it while EN_q is high and hit_kept after the frame, and the two
  // are equal as EN_q falls, so HIT holds through the frame-off time and
  // clears at the next t = 0.
  assign ARM = enable_q & waiting;
  assign HIT = enable_q ? ~waiting : hit_kept;

  // Sampler clock. It runs while the frame is off, so the samplers flush,
  // stops while the frame is armed and waiting, starts at the STOP and stops
  // again after the capture until the frame ends. STOP is asynchronous to
  // CLKF: the fine TDC delays the STOP's rising edge ahead of its line by more
  // than the gate's worst late pulse, so a pulse released from inside the
  // gate's setup window always finds tap 1 low. A2 takes waiting instead of
  // ARM, which gives the same enable (B1_N already covers EN_q low) one gate
  // sooner after the capture.
  logic sampler_enable;

  sky130_fd_sc_hd__a21bo_1 sampler_enable_gate (
    .A1   (STOP),
    .A2   (waiting),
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

  // Capture clocks. Each is CLKF through one gate of its own. The sample and
  // flag gates run at every edge from the STOP to the capture, the same edges
  // as SCLK, and once more after the frame ends to clear the frame's state.
  // The flag gate also runs at the edge after t = 0. The bank and capture gates
  // take CLKF 0.57 ns later (slow corner), which gives the banks and the
  // capture decision that much more time.
  logic sample_enable, flag_enable;
  logic frame_edge;
  logic clkf_late;
  logic capture;
  logic sample_clock, flag_clock, bank_copy_clock, capture_clock;

  assign frame_edge = frame_first | frame_last;

  sky130_fd_sc_hd__a21o_1 sample_enable_gate (
    .A1 (STOP),
    .A2 (waiting),
    .B1 (frame_last),
    .X  (sample_enable)
  );

  sky130_fd_sc_hd__a21o_1 flag_enable_gate (
    .A1 (STOP),
    .A2 (waiting),
    .B1 (frame_edge),
    .X  (flag_enable)
  );

  sky130_fd_sc_hd__clkdlybuf4s25_1 clkf_delay (.A(CLKF), .X(clkf_late));

  sky130_fd_sc_hd__dlclkp_2 sample_gate (
    .CLK  (CLKF),
    .GATE (sample_enable),
    .GCLK (sample_clock)
  );

  sky130_fd_sc_hd__dlclkp_1 flag_gate (
    .CLK  (CLKF),
    .GATE (flag_enable),
    .GCLK (flag_clock)
  );

  sky130_fd_sc_hd__dlclkp_2 bank_copy_gate (
    .CLK  (clkf_late),
    .GATE (sample_enable),
    .GCLK (bank_copy_clock)
  );

  sky130_fd_sc_hd__dlclkp_2 capture_gate (
    .CLK  (clkf_late),
    .GATE (capture),
    .GCLK (capture_clock)
  );

  // CLKC phase, sampled halfway between CLKC edges
  logic clkc_sample;

  always_ff @(negedge CLKF)
    clkc_sample <= CLKC;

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

  sky130_fd_sc_hd__dlclkp_2 bank_a_gate (
    .CLK  (clkf_n),
    .GATE (enable_a),
    .GCLK (clock_a)
  );

  sky130_fd_sc_hd__dlclkp_2 bank_b_gate (
    .CLK  (clkf_n),
    .GATE (enable_b),
    .GCLK (clock_b)
  );

  // Kit latches with reset, instantiated so the reset stays off the data path
  for (genvar i = 0; i < 14; i++) begin : bank
    sky130_fd_sc_hd__dlrtp_1 latch_a (
      .D       (next_a[i]),
      .GATE    (clock_a),
      .RESET_B (frame_live),
      .Q       (bank_a[i])
    );

    sky130_fd_sc_hd__dlrtp_1 latch_b (
      .D       (next_b[i]),
      .GATE    (clock_b),
      .RESET_B (frame_live),
      .Q       (bank_b[i])
    );
  end

  // First stage. At every edge from the STOP on it takes the samplers' Q, the
  // PH sample and both banks. A sample counts only if the first stage already
  // ran at the edge before in this frame, so the sample was taken by an SCLK
  // edge after t = 0 and a sample left in the samplers never captures.
  logic [10:1] sample_q;
  logic        sample_phase;
  logic [13:0] sample_a, sample_b;
  logic        sampled, sample_valid;

  always_ff @(posedge sample_clock) begin
    sample_q     <= Q;
    sample_phase <= clkc_sample;
  end

  always_ff @(posedge sample_clock or negedge RST_N)
    if (!RST_N) begin
      sampled      <= 1'b0;
      sample_valid <= 1'b0;
    end else begin
      sampled      <= ~frame_last;
      sample_valid <= sampled & ~frame_last;
    end

  always_ff @(posedge bank_copy_clock) begin
    sample_a <= bank_a;
    sample_b <= bank_b;
  end

  // Capture decision, a whole cycle after the first stage takes the sample.
  // It may still come at the edge after the frame ends, for a sample taken at
  // the frame's second-last edge. The banks freeze from the first bank opening
  // after the first stage took them, which saves their power to the frame end.
  assign freeze  = sample_q[1] & sample_valid;
  assign capture = freeze & waiting & frame_live;

  // Second stage. A mux on waiting holds it after the capture, so a late
  // close of the capture gate can never take a second capture.
  always_ff @(posedge capture_clock or negedge RST_N)
    if (!RST_N) begin
      QCAP <= '0;
      PH   <= 1'b0;
      A    <= SEED;
      B    <= SEED;
    end else if (waiting) begin
      QCAP <= sample_q;
      PH   <= sample_phase;
      A    <= sample_a;
      B    <= sample_b;
    end

  // Hit flags
  always_ff @(posedge flag_clock or negedge RST_N)
    if (!RST_N) begin
      waiting  <= 1'b1;
      hit_kept <= 1'b0;
    end else begin
      waiting  <= ~enable_q | (waiting & ~freeze);
      hit_kept <= ~waiting | (freeze & frame_live);
    end

endmodule
