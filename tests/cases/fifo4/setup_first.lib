/* Case Liberty: mu_cplat_1's D setup tables, the greatest first */
library (case) {
    cell ("mu_cplat_1") {
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "C";
                timing_type : setup_rising;
                rise_constraint ("constraint_template") {
                    index_1 ("0.05");
                    index_2 ("0.05");
                    values ("0.30000");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.05");
                    index_2 ("0.05");
                    values ("0.10000");
                }
            }
            timing () {
                related_pin : "C";
                timing_type : hold_rising;
                rise_constraint ("constraint_template") {
                    index_1 ("0.05");
                    index_2 ("0.05");
                    values ("0.90000");
                }
            }
            timing () {
                related_pin : "C";
                timing_type : setup_falling;
                rise_constraint ("constraint_template") {
                    index_1 ("0.05");
                    index_2 ("0.05");
                    values ("0.20000");
                }
            }
        }
    }
}
