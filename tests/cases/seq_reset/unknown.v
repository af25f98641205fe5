// ---------------------------------------------------------------------------
// unknown.v: stand-in with READY unreset and PRE_O undriven
// ---------------------------------------------------------------------------
// READY stays X until its first clock edge at 50 ns, after the check opens
// at 20 ns, and PRE_O floats throughout, so each of the four cases counts
// two outputs.
module nb_seq (
    input  CLK, RST_N, EN, PUMP,
    output PCLK, PRE_N, PRE_O, DIV_EN, CMP_EN, READY
);
    reg ready_q;
    always @(posedge CLK)
        ready_q <= 1'b0;
    assign PCLK   = 1'b0;
    assign PRE_N  = 1'b1;
    assign DIV_EN = 1'b1;
    assign CMP_EN = 1'b1;
    assign READY  = ready_q;
endmodule
