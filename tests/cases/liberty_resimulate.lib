/* Test fixture with no generator: the timing groups of one flip-flop that
   the fine-step re-simulation reads, with every entry a different number */
library (liberty_resimulate) {
    time_unit : "1ns";
    cell ("cinder_lrff_1b") {
        pin ("CLK") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("scalar") {
                    values ("0.151");
                }
                fall_constraint ("scalar") {
                    values ("0.952");
                }
            }
        }
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("cinder_constraint") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("-0.21, -0.22", \
                        "-0.23, -0.24");
                }
                fall_constraint ("cinder_constraint") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.05, 0.5");
                    values ("-0.11, -0.12", \
                        "-0.13, -0.175");
                }
            }
        }
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise ("cinder_delay") {
                    index_1 ("0.01, 0.05, 0.15, 0.5");
                    index_2 ("0.0005, 0.005");
                    values ("0.31, 0.41", \
                        "0.32, 0.42", \
                        "0.33, 0.43", \
                        "0.34, 0.44");
                }
                cell_fall ("cinder_delay") {
                    index_1 ("0.01, 0.05, 0.15, 0.5");
                    index_2 ("0.0005, 0.005");
                    values ("0.21, 0.51", \
                        "0.22, 0.52", \
                        "0.23, 0.53", \
                        "0.24, 0.54");
                }
                rise_transition ("cinder_delay") {
                    index_1 ("0.01, 0.05, 0.15, 0.5");
                    index_2 ("0.0005, 0.005");
                    values ("0.101, 0.201", \
                        "0.1102, 0.202", \
                        "0.103, 0.203", \
                        "0.104, 0.204");
                }
                fall_transition ("cinder_delay") {
                    index_1 ("0.01, 0.05, 0.15, 0.5");
                    index_2 ("0.0005, 0.005");
                    values ("0.0463, 0.061", \
                        "0.042, 0.062", \
                        "0.043, 0.063", \
                        "0.044, 0.064");
                }
            }
        }
    }
}
