library ("sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    cell ("sky130_fd_sc_hd__dfxtp_2") {
        pin ("CLK") {
            clock : "true";
            direction : "input";
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0090000000, 0.4500000000, 1.3500000000");
                    values("0.2250000000, 0.7499999700, 2.2500000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0090000000, 0.4500000000, 1.3500000000");
                    values("0.1800000000, 0.7499999700, 2.2500000000");
                }
                timing_type : "min_pulse_width";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("D") {
            direction : "input";
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0090000000, 0.4500000000, 1.3500000000");
                    values("0.0457452900, 0.1484601300, 0.2191388400");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("CLK") {
            capacitance : 0.0016146000;
            clock : "true";
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0090000000, 0.0207455400, 0.0478196100");
                    values("0.0160365600, 0.0159260400, 0.0156711600");
                }
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0090000000, 0.4500000000, 1.3500000000");
                    values("0.1874092500, 0.7499999700, 2.2500000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0090000000, 0.4500000000, 1.3500000000");
                    values("0.1518174900, 0.7499999700, 2.2500000000");
                }
                sim_opt : "runlvl=5 accurate=1";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 9.0000000000;
            }
