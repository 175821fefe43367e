// Pixel logic and decode testbench
`timescale 1ns/1ps

module pixel_tb;

  // STOP to tap 1, through the rising-edge delay ahead of the line
  parameter real TAP1_DELAY = 1.5;

  localparam real CLKF_HALF   = 1.0;
  localparam real LAUNCH      = 0.1;
  localparam real STAGE       = 0.2;
  localparam real CLK_TO_Q    = 0.4;
  localparam real RCLK_HALF   = 2.0;
  localparam int  OFF_EDGES   = 4;

  // Clocks
  logic CLKF = 1'b0;
  logic CLKC = 1'b0;
  logic RCLK = 1'b0;
  real  clkc_skew = 0.02;

  always #(CLKF_HALF) CLKF = ~CLKF;
  always #(RCLK_HALF) RCLK = ~RCLK;

  // CLKC toggles with every CLKF rising edge, shifted by clkc_skew
  always @(posedge CLKF)
    if (clkc_skew >= 0.0) #(clkc_skew) CLKC = ~CLKC;
    else                  #(2.0 * CLKF_HALF + clkc_skew) CLKC = ~CLKC;

  // Pixel logic
  logic        EN = 1'b0;
  logic        RST_N = 1'b0;
  logic [4:0]  TRIM = 5'd13;
  logic [10:1] Q = '0;
  logic        STOP = 1'b0;
  logic        photon = 1'b0;
  logic [30:0] TUNE;
  logic        ARM, SCLK, PH, HIT;
  logic [13:0] A, B;
  logic [10:1] QCAP;

  pixel_logic dut (
    .CLKF(CLKF), .CLKC(CLKC), .EN(EN), .RST_N(RST_N), .TRIM(TRIM), .Q(Q), .STOP(STOP),
    .TUNE(TUNE), .ARM(ARM), .SCLK(SCLK), .A(A), .B(B), .PH(PH), .QCAP(QCAP), .HIT(HIT)
  );

  // Stop latch, cleared while ARM is low

  always @(posedge photon)
    if (ARM === 1'b1) STOP = 1'b1;
  always @(ARM)
    if (ARM !== 1'b1) STOP = 1'b0;

  // Rising-edge delay ahead of the line, then the line. Falling edges pass
  // fast, so the line clears as soon as the STOP falls.
  localparam real CLEAR = 0.02;

  logic        stop_late;
  logic        line_in;
  logic [10:1] taps;

  assign #(TAP1_DELAY - STAGE) stop_late = STOP;
  assign line_in = STOP & stop_late;

  for (genvar i = 1; i <= 10; i++) begin : line
    assign #(STAGE * i, CLEAR * i) taps[i] = line_in;
  end

  real hold_until = 0.0;

  always @(posedge SCLK)
    if ($realtime >= hold_until) Q <= #(CLK_TO_Q) taps;

  // Sampler record of the running frame
  real         edge0 = 0.0;
  real         frame_end = 0.0;
  bit          frame_on = 0;
  int          first_edge;
  logic [10:1] first_sample;

  int   sclk_count = 0;
  real  sclk_last = -1.0;
  logic hit_before;

  // Sampler clock of the running frame, edge by edge
  real stop_time = 1.0e12;
  int  frame_last_edge = 0;
  bit  sclk_checking = 0;
  int  sclk_pulses_off = 0, sclk_pulses_run = 0, sclk_edges_idle = 0;

  always @(posedge CLKF) begin
    real   now;
    int    k;
    bit    pulsed, expected;
    string phase;

    now = $realtime;
    #0.01;
    if (sclk_checking) begin
      pulsed = (sclk_last == now);
      k = $rtoi($floor((now - edge0) / (2.0 * CLKF_HALF) + 0.5));
      if (!frame_on || k <= 0 || k > frame_last_edge) begin
        phase    = "with the frame off";
        expected = 1;
      end else if (stop_time < now && (first_edge < 0 || k <= first_edge + 2)) begin
        phase    = "from the STOP to the capture";
        expected = 1;
      end else if (stop_time < now) begin
        phase    = "after the capture";
        expected = 0;
      end else begin
        phase    = "while armed before the STOP";
        expected = 0;
      end
      if (pulsed != expected)
        fail($sformatf("SCLK %s at edge %0d %s (%0.3f ns)", pulsed ? "pulsed" : "missed", k, phase, now));
      if (expected && frame_on && k > 0 && k <= frame_last_edge) sclk_pulses_run++;
      else if (expected)                                         sclk_pulses_off++;
      else                                                       sclk_edges_idle++;
    end
  end

  // Read HIT as it was just before each edge, as a gate-level netlist updates it within the edge
  assign #0.1 hit_before = HIT;

  always @(posedge SCLK) begin
    int k;
    sclk_count++;
    sclk_last = $realtime;
    if ($realtime > edge0 + 0.5 && $realtime < frame_end + 0.5 && hit_before === 1'b1)
      fail($sformatf("SCLK ran after the capture at %0.3f ns", $realtime));
    k = $rtoi(($realtime - edge0) / (2.0 * CLKF_HALF) + 0.5);
    if (frame_on && first_edge < 0 && k >= 1 && taps[1] === 1'b1) begin
      first_edge   = k;
      first_sample = taps;
    end
  end

  // Bank activity from the capture to the end of the frame, when both banks must hold
  int          bank_toggles  = 0;
  int          bank_pulses   = 0;
  real         held_time     = 0.0;
  real         held_since    = 0.0;
  logic [13:0] last_bank_a   = '0;
  logic [13:0] last_bank_b   = '0;
  wire         banks_held    = (HIT === 1'b1) && (dut.enable_q === 1'b1);

  // Compare the banks halfway through each CLKF low phase, after the bank
  // that opens on the falling edge has settled, and count the gate pulses,
  // because the zero-delay latch loop glitches while a gate is open
  logic [27:0] bank_change;

  // Take the change into a variable first, because Icarus miscounts $countones
  // of an expression with a concatenation
  always @(negedge CLKF) begin
    #(CLKF_HALF / 2.0);
    bank_change = {dut.bank_a, dut.bank_b} ^ {last_bank_a, last_bank_b};
    if (banks_held) bank_toggles += $countones(bank_change);
    last_bank_a = dut.bank_a;
    last_bank_b = dut.bank_b;
  end

  always @(posedge dut.clock_a or posedge dut.clock_b)
    if (banks_held) bank_pulses++;

  always @(banks_held)
    if (banks_held) held_since = $realtime;
    else            held_time += $realtime - held_since;

  // Decoder
  logic        START = 1'b0;
  logic [13:0] decode_a = '0, decode_b = '0;
  logic        decode_ph = 1'b0, decode_hit = 1'b0;
  logic [10:1] decode_q = '0;
  logic [17:0] TOF;
  logic        ERR, READY;

  tof_decode decoder (
    .RCLK(RCLK), .RST_N(RST_N), .START(START), .A(decode_a), .B(decode_b),
    .PH(decode_ph), .Q(decode_q), .HIT(decode_hit), .TOF(TOF), .ERR(ERR), .READY(READY)
  );

  // Reference LFSR
  function automatic logic [13:0] lfsr_next(input logic [13:0] state);
    return {state[12:0], ~(state[13] ^ state[12] ^ state[11] ^ state[1])};
  endfunction

  function automatic logic [13:0] lfsr_after(input int steps);
    logic [13:0] state = '0;
    repeat (steps) state = lfsr_next(state);
    return state;
  endfunction

  function automatic int ones(input logic [10:1] sample);
    int count = 0;
    for (int i = 1; i <= 10; i++) count += sample[i];
    return count;
  endfunction

  // Frame records
  localparam int FRAMES = 1024;

  real         record_stop        [FRAMES];
  bit          record_phase       [FRAMES];
  real         record_skew        [FRAMES];
  bit          record_expect_hit  [FRAMES];
  int          record_expect_code [FRAMES];
  int          record_first_edge  [FRAMES];
  logic [10:1] record_sample      [FRAMES];
  logic [13:0] record_a           [FRAMES];
  logic [13:0] record_b           [FRAMES];
  logic        record_ph          [FRAMES];
  logic        record_hit         [FRAMES];
  logic [10:1] record_qcap        [FRAMES];
  int          frame_count = 0;
  int          after_hit = 0;
  int     failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL %s", message);
  endtask

  // Run one frame and keep the captured outputs from the frame-off time
  task automatic run_frame(input real stop, input bit phase, input int extra_edges,
                           input bit stale = 0);
    int index;
    int last_edge;
    int off_pulses;

    index = frame_count++;
    record_stop[index]  = stop;
    record_phase[index] = phase;
    record_skew[index]  = clkc_skew;

    // Launch EN so that CLKC rises at edge 0 for phase 1 and falls for phase 0
    forever begin
      @(posedge CLKF);
      #(LAUNCH);
      if (CLKC == !phase) break;
    end
    edge0      = $realtime - LAUNCH + 2.0 * CLKF_HALF;
    first_edge = -1;
    stop_time  = (stop >= 0.0) ? edge0 + stop : 1.0e12;
    if (stop >= 0.0) last_edge = $rtoi($ceil((stop + TAP1_DELAY) / (2.0 * CLKF_HALF))) + 1 + extra_edges;
    else             last_edge = 12 + extra_edges;
    frame_last_edge = last_edge;
    frame_on   = 1;
    EN         = 1'b1;

    // Leave ones in the samplers and drop their edge-0 sample, as a sampler
    // clock stopped through the frame-off time would
    if (stale) begin
      hold_until = edge0 + 0.5;
      #(CLK_TO_Q) Q = '1;
    end else
      // The samplers must hold the zeros of the cleared line from the flush
      fork
        begin
          #(edge0 + CLK_TO_Q + 0.05 - $realtime);
          if (Q !== '0) fail($sformatf("samplers not flushed at the frame start: %b", Q));
        end
      join_none

    // Fire the photon, or none for a negative stop time
    if (stop >= 0.0)
      fork
        begin
          #(edge0 + stop - $realtime);
          photon = 1'b1;
          #0.5 photon = 1'b0;
        end
      join_none

    // End the frame at edge last_edge, when EN_q falls
    frame_end = edge0 + 2.0 * CLKF_HALF * last_edge;
    #(edge0 + 2.0 * CLKF_HALF * (last_edge - 1) + LAUNCH - $realtime);
    EN = 1'b0;

    // Check the outputs once EN_q is low
    @(posedge CLKF);
    #(LAUNCH);
    frame_on = 0;
    if (ARM !== 1'b0) fail($sformatf("ARM %b after the frame at stop %0.3f", ARM, stop));

    off_pulses = sclk_count;
    repeat (OFF_EDGES - 2) @(posedge CLKF);
    #(LAUNCH);
    if (sclk_count - off_pulses != OFF_EDGES - 2)
      fail($sformatf("SCLK gave %0d pulses in the frame-off time", sclk_count - off_pulses));
    // Icarus gives $isunknown true on wide concatenations, so reduce instead
    if ((^{A, B, PH, HIT, QCAP, ARM, SCLK, TUNE}) === 1'bx)
      fail($sformatf("unknown output after the frame at stop %0.3f: %b %b %b %b %b %b %b %b", stop,
                     A, B, PH, HIT, QCAP, ARM, SCLK, TUNE));

    record_first_edge[index] = first_edge;
    record_sample[index]     = first_sample;
    record_a[index]          = A;
    record_b[index]          = B;
    record_ph[index]         = PH;
    record_hit[index]        = HIT;
    record_qcap[index]       = QCAP;

    // Expect the first sample with tap 1 high to capture if e2 is inside the frame
    record_expect_code[index] = $rtoi($ceil((stop + TAP1_DELAY - STAGE) / STAGE));
    record_expect_hit[index]  = (first_edge >= 1) && (first_edge + 1 <= last_edge);
  endtask

  // Decode one record and check it
  task automatic check_frame(input int index);
    int          cycles;
    int          code;
    int          k;
    real         stop;
    logic [13:0] later, earlier;

    stop       = record_stop[index];
    if (index > 0 && record_hit[index - 1] === 1'b1) after_hit++;
    decode_a   = record_a[index];
    decode_b   = record_b[index];
    decode_ph  = record_ph[index];
    decode_q   = record_qcap[index];
    decode_hit = record_hit[index];
    @(negedge RCLK) START = 1'b1;
    @(negedge RCLK) START = 1'b0;
    cycles = 0;
    while (READY !== 1'b1 && cycles < 20000) begin
      @(negedge RCLK);
      cycles++;
    end
    if (READY !== 1'b1) begin
      fail($sformatf("READY never rose at stop %0.3f", stop));
      return;
    end
    if (cycles > 16383) fail($sformatf("decode took %0d cycles", cycles));

    if (record_hit[index] !== record_expect_hit[index]) begin
      fail($sformatf("HIT %b, expected %b at stop %0.3f phase %0d", record_hit[index],
                     record_expect_hit[index], stop, record_phase[index]));
      return;
    end

    if (!record_expect_hit[index]) begin
      if (TOF !== 18'h3ffff || ERR !== 1'b0)
        fail($sformatf("no-hit frame gave TOF %0d ERR %b", TOF, ERR));
      return;
    end

    // Known answer from the stop time, and the definition from the sampler record
    k    = record_first_edge[index];
    code = 10 * k - ones(record_sample[index]);
    if (code != record_expect_code[index])
      fail($sformatf("sampler record gives %0d, stop %0.3f gives %0d", code, stop,
                     record_expect_code[index]));
    if (TOF !== code)
      fail($sformatf("TOF %0d, expected %0d at stop %0.3f phase %0d skew %0.3f", TOF,
                     code, stop, record_phase[index], record_skew[index]));

    // Captured state
    if (record_qcap[index] !== record_sample[index])
      fail($sformatf("QCAP %b, sample %b at stop %0.3f", record_qcap[index],
                     record_sample[index], stop));
    if (record_ph[index] !== (record_phase[index] ^ k[0]))
      fail($sformatf("PH %b at e1 = %0d phase %0d", record_ph[index], k, record_phase[index]));
    later   = record_ph[index] ? record_a[index] : record_b[index];
    earlier = record_ph[index] ? record_b[index] : record_a[index];
    if (later !== lfsr_after(k + 1))
      fail($sformatf("later bank %h, expected %h at e1 = %0d", later, lfsr_after(k + 1), k));

    // The banks freeze at the capture decision, so the other bank is the
    // predecessor for either CLKC skew
    if (earlier !== lfsr_after(k))
      fail($sformatf("earlier bank %h, expected %h at e1 = %0d", earlier, lfsr_after(k), k));
    if (ERR !== 1'b0)
      fail($sformatf("ERR at stop %0.3f phase %0d skew %0.3f", stop, record_phase[index],
                     record_skew[index]));
  endtask

  // Stimulus
  initial begin
    int seed;
    int hits;

    seed = 11;
    hits = 0;

    // Trim thermometer at every code
    for (int code = 0; code < 32; code++) begin
      TRIM = code;
      #0.01;
      if (TUNE !== 31'((64'd1 << code) - 1)) fail($sformatf("TUNE %b at TRIM %0d", TUNE, code));
    end
    TRIM = 5'd13;

    // Reset
    repeat (3) @(posedge CLKF);
    #(LAUNCH) RST_N = 1'b1;
    repeat (4) @(posedge CLKF);
    sclk_checking = 1;
    $display("STOP to tap 1: %0.2f ns", TAP1_DELAY);

    // Sweep the stop over three CLKF periods in 20 ps steps, both CLKC phases
    $display("sweep of stop times, CLKC late");
    for (int j = 0; j < 300; j++)
      for (int phase = 0; phase < 2; phase++)
        run_frame(0.007 + 0.02 * j, phase, j % 3);

    // Frames that end at e1 or e2
    $display("frames ending near the capture");
    for (int j = 0; j < 40; j++)
      run_frame(0.013 + 0.11 * j, j % 2, (j % 4 == 0) ? -1 : 0);

    // Stale samplers at the frame start
    $display("stale samplers");
    for (int j = 0; j < 20; j++)
      run_frame(0.507 + 0.9 * j, j % 2, 0, 1);

    // Random stop times, with no-hit frames between hit frames
    $display("random stop times");
    for (int j = 0; j < 200; j++) begin
      real stop;
      stop = ($unsigned($random(seed)) % 20000) * 0.02 + 0.009;
      run_frame(stop, j % 2, j % 4);
      if (j % 25 == 0) run_frame(-1.0, j % 2, j % 3);
    end

    // Long frames
    $display("long frames");
    run_frame(4567.891, 0, 0);
    run_frame(19999.917, 1, 2);
    run_frame(19999.917, 0, 1);

    // Frames held 1 us after the capture, for the bank activity
    $display("frames held after the capture");
    run_frame(10.007, 1, 500);
    run_frame(10.107, 0, 500);

    // CLKC early
    $display("CLKC early");
    clkc_skew = -0.05;
    for (int j = 0; j < 60; j++)
      run_frame(0.011 + 0.07 * j, j % 2, j % 2);
    clkc_skew = 0.02;

    // Decode every frame
    $display("decoding %0d frames", frame_count);
    for (int i = 0; i < frame_count; i++) begin
      check_frame(i);
      hits += record_expect_hit[i];
    end

    $display("bank latch toggles after the capture: %0d, gated bank clock pulses: %0d, in %0.1f ns held",
             bank_toggles, bank_pulses, held_time);
    if (bank_toggles != 0 || bank_pulses != 0)
      fail("the counter banks ran between the capture and the end of the frame");

    $display("SCLK edges: %0d with the frame off, %0d from the STOP to the capture, %0d gated",
             sclk_pulses_off, sclk_pulses_run, sclk_edges_idle);
    $display("frames decoded after a hit frame: %0d", after_hit);
    if (after_hit < 100) fail("too few frames after a hit frame");
    if (sclk_pulses_run == 0 || sclk_edges_idle == 0) fail("the sampler clock checks saw no gated edge");

    if (failures == 0) $display("PASS pixel_tb frames=%0d hits=%0d", frame_count, hits);
    else               $display("FAIL pixel_tb failures=%0d", failures);
    $finish;
  end

endmodule
