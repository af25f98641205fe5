// ---------------------------------------------------------------------------
// nb_rail_startup_tb.sv: rail model start-up from standby
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// Icarus 13 passes a string parameter down only as a literal, so the corner
// comes in as a macro.
`ifndef NB_RAIL_CORNER
`define NB_RAIL_CORNER "tt"
`endif
`ifndef NB_RAIL_VDD
`define NB_RAIL_VDD 1.8
`endif

// The model bench's transistor start-up, edge for edge at 50%
module nb_rail_startup_tb;

    localparam real T_RESET  = 202.5;  // ns
    localparam real T_ENABLE = 5002.5; // ns
    localparam real LIMIT    = 100.0e3; // ns after EN, past the 15 us row
    localparam real TARGET   = 5.76;   // V

    real  vdd   = `NB_RAIL_VDD;
    real  vref  = 1.2;
    real  iload = 0.0;
    real  vout;
    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic en    = 1'b0;
    logic ready;

    nb_rail_model #(.CORNER(`NB_RAIL_CORNER), .C_LOAD(50e-12)) rail (
        .VDD   (vdd),
        .VREF  (vref),
        .ILOAD (iload),
        .CLK   (clk),
        .RST_N (rst_n),
        .EN    (en),
        .PDIS  (1'b0),
        .VOUT  (vout),
        .READY (ready)
    );

    // 10 MHz, rising at 50.5 ns
    initial begin
        #50.5;
        forever begin
            clk = 1'b1;
            #50;
            clk = 1'b0;
            #50;
        end
    end

    initial begin
        #(T_RESET);
        rst_n = 1'b1;
        #(T_ENABLE - T_RESET);
        en    = 1'b1;
        iload = 10e-6;
        #(LIMIT);
        $display("error: VOUT did not reach %0.2f V within %0.1f us of EN", TARGET, LIMIT / 1e3);
        $finish;
    end

    always @(vout)
        if (en && vout >= TARGET) begin
            $display("startup_model_us = %0.6f", ($realtime - T_ENABLE) / 1e3);
            $finish;
        end

endmodule
