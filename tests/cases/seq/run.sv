// ---------------------------------------------------------------------------
// run.sv: testbench output cases for the seq bench script
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module seq_tb;

    initial begin
`ifdef FATAL
        $fatal(1, "model stopped");
`endif
        $display("FAIL       1.0000 us  order           PRE_O rose with PRE_N 0");
`ifndef UNCOUNTED
        $display("FAIL       2.0000 us  served          no READY within 15.0 us");
`endif
        $display("");
        $display("errors = 2");
`ifndef NO_PERIODS
        $display("periods = 1000");
`endif
        $display("sweep_cases = 405");
        $display("resets = 16");
        $display("ready_max_us = 5.500");
        $display("simulated_us = 17000.0");
        $finish;
    end

endmodule
