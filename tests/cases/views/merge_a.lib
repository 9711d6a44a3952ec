/* Case Liberty of the views tests, not a characterisation: a single-cell library of
   mu_c2_1 at tt_025C_1v80, to merge with merge_b.lib. */
library ("mu_c2_1__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        temperature : 25.000000000;
    }
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("mu_c2_1") {
        area : 17.5168000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0021000000;
        }
        pin ("Y") {
            direction : "output";
        }
    }
}
