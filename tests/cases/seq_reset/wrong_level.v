// ---------------------------------------------------------------------------
// wrong_level.v: stand-in that holds PRE_N low in reset
// ---------------------------------------------------------------------------
module nb_seq (
    input  CLK, RST_N, EN, PUMP,
    output PCLK, PRE_N, PRE_O, DIV_EN, CMP_EN, READY
);
    assign PCLK   = 1'b0;
    assign PRE_N  = 1'b0;
    assign PRE_O  = 1'b1;
    assign DIV_EN = 1'b1;
    assign CMP_EN = 1'b1;
    assign READY  = 1'b0;
endmodule
