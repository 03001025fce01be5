// ============================================================================
// verif/piaq_sequencer_ref.sv    Reference model of the frame sequence
// ============================================================================

`timescale 1ns / 1ps

// The model walks through the sequence one clock at a time instead of
// decoding a state register, so it shares no structure with the design.
// Its outputs change on the same clock edges as the design's.
module piaq_sequencer_ref (
    input  logic        CLK,
    input  logic        RESET_N,
    input  logic        START,
    input  logic        GAIN,
    input  logic [11:0] INT_COUNT,
    output logic        PD,
    output logic        PD_N,
    output logic        RST_N,
    output logic        INT,
    output logic        INT_N,
    output logic [4:1]  SEL,
    output logic        GN,
    output logic        GN_N,
    output logic        CRST
);

    // ------------------------------------------------------------------------
    // Sequence in clocks of 25 ns
    // ------------------------------------------------------------------------

    `include "piaq_sequencer_plan.svh"

    // ------------------------------------------------------------------------
    // Progress, read by the testbench's stimulus
    // ------------------------------------------------------------------------

    int frames       = 0;    // frames begun since time zero
    int sleep_clocks = 0;    // clocks of the present sleep, 0 while awake

    // ------------------------------------------------------------------------
    // Inputs as the sequence sees them
    // ------------------------------------------------------------------------

    // START and GAIN reach the sequence through two flip-flops, so a start
    // is decided on the level that START had two clocks before.
    logic [1:0] start_seen;
    logic [1:0] gain_seen;

    always @(posedge CLK or negedge RESET_N) begin
        if (!RESET_N) begin
            start_seen <= 2'b00;
            gain_seen  <= 2'b00;
        end else begin
            start_seen <= {start_seen[0], START};
            gain_seen  <= {gain_seen[0], GAIN};
        end
    end

    // ------------------------------------------------------------------------
    // Output steps
    // ------------------------------------------------------------------------

    logic frame_gain;
    int   frame_count;
    bit   first_frame;

    task automatic show(input bit power_down, input bit power_down_n, input bit reset_closed,
                        input bit integrate, input bit column_reset, input int pixel);
        PD    <= power_down;
        PD_N  <= power_down_n;
        RST_N <= !reset_closed;
        INT   <= integrate;
        INT_N <= !integrate;
        SEL   <= (pixel == 0) ? 4'b0000 : 4'b0001 << (pixel - 1);
        GN    <= frame_gain;
        GN_N  <= !frame_gain;
        CRST  <= column_reset;
    endtask

    task automatic awake(input int clocks, input bit reset_closed, input bit integrate,
                         input bit column_reset, input int pixel);
        repeat (clocks) begin
            @(posedge CLK);
            show(1'b0, 1'b1, reset_closed, integrate, column_reset, pixel);
        end
    endtask

    task automatic read_slot(input int pixel);
        awake(CRST_CLOCKS, 1'b1, 1'b0, 1'b1, 0);
        awake(1,           1'b1, 1'b0, 1'b0, 0);
        awake(SEL_CLOCKS,  1'b1, 1'b0, 1'b0, pixel);
    endtask

    // ------------------------------------------------------------------------
    // Sleep until a start is taken
    // ------------------------------------------------------------------------

    task automatic sleep();
        bit   taken;
        logic next_gain;

        sleep_clocks = 0;
        taken        = 1'b0;
        while (!taken) begin
            @(posedge CLK);
            sleep_clocks++;
            taken = (sleep_clocks >= MIN_SLEEP_CLOCKS) && (start_seen[1] === 1'b1);
            if (taken) begin
                frame_count = (INT_COUNT == 12'd0) ? 1 : int'(INT_COUNT);
                next_gain   = gain_seen[1];
            end
            show(1'b1, sleep_clocks == 1, 1'b0, 1'b0, 1'b0, 0);
        end

        // GN follows the new gain from the first clock of the wake.
        frame_gain   = next_gain;
        sleep_clocks = 0;
    endtask

    // ------------------------------------------------------------------------
    // One frame
    // ------------------------------------------------------------------------

    task automatic frame();
        int wake;

        wake = first_frame ? FIRST_WAKE_CLOCKS : WAKE_CLOCKS;
        frames++;

        awake(wake,         1'b1, 1'b0, 1'b1, 0);
        first_frame = 1'b0;
        awake(RESET_CLOCKS, 1'b1, 1'b1, 1'b1, 0);
        awake(frame_count,  1'b0, 1'b1, 1'b1, 0);

        // both switches open for one clock before the hold
        awake(1,            1'b0, 1'b0, 1'b1, 0);
        awake(HOLD_CLOCKS,  1'b1, 1'b0, 1'b1, 0);
        for (int pixel = 1; pixel <= 4; pixel++)
            read_slot(pixel);

        awake(RESET_CLOCKS, 1'b1, 1'b1, 1'b1, 0);
        for (int pixel = 1; pixel <= 4; pixel++)
            read_slot(pixel);
    endtask

    // ------------------------------------------------------------------------
    // Reset, park and the frames
    // ------------------------------------------------------------------------

    task automatic run();
        awake(PARK_CLOCKS, 1'b1, 1'b0, 1'b1, 0);
        forever begin
            sleep();
            frame();
        end
    endtask

    // Reset is asynchronous: it stops the sequence wherever it stands and
    // holds the sleep levels until it is released.
    initial forever begin
        frame_gain   = 1'b0;
        first_frame  = 1'b1;
        sleep_clocks = 0;
        PD    = 1'b1;
        PD_N  = 1'b0;
        RST_N = 1'b1;
        INT   = 1'b0;
        INT_N = 1'b1;
        SEL   = 4'b0000;
        GN    = 1'b0;
        GN_N  = 1'b1;
        CRST  = 1'b0;

        wait (RESET_N === 1'b1);
        fork
            run();
            @(negedge RESET_N);
        join_any
        disable fork;
    end

endmodule
