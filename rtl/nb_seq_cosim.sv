// ---------------------------------------------------------------------------
// nb_seq_cosim.sv: sequencer top with a fixed port order for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim maps its input and output vectors onto the top module's ports in
// header order, and the gate netlist lists them in another order than the
// RTL, so both are compiled under this wrapper.
module nb_seq_cosim (
    input  wire CLK,
    input  wire RST_N,
    input  wire EN,
    input  wire PUMP,
    output wire PCLK,
    output wire PRE_N,
    output wire PRE_O,
    output wire DIV_EN,
    output wire CMP_EN,
    output wire READY
);

    nb_seq sequencer (
        .CLK    (CLK),
        .RST_N  (RST_N),
        .EN     (EN),
        .PUMP   (PUMP),
        .PCLK   (PCLK),
        .PRE_N  (PRE_N),
        .PRE_O  (PRE_O),
        .DIV_EN (DIV_EN),
        .CMP_EN (CMP_EN),
        .READY  (READY)
    );

endmodule
