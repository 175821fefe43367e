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
  logic enable_late;
  logic armed_q;
  logic capture;

  // Frame enable. EN_q and its copy for the bank gates are the only registers
  // on CLKF rising edges, because t = 0 is the edge at which EN_q rises.
  always_ff @(posedge CLKF or negedge reset_n)
    if (!reset_n) enable_q <= 1'b0;
    else          enable_q <= EN;

  assign ARM = enable_q & ~HIT;

  // Sampler clock. It runs while the frame is off, so the samplers flush,
  // stops while the frame is armed and waiting, starts at the STOP and stops
  // again at the capture until the frame ends. STOP is asynchronous to CLKF:
  // the fine TDC delays the STOP's rising edge ahead of its line by more than
  // the gate's worst late pulse, so a pulse released from inside the gate's
  // setup window always finds tap 1 low.
  logic sampler_enable;
  logic sampler_run;

  sky130_fd_sc_hd__a21bo_1 sampler_enable_gate (
    .A1   (STOP),
    .A2   (sampler_run),
    .B1_N (enable_q),
    .X    (sampler_enable)
  );

  sky130_fd_sc_hd__dlclkp_4 sampler_gate (
    .CLK  (CLKF),
    .GATE (sampler_enable),
    .GCLK (SCLK)
  );

  // Everything that reads the samplers runs on SCLK, so the capture has the
  // whole period less the samplers' clock to Q, and it draws no clock power
  // while the frame waits for a STOP.

  // Reset synchronizer. SCLK runs while the frame is off, and so in reset.
  logic [1:0] reset_sync;

  always_ff @(posedge SCLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // A sample counts only if ARM was already high at the SCLK edge that took
  // it, so a sample left in the samplers never captures.
  always_ff @(posedge SCLK or negedge reset_n)
    if (!reset_n) armed_q <= 1'b0;
    else          armed_q <= ARM;

  assign capture = ARM & armed_q & Q[1];

  // Capture at e2. SCLK stops after the capture, so the last SCLK edge of the
  // frame is e2, and the capture banks take every SCLK edge while armed. The
  // sample bank with HIT also takes the edge at t = 0, so that HIT clears as
  // the next frame starts. The capture banks reset straight from RST_N,
  // because their clocks stay gated off from reset until the first frame.
  logic frame_start;
  logic sample_enable;
  logic sample_clock, capture_clock;

  assign frame_start   = EN & ~enable_q;
  assign sample_enable = ARM | frame_start;

  sky130_fd_sc_hd__dlclkp_2 sample_gate (
    .CLK  (SCLK),
    .GATE (sample_enable),
    .GCLK (sample_clock)
  );

  sky130_fd_sc_hd__dlclkp_2 capture_gate (
    .CLK  (SCLK),
    .GATE (ARM),
    .GCLK (capture_clock)
  );

  // HIT holds after the frame for the readout and clears as the next frame
  // starts. A capture and the frame start never meet, because ARM is low
  // while the frame is off.
  always_ff @(posedge sample_clock or negedge RST_N)
    if (!RST_N) HIT <= 1'b0;
    else        HIT <= capture | (HIT & ~frame_start);

  // Keep the banks out of reset until the first SCLK edge after EN_q falls,
  // so that a capture at the last edge of the frame still sees them
  always_ff @(posedge SCLK or negedge reset_n)
    if (!reset_n) enable_late <= 1'b0;
    else          enable_late <= enable_q;

  // CLKC phase, sampled halfway between CLKC edges. It has no reset, because
  // the reset comes from the SCLK domain and PH is reset where it is captured.
  logic clkc_sample;

  always_ff @(negedge CLKF)
    clkc_sample <= CLKC;

  // Dual-edge counter banks. Bank A takes f(B) while CLKC is high and bank B
  // takes f(A) while CLKC is low. Each bank opens on the CLKF falling edge
  // inside its CLKC phase, 1 ns from any CLKC or CLKF rising edge, so neither
  // the capture at e2 nor CLKC's skew races a bank.
  logic [13:0] bank_a, bank_b;
  logic [13:0] next_a, next_b;
  logic        count_enable;
  logic        count_freeze;
  logic        gate_a, gate_b;
  logic        clkf_n, clock_a, clock_b;

  assign next_a = lfsr_next(bank_b);
  assign next_b = lfsr_next(bank_a);

  // Hold the banks at the seed while the frame is off
  assign count_enable = enable_q | enable_late;

  // Freeze both banks from the capture decision to the end of the frame. The
  // latch is closed while SCLK is high, so a sample with tap 1 high that
  // arrives early, at a fast corner, cannot stop the bank opening halfway
  // to e2. It opens again as SCLK falls and stops the opening after e2. The
  // samplers and armed_q then hold until SCLK runs again at the frame end.
  logic freeze_next;

  assign freeze_next = armed_q & Q[1];

  sky130_fd_sc_hd__dlxtn_1 freeze_latch (
    .D      (freeze_next),
    .GATE_N (SCLK),
    .Q      (count_freeze)
  );

  // Stop the sampler clock after e2. The freeze passes while CLKF is high, so
  // it reaches the sampler gate after the gate has taken e2, and the gate
  // holds back e3. HIT, a whole SCLK latency later, would come too late.
  sky130_fd_sc_hd__dlxbp_1 sampler_stop_latch (
    .D    (count_freeze),
    .GATE (CLKF),
    .Q    (),
    .Q_N  (sampler_run)
  );
  // The bank gates take a light copy of EN_q, and their clock comes 0.45 ns
  // (slow corner) after the CLKF falling edge, so that the copy reaches them
  // half a period after EN_q rises
  logic count_run;
  logic clkf_late;

  sky130_fd_sc_hd__dfrtp_2 count_run_flop (
    .CLK     (CLKF),
    .D       (EN),
    .RESET_B (reset_n),
    .Q       (count_run)
  );

  assign gate_a = count_run & ~count_freeze & CLKC;
  assign gate_b = count_run & ~count_freeze & ~CLKC;

  sky130_fd_sc_hd__clkinv_2 clkf_inverter (.A(CLKF), .Y(clkf_n));
  sky130_fd_sc_hd__clkdlybuf4s25_1 bank_clock_delay (.A(clkf_n), .X(clkf_late));

  sky130_fd_sc_hd__dlclkp_2 bank_a_gate (
    .CLK  (clkf_late),
    .GATE (gate_a),
    .GCLK (clock_a)
  );

  sky130_fd_sc_hd__dlclkp_2 bank_b_gate (
    .CLK  (clkf_late),
    .GATE (gate_b),
    .GCLK (clock_b)
  );

  // Kit latches with reset, instantiated so the reset stays off the data path
  for (genvar i = 0; i < 14; i++) begin : bank
    sky130_fd_sc_hd__dlrtp_1 latch_a (
      .D       (next_a[i]),
      .GATE    (clock_a),
      .RESET_B (count_enable),
      .Q       (bank_a[i])
    );

    sky130_fd_sc_hd__dlrtp_1 latch_b (
      .D       (next_b[i]),
      .GATE    (clock_b),
      .RESET_B (count_enable),
      .Q       (bank_b[i])
    );
  end

  // Capture banks
  always_ff @(posedge sample_clock or negedge RST_N)
    if (!RST_N) QCAP <= '0;
    else        QCAP <= Q;

  always_ff @(posedge capture_clock or negedge RST_N)
    if (!RST_N) begin
      PH <= 1'b0;
      A  <= SEED;
      B  <= SEED;
    end else begin
      PH <= clkc_sample;
      A  <= bank_a;
      B  <= bank_b;
    end

endmodule
