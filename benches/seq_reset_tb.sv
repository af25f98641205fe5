// ---------------------------------------------------------------------------
// seq_reset_tb.sv: sequencer gate netlist out of unknown state
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module seq_reset_tb;

    localparam real PERIOD_NS  = 100.0;
    localparam real RELEASE_NS = 530.0;
    localparam real CHECK_NS   = 20.0;
    localparam real END_NS     = 5000.0;
    localparam int  CASES      = 4;
    localparam int  OUTPUTS    = 6;
    localparam int  BITS       = CASES * OUTPUTS;

    // PCLK, PRE_N and PRE_O, DIV_EN and CMP_EN, READY as TAIL holds them
    localparam logic [OUTPUTS-1:0] IN_RESET = 6'b011110;

    logic clk;
    logic rst_n;
    logic checking;
    int   reset_misses;

    // bit OUTPUTS * case + output, outputs numbered from READY (0) to PCLK (5)
    wire  [BITS-1:0] outputs;
    logic [BITS-1:0] unknown;

    initial begin
        clk = 1'b0;
        forever #(PERIOD_NS / 2) clk = ~clk;
    end

    // Reset from time zero, released between clock edges
    initial begin
        rst_n = 1'b0;
        #(RELEASE_NS) rst_n = 1'b1;
    end

    // -----------------------------------------------------------------------
    // One netlist for each level of EN and PUMP
    // -----------------------------------------------------------------------
    for (genvar index = 0; index < CASES; index++) begin : level
        localparam logic EN_LEVEL   = index / 2;
        localparam logic PUMP_LEVEL = index % 2;

        nb_seq dut (
            .CLK    (clk),
            .RST_N  (rst_n),
            .EN     (EN_LEVEL),
            .PUMP   (PUMP_LEVEL),
            .PCLK   (outputs[OUTPUTS*index + 5]),
            .PRE_N  (outputs[OUTPUTS*index + 4]),
            .PRE_O  (outputs[OUTPUTS*index + 3]),
            .DIV_EN (outputs[OUTPUTS*index + 2]),
            .CMP_EN (outputs[OUTPUTS*index + 1]),
            .READY  (outputs[OUTPUTS*index])
        );
    end

    function automatic string output_name(int bit_index);
        case (bit_index)
            5:       return "PCLK";
            4:       return "PRE_N";
            3:       return "PRE_O";
            2:       return "DIV_EN";
            1:       return "CMP_EN";
            default: return "READY";
        endcase
    endfunction

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------
    // Each bit is compared on its own, because Icarus returns 1 from
    // $isunknown on a concatenation of known wires.
    task automatic check_outputs();
        for (int index = 0; index < CASES; index++)
            for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
                if (outputs[OUTPUTS*index + bit_index] === 1'bx || outputs[OUTPUTS*index + bit_index] === 1'bz)
                    unknown[OUTPUTS*index + bit_index] = 1'b1;
    endtask

    // every change, and every nanosecond for outputs that never change
    always @(outputs)
        if (checking)
            check_outputs();

    initial begin
        unknown = '0;
        checking = 1'b0;
        reset_misses = 0;
        #(CHECK_NS) checking = 1'b1;
        while ($realtime < END_NS) begin
            check_outputs();
            #1;
        end
    end

    // Outputs in reset
    // A netlist that never reaches its reset state would pass the count
    // above without having been tested, so every known output is checked
    // against its reset level just before the release.
    initial begin
        #(RELEASE_NS - 10.0);
        for (int index = 0; index < CASES; index++)
            for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
                if (outputs[OUTPUTS*index + bit_index] === !IN_RESET[bit_index]) begin
                    $display("seq_reset: EN %0d PUMP %0d, %s is %b in reset, %b expected",
                             index / 2, index % 2, output_name(bit_index),
                             outputs[OUTPUTS*index + bit_index], IN_RESET[bit_index]);
                    reset_misses++;
                end
    end

    // -----------------------------------------------------------------------
    // Result
    // -----------------------------------------------------------------------
    initial begin
        int count;
        #(END_NS);
        count = 0;
        for (int index = 0; index < CASES; index++)
            for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
                if (unknown[OUTPUTS*index + bit_index]) begin
                    $display("seq_reset: EN %0d PUMP %0d, %s was X or Z between %0.0f and %0.0f ns",
                             index / 2, index % 2, output_name(bit_index), CHECK_NS, END_NS);
                    count++;
                end
        if (reset_misses > 0)
            $fatal(1, "seq_reset: %0d outputs away from their reset levels", reset_misses);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
