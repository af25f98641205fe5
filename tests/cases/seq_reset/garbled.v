// ---------------------------------------------------------------------------
// garbled.v: stand-in cut off before its end
// ---------------------------------------------------------------------------
module nb_seq (
    input  CLK, RST_N, EN, PUMP,
    output PCLK, PRE_N, PRE_O, DIV_EN, CMP_EN, READY
);
    assign PCLK   = 1'b0;
    assign PRE_N  =
