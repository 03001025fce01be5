// ============================================================================
// tests/cases/seq_counts_tb.sv    Testbench that prints fixed counts
// ============================================================================

module seq_counts_tb;
    initial begin
        $display("FAIL at 0 ps: a planted finding");
        $display("frames = 2");
        $display("checks = 7");
        $display("failures = 3");
        $finish;
    end
endmodule
