// ============================================================================
// tests/cases/seq_fatal_tb.sv    Testbench that stops with an error
// ============================================================================

module seq_fatal_tb;
    initial begin
        $display("frames = 2");
        $display("checks = 7");
        $display("failures = 0");
        $fatal(1, "stopped before the end");
    end
endmodule
