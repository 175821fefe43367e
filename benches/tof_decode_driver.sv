// Decoder driver for captured frames
`timescale 1ns/1ps

module tof_decode_driver;

  localparam int TIMEOUT = 20000;

  logic        RCLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        START = 1'b0;
  logic [13:0] A = '0, B = '0;
  logic        PH = 1'b0, HIT = 1'b0;
  logic [10:1] Q = '0;
  logic [17:0] TOF;
  logic        ERR, READY;

  always #2.5 RCLK = ~RCLK;

  tof_decode decoder (
    .RCLK(RCLK), .RST_N(RST_N), .START(START), .A(A), .B(B), .PH(PH), .Q(Q), .HIT(HIT),
    .TOF(TOF), .ERR(ERR), .READY(READY)
  );

  initial begin
    string path;
    int    file;
    int    fields;
    int    index;
    int    cycles;
    int    a, b, ph, q, hit;

    if (!$value$plusargs("frames=%s", path)) begin
      $display("error: no +frames=FILE");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end

    // Reset
    repeat (3) @(negedge RCLK);
    RST_N = 1'b1;
    repeat (3) @(negedge RCLK);

    // Decode each line: A B PH Q HIT in decimal, Q bit 0 is tap 1
    index = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d %d %d\n", a, b, ph, q, hit);
      if (fields == -1) break;
      if (fields != 5) begin
        $display("error: frame %0d has %0d fields", index, fields);
        $finish;
      end
      A   = a[13:0];
      B   = b[13:0];
      PH  = ph[0];
      Q   = q[9:0];
      HIT = hit[0];
      @(negedge RCLK) START = 1'b1;
      @(negedge RCLK) START = 1'b0;
      cycles = 0;
      while (READY !== 1'b1 && cycles < TIMEOUT) begin
        @(negedge RCLK);
        cycles++;
      end
      $display("frame %0d TOF %0d ERR %0d READY %0d cycles %0d", index, TOF, ERR, READY, cycles);
      index++;
    end
    $fclose(file);
    $display("done %0d", index);
    $finish;
  end

endmodule
