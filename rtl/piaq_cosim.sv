// ============================================================================
// rtl/piaq_cosim.sv    Sequencer wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ps

// The ivlng shim maps d_cosim's first node of each vector to the vector's
// leftmost bit, so both vectors are declared ascending and node k is bit k.
module piaq_cosim (
    input  wire [0:15] stimulus,
    output wire [0:11] controls
);

    wire       pd;
    wire       pd_n;
    wire       rst_n;
    wire       int_on;
    wire       int_n;
    wire [4:1] sel;
    wire       gn;
    wire       gn_n;
    wire       crst;

    // Stimulus bits 4 to 15 carry the integration count, most significant
    // bit first.
    piaq_sequencer sequencer (
        .CLK       (stimulus[0]),
        .RESET_N   (stimulus[1]),
        .START     (stimulus[2]),
        .GAIN      (stimulus[3]),
        .INT_COUNT (stimulus[4:15]),
        .PD        (pd),
        .PD_N      (pd_n),
        .RST_N     (rst_n),
        .INT       (int_on),
        .INT_N     (int_n),
        .SEL       (sel),
        .GN        (gn),
        .GN_N      (gn_n),
        .CRST      (crst)
    );

    // PD, RST_N, INT_N and GN_N leave inverted and are inverted back in
    // the include. d_cosim starts every output at zero, so the operating
    // point of the analog bench then already holds the sleep levels.
    assign controls = {~pd, pd_n, ~rst_n, int_on, ~int_n,
                       sel[1], sel[2], sel[3], sel[4],
                       gn, ~gn_n, crst};

endmodule
