/* Case Liberty: a latch's D setup and hold against C, 3 x 3 tables */
library (case) {
    cell ("case_latch") {
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "C";
                timing_type : setup_falling;
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.2, 0.05, 1.5");
                    index_2 ("0.01, 0.09, 1.5");
                    values ("0.41, 0.42, 0.43", "0.51, 0.52, 0.53", "0.61, 0.62, 0.63");
                }
            }
            timing () {
                related_pin : "C";
                timing_type : hold_falling;
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.11, -0.12, -0.13", "-0.21, -0.22, -0.23", "-0.31, -0.32, -0.33");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.41, -0.42, -0.43", "-0.51, -0.52, -0.53", "-0.61, -0.62, -0.63");
                }
            }
        }
    }
}
