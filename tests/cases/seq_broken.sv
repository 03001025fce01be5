// ============================================================================
// tests/cases/seq_broken.sv    Testbench that does not compile
// ============================================================================

module seq_broken;
    initial begin
        $display("failures = 0")
    end
endmodule
