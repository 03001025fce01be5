// ============================================================================
// verif/piaq_sequencer_reset_tb.sv    Unknown outputs after reset
// ============================================================================

`timescale 1ns / 1ps

module piaq_sequencer_reset_tb;

    // ------------------------------------------------------------------------
    // Bench settings
    // ------------------------------------------------------------------------

    localparam real CLOCK_NS        = 25.0;
    localparam int  RESETS          = 24;
    localparam int  SEED            = 5261;
    localparam int  SHOWN_UNKNOWNS  = 30;

    // ------------------------------------------------------------------------
    // Design
    // ------------------------------------------------------------------------

    // Every input starts unknown, the clock and the reset too.
    logic        CLK;
    logic        RESET_N;
    logic        START;
    logic        GAIN;
    logic [11:0] INT_COUNT;

    logic        pd, pd_n, rst_n, int_on, int_n, gn, gn_n, crst;
    logic [4:1]  sel;

    piaq_sequencer dut (
        .CLK (CLK), .RESET_N (RESET_N), .START (START), .GAIN (GAIN), .INT_COUNT (INT_COUNT),
        .PD (pd), .PD_N (pd_n), .RST_N (rst_n), .INT (int_on), .INT_N (int_n),
        .SEL (sel), .GN (gn), .GN_N (gn_n), .CRST (crst)
    );

    wire [11:0] outputs = {pd, pd_n, rst_n, int_on, int_n, sel, gn, gn_n, crst};

    // ------------------------------------------------------------------------
    // Unknown count
    // ------------------------------------------------------------------------

    int unknowns = 0;
    int samples  = 0;
    int resets   = 0;
    int seed     = SEED;

    task automatic sample(input string where);
        samples++;
        if ($isunknown(outputs)) begin
            unknowns++;
            if (unknowns <= SHOWN_UNKNOWNS)
                $display("UNKNOWN at %0t ps, %s: %b (PD PD_N RST_N INT INT_N SEL[4:1] GN GN_N CRST)",
                         $time, where, outputs);
        end
    endtask

    function automatic int pick(input int low, input int high);
        int value;
        value = $random(seed) & 32'h7fff_ffff;
        return low + value % (high - low + 1);
    endfunction

    // ------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------

    task automatic unknown_inputs();
        START     = 1'bx;
        GAIN      = 1'bx;
        INT_COUNT = 12'bx;
    endtask

    // Random levels, with START high in about one clock of forty so that
    // frames start and run between the resets.
    task automatic random_inputs();
        START     = (pick(0, 39) == 0);
        GAIN      = pick(0, 1);
        INT_COUNT = 12'(pick(0, 4095));
    endtask

    task automatic clocks(input int count, input bit randomize, input string where);
        repeat (count) begin
            @(posedge CLK);
            #1;
            sample(where);
            #(pick(1, 20));
            if (randomize)
                random_inputs();
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        // reset with the clock stopped and unknown, every input unknown
        #10;
        unknown_inputs();
        RESET_N = 1'b0;
        #1;
        resets++;
        sample("reset with no clock");

        // the clock runs while reset is held and the inputs stay unknown
        CLK = 1'b0;
        #(CLOCK_NS / 2);
        fork
            forever #(CLOCK_NS / 2) CLK = ~CLK;
        join_none
        clocks(8, 1'b0, "reset held, inputs unknown");

        // park and the first sleep with every input unknown
        #(pick(1, 20));
        RESET_N = 1'b1;
        clocks(1000, 1'b0, "after reset, inputs unknown");

        // resets at random times, with the inputs random or unknown in them
        for (int round = 0; round < RESETS; round++) begin
            clocks(pick(10, 6000), 1'b1, "random inputs");
            RESET_N = 1'b0;
            #1;
            resets++;
            sample("reset asserted");
            if (round % 2)
                unknown_inputs();
            clocks(pick(1, 5), 1'b0, "reset held");
            RESET_N = 1'b1;
            clocks(pick(1, 10), 1'b0, "reset released");
        end
        clocks(3000, 1'b1, "random inputs");

        $display("resets = %0d", resets);
        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
