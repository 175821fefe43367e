// Model frames from a list
`timescale 1ns/1ps

module model_tb;

  localparam real PERIOD    = 2.0;
  localparam real FIRST     = 1.0;
  localparam real LAUNCH    = 0.45;
  localparam int  OFF_EDGES = 4;
  localparam int  TIMEOUT   = 20000;

  // Clocks, CLKC rising on every other CLKF rising edge
  logic CLKF = 1'b0;
  logic CLKC = 1'b0;
  logic RCLK = 1'b0;

  initial begin
    #(FIRST);
    forever begin
      CLKF = 1'b1;
      CLKC = ~CLKC;
      #(PERIOD / 2.0) CLKF = 1'b0;
      #(PERIOD / 2.0);
    end
  end

  always #0.5 RCLK = ~RCLK;

  // Pixel model
  logic        PHOTON = 1'b0;
  logic        EN = 1'b0;
  logic        RST_N = 1'b0;
  logic        START = 1'b0;
  logic [4:0]  TRIM = 5'd15;
  logic        DET, STOP, ARM, SCLK, PH, HIT, ERR, READY;
  logic [10:1] Q, QCAP;
  logic [30:0] TUNE;
  logic [13:0] A, B;
  logic [17:0] TOF;

  pixel_model pixel (
    .PHOTON(PHOTON), .CLKF(CLKF), .CLKC(CLKC), .EN(EN), .RST_N(RST_N), .TRIM(TRIM),
    .RCLK(RCLK), .START(START), .DET(DET), .STOP(STOP), .ARM(ARM), .SCLK(SCLK), .Q(Q),
    .TUNE(TUNE), .A(A), .B(B), .PH(PH), .QCAP(QCAP), .HIT(HIT), .TOF(TOF), .ERR(ERR),
    .READY(READY)
  );

  initial begin
    string path;
    int    file;
    int    fields;
    int    index;
    int    edges;
    int    cycles;
    real   photon;
    real   edge0;

    if (!$value$plusargs("frames=%s", path)) $fatal(1, "model_tb: no +frames file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open %s", path);

    // Reset
    repeat (3) @(posedge CLKF);
    #0.3 RST_N = 1'b1;
    repeat (4) @(posedge CLKF);

    // Each line holds the photon time after t = 0 and the frame length in CLKF periods
    index = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%f %d\n", photon, edges);
      if (fields != 2) begin
        if ($feof(file) && fields <= 0) break;
        $fatal(1, "model_tb: line %0d of %s is garbled", index + 1, path);
      end

      // Launch EN so that EN_q rises at edge 0 and falls at edge number edges
      @(posedge CLKF);
      #(LAUNCH) EN = 1'b1;
      edge0 = $realtime - LAUNCH + PERIOD;
      fork
        begin
          #(edge0 + photon - $realtime);
          PHOTON = 1'b1;
          #0.05 PHOTON = 1'b0;
        end
      join_none
      #(edge0 + (edges - 1) * PERIOD - $realtime);
      #(LAUNCH) EN = 1'b0;
      @(posedge CLKF);

      // Decode the frame
      @(negedge RCLK) START = 1'b1;
      @(negedge RCLK) START = 1'b0;
      cycles = 0;
      while (READY !== 1'b1 && cycles < TIMEOUT) begin
        @(posedge RCLK);
        cycles++;
      end
      if (READY !== 1'b1) $fatal(1, "model_tb: frame %0d never decoded", index);
      $display("frame %0d TOF %0d ERR %0d HIT %0d", index, TOF, ERR, HIT);
      index++;

      // Frame-off time
      repeat (OFF_EDGES) @(posedge CLKF);
    end
    $display("done %0d", index);
    $finish;
  end

endmodule
