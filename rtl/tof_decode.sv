// Time-of-flight decoder
module tof_decode (
  input  logic        RCLK,
  input  logic        RST_N,
  input  logic        START,
  input  logic [13:0] A,
  input  logic [13:0] B,
  input  logic        PH,
  input  logic [10:1] Q,
  input  logic        HIT,
  output logic [17:0] TOF,
  output logic        ERR,
  output logic        READY
);

  localparam logic [13:0] SEED   = 14'd0;
  localparam logic [13:0] LAST   = 14'd16383;

  // A frame with HIT low decodes to all ones with ERR low. No hit code can
  // reach it, because the largest is 10 x 16382.
  localparam logic [17:0] NO_HIT = 18'h3ffff;

  function automatic logic [13:0] lfsr_next(input logic [13:0] state);
    return {state[12:0], ~(state[13] ^ state[12] ^ state[11] ^ state[1])};
  endfunction

  function automatic logic [3:0] ones(input logic [10:1] sample);
    logic [3:0] count;
    count = '0;
    for (int i = 1; i <= 10; i++)
      count += sample[i];
    return count;
  endfunction

  // Reset synchronizer
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge RCLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Frame copy and sweep state. START copies the frame at every RCLK edge
  // while it is high, and the sweep runs once it is low.
  logic        busy;
  logic        hit_copy;
  logic [13:0] later;
  logic [13:0] earlier;
  logic [3:0]  taps;
  logic [13:0] reference;
  logic [13:0] step;
  logic [17:0] coarse;

  // The bank that changed at CLKF edge k holds the state k + 1 steps from the
  // seed, so the coarse count is one less than the sweep step.
  assign coarse = 18'(step - 14'd1) * 18'd10;

  always_ff @(posedge RCLK or negedge reset_n)
    if (!reset_n) begin
      busy      <= 1'b0;
      hit_copy  <= 1'b0;
      later     <= SEED;
      earlier   <= SEED;
      taps      <= '0;
      reference <= SEED;
      step      <= '0;
      TOF       <= '0;
      ERR       <= 1'b0;
      READY     <= 1'b0;
    end else if (START) begin
      busy      <= 1'b1;
      hit_copy  <= HIT;
      later     <= PH ? A : B;
      earlier   <= PH ? B : A;
      taps      <= ones(Q);
      reference <= lfsr_next(SEED);
      step      <= 14'd1;
      READY     <= 1'b0;
    end else if (busy) begin
      if (!hit_copy) begin
        TOF   <= NO_HIT;
        ERR   <= 1'b0;
        busy  <= 1'b0;
        READY <= 1'b1;
      end else if (reference == later) begin
        TOF   <= (coarse < 18'(taps)) ? '0 : coarse - 18'(taps);
        ERR   <= (lfsr_next(earlier) != later) || (coarse < 18'(taps));
        busy  <= 1'b0;
        READY <= 1'b1;
      end else if (step == LAST) begin
        TOF   <= '0;
        ERR   <= 1'b1;
        busy  <= 1'b0;
        READY <= 1'b1;
      end else begin
        reference <= lfsr_next(reference);
        step      <= step + 14'd1;
      end
    end

endmodule
