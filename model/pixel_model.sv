// Timed pixel model
`timescale 1ns/1ps

`ifndef PIXEL_MODEL_DELAYS
`define PIXEL_MODEL_DELAYS "pixel_model_delays.svh"
`endif

module pixel_model (
  input  logic        PHOTON,
  input  logic        CLKF,
  input  logic        CLKC,
  input  logic        EN,
  input  logic        RST_N,
  input  logic [4:0]  TRIM,
  input  logic        RCLK,
  input  logic        START,
  output logic        DET,
  output logic        STOP,
  output logic        ARM,
  output logic        SCLK,
  output logic [10:1] Q,
  output logic [30:0] TUNE,
  output logic [13:0] A,
  output logic [13:0] B,
  output logic        PH,
  output logic [10:1] QCAP,
  output logic        HIT,
  output logic [17:0] TOF,
  output logic        ERR,
  output logic        READY
);

  `include `PIXEL_MODEL_DELAYS

  // Check the delays
  initial begin
    for (int k = 1; k <= 10; k++)
      if (tap_ns(k) - aperture_ns(k) <= 0.0 || (k > 1 && tap_ns(k) <= tap_ns(k - 1)))
        $fatal(1, "pixel_model: tap %0d at %0.4f ns with aperture %0.4f ns", k, tap_ns(k),
               aperture_ns(k));
    if (FRONT_END_NS <= 0.0 || LATCH_NS <= 0.0 || DET_WIDTH_NS <= 0.0 || CLK_TO_Q_NS <= 0.0 ||
        CLEAR_NS < 0.0 || STOP_DELAY_NS < 0.0 || STOP_FALL_NS < 0.0 || SCLK_NS < 0.0 ||
        ENABLE_NS < 0.0)
      $fatal(1, "pixel_model: a delay is out of range");
  end

  // AQC and hold-off: a photon raises DET, which falls once the hold-off has reset the
  // AQC. A photon that arrives while DET is high is lost.
  initial DET = 1'b0;

  always @(posedge PHOTON) begin
    #(FRONT_END_NS) DET = 1'b1;
    #(DET_WIDTH_NS) DET = 1'b0;
  end

  // Stop latch: DET rising sets STOP while ARM is high, and ARM low clears it
  logic stop_set = 1'b0;

  always @(posedge DET)
    if (ARM === 1'b1) stop_set <= #(LATCH_NS) 1'b1;

  always @(ARM, stop_set)
    if (ARM !== 1'b1) stop_set <= #(CLEAR_NS) 1'b0;

  assign STOP = stop_set;

  // Rising-edge delay ahead of the line
  logic line;

  assign #(STOP_DELAY_NS, STOP_FALL_NS) line = STOP;

  // Line taps as each sampler sees them, with its aperture offset taken in
  logic [10:1] seen;

  for (genvar k = 1; k <= 10; k++) begin : tap
    assign #(tap_ns(k) - aperture_ns(k)) seen[k] = line;
  end

  // Samplers on the gated clock
  logic sclk_samplers;
  logic [10:1] sample;

  assign #(SCLK_NS) sclk_samplers = SCLK;

  initial Q = '0;

  always @(posedge sclk_samplers) begin
    sample = seen;
    Q <= #(CLK_TO_Q_NS) sample;
  end

  // Sampler clock gate enable from the STOP
  logic stop_enable;

  assign #(ENABLE_NS) stop_enable = STOP;

  // Logic and decoder
  pixel_logic logic_block (
    .CLKF(CLKF), .CLKC(CLKC), .EN(EN), .RST_N(RST_N), .TRIM(TRIM), .Q(Q), .STOP(stop_enable),
    .TUNE(TUNE), .ARM(ARM), .SCLK(SCLK), .A(A), .B(B), .PH(PH), .QCAP(QCAP), .HIT(HIT)
  );

  tof_decode decoder (
    .RCLK(RCLK), .RST_N(RST_N), .START(START), .A(A), .B(B), .PH(PH), .Q(QCAP), .HIT(HIT),
    .TOF(TOF), .ERR(ERR), .READY(READY)
  );

endmodule
