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
    typedef enum logic [2:0] {
        STANDBY = 3'd0,
        SETTLE  = 3'd1,
        RUN     = 3'd2,
        STOP    = 3'd3,
        RELEASE = 3'd4,
        TAIL    = 3'd5
    } state_t;

    localparam int TAIL_CYCLES = 32;

    state_t     state;
    logic [4:0] tail_count;
    logic       seq_clock;
    logic       enable_meta, enable_sync;
    logic       pump_meta, pump_sync;
    logic       armed;
    logic       divider_on;
    logic       busy;
    logic       pclk_enable;
    logic       steady;
    logic       core_clock;

    // -----------------------------------------------------------------------
    // Clock gates
    // -----------------------------------------------------------------------
    // Both synchroniser flops count as busy. A short EN pulse can reach the
    // gate's latch while it is changing and pass a runt edge, so the clock
    // must run on until the machine has handled the pulse and is back in
    // standby, or the blocks are left on with the clock stopped.
    assign busy        = enable_meta | enable_sync | (state != STANDBY);
    assign pclk_enable = (state == RUN) & enable_sync;

    // Once READY is up, no flop changes until EN falls, so their clock stops
    // and the raw EN restarts it. The synchronisers then see the fall on the
    // same edges as with a free-running clock.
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
    // Reset enters the exit tail with both precharges closed and the divider
    // kept on, so a reset during regulation never opens the divider at a
    // high VOUT.
    always_ff @(posedge core_clock or negedge RST_N)
        if (!RST_N) begin
            state      <= TAIL;
            tail_count <= '0;
            PRE_N      <= 1'b1;
            PRE_O      <= 1'b1;
            divider_on <= 1'b1;
        end else begin
            case (state)
                STANDBY, TAIL:
                    if (enable_sync) begin
                        state      <= SETTLE;
                        PRE_N      <= 1'b0;
                        PRE_O      <= 1'b0;
                        divider_on <= 1'b1;
                    end else if (state == TAIL) begin
                        if (tail_count == 5'(TAIL_CYCLES - 1)) begin
                            state      <= STANDBY;
                            divider_on <= 1'b0;
                        end
                        tail_count <= tail_count + 5'd1;
                    end

                SETTLE:
                    if (enable_sync)
                        state <= RUN;
                    else
                        state <= STOP;

                RUN:
                    if (!enable_sync)
                        state <= STOP;

                // stop, PRE_N and PRE_O steps run to the end
                STOP: begin
                    state <= RELEASE;
                    PRE_N <= 1'b1;
                end

                RELEASE: begin
                    state      <= TAIL;
                    PRE_O      <= 1'b1;
                    tail_count <= '0;
                end

                default:
                    state <= STOP;
            endcase
        end

    assign DIV_EN = divider_on;
    assign CMP_EN = divider_on;

    // -----------------------------------------------------------------------
    // Ready detect
    // -----------------------------------------------------------------------
    // READY waits for a fall of PUMP after a rise, because the tap starts
    // from VOUT at VDD and holds PUMP high at first.
    always_ff @(posedge core_clock or negedge RST_N)
        if (!RST_N) begin
            armed <= 1'b0;
            READY <= 1'b0;
        end else if (state != RUN || !enable_sync) begin
            armed <= 1'b0;
            READY <= 1'b0;
        end else begin
            if (pump_sync)
                armed <= 1'b1;
            if (armed && !pump_sync)
                READY <= 1'b1;
        end

endmodule
