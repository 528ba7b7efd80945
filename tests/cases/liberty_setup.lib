/* Test fixture with no generator: one flip-flop with the groups that the
   Verilog writer reads, and a setup of 0.65 ns for D rising and 0.45 ns for
   D falling at 0.05 ns CLK and D transitions */
library (liberty_setup) {
    time_unit : "1ns";
    cell ("cinder_lrff_1b") {
        pin ("CLK") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint (scalar) {
                    values ("0.2");
                }
                fall_constraint (scalar) {
                    values ("0.9");
                }
            }
        }
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("cinder_constraint") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("0.65, 0.8", \
                        "0.6, 0.75");
                }
                fall_constraint ("cinder_constraint") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("0.45, 0.6", \
                        "0.4, 0.55");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("cinder_constraint") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("-0.1, -0.2", \
                        "0.0, -0.1");
                }
                fall_constraint ("cinder_constraint") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("-0.1, -0.2", \
                        "0.0, -0.1");
                }
            }
        }
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise ("cinder_delay") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.045");
                    values ("0.3, 0.9", \
                        "0.4, 1.0");
                }
                cell_fall ("cinder_delay") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.045");
                    values ("0.3, 0.9", \
                        "0.4, 1.0");
                }
            }
        }
    }
}
