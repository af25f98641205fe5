// ---------------------------------------------------------------------------
// seq_tb.sv: self-checking sequencer testbench around the rail model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module seq_tb;

    // -----------------------------------------------------------------------
    // Conditions and limits
    // -----------------------------------------------------------------------
    localparam real CLOCK_PERIOD  = 100.0;     // ns
    localparam real SUPPLY        = 1.8;       // V
    localparam real REFERENCE     = 1.2;       // V
    localparam real LOAD          = 10e-6;     // A
    localparam real VOUT_LOW      = 5.76;      // V
    localparam real VOUT_HIGH     = 6.24;      // V
    localparam real DIVIDER_LIMIT = 0.5;       // V above VDD
    localparam real STANDBY_LIMIT = 0.2;       // V from VDD
    localparam real START_LIMIT   = 15000.0;   // ns
    localparam real MIN_OFF       = 500.0;     // ns

    // The stop steps, the synchroniser and the 32-cycle tail end 3.7 us after
    // EN falls, and VOUT is back at VDD within 3 us, so 4.5 us covers both.
    localparam real FULL_EXIT     = 4500.0;    // ns

    // The gate netlist clocks its flops a fraction of a nanosecond after
    // CLK, so an EN edge that close after a CLK rise may be taken at it.
    localparam real APERTURE      = 1.0;       // ns

    // checks
    localparam int ORDER          = 0;
    localparam int READY_RANGE    = 1;
    localparam int DIVIDER        = 2;
    localparam int SERVED         = 3;
    localparam int STANDBY        = 4;
    localparam int ENABLE_LATENCY = 5;
    localparam int EXIT_LATENCY   = 6;
    localparam int STALLED        = 7;
    localparam int UNKNOWN        = 8;
    localparam int TIME_LIMIT     = 9;
    localparam int CHECKS         = 10;

    // short-pulse sweep, phases from a CLK rise
    localparam int WIDTHS = 9;
    localparam int PHASES = 15;

    // Icarus takes no array parameters, so the sweep's values are tables
    function automatic real pulse_width(input int index);
        case (index)
            0: return 0.2;      1: return 5.0;      2: return 30.0;
            3: return 49.97;    4: return 50.03;    5: return 99.97;
            6: return 100.03;   7: return 160.0;    default: return 260.0;
        endcase
    endfunction

    function automatic real pulse_phase(input int index);
        case (index)
            0:  return -0.2;    1:  return -0.05;   2:  return -0.01;
            3:  return 0.0;     4:  return 0.01;    5:  return 0.05;
            6:  return 0.2;     7:  return 25.0;    8:  return 49.95;
            9:  return 50.0;    10: return 50.05;   11: return 50.2;
            12: return 62.5;    13: return 75.0;    default: return 87.5;
        endcase
    endfunction

    // -----------------------------------------------------------------------
    // Rail model
    // -----------------------------------------------------------------------
    real  vdd   = SUPPLY;
    real  vref  = REFERENCE;
    real  iload = 0.0;
    real  vout;
    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic en    = 1'b0;
    logic pdis  = 1'b0;
    logic ready;

    nb_rail_model #(.CORNER("tt"), .C_LOAD(50e-12)) rail (
        .VDD   (vdd),
        .VREF  (vref),
        .ILOAD (iload),
        .CLK   (clk),
        .RST_N (rst_n),
        .EN    (en),
        .PDIS  (pdis),
        .VOUT  (vout),
        .READY (ready)
    );

    wire pclk       = rail.PCLK;
    wire pre_n      = rail.PRE_N;
    wire pre_o      = rail.PRE_O;
    wire div_en     = rail.DIV_EN;
    wire cmp_en     = rail.CMP_EN;
    wire core_clock = rail.sequencer.core_clock;

    always #(CLOCK_PERIOD / 2) clk = !clk;

    // the load switch draws its load only while enabled
    always @(en) iload = en ? LOAD : 0.0;

    // -----------------------------------------------------------------------
    // Failure count
    // -----------------------------------------------------------------------
    int made     [0:CHECKS-1];
    int failures [0:CHECKS-1];
    int periods     = 0;
    int sweep_cases = 0;
    int resets      = 0;

    function automatic string check_name(input int check);
        case (check)
            ORDER:          return "order";
            READY_RANGE:    return "ready_range";
            DIVIDER:        return "divider";
            SERVED:         return "served";
            STANDBY:        return "standby";
            ENABLE_LATENCY: return "enable_latency";
            EXIT_LATENCY:   return "exit_latency";
            STALLED:        return "stalled";
            UNKNOWN:        return "unknown";
            TIME_LIMIT:     return "time_limit";
            default:        return "other";
        endcase
    endfunction

    task automatic fail(input int check, input string message);
        failures[check] += 1;
        $display("FAIL %12.4f us  %-15s %s", $realtime / 1000.0, check_name(check), message);
    endtask

    // -----------------------------------------------------------------------
    // Event times
    // -----------------------------------------------------------------------
    int      clock_rises     = 0;
    realtime last_clock_rise = -1.0e9;
    realtime last_pclk_rise  = -1.0e9;
    realtime last_core_rise  = -1.0e9;
    realtime pre_n_rise      = -1.0e9;
    realtime ready_rise      = -1.0e9;
    realtime enable_start    = 0.0;
    realtime ready_longest   = 0.0;
    realtime last_en_change  = 0.0;

    always @(posedge core_clock) last_core_rise = $realtime;
    always @(en)                 last_en_change = $realtime;

    always @(posedge ready) begin
        ready_rise = $realtime;
        made[READY_RANGE] += 1;
        if (en === 1'b1 && ready_rise - enable_start > ready_longest)
            ready_longest = ready_rise - enable_start;
    end

    // -----------------------------------------------------------------------
    // Disable order
    // -----------------------------------------------------------------------
    // Reset closes both precharges at once while a PCLK pulse may still be
    // high, so the checks at the precharge edges are made with RST_N high.
    always @(posedge pclk) begin
        if (pre_n === 1'b1 || pre_o === 1'b1)
            fail(ORDER, $sformatf("PCLK rose with PRE_N %b and PRE_O %b", pre_n, pre_o));
        last_pclk_rise = $realtime;
    end

    always @(posedge pre_n) begin
        if (rst_n === 1'b1) begin
            made[ORDER] += 1;
            if (pclk !== 1'b0 || $realtime - last_pclk_rise < 1.5 * CLOCK_PERIOD)
                fail(ORDER, $sformatf("PRE_N rose %0.2f ns after a PCLK rise", $realtime - last_pclk_rise));
        end
        pre_n_rise = $realtime;
    end

    always @(posedge pre_o)
        if (rst_n === 1'b1) begin
            made[ORDER] += 1;
            if (pre_n !== 1'b1 || $realtime - pre_n_rise < 0.5 * CLOCK_PERIOD)
                fail(ORDER, $sformatf("PRE_O rose with PRE_N %b, %0.2f ns after PRE_N last rose",
                                      pre_n, $realtime - pre_n_rise));
        end

    // -----------------------------------------------------------------------
    // READY and the divider against VOUT
    // -----------------------------------------------------------------------
    logic ready_outside = 1'b0;

    always @(ready or vout)
        if (ready === 1'b1 && (vout < VOUT_LOW || vout > VOUT_HIGH)) begin
            if (!ready_outside)
                fail(READY_RANGE, $sformatf("READY high with VOUT at %0.4f V", vout));
            ready_outside = 1'b1;
        end else
            ready_outside = 1'b0;

    always @(negedge div_en) begin
        made[DIVIDER] += 1;
        if (vout > vdd + DIVIDER_LIMIT)
            fail(DIVIDER, $sformatf("DIV_EN fell with VOUT at %0.4f V", vout));
    end

    always @(negedge cmp_en)
        if (vout > vdd + DIVIDER_LIMIT)
            fail(DIVIDER, $sformatf("CMP_EN fell with VOUT at %0.4f V", vout));

    // -----------------------------------------------------------------------
    // Enable served
    // -----------------------------------------------------------------------
    // An enable starts at EN rising or at RST_N rising with EN high, and one
    // that lasts START_LIMIT must have raised READY within it.
    task automatic check_served;
        if ($realtime - enable_start >= START_LIMIT) begin
            made[SERVED] += 1;
            if (!(ready_rise >= enable_start && ready_rise - enable_start <= START_LIMIT))
                fail(SERVED, $sformatf("no READY within %0.1f us of the enable at %0.4f us",
                                       START_LIMIT / 1000.0, enable_start / 1000.0));
        end
    endtask

    always @(posedge en)    if (rst_n === 1'b1) enable_start = $realtime;
    always @(posedge rst_n) if (en === 1'b1)    enable_start = $realtime;
    always @(negedge en)    if (rst_n === 1'b1) check_served;
    always @(negedge rst_n) if (en === 1'b1)    check_served;

    // -----------------------------------------------------------------------
    // Enable latency
    // -----------------------------------------------------------------------
    // From STANDBY or TAIL, PRE_N falls at the third CLK rise at or after EN
    // rising (two synchroniser flops, then the state). Two edges of timing
    // are left open. The gate netlist may take an EN rise that comes within
    // APERTURE after a CLK rise at that rise, one cycle early, and the RTL
    // may take an EN rise at the very time of a CLK rise at the next one,
    // one cycle late. A pulse that holds no CLK rise is missed, and one that
    // holds only a rise within APERTURE of an edge may go either way, so it
    // stays armed only until PRE_N falls or EN rises again.
    logic    enable_armed      = 1'b0;
    logic    enable_tentative  = 1'b0;
    logic    enable_coincident = 1'b0;
    int      enable_count;
    realtime enable_time;
    realtime enable_gap;
    int      enable_strict;

    always @(posedge en)
        if (rst_n === 1'b1 && pre_n === 1'b1 && pre_o === 1'b1 && (!enable_armed || enable_tentative)) begin
            enable_armed      = 1'b1;
            enable_tentative  = 1'b0;
            enable_time       = $realtime;
            enable_coincident = (last_clock_rise == $realtime);
            enable_count      = clock_rises - (enable_coincident ? 1 : 0);
            enable_gap        = enable_coincident ? CLOCK_PERIOD : $realtime - last_clock_rise;
        end

    always @(negedge en)
        if (enable_armed && !enable_tentative) begin
            enable_strict = clock_rises - enable_count - (enable_coincident ? 1 : 0);
            if (enable_strict == 0 && !enable_coincident && $realtime - last_clock_rise > APERTURE)
                enable_armed = 1'b0;
            else if (enable_strict == 0 || (enable_strict == 1 && $realtime - last_clock_rise <= APERTURE))
                enable_tentative = 1'b1;
        end

    always @(negedge pre_n)
        if (enable_armed) begin
            made[ENABLE_LATENCY] += 1;
            if (!(clock_rises - enable_count == 3
                  || (clock_rises - enable_count == 2 && enable_gap <= APERTURE)
                  || (clock_rises - enable_count == 4 && enable_coincident)))
                fail(ENABLE_LATENCY, $sformatf("PRE_N fell at CLK rise %0d after EN rose at %0.4f us",
                                               clock_rises - enable_count, enable_time / 1000.0));
            enable_armed = 1'b0;
        end

    always @(negedge rst_n) enable_armed = 1'b0;

    // -----------------------------------------------------------------------
    // Exit latency
    // -----------------------------------------------------------------------
    // With PRE_N low, PRE_N rises by the fourth CLK rise after EN falls. A
    // CLK rise at the very time of the fall is not counted.
    logic    exit_pending = 1'b0;
    int      exit_count;
    realtime exit_time;

    always @(negedge en)
        if (rst_n === 1'b1 && pre_n === 1'b0) begin
            exit_pending = 1'b1;
            exit_count   = clock_rises;
            exit_time    = $realtime;
        end

    always @(posedge pre_n)
        if (exit_pending) begin
            made[EXIT_LATENCY] += 1;
            exit_pending = 1'b0;
        end

    always @(posedge en or negedge rst_n) exit_pending = 1'b0;

    // -----------------------------------------------------------------------
    // Stopped sequencer clock
    // -----------------------------------------------------------------------
    // The sequencer may stop its own clock in STANDBY, or in RUN with READY
    // and EN high. Any other state held with the clock stopped leaves the
    // blocks on for good. EN restarts the clock within two CLK rises.
    logic stall_seen = 1'b0;
    logic stall_now;

    task automatic check_stall;
        if (rst_n === 1'b1 && $realtime - last_core_rise > 3.5 * CLOCK_PERIOD
            && $realtime - last_en_change > 2.0 * CLOCK_PERIOD) begin
            made[STALLED] += 1;
            stall_now = !(pre_n === 1'b1 && pre_o === 1'b1 && div_en === 1'b0 && cmp_en === 1'b0)
                     && !(ready === 1'b1 && en === 1'b1);
            if (stall_now && !stall_seen)
                fail(STALLED, $sformatf("clock stopped with PRE_N %b PRE_O %b DIV_EN %b READY %b EN %b",
                                        pre_n, pre_o, div_en, ready, en));
            stall_seen = stall_now;
        end else
            stall_seen = 1'b0;
    endtask

    // -----------------------------------------------------------------------
    // CLK rises
    // -----------------------------------------------------------------------
    // One block counts the rises and does every check made at them, so that
    // their order within a time step is fixed.
    always @(posedge clk) begin
        check_stall;

        clock_rises += 1;
        last_clock_rise = $realtime;

        if (enable_armed && $realtime == enable_time)
            enable_coincident = 1'b1;

        if (exit_pending) begin
            if ($realtime == exit_time)
                exit_count += 1;
            else if (clock_rises - exit_count > 4) begin
                fail(EXIT_LATENCY, $sformatf("PRE_N still low four CLK rises after EN fell at %0.4f us",
                                             exit_time / 1000.0));
                exit_pending = 1'b0;
            end
        end
    end

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------
    logic checking_unknown = 1'b0;
    logic unknown_seen     = 1'b0;
    logic unknown_now;

    function automatic logic unknown(input logic value);
        return value === 1'bx || value === 1'bz;
    endfunction

    always @(negedge clk)
        if (checking_unknown && rst_n === 1'b1) begin
            made[UNKNOWN] += 1;
            unknown_now = unknown(pclk) || unknown(pre_n) || unknown(pre_o)
                       || unknown(div_en) || unknown(cmp_en) || unknown(ready);
            if (unknown_now && !unknown_seen)
                fail(UNKNOWN, $sformatf("PCLK %b PRE_N %b PRE_O %b DIV_EN %b CMP_EN %b READY %b",
                                        pclk, pre_n, pre_o, div_en, cmp_en, ready));
            unknown_seen = unknown_now;
        end

    // -----------------------------------------------------------------------
    // Standby
    // -----------------------------------------------------------------------
    task automatic check_standby(input string where);
        made[STANDBY] += 1;
        if (pre_n !== 1'b1 || pre_o !== 1'b1 || div_en !== 1'b0 || cmp_en !== 1'b0
            || pclk !== 1'b0 || ready !== 1'b0)
            fail(STANDBY, $sformatf("%s: PRE_N %b PRE_O %b DIV_EN %b CMP_EN %b PCLK %b READY %b",
                                    where, pre_n, pre_o, div_en, cmp_en, pclk, ready));
        if (vout < vdd - STANDBY_LIMIT || vout > vdd + STANDBY_LIMIT)
            fail(STANDBY, $sformatf("%s: VOUT at %0.4f V", where, vout));
        if ($realtime - last_pclk_rise < 2.0 * CLOCK_PERIOD)
            fail(STANDBY, $sformatf("%s: PCLK still running", where));
        if ($realtime - last_core_rise < 2.0 * CLOCK_PERIOD)
            fail(STANDBY, $sformatf("%s: sequencer clock still running", where));
    endtask

    // -----------------------------------------------------------------------
    // Stimulus helpers
    // -----------------------------------------------------------------------
    integer seed = 1;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    // waits for READY to rise, for at most limit ns
    task automatic wait_ready(input real limit);
        fork
            @(posedge ready);
            #(limit);
        join_any
        disable fork;
    endtask

    // waits for PRE_O to rise, for at most limit ns
    task automatic wait_pre_o(input real limit, input string where);
        logic risen;
        risen = 1'b0;
        fork
            begin @(posedge pre_o); risen = 1'b1; end
            #(limit);
        join_any
        disable fork;
        if (!risen)
            fail(EXIT_LATENCY, $sformatf("%s: PRE_O did not rise within %0.1f us", where, limit / 1000.0));
    endtask

    // EN pulse of the given width, rising at phase ns from the CLK rise
    // that comes rises_after cycles after the next one
    task automatic pulse(input int rises_after, input real phase, input real width);
        @(posedge clk);
        #(rises_after * CLOCK_PERIOD + phase) en = 1'b1;
        #(width) en = 1'b0;
    endtask

    // -----------------------------------------------------------------------
    // Short-pulse sweep
    // -----------------------------------------------------------------------
    // From standby, in the middle of the exit tail, and at its last cycle
    // (the 32nd CLK rise after PRE_O rises, which returns to STANDBY).
    task automatic sweep;
        string where;
        for (int start = 0; start < 3; start += 1)
            for (int w = 0; w < WIDTHS; w += 1)
                for (int p = 0; p < PHASES; p += 1) begin
                    where = $sformatf("%s pulse of %0.2f ns at phase %0.2f ns",
                                      start == 0 ? "standby" : start == 1 ? "mid-tail" : "tail-end",
                                      pulse_width(w), pulse_phase(p));
                    if (start == 0)
                        pulse(1, pulse_phase(p), pulse_width(w));
                    else begin
                        en = 1'b1;
                        #(1000.0 + uniform(0.0, CLOCK_PERIOD)) en = 1'b0;
                        wait_pre_o(FULL_EXIT, where);
                        pulse(start == 1 ? 10 : 31, pulse_phase(p), pulse_width(w));
                    end
                    #(FULL_EXIT);
                    check_standby(where);
                    sweep_cases += 1;
                end
    endtask

    // -----------------------------------------------------------------------
    // Duty-cycled periods
    // -----------------------------------------------------------------------
    // On times: short, mid-way through the start-up, and long enough to
    // reach READY. Off times: a full exit into standby, a re-enable inside
    // the tail, and a re-enable around the minimum off time.
    function automatic real on_time;
        real choice;
        choice = uniform(0.0, 1.0);
        if (choice < 0.35)      return uniform(20.0, 2000.0);
        else if (choice < 0.60) return uniform(2000.0, 14000.0);
        else                    return uniform(START_LIMIT + 500.0, START_LIMIT + 9000.0);
    endfunction

    function automatic real off_time;
        real choice;
        choice = uniform(0.0, 1.0);
        if (choice < 0.45)      return uniform(FULL_EXIT, FULL_EXIT + 3500.0);
        else if (choice < 0.80) return uniform(800.0, FULL_EXIT);
        else                    return uniform(MIN_OFF - 200.0, MIN_OFF + 300.0);
    endfunction

    // Reset at a random time while regulating, for a random width. Half of
    // the resets also drop EN while RST_N is low, so the tail that follows
    // reset opens the divider.
    task automatic reset_while_regulating(input logic drop_enable);
        real width, share;
        wait_ready(START_LIMIT);
        #(uniform(300.0, 4000.0));
        width = uniform(20.0, 1500.0);
        share = uniform(0.1, 0.9);
        rst_n = 1'b0;
        resets += 1;
        if (drop_enable) begin
            #(width * share) en = 1'b0;
            #(width * (1.0 - share));
        end else
            #(width);
        rst_n = 1'b1;
        if (en) begin
            wait_ready(START_LIMIT);
            #(uniform(200.0, 3000.0));
        end
    endtask

    task automatic duty_cycle(input int count, input int reset_every);
        real off;
        for (int period = 0; period < count; period += 1) begin
            en = 1'b1;
            if (reset_every > 0 && period % reset_every == reset_every / 2)
                reset_while_regulating(resets % 2);
            else
                #(on_time());
            en = 1'b0;
            off = off_time();
            #(off);
            if (off >= FULL_EXIT)
                check_standby($sformatf("period %0d", period));
            periods += 1;
        end
    endtask

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------
    int  period_count;
    int  reset_every;
    real limit_us;
    int  errors;

    initial begin
        for (int check = 0; check < CHECKS; check += 1) begin
            made[check]     = 0;
            failures[check] = 0;
        end
        if (!$value$plusargs("seed=%d", seed))          seed = 1;
        if (!$value$plusargs("periods=%d", period_count)) period_count = 1000;
        if (!$value$plusargs("reset_every=%d", reset_every)) reset_every = 64;

        // RST_N low until 0.2 us, then the exit that follows reset
        #200.0 rst_n = 1'b1;
        checking_unknown = 1'b1;
        #(FULL_EXIT);
        check_standby("after reset");

        if ($test$plusargs("sweep"))
            sweep;
        duty_cycle(period_count, reset_every);
        #(FULL_EXIT);
        check_standby("end of run");
        finish_run;
    end

    // a bound on simulated time, in case the model stalls the stimulus
    initial begin
        if (!$value$plusargs("limit_us=%f", limit_us)) limit_us = 40000.0;
        #(limit_us * 1000.0);
        fail(TIME_LIMIT, "simulated time limit reached");
        finish_run;
    end

    task automatic finish_run;
        // a check that never ran counts as failed
        for (int check = 0; check < TIME_LIMIT; check += 1)
            if (made[check] == 0)
                fail(check, "never exercised");

        errors = 0;
        $display("");
        $display("check                made  failures");
        for (int check = 0; check < CHECKS; check += 1) begin
            $display("%-16s %8d  %8d", check_name(check), made[check], failures[check]);
            errors += failures[check];
        end
        $display("");
        $display("errors = %0d", errors);
        $display("periods = %0d", periods);
        $display("sweep_cases = %0d", sweep_cases);
        $display("resets = %0d", resets);
        $display("ready_max_us = %0.3f", ready_longest / 1000.0);
        $display("simulated_us = %0.1f", $realtime / 1000.0);
        $finish;
    endtask

endmodule
