// Logic bench
`timescale 1ns/1ps

`ifndef PIXEL_MODEL_DELAYS
`define PIXEL_MODEL_DELAYS "pixel_model_delays.svh"
`endif

module logic_tb;

  localparam real PERIOD      = 2.0;
  localparam real STAGE       = 0.2;
  localparam real RCLK_HALF   = 2.0;
  localparam real OFF_TIME    = 8.0;
  localparam int  FULL_EDGES  = 10000;
  localparam real NO_PHOTON   = -1.0e9;

  // The model's delays, the ideal set unless PIXEL_MODEL_DELAYS names another
  `include `PIXEL_MODEL_DELAYS

  // Clocks
  logic CLKF = 1'b0;
  logic CLKC = 1'b0;
  logic RCLK = 1'b0;
  real  clkc_skew = 0.0;

  always #(PERIOD / 2.0) CLKF = ~CLKF;
  always #(RCLK_HALF) RCLK = ~RCLK;

  // Toggle CLKC once a CLKF period, skew after the rising edge or before the next
  always @(posedge CLKF)
    if (clkc_skew >= 0.0) #(clkc_skew) CLKC = ~CLKC;
    else                  #(PERIOD + clkc_skew) CLKC = ~CLKC;

  // Timed pixel model with pixel_logic and tof_decode inside
  logic        EN = 1'b0;
  logic        RST_N = 1'b0;
  logic [4:0]  TRIM = 5'd15;
  logic        photon = 1'b0;
  logic        START = 1'b0;
  logic [30:0] TUNE;
  logic        DET, STOP, ARM, SCLK, PH, HIT;
  logic [10:1] Q, QCAP;
  logic [13:0] A, B;
  logic [17:0] TOF;
  logic        ERR, READY;

  pixel_model pixel (
    .PHOTON(photon), .CLKF(CLKF), .CLKC(CLKC), .EN(EN), .RST_N(RST_N), .TRIM(TRIM),
    .RCLK(RCLK), .START(START), .DET(DET), .STOP(STOP), .ARM(ARM), .SCLK(SCLK), .Q(Q),
    .TUNE(TUNE), .A(A), .B(B), .PH(PH), .QCAP(QCAP), .HIT(HIT), .TOF(TOF), .ERR(ERR),
    .READY(READY)
  );

  // The bench places stop times. A photon fires this long before its stop, and its DET
  // rises LATCH_NS before the stop, so a stop counts only if DET rose while ARM was high.
  localparam real LATENCY = FRONT_END_NS + LATCH_NS + STOP_DELAY_NS;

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

  // Cases
  localparam int CASES = 11;

  string case_name     [CASES];
  int    case_frames   [CASES];
  int    case_failures [CASES];
  int    failures = 0;

  task automatic fail(input int index, input string message);
    case_failures[index]++;
    failures++;
    if (failures <= 40) $display("FAIL %s: %s", case_name[index], message);
  endtask

  // Sampler record of the running frame
  real         edge0 = 0.0;
  real         frame_end = 0.0;
  real         stop_rise;
  bit          frame_on = 0;
  int          first_edge;
  logic [10:1] first_sample;
  int          sclk_count = 0;
  int          sclk_after_capture = 0;
  int          sclk_waiting = 0;
  int          sclk_running = 0;
  int          capture_changes = 0;
  logic        hit_before;

  // Read HIT as it was just before each edge, as a gate-level netlist updates it within the edge
  assign #0.1 hit_before = HIT;

  always @(posedge STOP)
    if (frame_on) stop_rise = $realtime;

  // Count the sampler clock edges of each part of the frame
  always @(posedge SCLK) begin
    int k;
    sclk_count++;
    k = $rtoi(($realtime - edge0) / PERIOD + 0.5);
    if (frame_on && k >= 1 && $realtime < frame_end + 0.5) begin
      if (hit_before === 1'b1) sclk_after_capture++;
      else if (STOP !== 1'b1)  sclk_waiting++;
      else                     sclk_running++;
    end

    // Take the samplers' outputs once they have settled
    fork
      begin
        #(SCLK_NS + CLK_TO_Q_NS + 0.01);
        if (frame_on && first_edge < 0 && k >= 1 && Q[1] === 1'b1) begin
          first_edge   = k;
          first_sample = Q;
        end
      end
    join_none
  end

  // The captured banks hold from the capture to the end of the frame
  always @(A, B)
    if (frame_on && hit_before === 1'b1) capture_changes++;

  // Decode of the last frame, checked against the times at which its photons were placed
  int  decode_case;
  int  decode_code;
  real decode_photon;
  bit  decode_pending = 0;
  int  decode_cycles;
  int  decodes = 0;

  always @(posedge RCLK)
    if (decode_pending) decode_cycles++;

  always @(posedge READY) begin
    if (decode_pending) begin
      decode_pending = 0;
      decodes++;
      if (decode_cycles > 16384)
        fail(decode_case, $sformatf("decode took %0d RCLK cycles", decode_cycles));
      if (decode_code < 0) begin
        if (TOF !== 18'h3ffff || ERR !== 1'b0)
          fail(decode_case, $sformatf("no-hit frame decoded as TOF %0d ERR %b", TOF, ERR));
      end else begin
        real decoded;
        decoded = (real'(TOF) - 0.5) * STAGE;
        if (TOF !== decode_code || ERR !== 1'b0)
          fail(decode_case, $sformatf("stop at %0.3f ns decoded as TOF %0d ERR %b, expected %0d",
                                      decode_photon, TOF, ERR, decode_code));
        else if (decoded < decode_photon - STAGE / 2.0 || decoded > decode_photon + STAGE / 2.0)
          fail(decode_case, $sformatf("stop at %0.3f ns decoded at %0.3f ns", decode_photon,
                                      decoded));
      end
    end
  end

  // Run one frame. Stop times are from t = 0, the CLKF edge at which EN_q rises; a photon
  // fires LATENCY ahead of its stop, and photons before the launch of EN are not fired.
  // A frame ends extra_edges after its expected capture edge, or after end_edges when
  // that is positive.
  task automatic run_frame(input int index, input real stop_a, input real stop_b,
                           input bit phase, input real launch, input int extra_edges,
                           input int end_edges = 0);
    real  stops [2];
    real  first_photon;
    real  launched;
    real  busy_until;
    int   expect_edge;
    int   expect_code;
    bit   expect_hit;
    int   last_edge;
    int   off_pulses;
    int   changes_before;
    int   stop_edge;
    int   capture_edge;
    int   k;
    logic [13:0] later, earlier;

    case_frames[index]++;
    stops[0] = (stop_a <= stop_b || stop_b == NO_PHOTON) ? stop_a : stop_b;
    stops[1] = (stop_a <= stop_b || stop_b == NO_PHOTON) ? stop_b : stop_a;

    // Launch EN so that CLKC rises at edge 0 for phase 1 and falls for phase 0
    forever begin
      @(posedge CLKF);
      #(launch);
      if (CLKC == !phase) break;
    end
    launched           = $realtime;
    edge0              = $realtime - launch + PERIOD;
    first_edge         = -1;
    stop_rise          = NO_PHOTON;
    sclk_after_capture = 0;
    sclk_waiting       = 0;
    sclk_running       = 0;
    changes_before     = capture_changes;
    frame_on           = 1;
    EN                 = 1'b1;

    // Find the stop that the pixel takes. A photon is lost while DET is still high from
    // an earlier one, and a stop counts only if its DET rose after ARM did, at t = 0.
    first_photon = NO_PHOTON;
    busy_until   = NO_PHOTON;
    foreach (stops[i])
      if (stops[i] != NO_PHOTON && edge0 + stops[i] - LATENCY >= launched &&
          stops[i] - LATENCY >= busy_until) begin
        busy_until = stops[i] - LATENCY + FRONT_END_NS + DET_WIDTH_NS;
        if (first_photon == NO_PHOTON && stops[i] - LATCH_NS - STOP_DELAY_NS > 0.0)
          first_photon = stops[i];
      end

    // Fork one process a photon on the task arguments, which stay fixed, because
    // Icarus reads a loop variable in a forked process only once it has moved on
    if (stop_a != NO_PHOTON && edge0 + stop_a - LATENCY >= $realtime)
      fork
        begin
          #(edge0 + stop_a - LATENCY - $realtime);
          photon = 1'b1;
          #0.3 photon = 1'b0;
        end
      join_none
    if (stop_b != NO_PHOTON && edge0 + stop_b - LATENCY >= $realtime)
      fork
        begin
          #(edge0 + stop_b - LATENCY - $realtime);
          photon = 1'b1;
          #0.3 photon = 1'b0;
        end
      join_none

    // Edge e1 is the first whose sample sees tap 1 high, and the first stage takes it at e1 + 1
    if (first_photon != NO_PHOTON) begin
      expect_edge = $rtoi($ceil((first_photon + tap_ns(1) - aperture_ns(1) - SCLK_NS) / PERIOD));
      expect_code = 10 * expect_edge;
      for (int tap = 1; tap <= 10; tap++)
        if (first_photon + tap_ns(tap) - aperture_ns(tap) <= expect_edge * PERIOD + SCLK_NS)
          expect_code--;
      last_edge   = expect_edge + 1 + extra_edges;
    end else begin
      expect_edge = -1;
      expect_code = -1;
      last_edge   = 12 + extra_edges;
    end
    if (end_edges > 0) last_edge = end_edges;
    expect_hit = (expect_edge >= 1) && (expect_edge + 1 <= last_edge);
    if (!expect_hit) expect_code = -1;

    // End the frame at edge last_edge, when EN_q falls
    frame_end = edge0 + PERIOD * last_edge;
    #(frame_end - PERIOD + launch - $realtime);
    EN = 1'b0;
    @(posedge CLKF);
    #(launch);
    frame_on   = 0;
    off_pulses = sclk_count;

    // Frame outputs. ARM falls with EN_q, and a sample taken at the frame's
    // second-last edge is captured at the edge after EN_q falls.
    if (ARM !== 1'b0) fail(index, $sformatf("ARM %b after the frame", ARM));
    @(posedge CLKF);
    #(launch);
    if (HIT !== expect_hit) fail(index, $sformatf("HIT %b, expected %b, stop at %0.3f ns",
                                                  HIT, expect_hit, first_photon));
    if (sclk_after_capture != 0)
      fail(index, $sformatf("SCLK gave %0d pulses after the capture", sclk_after_capture));
    if (capture_changes != changes_before)
      fail(index, $sformatf("A or B changed %0d times after the capture",
                            capture_changes - changes_before));

    // Sampler clock: stopped while armed and waiting, running from the STOP to the capture,
    // which takes the sample of e1 at e3
    if (sclk_waiting != 0)
      fail(index, $sformatf("SCLK gave %0d pulses while armed and waiting", sclk_waiting));
    if (expect_hit && HIT === 1'b1 && stop_rise != NO_PHOTON) begin
      stop_edge = $rtoi($ceil((stop_rise + ENABLE_NS - edge0) / PERIOD));
      // The count ends at e3 or at the frame's last edge, whichever comes first
      capture_edge = (expect_edge + 2 < last_edge) ? expect_edge + 2 : last_edge;
      if (sclk_running != capture_edge + 1 - stop_edge)
        fail(index, $sformatf("SCLK gave %0d pulses from the STOP to the capture, expected %0d",
                              sclk_running, capture_edge + 1 - stop_edge));
    end
    if ((^{A, B, PH, HIT, QCAP, ARM, TUNE}) === 1'bx)
      fail(index, "unknown output after the frame");

    // Captured state against the sampler record and the reference LFSR
    if (expect_hit && HIT === 1'b1) begin
      k = first_edge;
      if (k != expect_edge)
        fail(index, $sformatf("first sample with tap 1 high at edge %0d, expected %0d", k,
                              expect_edge));
      if (10 * k - ones(first_sample) != expect_code)
        fail(index, $sformatf("sampler record gives %0d, stop time gives %0d",
                              10 * k - ones(first_sample), expect_code));
      if (QCAP !== first_sample)
        fail(index, $sformatf("QCAP %b, sample %b", QCAP, first_sample));
      if (PH !== (phase ^ k[0]))
        fail(index, $sformatf("PH %b at e1 = %0d phase %0d", PH, k, phase));
      later   = PH ? A : B;
      earlier = PH ? B : A;
      if (later !== lfsr_after(k + 1))
        fail(index, $sformatf("later bank %h, expected %h at e1 = %0d", later, lfsr_after(k + 1), k));
      if (earlier !== lfsr_after(k))
        fail(index, $sformatf("earlier bank %h, expected %h at e1 = %0d", earlier, lfsr_after(k), k));
    end

    // Start the decode once the last one is done
    wait (!decode_pending);
    @(negedge RCLK);
    decode_case    = index;
    decode_code    = expect_code;
    decode_photon  = first_photon;
    decode_cycles  = 0;
    decode_pending = 1;
    START          = 1'b1;
    @(negedge RCLK);
    START = 1'b0;
    if (READY !== 1'b0) fail(index, "READY high after START");

    // Keep EN low for the shortest frame-off time, with SCLK running at every edge
    // after the frame end. The decode start can leave this check at any time, so
    // an edge in the same time step is not counted.
    while ($realtime < frame_end + OFF_TIME - PERIOD) @(posedge CLKF);
    #(launch);
    if (sclk_count - off_pulses < $rtoi(($realtime - frame_end - 0.01) / PERIOD))
      fail(index, $sformatf("SCLK gave %0d pulses in %0.1f ns of frame-off time",
                            sclk_count - off_pulses, $realtime - frame_end));
  endtask

  initial begin
    int  seed;
    int  index;

    seed = 7;
    case_name = '{"consecutive frames", "both CLKC phases", "CLKC 150 ps early",
                  "CLKC 150 ps late", "no photon", "two photons", "photon before the frame",
                  "first count", "last count of the window", "last count of the counter",
                  "held samples"};
    foreach (case_frames[i]) begin
      case_frames[i]   = 0;
      case_failures[i] = 0;
    end

    // Reset
    repeat (3) @(posedge CLKF);
    #0.3 RST_N = 1'b1;
    repeat (4) @(posedge CLKF);

    // Back-to-back frames at the shortest frame-off time, launch times from 0.3 to 1.5 ns
    $display("case consecutive frames");
    for (int j = 0; j < 120; j++) begin
      run_frame(0, ($unsigned($random(seed)) % 3000) * 0.02 + 0.009, NO_PHOTON, j % 2,
                0.3 + 0.1 * (j % 13), j % 4);
    end
    for (int j = 0; j < 4; j++) begin
      run_frame(0, ($unsigned($random(seed)) % 999000) * 0.02 + 0.013, NO_PHOTON, j % 2, 0.7, 0,
                FULL_EDGES);
    end

    // Photon swept over three CLKF periods in 20 ps steps at each CLKC phase
    $display("case both CLKC phases");
    for (int phase = 0; phase < 2; phase++)
      for (int j = 0; j < 300; j++) begin
        run_frame(1, 0.007 + 0.02 * j, NO_PHOTON, phase, 0.3, j % 3);
      end

    // The same sweep with CLKC 150 ps off the CLKF edges
    $display("case CLKC 150 ps early");
    clkc_skew = -0.15;
    for (int phase = 0; phase < 2; phase++)
      for (int j = 0; j < 150; j++) begin
        run_frame(2, 0.011 + 0.04 * j, NO_PHOTON, phase, 0.3 + 1.2 * (j % 2), j % 2);
      end
    $display("case CLKC 150 ps late");
    clkc_skew = 0.15;
    for (int phase = 0; phase < 2; phase++)
      for (int j = 0; j < 150; j++) begin
        run_frame(3, 0.011 + 0.04 * j, NO_PHOTON, phase, 0.3 + 1.2 * (j % 2), j % 2);
      end
    clkc_skew = 0.0;

    // Frames with no photon, short and full length
    $display("case no photon");
    for (int j = 0; j < 6; j++) run_frame(4, NO_PHOTON, NO_PHOTON, j % 2, 0.5, j);
    run_frame(4, NO_PHOTON, NO_PHOTON, 0, 0.5, 0, FULL_EDGES);

    // A second photon while STOP is set, and one after the capture
    $display("case two photons");
    for (int j = 0; j < 40; j++) begin
      real first;
      first = 0.017 + 0.53 * j;
      run_frame(5, first, first + 0.05 + 0.2 * (j % 7), j % 2, 0.3, 3);
      run_frame(5, first + 9.0 + 0.1 * j, first, j % 2, 0.3, 6);
    end

    // A photon whose DET rises just before t = 0, alone and with one in the frame
    $display("case photon before the frame");
    for (int j = 0; j < 20; j++) begin
      run_frame(6, LATCH_NS + STOP_DELAY_NS - 0.005 - 0.05 * j, NO_PHOTON, j % 2, 0.3, 0);
      run_frame(6, LATCH_NS + STOP_DELAY_NS - 0.005 - 0.05 * j, 3.003 + 0.13 * j, j % 2, 0.3, 0);
    end

    // The first codes of the range, from the earliest stop whose DET follows ARM
    $display("case first count");
    for (int j = 0; j < 12; j++) begin
      run_frame(7, LATCH_NS + STOP_DELAY_NS + 0.001 + 0.033 * j, NO_PHOTON, j % 2, 0.3, 1);
    end

    // The last codes of the 20 us window in full-length frames: 99988, 99989 (the
    // last that captures) and 99990, whose capture edge is past the frame end
    $display("case last count of the window");
    for (int j = 0; j < 3; j++) begin
      run_frame(8, FULL_EDGES * PERIOD - 2.493 + 0.2 * j, NO_PHOTON, j % 2, 0.3, 0,
                FULL_EDGES);
    end

    // The last state of the counter, code 163819, in a 32.8 us frame
    $display("case last count of the counter");
    for (int j = 0; j < 2; j++) begin
      run_frame(9, 163819 * STAGE - 0.013 - 0.1 * j, NO_PHOTON, j, 0.3, 0);
    end

    // A late hit leaves the samplers holding ones from its capture to the frame end, and
    // only the frame-off flush clears them before an early stop in the next frame
    $display("case held samples");
    for (int j = 0; j < 20; j++) begin
      run_frame(10, 3.913 + 0.07 * j, NO_PHOTON, j % 2, 0.3, 0);
      run_frame(10, 0.507 + 0.09 * j, NO_PHOTON, j % 2, 0.3, 0);
    end

    // Wait for the last decode
    if (decode_pending) wait (!decode_pending);
    repeat (2) @(posedge RCLK);

    foreach (case_name[i])
      $display("result %0d frames %0d failures %0d case %s", i, case_frames[i], case_failures[i],
               case_name[i]);
    $display("decodes %0d", decodes);
    $display("bench failures %0d", failures);
    $finish;
  end

endmodule
