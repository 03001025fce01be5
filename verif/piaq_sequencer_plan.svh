// ============================================================================
// verif/piaq_sequencer_plan.svh    Frame plan in clocks, for the testbench
// ============================================================================

// Written apart from the design's own counts, so that a slip there shows.
localparam int PARK_CLOCKS       = 400;
localparam int MIN_SLEEP_CLOCKS  = 400;
localparam int WAKE_CLOCKS       = 120;
localparam int FIRST_WAKE_CLOCKS = 400;
localparam int RESET_CLOCKS      = 20;
localparam int HOLD_CLOCKS       = 4;
localparam int CRST_CLOCKS       = 6;
localparam int SEL_CLOCKS        = 5;
