// ============================================================================
// verif/piaq_sequencer_tb.sv    Self-checking testbench of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module piaq_sequencer_tb;

    // ------------------------------------------------------------------------
    // Bench settings
    // ------------------------------------------------------------------------

    localparam real CLOCK_NS       = 25.0;
    localparam int  FRAMES         = 16;
    localparam int  RESET_FRAME    = 9;          // frame cut short by a reset
    localparam int  SEED           = 7411;
    localparam int  MAX_CLOCKS     = 400000;
    localparam int  SHOWN_FAILURES = 30;

    `include "piaq_sequencer_plan.svh"

    // ------------------------------------------------------------------------
    // Design and reference
    // ------------------------------------------------------------------------

    logic        CLK = 1'b0;
    logic        RESET_N = 1'b0;
    logic        START = 1'b0;
    logic        GAIN = 1'b0;
    logic [11:0] INT_COUNT = 12'd0;

    logic        pd, pd_n, rst_n, int_on, int_n, gn, gn_n, crst;
    logic [4:1]  sel;
    logic        ref_pd, ref_pd_n, ref_rst_n, ref_int, ref_int_n, ref_gn, ref_gn_n, ref_crst;
    logic [4:1]  ref_sel;

    piaq_sequencer dut (
        .CLK (CLK), .RESET_N (RESET_N), .START (START), .GAIN (GAIN), .INT_COUNT (INT_COUNT),
        .PD (pd), .PD_N (pd_n), .RST_N (rst_n), .INT (int_on), .INT_N (int_n),
        .SEL (sel), .GN (gn), .GN_N (gn_n), .CRST (crst)
    );

    piaq_sequencer_ref reference (
        .CLK (CLK), .RESET_N (RESET_N), .START (START), .GAIN (GAIN), .INT_COUNT (INT_COUNT),
        .PD (ref_pd), .PD_N (ref_pd_n), .RST_N (ref_rst_n), .INT (ref_int), .INT_N (ref_int_n),
        .SEL (ref_sel), .GN (ref_gn), .GN_N (ref_gn_n), .CRST (ref_crst)
    );

    always #(CLOCK_NS / 2) CLK = ~CLK;

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------

    int failures      = 0;
    int checks        = 0;
    int design_frames = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    task automatic check(input bit ok, input string message);
        checks++;
        if (!ok)
            fail(message);
    endtask

    // ------------------------------------------------------------------------
    // Frame plan
    // ------------------------------------------------------------------------

    int seed = SEED;
    int plan_count    [FRAMES];
    bit plan_gain     [FRAMES];
    bit plan_first    [FRAMES];
    int plan_scenario [FRAMES];

    function automatic int pick(input int low, input int high);
        int value;
        value = $random(seed) & 32'h7fff_ffff;
        return low + value % (high - low + 1);
    endfunction

    function automatic int frame_length(input int frame);
        int wake;
        int count;
        wake  = plan_first[frame] ? FIRST_WAKE_CLOCKS : WAKE_CLOCKS;
        count = (plan_count[frame] == 0) ? 1 : plan_count[frame];
        return wake + 2 * RESET_CLOCKS + count + 1 + HOLD_CLOCKS + 8 * (CRST_CLOCKS + 1 + SEL_CLOCKS);
    endfunction

    // Counts cover zero, one, two, the full 12 bits, the nominal 2.5 us and
    // random values. Scenarios rotate: 0 a start late in the sleep, 1 an
    // early start that must be ignored and then a late one, 2 START raised
    // early and held, 3 a pulse across the end of the shortest sleep.
    task automatic make_plan();
        for (int frame = 0; frame < FRAMES; frame++) begin
            case (frame)
                0:       plan_count[frame] = 100;
                1:       plan_count[frame] = 0;
                2:       plan_count[frame] = 1;
                3:       plan_count[frame] = 2;
                4:       plan_count[frame] = 4095;
                11:      plan_count[frame] = pick(1000, 4094);
                default: plan_count[frame] = pick(3, 300);
            endcase
            plan_gain[frame]     = (frame < 2) ? frame == 0 : pick(0, 1);
            plan_first[frame]    = (frame == 0) || (frame == RESET_FRAME + 1);
            plan_scenario[frame] = frame % 4;
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus timing
    // ------------------------------------------------------------------------

    // Inputs change between 3 and 21 ns after a rising edge, never on one.
    task automatic off_edge();
        #(pick(2, 20));
    endtask

    task automatic clocks(input int count);
        repeat (count) @(posedge CLK);
        #1;
    endtask

    task automatic until_sleep_clock(input int target);
        do begin
            @(posedge CLK);
            #1;
        end while (reference.sleep_clocks < target);
    endtask

    task automatic until_frame_begun(input int frame);
        do begin
            @(posedge CLK);
            #1;
        end while (reference.frames <= frame);
    endtask

    task automatic pulse_start(input int width);
        off_edge();
        START = 1'b1;
        clocks(width);
        off_edge();
        START = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic start_frame(input int frame);
        int early;
        int late;

        until_sleep_clock(1);
        off_edge();
        INT_COUNT = 12'(plan_count[frame]);
        GAIN      = plan_gain[frame];

        case (plan_scenario[frame])
            0: begin
                until_sleep_clock(MIN_SLEEP_CLOCKS + pick(0, 300));
                pulse_start(pick(1, 4));
            end
            1: begin
                early = pick(2, 380);
                late  = MIN_SLEEP_CLOCKS + pick(0, 300);
                until_sleep_clock(early);
                pulse_start(pick(1, 4));
                until_sleep_clock(late);
                pulse_start(pick(1, 4));
            end
            2: begin
                until_sleep_clock(pick(2, 390));
                off_edge();
                START = 1'b1;
            end
            3: begin
                // START is seen two clocks late, so a level still high at
                // sleep clock 398 is taken at clock 400. It falls before
                // clock 400, where the sleep count of the reference ends.
                until_sleep_clock(MIN_SLEEP_CLOCKS - 7 + pick(0, 4));
                off_edge();
                START = 1'b1;
                until_sleep_clock(MIN_SLEEP_CLOCKS - 2 + pick(0, 1));
                off_edge();
                START = 1'b0;
            end
        endcase

        until_frame_begun(frame);
        off_edge();
        START = 1'b0;
    endtask

    // A start during the frame must be ignored, and the count and gain are
    // changed to show that the frame keeps the ones taken at its start. In
    // odd frames START is one short pulse, in even frames a level over
    // nearly the whole frame, so that every state sees a start.
    task automatic run_frame(input int frame);
        int length;
        int pulse_at;
        int pulse_width;
        int change_at;
        int reset_at;
        int reset_width;
        int new_count;

        length = frame_length(frame);
        if (frame % 2) begin
            pulse_at    = pick(1, length - 12);
            pulse_width = pick(1, 3);
        end else begin
            pulse_at    = pick(1, 8);
            pulse_width = length - pulse_at - pick(4, 10);
        end
        change_at   = pick(1, length - 12);
        reset_at    = pick(40, length - 40);
        reset_width = pick(1, 4);
        new_count   = (plan_count[frame] + 1 + pick(0, 200)) % 4096;

        fork
            begin
                clocks(pulse_at);
                pulse_start(pulse_width);
            end
            begin
                clocks(change_at);
                off_edge();
                INT_COUNT = 12'(new_count);
                GAIN      = !plan_gain[frame];
            end
            if (frame == RESET_FRAME) begin
                clocks(reset_at);
                off_edge();
                RESET_N = 1'b0;
                clocks(reset_width);
                off_edge();
                RESET_N = 1'b1;
            end
        join
    endtask

    initial begin
        make_plan();
        clocks(3);
        off_edge();
        RESET_N = 1'b1;

        for (int frame = 0; frame < FRAMES; frame++) begin
            start_frame(frame);
            run_frame(frame);
        end

        // a whole shortest sleep after the last frame, with no start
        until_sleep_clock(MIN_SLEEP_CLOCKS + 100);
        check(design_frames == FRAMES,
              $sformatf("the design ran %0d frames, the plan %0d", design_frames, FRAMES));
        check(reference.frames == FRAMES,
              $sformatf("the reference ran %0d frames, the plan %0d", reference.frames, FRAMES));
        report();
        $finish;
    end

    initial begin
        repeat (MAX_CLOCKS) @(posedge CLK);
        fail($sformatf("the bench did not finish in %0d clocks", MAX_CLOCKS));
        report();
        $finish;
    end

    task automatic report();
        $display("frames = %0d", design_frames);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
    endtask

    // ------------------------------------------------------------------------
    // Comparison with the reference, every clock
    // ------------------------------------------------------------------------

    wire [11:0] outputs   = {pd, pd_n, rst_n, int_on, int_n, sel, gn, gn_n, crst};
    wire [11:0] predicted = {ref_pd, ref_pd_n, ref_rst_n, ref_int, ref_int_n, ref_sel,
                             ref_gn, ref_gn_n, ref_crst};

    // Every clock that differs is a failure, but only the first of each run
    // is shown, so that the shown lines reach the other checks' findings.
    bit agreed = 1'b1;

    always @(posedge CLK) begin
        #1;
        checks++;
        if (outputs !== predicted) begin
            if (agreed)
                fail($sformatf("outputs %b, reference %b (PD PD_N RST_N INT INT_N SEL[4:1] GN GN_N CRST)",
                               outputs, predicted));
            else
                failures++;
        end
        agreed = outputs === predicted;
    end

    // ------------------------------------------------------------------------
    // Rules on the outputs, every clock
    // ------------------------------------------------------------------------

    logic       last_pd = 1'b1;
    logic       last_rst_n = 1'b1;
    logic       last_int = 1'b0;
    logic       last_gn = 1'b0;
    bit         last_gap = 1'b0;

    function automatic bit sleep_levels();
        return pd === 1'b1 && pd_n === 1'b0 && rst_n === 1'b1 && int_on === 1'b0 && int_n === 1'b1
            && sel === 4'b0000 && gn === 1'b0 && gn_n === 1'b1 && crst === 1'b0;
    endfunction

    always @(negedge RESET_N) begin
        #1;
        check(sleep_levels(), $sformatf("outputs %b 1 ns into reset, not the sleep levels", outputs));
    end

    always @(posedge CLK) begin
        #1;
        if (RESET_N !== 1'b1) begin
            check(sleep_levels(), $sformatf("outputs %b in reset, not the sleep levels", outputs));
            last_pd  = 1'b1;
            last_gap = 1'b0;
        end else begin
            check(int_n === !int_on, "INT_N is not the complement of INT");
            check(gn_n === !gn, "GN_N is not the complement of GN");
            check(sel == 4'b0000 || sel == 4'b0001 || sel == 4'b0010 || sel == 4'b0100 || sel == 4'b1000,
                  $sformatf("SEL is %b, more than one pixel", sel));
            check(sel == 4'b0000 || (!rst_n && !int_on && !crst),
                  "SEL is high with the pixel reset or integrate switch or CRST on");

            if (pd) begin
                check(rst_n && !int_on && sel == 4'b0000 && !crst,
                      $sformatf("sleep outputs RST_N %b INT %b SEL %b CRST %b", rst_n, int_on, sel, crst));
                if (!last_pd)
                    check(pd_n === 1'b1, "PD_N fell with PD's rise, not one clock later");
                else
                    check(pd_n === 1'b0, "PD_N still high after the first clock of sleep");
            end else begin
                check(pd_n === 1'b1, "PD_N is low while the channel is awake");
                if (!last_pd)
                    check(gn === last_gn, "GN changed during a frame");
                if (rst_n && !int_on)
                    check(!last_pd && last_rst_n && last_int,
                          "RST_N and INT both inactive while awake, outside the gap after integration");
            end

            if (last_gap)
                check(!pd && !rst_n && !int_on, "the gap lasts more than one clock or is not followed by the hold");

            last_gap   = !pd && rst_n && !int_on;
            last_pd    = pd;
            last_rst_n = rst_n;
            last_int   = int_on;
            last_gn    = gn;
        end
    end

    // ------------------------------------------------------------------------
    // Phase durations of each awake spell, against the plan
    // ------------------------------------------------------------------------

    bit    awake_now = 1'b0;
    bit    parking = 1'b1;
    int    sleep_length = -1;
    string run_symbol;
    int    run_length;
    string seen_runs[$];
    string wanted_runs[$];
    string wanted_names[$];

    function automatic string symbol();
        if (pd)                                                  return "S";
        if (sel != 4'b0000 && !rst_n && !int_on && !crst)
            return $sformatf("P%0d", $clog2(sel) + 1);
        if (sel != 4'b0000)                                      return "?";
        if (!rst_n && !int_on &&  crst)                          return "A";
        if (!rst_n &&  int_on &&  crst)                          return "R";
        if ( rst_n &&  int_on &&  crst)                          return "I";
        if ( rst_n && !int_on &&  crst)                          return "G";
        if (!rst_n && !int_on && !crst)                          return "T";
        return "?";
    endfunction

    task automatic want(input string name, input string mark, input int clocks);
        wanted_names.push_back(name);
        wanted_runs.push_back($sformatf("%s:%0d", mark, clocks));
    endtask

    task automatic want_frame(input int frame);
        wanted_names.delete();
        wanted_runs.delete();
        want(plan_first[frame] ? "first wake" : "wake", "A",
             plan_first[frame] ? FIRST_WAKE_CLOCKS : WAKE_CLOCKS);
        want("reset", "R", RESET_CLOCKS);
        want("integrate", "I", (plan_count[frame] == 0) ? 1 : plan_count[frame]);
        want("gap", "G", 1);
        want("hold and CRST of signal read 1", "A", HOLD_CLOCKS + CRST_CLOCKS);
        for (int pixel = 1; pixel <= 4; pixel++) begin
            if (pixel > 1)
                want($sformatf("CRST of signal read %0d", pixel), "A", CRST_CLOCKS);
            want($sformatf("pause of signal read %0d", pixel), "T", 1);
            want($sformatf("SEL of signal read %0d", pixel), $sformatf("P%0d", pixel), SEL_CLOCKS);
        end
        want("pixel reset", "R", RESET_CLOCKS);
        for (int pixel = 1; pixel <= 4; pixel++) begin
            want($sformatf("CRST of reset read %0d", pixel), "A", CRST_CLOCKS);
            want($sformatf("pause of reset read %0d", pixel), "T", 1);
            want($sformatf("SEL of reset read %0d", pixel), $sformatf("P%0d", pixel), SEL_CLOCKS);
        end
    endtask

    task automatic judge_spell();
        string what;
        int    frame;

        if (parking) begin
            wanted_names.delete();
            wanted_runs.delete();
            want("park", "A", PARK_CLOCKS);
            what = "park";
        end else begin
            frame = design_frames - 1;
            if (frame >= FRAMES) begin
                fail($sformatf("frame %0d was never started", frame));
                return;
            end
            want_frame(frame);
            what = $sformatf("frame %0d", frame);
        end

        for (int k = 0; k < wanted_runs.size(); k++) begin
            if (k >= seen_runs.size()) begin
                check(1'b0, $sformatf("%s ends before its %s", what, wanted_names[k]));
                return;
            end
            check(seen_runs[k] == wanted_runs[k],
                  $sformatf("%s: %s is %s, not %s", what, wanted_names[k], seen_runs[k], wanted_runs[k]));
            if (seen_runs[k] != wanted_runs[k])
                return;
        end
        check(seen_runs.size() == wanted_runs.size(), $sformatf("%s runs on after its last read", what));
    endtask

    always @(posedge CLK) begin
        #1;
        if (RESET_N !== 1'b1) begin
            awake_now    = 1'b0;
            parking      = 1'b1;
            sleep_length = -1;
        end else if (pd === 1'b0) begin
            if (!awake_now) begin
                if (!parking) begin
                    design_frames++;
                    check(sleep_length >= MIN_SLEEP_CLOCKS,
                          $sformatf("sleep of %0d clocks before frame %0d", sleep_length, design_frames - 1));
                end
                seen_runs.delete();
                run_symbol = symbol();
                run_length = 1;
                awake_now  = 1'b1;
            end else if (symbol() == run_symbol) begin
                run_length++;
            end else begin
                seen_runs.push_back($sformatf("%s:%0d", run_symbol, run_length));
                run_symbol = symbol();
                run_length = 1;
            end
        end else begin
            if (awake_now) begin
                seen_runs.push_back($sformatf("%s:%0d", run_symbol, run_length));
                judge_spell();
                awake_now    = 1'b0;
                parking      = 1'b0;
                sleep_length = 0;
            end
            if (sleep_length >= 0)
                sleep_length++;
        end
    end

endmodule
