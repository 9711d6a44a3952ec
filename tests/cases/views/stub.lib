/* Case Liberty of the views tests, not a characterisation: the characteriser stand-in
   writes it with @CELL@, @CORNER@ and @VDD@ put in, and with the cell's pin groups in place
   of @PINS@. Its figures are made up for the tests. */
library ("@CELL@__@CORNER@") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "@CORNER@";
    operating_conditions ("@CORNER@") {
        voltage : @VDD@;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("@CELL@") {
        area : 17.5168000000;
@PINS@    }
}
