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

  // CLKF buffer
  logic clkf_buffered;

  sky130_fd_sc_hd__clkbuf_2 clkf_buffer (.A(CLKF), .X(clkf_buffered));

  // Reset synchronizer
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clkf_buffered or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Frame state
  logic enable_q;
  logic armed_q;
  logic armed_late;
  logic capture;

  // Frame enable
  always_ff @(posedge clkf_buffered or negedge reset_n)
    if (!reset_n) enable_q <= 1'b0;
    else          enable_q <= EN;

  // Hold the banks at the seed while the frame is off. The release follows EN,
  // which is launched at least 0.3 ns after a CLKF rising edge, so it is over
  // well before the first bank opens at edge 0. The falling-edge copy of EN_q
  // keeps the banks out of reset until 1 ns after EN_q falls, so a capture at
  // that last edge still sees them.
  logic enable_falling;
  logic count_release;
  logic count_enable;

  always_ff @(negedge clkf_buffered or negedge reset_n)
    if (!reset_n) enable_falling <= 1'b0;
    else          enable_falling <= enable_q;

  assign count_release = reset_n & (EN | enable_falling);

  // Buffer the reset of the 28 bank latches, so that the bank gate path from
  // EN stays light. Unbuffered, it took 1.7 ns at ss_cold and missed edge 0.
  sky130_fd_sc_hd__buf_4 count_reset_buffer (.A(count_release), .X(count_enable));

  // Dual-edge counter banks
  logic [13:0] bank_a, bank_b;
  logic [13:0] next_a, next_b;
  logic        count_gate;
  logic        clkc_n, clock_a, clock_b;

  assign next_a = lfsr_next(bank_b);
  assign next_b = lfsr_next(bank_a);

  // Open the first bank exactly at edge 0, and freeze both banks once a
  // qualified sample has tap 1 high. The bank that would change at e2 then
  // holds still while it is captured, so that capture has no hold race with
  // CLKC. HIT with the falling-edge copy of EN_q keeps them frozen after
  // armed_late falls, to the end of the frame, so the 28 latches stop
  // toggling once the count is taken. The gate inputs never change near a
  // CLKF rising edge (EN is launched after it, armed_late and enable_falling
  // move on falling edges, Q with the sampler delay, and HIT rises only while
  // the freeze already holds), so the CLKC gates have no race with CLKF either.
  logic count_freeze;

  assign count_freeze = (armed_late & (HIT | Q[1])) | (HIT & enable_falling);
  assign count_gate   = count_release & ~count_freeze;

  sky130_fd_sc_hd__clkinv_2 clkc_inverter (.A(CLKC), .Y(clkc_n));

  sky130_fd_sc_hd__dlclkp_2 bank_a_gate (
    .CLK  (CLKC),
    .GATE (count_gate),
    .GCLK (clock_a)
  );

  sky130_fd_sc_hd__dlclkp_2 bank_b_gate (
    .CLK  (clkc_n),
    .GATE (count_gate),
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

  // CLKC phase sample
  logic clkc_sample;

  always_ff @(negedge clkf_buffered or negedge reset_n)
    if (!reset_n) clkc_sample <= 1'b0;
    else          clkc_sample <= CLKC;

  // Arming and hit
  assign ARM = enable_q & ~HIT;

  // A sample counts only if ARM was already high at the edge that took it,
  // so a sample left from the last frame never captures.
  assign capture = ARM & armed_q & Q[1];

  always_ff @(posedge clkf_buffered or negedge reset_n)
    if (!reset_n) armed_q <= 1'b0;
    else          armed_q <= ARM;

  always_ff @(negedge clkf_buffered or negedge reset_n)
    if (!reset_n) armed_late <= 1'b0;
    else          armed_late <= armed_q;

  // HIT holds after the frame for the readout and clears as the next frame starts
  always_ff @(posedge clkf_buffered or negedge reset_n)
    if (!reset_n)            HIT <= 1'b0;
    else if (EN & ~enable_q) HIT <= 1'b0;
    else if (capture)        HIT <= 1'b1;

  // Capture banks. The sample has its own light gate so that its capture edge
  // stays well ahead of the sampler outputs that change after e2. The counter
  // banks are frozen around e2, so their heavier gate can be slow.
  logic sample_clock, count_clock;

  sky130_fd_sc_hd__dlclkp_2 sample_gate (
    .CLK  (clkf_buffered),
    .GATE (capture),
    .GCLK (sample_clock)
  );

  sky130_fd_sc_hd__dlclkp_4 count_capture_gate (
    .CLK  (clkf_buffered),
    .GATE (capture),
    .GCLK (count_clock)
  );

  always_ff @(posedge sample_clock or negedge reset_n)
    if (!reset_n) begin
      PH   <= 1'b0;
      QCAP <= '0;
    end else begin
      PH   <= clkc_sample;
      QCAP <= Q;
    end

  always_ff @(posedge count_clock or negedge reset_n)
    if (!reset_n) begin
      A <= SEED;
      B <= SEED;
    end else begin
      A <= bank_a;
      B <= bank_b;
    end

  // Sampler clock. It runs while the frame is off, so the samplers flush,
  // stops while the frame is armed and waiting, starts at the STOP and stops
  // again at the capture until the frame ends. STOP is asynchronous to CLKF:
  // the fine TDC delays the STOP's rising edge ahead of its line by more than
  // the gate's worst late pulse, so a pulse released from inside the gate's
  // setup window always finds tap 1 low.
  logic sampler_enable;

  sky130_fd_sc_hd__a21bo_1 sampler_enable_gate (
    .A1   (STOP),
    .A2   (ARM),
    .B1_N (enable_q),
    .X    (sampler_enable)
  );

  sky130_fd_sc_hd__dlclkp_2 sampler_gate (
    .CLK  (clkf_buffered),
    .GATE (sampler_enable),
    .GCLK (SCLK)
  );

endmodule
