// Reset testbench
`timescale 1ns/1ps

module reset_tb;

  logic CLKF = 1'b0;
  logic CLKC = 1'b0;
  logic RCLK = 1'b0;
  logic run_clocks = 1'b0;

  always #1.0 if (run_clocks) CLKF = ~CLKF;
  always @(posedge CLKF) #0.02 CLKC = ~CLKC;
  always #2.5 if (run_clocks) RCLK = ~RCLK;

  logic        EN = 1'b0;
  logic        RST_N = 1'b1;
  logic [4:0]  TRIM = 5'd21;
  logic [10:1] Q = '0;
  logic        STOP = 1'b0;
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
    .RCLK(RCLK), .RST_N(RST_N), .START(START), .A(A), .B(B), .PH(PH), .Q(QCAP), .HIT(1'b1),
    .TOF(TOF), .ERR(ERR), .READY(READY)
  );

  // Stop latch, cleared while ARM is low
  always @(ARM) if (ARM !== 1'b1) STOP = 1'b0;

  int unknowns = 0;
  int failures = 0;

  // Count unknown output bits and compare with the reset values
  task automatic check_reset(input string when);
    logic [92:0] outputs;
    int           count;

    outputs = {TUNE, ARM, SCLK, A, B, PH, QCAP, HIT, TOF, ERR, READY};
    count = 0;
    foreach (outputs[i]) count += (outputs[i] !== 1'b0 && outputs[i] !== 1'b1);
    unknowns += count;
    if (count != 0) begin
      failures++;
      $display("FAIL %s: %0d unknown output bits", when, count);
    end
    if (TUNE !== 31'h001fffff || ARM !== 1'b0 || A !== '0 || B !== '0 || PH !== 1'b0
        || QCAP !== '0 || HIT !== 1'b0 || TOF !== '0 || ERR !== 1'b0 || READY !== 1'b0) begin
      failures++;
      $display("FAIL %s: outputs off their reset values", when);
    end else
      $display("%s: reset values", when);
  endtask

  initial begin
    // Assert reset at power-up before any clock edge
    #0.1 RST_N = 1'b0;
    #0.4 check_reset("power-up, no clock");

    // Release reset between clock edges
    run_clocks = 1'b1;
    repeat (4) @(posedge CLKF);
    check_reset("power-up, clocks running");
    #0.37 RST_N = 1'b1;
    repeat (3) @(posedge CLKF);
    #0.1 check_reset("after release");

    // Make a hit: a STOP after edge 1 starts the sampler clock, and tap 1 to
    // tap 4 are high in the sample of edge 3
    EN = 1'b1;
    repeat (2) @(posedge CLKF);
    #0.3 STOP = 1'b1;
    repeat (2) @(posedge CLKF);
    #0.4 Q = 10'h00f;
    repeat (2) @(posedge CLKF);
    #0.1 EN = 1'b0;
    Q = '0;
    repeat (3) @(posedge CLKF);
    if (HIT !== 1'b1 || QCAP !== 10'h00f) begin
      failures++;
      $display("FAIL no hit before the reset: HIT %b QCAP %b", HIT, QCAP);
    end

    // Start a decode, then reset in the middle of its sweep and of a CLKF cycle
    @(negedge RCLK) START = 1'b1;
    @(negedge RCLK) START = 1'b0;
    repeat (2) @(negedge RCLK);
    @(posedge CLKF);
    #0.63 RST_N = 1'b0;
    #0.05 check_reset("asynchronous assertion");
    repeat (3) @(posedge CLKF);
    #0.41 RST_N = 1'b1;
    #0.1 check_reset("second release");
    repeat (3) @(posedge CLKF);
    #0.1 check_reset("after second release");

    $display("unknown output bits: %0d", unknowns);
    if (failures == 0) $display("PASS reset_tb");
    else               $display("FAIL reset_tb failures=%0d", failures);
    $finish;
  end

endmodule
