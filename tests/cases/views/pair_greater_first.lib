/* Case Liberty of the views tests, not a characterisation. Pin Y has two timing groups
   related to A. At the grid point (0.11 ns, 0.0045 pF) the first group holds the greater
   cell_rise (0.32 against 0.29) and the second the greater cell_fall (0.18 against 0.14).
   pair_greater_second.lib holds the same groups in the other order, with unquoted names. */
library ("mu_c2_1__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_4_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3, 4");
    }
    cell ("mu_c2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                cell_fall ("del_1_4_4") {
                    index_1("0.0100000000, 0.0600000000, 0.1100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0045000000, 0.0080000000, 0.0200000000");
                    values("0.0500000000, 0.0600000000, 0.0800000000, 0.1200000000", \
                        "0.0900000000, 0.1000000000, 0.1300000000, 0.1700000000", \
                        "0.1300000000, 0.1400000000, 0.1800000000, 0.2300000000", \
                        "0.4000000000, 0.4200000000, 0.4700000000, 0.6000000000");
                }
                cell_rise ("del_1_4_4") {
                    index_1("0.0100000000, 0.0600000000, 0.1100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0045000000, 0.0080000000, 0.0200000000");
                    values("0.1000000000, 0.1200000000, 0.1500000000, 0.2000000000", \
                        "0.1500000000, 0.1700000000, 0.2000000000, 0.2500000000", \
                        "0.3000000000, 0.3200000000, 0.3600000000, 0.4200000000", \
                        "0.6000000000, 0.6300000000, 0.6800000000, 0.9000000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_4_4") {
                    index_1("0.0100000000, 0.0600000000, 0.1100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0045000000, 0.0080000000, 0.0200000000");
                    values("0.0700000000, 0.0800000000, 0.1000000000, 0.1400000000", \
                        "0.1100000000, 0.1200000000, 0.1500000000, 0.1900000000", \
                        "0.1700000000, 0.1800000000, 0.2200000000, 0.2700000000", \
                        "0.4300000000, 0.4500000000, 0.5000000000, 0.6300000000");
                }
                cell_rise ("del_1_4_4") {
                    index_1("0.0100000000, 0.0600000000, 0.1100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0045000000, 0.0080000000, 0.0200000000");
                    values("0.0900000000, 0.1100000000, 0.1400000000, 0.1900000000", \
                        "0.1400000000, 0.1600000000, 0.1900000000, 0.2400000000", \
                        "0.2700000000, 0.2900000000, 0.3300000000, 0.3900000000", \
                        "0.5800000000, 0.6100000000, 0.6600000000, 0.8800000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_4_4") {
                    index_1("0.0100000000, 0.0600000000, 0.1100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0045000000, 0.0080000000, 0.0200000000");
                    values("0.0400000000, 0.0500000000, 0.0700000000, 0.1000000000", \
                        "0.0800000000, 0.0900000000, 0.1100000000, 0.1500000000", \
                        "0.1000000000, 0.1100000000, 0.1400000000, 0.1900000000", \
                        "0.3500000000, 0.3700000000, 0.4100000000, 0.5500000000");
                }
                cell_rise ("del_1_4_4") {
                    index_1("0.0100000000, 0.0600000000, 0.1100000000, 0.5000000000");
                    index_2("0.0005000000, 0.0045000000, 0.0080000000, 0.0200000000");
                    values("0.1000000000, 0.1100000000, 0.1300000000, 0.1800000000", \
                        "0.1500000000, 0.1600000000, 0.1900000000, 0.2300000000", \
                        "0.2400000000, 0.2500000000, 0.2900000000, 0.3400000000", \
                        "0.5000000000, 0.5200000000, 0.5700000000, 0.8000000000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
