// ---------------------------------------------------------------------------
// clean.v: sequencer stand-in with every output reset
// ---------------------------------------------------------------------------
module nb_seq (
    input  CLK, RST_N, EN, PUMP,
    output PCLK, PRE_N, PRE_O, DIV_EN, CMP_EN, READY
);
    reg ready_q;
    always @(posedge CLK or negedge RST_N)
        if (!RST_N) ready_q <= 1'b0;
        else        ready_q <= EN & PUMP;
    assign PCLK   = 1'b0;
    assign PRE_N  = 1'b1;
    assign PRE_O  = 1'b1;
    assign DIV_EN = 1'b1;
    assign CMP_EN = 1'b1;
    assign READY  = ready_q;
endmodule
