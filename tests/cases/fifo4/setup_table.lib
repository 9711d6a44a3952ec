/* Case Liberty: mu_cplat_1's D setup tables of 3 x 3 points */
library (case) {
    cell ("mu_cplat_1") {
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "C";
                timing_type : setup_rising;
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1, 0.2, 0.3", "0.2, 0.4, 0.6", "0.3, 0.6, 0.9");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
                }
            }
        }
    }
}
