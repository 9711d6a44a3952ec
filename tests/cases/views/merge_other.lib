/* Case Liberty of the views tests, not a characterisation: a single-cell library of
   mu_gdimux2_1 at tt_025C_1v80 whose lower slew threshold, 10 %, differs from
   merge_a.lib's 20 %, so the two must not merge. */
library ("mu_gdimux2_1__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        temperature : 25.000000000;
    }
    slew_lower_threshold_pct_rise : 10.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("mu_gdimux2_1") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0015000000;
        }
        pin ("Y") {
            direction : "output";
        }
    }
}
