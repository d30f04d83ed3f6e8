/* Made-up library for the Liberty reader tests */
library ("test_liberty") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000000, "pf");
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }

    cell ("test_dfrtp_1") {
        /* Q has a reset arc from RESET_B ahead of its clock arc { */
        area : 25.0;
        pin ("CLK") {
            capacitance : 0.0021000000;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0020000000;
            rise_capacitance : 0.0022000000;
        }
        pin ("D") {
            capacitance : 0.0017000000;
            direction : "input";
            fall_capacitance : 0.0016000000;
            rise_capacitance : 0.0018000000;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0200000000, 0.4000000000, 1.2000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1100000000, 0.2200000000, 0.3300000000", \
                        "0.0500000000, 0.1600000000, 0.2700000000", \
                        "0.0800000000, 0.1900000000, 0.2900000000");
                }
                timing_type : "setup_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.1010000000;
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0010000000, 0.5000000000, 2.5000000000");
                    index_2("0.0010000000, 0.0110000000, 0.1010000000");
                    values("0.3000000000, 0.3500000000, 0.6000000000", \
                        "0.3200000000, 0.3700000000, 0.6300000000", \
                        "0.4000000000, 0.4600000000, 0.7200000000");
                }
                related_pin : "RESET_B";
                timing_type : "clear";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.2100000000, 1.0100000000");
                    index_2("0.0010000000, 0.0110000000, 0.1010000000");
                    values("0.0900000000, 0.1300000000, 0.3500000000", \
                        "0.1100000000, 0.1600000000, 0.3800000000", \
                        "0.1800000000, 0.2300000000, 0.4800000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.2100000000, 1.0100000000");
                    index_2("0.0010000000, 0.0110000000, 0.1010000000");
                    values("0.1000000000, 0.1500000000, 0.4000000000", \
                        "0.1200000000, 0.1800000000, 0.4300000000", \
                        "0.2000000000, 0.2600000000, 0.5200000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.2100000000, 1.0100000000");
                    index_2("0.0010000000, 0.0110000000, 0.1010000000");
                    values("0.0150000000, 0.0450000000, 0.3200000000", \
                        "0.0350000000, 0.0650000000, 0.3400000000", \
                        "0.1400000000, 0.1700000000, 0.4200000000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.2100000000, 1.0100000000");
                    index_2("0.0010000000, 0.0110000000, 0.1010000000");
                    values("0.0200000000, 0.0600000000, 0.4500000000", \
                        "0.0400000000, 0.0800000000, 0.4700000000", \
                        "0.1600000000, 0.1900000000, 0.5600000000");
                }
                timing_type : "rising_edge";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0015000000;
            direction : "input";
            fall_capacitance : 0.0014000000;
            rise_capacitance : 0.0016000000;
        }
    }
}
