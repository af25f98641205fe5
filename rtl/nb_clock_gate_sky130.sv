// ---------------------------------------------------------------------------
// nb_clock_gate_sky130.sv: clock gate bound to sky130_fd_sc_hd__dlclkp
// ---------------------------------------------------------------------------
module nb_clock_gate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

    sky130_fd_sc_hd__dlclkp_1 gate_cell (
        .CLK  (CLK),
        .GATE (GATE),
        .GCLK (GCLK)
    );

endmodule
