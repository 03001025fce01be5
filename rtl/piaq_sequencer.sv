// ============================================================================
// rtl/piaq_sequencer.sv    Frame sequencer of the PIAQ channel
// ============================================================================

`timescale 1ns / 1ps

module piaq_sequencer (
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
    // State times in clocks of 25 ns
    // ------------------------------------------------------------------------

    localparam int PARK_CLOCKS       = 400;
    localparam int MIN_SLEEP_CLOCKS  = 400;
    localparam int WAKE_CLOCKS       = 120;
    localparam int FIRST_WAKE_CLOCKS = 400;
    localparam int RESET_CLOCKS      = 20;
    localparam int HOLD_CLOCKS       = 4;
    localparam int SLOT_CLOCKS       = 12;
    localparam int CRST_CLOCKS       = 6;   // the column's reset settles on its bus
    localparam int SEL_FIRST_CLOCK   = 7;

    typedef enum logic [3:0] {
        PARK,
        SLEEP,
        WAKE,
        RESET,
        INTEGRATE,
        GAP,
        HOLD,
        READ_SIGNAL,
        PIXEL_RESET,
        READ_RESET
    } state_t;

    state_t      state;
    logic [11:0] count;
    logic [11:0] last_count;
    logic [1:0]  pixel;
    logic        first_frame;
    logic [11:0] frame_count;
    logic        frame_gain;
    logic [1:0]  start_sync;
    logic [1:0]  gain_sync;

    // ------------------------------------------------------------------------
    // Input synchronizers
    // ------------------------------------------------------------------------

    always_ff @(posedge CLK or negedge RESET_N) begin
        if (!RESET_N) begin
            start_sync <= 2'b00;
            gain_sync  <= 2'b00;
        end else begin
            start_sync <= {start_sync[0], START};
            gain_sync  <= {gain_sync[0], GAIN};
        end
    end

    // ------------------------------------------------------------------------
    // Last count of each state
    // ------------------------------------------------------------------------

    // A count of zero is run as one clock instead of wrapping to 4096.
    always_comb begin
        case (state)
            PARK:                    last_count = 12'(PARK_CLOCKS - 1);
            SLEEP:                   last_count = 12'(MIN_SLEEP_CLOCKS - 1);
            WAKE:                    last_count = first_frame ? 12'(FIRST_WAKE_CLOCKS - 1)
                                                              : 12'(WAKE_CLOCKS - 1);
            RESET, PIXEL_RESET:      last_count = 12'(RESET_CLOCKS - 1);
            INTEGRATE:               last_count = (frame_count == 12'd0) ? 12'd0
                                                                         : frame_count - 12'd1;
            HOLD:                    last_count = 12'(HOLD_CLOCKS - 1);
            READ_SIGNAL, READ_RESET: last_count = 12'(SLOT_CLOCKS - 1);
            default:                 last_count = 12'd0;
        endcase
    end

    // ------------------------------------------------------------------------
    // State machine
    // ------------------------------------------------------------------------

    always_ff @(posedge CLK or negedge RESET_N) begin
        if (!RESET_N) begin
            state       <= PARK;
            count       <= 12'd0;
            pixel       <= 2'd0;
            first_frame <= 1'b1;
            frame_count <= 12'd0;
            frame_gain  <= 1'b0;
        end else if (state == SLEEP) begin
            pixel <= 2'd0;
            if (count != last_count) begin
                count <= count + 12'd1;
            // A start is taken only once the sleep has lasted long enough for
            // the park level to lift the column's gates; an earlier one is
            // ignored. INT_COUNT is taken without a synchronizer, so it must
            // be static when START rises.
            end else if (start_sync[1]) begin
                state       <= WAKE;
                count       <= 12'd0;
                frame_count <= INT_COUNT;
                frame_gain  <= gain_sync[1];
            end
        end else if (count != last_count) begin
            count <= count + 12'd1;
        end else begin
            count <= 12'd0;
            case (state)
                PARK:        state <= SLEEP;
                WAKE: begin
                    state       <= RESET;
                    first_frame <= 1'b0;
                end
                RESET:       state <= INTEGRATE;
                // GAP holds both pixel switches open for one clock, to keep
                // VRST off the integration capacitor.
                INTEGRATE:   state <= GAP;
                GAP:         state <= HOLD;
                HOLD:        state <= READ_SIGNAL;
                READ_SIGNAL: begin
                    pixel <= pixel + 2'd1;
                    if (pixel == 2'd3)
                        state <= PIXEL_RESET;
                end
                PIXEL_RESET: state <= READ_RESET;
                READ_RESET: begin
                    pixel <= pixel + 2'd1;
                    if (pixel == 2'd3)
                        state <= SLEEP;
                end
                default:     state <= SLEEP;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Output decode
    // ------------------------------------------------------------------------

    logic       next_pd;
    logic       next_pd_n;
    logic       next_rst_n;
    logic       next_int;
    logic [4:1] next_sel;
    logic       next_crst;

    always_comb begin
        next_pd    = 1'b0;
        next_pd_n  = 1'b1;
        next_rst_n = 1'b1;
        next_int   = 1'b0;
        next_sel   = 4'b0000;
        // The column amplifier stays in reset whenever the channel is awake
        // and no charge is being read, so its input never floats and it
        // cannot drift to a rail before the first read.
        next_crst  = 1'b1;
        case (state)
            // Both pixel switches open in sleep, so a gate parked above its
            // working level cannot draw current from VRST. PD_N falls one
            // clock after PD rises, so the park level's pass gate is let go
            // before the park switches pull VPARK down.
            SLEEP: begin
                next_pd    = 1'b1;
                next_pd_n  = (count == 12'd0);
                next_crst  = 1'b0;
            end
            // After reset the channel wakes once, so that the park level's
            // pass gate is set from its copy before the first sleep.
            PARK, WAKE, HOLD: next_rst_n = 1'b0;
            RESET, PIXEL_RESET: begin
                next_rst_n = 1'b0;
                next_int   = 1'b1;
            end
            INTEGRATE: next_int = 1'b1;
            READ_SIGNAL, READ_RESET: begin
                next_rst_n = 1'b0;
                next_crst  = count < 12'(CRST_CLOCKS);
                next_sel   = (count >= 12'(SEL_FIRST_CLOCK)) ? 4'b0001 << pixel : 4'b0000;
            end
            default: ;
        endcase
    end

    // ------------------------------------------------------------------------
    // Output registers
    // ------------------------------------------------------------------------

    // Complements are registered too, and PD_N differs from the complement
    // of PD only in the first clock of sleep. The outputs lag the state by
    // one clock, which shifts no duration.
    always_ff @(posedge CLK or negedge RESET_N) begin
        if (!RESET_N) begin
            PD    <= 1'b1;
            PD_N  <= 1'b0;
            RST_N <= 1'b1;
            INT   <= 1'b0;
            INT_N <= 1'b1;
            SEL   <= 4'b0000;
            GN    <= 1'b0;
            GN_N  <= 1'b1;
            CRST  <= 1'b0;
        end else begin
            PD    <= next_pd;
            PD_N  <= next_pd_n;
            RST_N <= next_rst_n;
            INT   <= next_int;
            INT_N <= !next_int;
            SEL   <= next_sel;
            GN    <= frame_gain;
            GN_N  <= !frame_gain;
            CRST  <= next_crst;
        end
    end

endmodule
