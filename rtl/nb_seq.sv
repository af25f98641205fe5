// ---------------------------------------------------------------------------
// nb_seq.sv: rail sequencer with standby clock gating
// ---------------------------------------------------------------------------
module nb_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic PUMP,
    output logic PCLK,
    output logic PRE_N,
    output logic PRE_O,
    output logic DIV_EN,
    output logic CMP_EN,
    output logic READY
);

    // -----------------------------------------------------------------------
    // State encoding
    // -----------------------------------------------------------------------
    // PRE_N, PRE_O and the divider enable are bits of the state, so they need
    // no flops and no decode of their own, and the other two bits mark SETTLE
    // and RUN. Every state is then told apart by one or two bits:
    //   WAIT (STANDBY or TAIL)  the only states with PRE_O high
    //   STANDBY                 the only state with the divider off
    //   TAIL                    PRE_O and the divider both on
    //   SETTLE, RUN             one low bit each
    //   RELEASE                 PRE_N high and PRE_O low
    //   STOP                    the divider on and nothing else
    // None of the other 26 codes is reachable; each of them reaches one of
    // the six states within three cycles of a running core clock. The
    // clock-stop term below takes the whole RUN code, so no unused code can
    // stop the core clock.
    //
    //                          PRE_N PRE_O DIV  RUN  SETTLE
    typedef enum logic [4:0] {
        STANDBY = 5'b1_1_0_0_0,
        TAIL    = 5'b1_1_1_0_0,
        RELEASE = 5'b1_0_1_0_0,
        STOP    = 5'b0_0_1_0_0,
        SETTLE  = 5'b0_0_1_0_1,
        RUN     = 5'b0_0_1_1_0
    } state_t;

    localparam int TAIL_CYCLES = 32;

    // The code above is kept as written: Yosys would otherwise re-encode it.
    (* fsm_encoding = "none" *) state_t state;
    logic [4:0] tail_count;
    logic       seq_clock;
    logic       enable_meta, enable_sync;
    logic       pump_meta, pump_sync;
    logic       armed;
    logic       in_wait, in_standby, in_tail, in_pumping, in_run;
    logic       tail_done;
    logic       busy;
    logic       pclk_enable;
    logic       steady;
    logic       core_clock;

    assign in_wait    = state[3];
    assign in_standby = !state[2];
    assign in_tail    = state[3] & state[2];
    assign in_pumping = state[1] | state[0];
    assign in_run     = state[1];
    assign tail_done  = (tail_count == 5'(TAIL_CYCLES - 1));

    // -----------------------------------------------------------------------
    // Clock gates
    // -----------------------------------------------------------------------
    // Both synchroniser flops count as busy. A short EN pulse can reach the
    // gate's latch while it is changing and pass a runt edge, so the clock
    // must run on until the machine has handled the pulse and is back in
    // standby, or the blocks are left on with the clock stopped.
    assign busy        = enable_meta | enable_sync | !in_standby;
    assign pclk_enable = in_run & enable_sync;

    // Once READY is up, no flop changes until EN falls, so their clock stops
    // and the raw EN restarts it. The synchronisers then see the fall on the
    // same edges as with a free-running clock. The stop takes the full RUN
    // code: with the RUN bit alone, an upset into an unused code with that
    // bit set would hold with the clock stopped (design note 4.5).
    assign steady = (state == RUN) & enable_meta & enable_sync & READY & EN;

    nb_clock_gate sequencer_gate (
        .CLK  (CLK),
        .GATE (EN | busy),
        .GCLK (seq_clock)
    );

    nb_clock_gate pump_gate (
        .CLK  (seq_clock),
        .GATE (pclk_enable),
        .GCLK (PCLK)
    );

    nb_clock_gate core_gate (
        .CLK  (seq_clock),
        .GATE (~steady),
        .GCLK (core_clock)
    );

    // -----------------------------------------------------------------------
    // Synchronisers
    // -----------------------------------------------------------------------
    always_ff @(posedge core_clock or negedge RST_N)
        if (!RST_N) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            pump_meta   <= 1'b0;
            pump_sync   <= 1'b0;
        end else begin
            enable_meta <= EN;
            enable_sync <= enable_meta;
            pump_meta   <= PUMP;
            pump_sync   <= pump_meta;
        end

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    //   STANDBY, TAIL  enable_sync: SETTLE (PRE_N, PRE_O fall, divider on)
    //   TAIL           after TAIL_CYCLES cycles: STANDBY (divider off)
    //   SETTLE         enable_sync: RUN, else STOP
    //   RUN            enable_sync low: STOP
    //   STOP           RELEASE (PRE_N rises); the stop steps run to the end
    //   RELEASE        TAIL (PRE_O rises)
    // Reset enters TAIL with both precharges closed and the divider kept on,
    // so a reset during regulation never opens the divider at a high VOUT.
    // Each bit below is the table read for that bit.
    always_ff @(posedge core_clock or negedge RST_N)
        if (!RST_N)
            state <= TAIL;
        else begin
            state[4] <= in_wait ? !enable_sync : !in_pumping;            // PRE_N
            state[3] <= in_wait ? !enable_sync : state[4];               // PRE_O
            state[2] <= !in_wait | enable_sync | (in_tail & !tail_done); // divider
            state[1] <= in_pumping & enable_sync;                        // RUN
            state[0] <= in_wait & enable_sync;                           // SETTLE
        end

    // The tail count runs in TAIL only and is zero on every entry to it.
    always_ff @(posedge core_clock or negedge RST_N)
        if (!RST_N)
            tail_count <= '0;
        else
            tail_count <= in_tail ? tail_count + 5'd1 : 5'd0;

    assign PRE_N  = state[4];
    assign PRE_O  = state[3];
    assign DIV_EN = state[2];
    assign CMP_EN = state[2];

    // -----------------------------------------------------------------------
    // Ready detect
    // -----------------------------------------------------------------------
    // READY waits for a fall of PUMP after a rise, because the tap starts
    // from VOUT at VDD and holds PUMP high at first.
    always_ff @(posedge core_clock or negedge RST_N)
        if (!RST_N) begin
            armed <= 1'b0;
            READY <= 1'b0;
        end else if (!in_run || !enable_sync) begin
            armed <= 1'b0;
            READY <= 1'b0;
        end else begin
            if (pump_sync)
                armed <= 1'b1;
            if (armed && !pump_sync)
                READY <= 1'b1;
        end

endmodule
