/* Case Liberty of the views tests, not a characterisation: a single-cell library of
   mu_exor2_1 at tt_025C_1v80, whose header equals merge_a.lib's but for the library's
   name, its comments and its spacing. */
library (mu_exor2_1__tt_025C_1v80) {
    delay_model : "table_lookup";
    time_unit : "1ns";
    /* units as in merge_a.lib */
    capacitive_load_unit(1.0000000000,  "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        temperature : 25.000000000;
    }
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("mu_exor2_1") {
        area : 10.0096000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0034000000;
        }
        pin ("Y") {
            direction : "output";
        }
    }
}
