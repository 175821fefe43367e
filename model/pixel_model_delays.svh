// Pixel model delays, ideal
// The model bench writes its own copy of this file, with the delays it measured at
// its corner, and compiles the model with PIXEL_MODEL_DELAYS set to that copy.

// Front end and stop latch
localparam real FRONT_END_NS  = 0.4;
localparam real DET_WIDTH_NS  = 2.0;
localparam real LATCH_NS      = 0.2;
localparam real CLEAR_NS      = 0.1;

// Rising-edge delay ahead of the line, and its falling edge
localparam real STOP_DELAY_NS = 0.0;
localparam real STOP_FALL_NS  = 0.0;

// Sampler clock at the samplers after CLKF, and the STOP's lead on the clock gate
localparam real SCLK_NS       = 0.0;
localparam real ENABLE_NS     = 0.0;

// Sampler clock to Q
localparam real CLK_TO_Q_NS   = 0.3;

// Line input to tap k, 200 ps a tap
function automatic real tap_ns(input int k);
  return 0.2 * k;
endfunction

// Sampler aperture offset: sampler k reads the tap as it is this long after its clock edge
function automatic real aperture_ns(input int k);
  return 0.0;
endfunction
