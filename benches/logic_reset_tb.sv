// Logic reset bench
`timescale 1ns/1ps

module logic_reset_tb;

  logic CLKF = 1'b0;
  logic CLKC = 1'b0;
  logic RCLK = 1'b0;
  logic run_clocks = 1'b0;

  always #1.0 if (run_clocks) CLKF = ~CLKF;
  always @(posedge CLKF) #0.15 CLKC = ~CLKC;
  always #2.5 if (run_clocks) RCLK = ~RCLK;

  // The samplers power up unknown and EN is low
  logic        EN = 1'b0;
  logic        RST_N = 1'b1;
  logic [4:0]  TRIM = 5'd15;
  logic [10:1] Q = 'x;
  logic        STOP = 1'bx;
  logic [30:0] TUNE;
  logic        ARM, SCLK, PH, HIT;
  logic [13:0] A, B;
  logic [10:1] QCAP;
  logic        START = 1'b0;
  logic [17:0] TOF;
  logic        ERR, READY;

  pixel_logic pixel (
    .CLKF(CLKF), .CLKC(CLKC), .EN(EN), .RST_N(RST_N), .TRIM(TRIM), .Q(Q), .STOP(STOP),
    .TUNE(TUNE), .ARM(ARM), .SCLK(SCLK), .A(A), .B(B), .PH(PH), .QCAP(QCAP), .HIT(HIT)
  );

  tof_decode decoder (
    .RCLK(RCLK), .RST_N(RST_N), .START(START), .A(A), .B(B), .PH(PH), .Q(QCAP), .HIT(HIT),
    .TOF(TOF), .ERR(ERR), .READY(READY)
  );

  // Clear the stop latch while ARM is low, as the real one does
  always @(ARM) if (ARM !== 1'b1) STOP = 1'b0;

  // Flush the samplers on SCLK, as the real ones do once the line is clear
  always @(posedge SCLK) Q <= #0.4 '0;

  int unknowns = 0;
  int wrong = 0;

  // Count unknown output bits, and outputs off their reset values
  task automatic check(input string when, input bit reset_values);
    logic [92:0] outputs;
    int          count;

    outputs = {TUNE, ARM, SCLK, A, B, PH, QCAP, HIT, TOF, ERR, READY};
    count = 0;
    foreach (outputs[i]) count += (outputs[i] !== 1'b0 && outputs[i] !== 1'b1);
    unknowns += count;
    if (reset_values && (TUNE !== 31'h00007fff || ARM !== 1'b0 || A !== '0 || B !== '0
        || PH !== 1'b0 || QCAP !== '0 || HIT !== 1'b0 || TOF !== '0 || ERR !== 1'b0
        || READY !== 1'b0)) begin
      wrong++;
      $display("FAIL %s: outputs off their reset values", when);
    end
    if (count != 0) $display("FAIL %s: %0d unknown output bits", when, count);
    else            $display("%s: no unknown output", when);
  endtask

  initial begin
    // Assert reset at power-up before any clock edge, with the samplers unknown
    #0.1 RST_N = 1'b0;
    #0.4 check("power-up, no clock", 1);

    // Run the clocks in reset, then release between clock edges
    run_clocks = 1'b1;
    repeat (4) @(posedge CLKF);
    #0.3 check("power-up, clocks running", 1);
    #0.07 RST_N = 1'b1;
    repeat (3) @(posedge CLKF);
    #0.1 check("after release", 1);

    // Every cycle of the frame-off time after release
    repeat (8) begin
      @(posedge CLKF);
      #0.5 check("frame-off time after release", 1);
    end

    // A frame with a hit: a STOP after edge 2 starts the sampler clock, and taps
    // 1 to 4 are high in the sample of edge 4
    @(posedge CLKF);
    #0.3 EN = 1'b1;
    repeat (2) @(posedge CLKF);
    #0.3 STOP = 1'b1;
    repeat (2) @(posedge CLKF);
    force Q = 10'h00f;
    repeat (2) @(posedge CLKF);
    #0.3 EN = 1'b0;
    release Q;
    repeat (3) @(posedge CLKF);
    #0.3 check("after a hit frame", 0);
    if (HIT !== 1'b1) begin
      wrong++;
      $display("FAIL no hit before the second reset");
    end

    // Start a decode, then reset in the middle of its sweep and of a CLKF cycle
    @(negedge RCLK) START = 1'b1;
    @(negedge RCLK) START = 1'b0;
    repeat (2) @(negedge RCLK);
    @(posedge CLKF);
    #0.63 RST_N = 1'b0;
    #0.05 check("asynchronous assertion", 1);
    repeat (3) @(posedge CLKF);
    #0.41 RST_N = 1'b1;
    #0.1 check("second release", 1);
    repeat (3) @(posedge CLKF);
    #0.1 check("after second release", 1);

    // Reset in the middle of a frame, before its capture
    #0.2 EN = 1'b1;
    repeat (3) @(posedge CLKF);
    #0.45 RST_N = 1'b0;
    EN = 1'b0;
    #0.05 check("assertion in a frame", 1);
    repeat (3) @(posedge CLKF);
    #0.3 RST_N = 1'b1;
    repeat (3) @(posedge CLKF);
    #0.1 check("after release in a frame", 1);

    $display("reset unknowns %0d", unknowns);
    $display("reset wrong values %0d", wrong);
    $finish;
  end

endmodule
