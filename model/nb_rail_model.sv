// ---------------------------------------------------------------------------
// nb_rail_model.sv: real-number model of the nest-boost rail
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module nb_rail_model #(
    parameter string CORNER = "tt",
    parameter real   C_LOAD = 50e-12
) (
    input  real  VDD,
    input  real  VREF,
    input  real  ILOAD,
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic PDIS,
    output real  VOUT,
    output logic READY
);

    // -----------------------------------------------------------------------
    // Corner parameters
    // -----------------------------------------------------------------------
    localparam int LINE_LEVELS = 6;

    real  line_volts [LINE_LEVELS];  // forced VOUT, V
    real  line_amps  [LINE_LEVELS];  // pump current into VOUT, A
    real  c_stage;                   // F
    real  trip_up_gain;              // VOUT at the upper trip over VREF
    real  trip_down_gain;            // VOUT at the lower trip over VREF
    real  delay_rise;                // ns
    real  delay_fall;                // ns
    real  delay_wake;                // ns, CMP_EN to PUMP
    logic pump_rest;
    real  r_switch;                  // Ohm
    real  r_divider;                 // Ohm

    `include "nb_rail_params.svh"

    // VOUT is solved exactly between events, so the start-up time reads the
    // same at 10, 1 and 0.1 ns. The step refreshes VOUT for testbenches and
    // finds the lower trip in time, so it stays below the comparator's delays.
`ifndef NB_RAIL_STEP
`define NB_RAIL_STEP 10.0
`endif
    localparam real STEP = `NB_RAIL_STEP;  // ns

    // -----------------------------------------------------------------------
    // Sequencer
    // -----------------------------------------------------------------------
    logic PUMP, PCLK, PRE_N, PRE_O, DIV_EN, CMP_EN;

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

    // -----------------------------------------------------------------------
    // Pump load line
    // -----------------------------------------------------------------------
    // Straight between the measured levels, held below the lowest and
    // extended along the last segment above the highest.
    function automatic real pump_current(input real volts);
        int k;
        if (volts <= line_volts[0])
            return line_amps[0];
        k = 0;
        while (k < LINE_LEVELS - 2 && volts > line_volts[k + 1])
            k++;
        return line_amps[k] + (line_amps[k + 1] - line_amps[k])
             * (volts - line_volts[k]) / (line_volts[k + 1] - line_volts[k]);
    endfunction

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------
    real  c_total;
    real  t_settled;          // s
    real  source;             // A, of C dV/dt = source - sink * VOUT
    real  sink;               // S
    real  clock_period;       // ns
    real  t_clock_rise;       // ns
    real  t_pclk_fall;        // ns
    logic phase_done;
    logic comparator_high;
    int unsigned pump_changes;

    initial begin
        corner_parameters(CORNER);
        c_total         = C_LOAD + c_stage;
        clock_period    = 0.0;
        t_clock_rise    = 0.0;
        t_pclk_fall     = 0.0;
        phase_done      = 1'b0;
        comparator_high = pump_rest;
        PUMP            = pump_rest;
        pump_changes    = 0;
        t_settled       = 0.0;
        source          = 0.0;
        sink            = 0.0;
        #0 VOUT = VDD;
        loads();
    end

    // -----------------------------------------------------------------------
    // Comparator
    // -----------------------------------------------------------------------
    // PUMP follows a decision after the comparator's delay, counted from the
    // crossing, and a newer decision cancels one still on its way.
    task automatic pump_follows(input logic value, input real delay);
        int unsigned change;
        pump_changes++;
        change = pump_changes;
        fork
            begin
                if (delay > 0.0)
                    #(delay);
                if (change == pump_changes)
                    PUMP = value;
            end
        join_none
    endtask

    // VOUT moved from v_before at t_before (ns) to its value now
    task automatic compare(input real v_before, input real t_before);
        real trip_up, trip_down, trip, t_cross;
        if (!CMP_EN)
            return;
        trip_up   = trip_up_gain * VREF;
        trip_down = trip_down_gain * VREF;
        if (comparator_high && VOUT > trip_up)
            trip = trip_up;
        else if (!comparator_high && VOUT < trip_down)
            trip = trip_down;
        else
            return;
        if (v_before == VOUT)
            t_cross = $realtime;
        else
            t_cross = t_before + ($realtime - t_before) * (v_before - trip) / (v_before - VOUT);
        comparator_high = !comparator_high;
        pump_follows(comparator_high, (comparator_high ? delay_rise : delay_fall) - ($realtime - t_cross));
    endtask

    always @(CMP_EN)
        if (CMP_EN) begin
            comparator_high = VOUT < 0.5 * (trip_up_gain + trip_down_gain) * VREF;
            pump_follows(comparator_high, delay_wake);
        end else begin
            comparator_high = pump_rest;
            pump_follows(pump_rest, 0.0);
        end

    // -----------------------------------------------------------------------
    // Load, divider and output switch
    // -----------------------------------------------------------------------
    // Between events C dV/dt = source - sink * VOUT, solved exactly. PDIS is
    // not modelled: after a conventional exit the stage outputs stay
    // charged, and a start from there is faster than the model's.
    task automatic settle();
        real now, dt, v_before, t_before, v_final;
        now = $realtime * 1e-9;
        dt  = now - t_settled;
        if (dt <= 0.0)
            return;
        v_before = VOUT;
        t_before = t_settled * 1e9;
        if (sink > 0.0) begin
            v_final = source / sink;
            VOUT    = v_final + (VOUT - v_final) * $exp(-sink * dt / c_total);
        end else
            VOUT = VOUT + source * dt / c_total;
        t_settled = now;
        compare(v_before, t_before);
    endtask

    task automatic loads();
        source = -ILOAD + (PRE_O ? VDD / r_switch : 0.0);
        sink   = (DIV_EN ? 1.0 / r_divider : 0.0) + (PRE_O ? 1.0 / r_switch : 0.0);
    endtask

    always @(ILOAD or VDD or PRE_O or DIV_EN) begin
        settle();
        loads();
    end

    always begin
        #(STEP);
        settle();
    end

    // -----------------------------------------------------------------------
    // Charge packets
    // -----------------------------------------------------------------------
    // Each phase that starts moves the load line's current over half a clock
    // period into VOUT. PH1 starts with PCLK and PH2 as it falls, each only
    // while PUMP is high, and a PUMP rise within a half period starts the
    // phase of that half. A stopped PCLK starts no phase.
    always @(posedge CLK) begin
        if (t_clock_rise > 0.0)
            clock_period = $realtime - t_clock_rise;
        t_clock_rise = $realtime;
    end

    task automatic phase_starts();
        real v_before;
        settle();
        v_before = VOUT;
        VOUT = VOUT + pump_current(VOUT) * 0.5 * clock_period * 1e-9 / c_total;
        phase_done = 1'b1;
        compare(v_before, $realtime);
    endtask

    always @(PCLK) begin
        phase_done = 1'b0;
        if (!PCLK)
            t_pclk_fall = $realtime;
        if (PUMP)
            phase_starts();
    end

    always @(posedge PUMP)
        if (!phase_done && (PCLK || $realtime - t_pclk_fall < 0.5 * clock_period))
            phase_starts();

endmodule
