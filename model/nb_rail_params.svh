// ---------------------------------------------------------------------------
// nb_rail_params.svh: rail model parameters per corner
// ---------------------------------------------------------------------------
// Hand estimates from the block benches' figures in the README, to be
// replaced by the output of tools/model_params.tcl (make model-params).
function automatic void corner_parameters(input string corner);
    if (corner == "tt") begin
        line_volts     = '{1.80,    3.00,    4.00,    5.00,    6.00,    6.50};
        line_amps      = '{92.0e-6, 76.0e-6, 63.0e-6, 50.0e-6, 36.7e-6, 30.0e-6};
        c_stage        = 4.0e-12;
        trip_up_gain   = 6.012 / 1.2;
        trip_down_gain = 5.988 / 1.2;
        delay_rise     = 30.7;
        delay_fall     = 19.1;
        delay_wake     = 100.0;
        pump_rest      = 1'b0;
        r_switch       = 1.08e3;
        r_divider      = 3.00e6;
    end else if (corner == "ss_cold") begin
        line_volts     = '{1.62,    3.00,    4.00,    5.00,    6.00,    6.50};
        line_amps      = '{60.0e-6, 48.0e-6, 40.0e-6, 31.0e-6, 22.5e-6, 18.0e-6};
        c_stage        = 4.0e-12;
        trip_up_gain   = 6.009 / 1.2;
        trip_down_gain = 5.991 / 1.2;
        delay_rise     = 32.1;
        delay_fall     = 19.7;
        delay_wake     = 100.0;
        pump_rest      = 1'b0;
        r_switch       = 1.28e3;
        r_divider      = 3.21e6;
    end else if (corner == "ff_hot") begin
        line_volts     = '{1.98,    3.00,    4.00,    5.00,    6.00,    6.50};
        line_amps      = '{125.0e-6, 105.0e-6, 88.0e-6, 71.0e-6, 53.6e-6, 45.0e-6};
        c_stage        = 4.0e-12;
        trip_up_gain   = 6.015 / 1.2;
        trip_down_gain = 5.985 / 1.2;
        delay_rise     = 28.6;
        delay_fall     = 19.4;
        delay_wake     = 100.0;
        pump_rest      = 1'b0;
        r_switch       = 0.98e3;
        r_divider      = 2.74e6;
    end else
        $fatal(1, "nb_rail_model: no parameters for corner %s", corner);
endfunction
