/* A hand-written two-point library for tests/models/test_char_tools.py (lib_compare). */
library ("small_a") {
    time_unit : "1ns";
    default_operating_conditions : "typ";
    cell ("c1") {
        leakage_power () {
            value : 2.0;
            when : "A";
        }
        leakage_power () {
            value : 1.0;
            when : "!A";
        }
        area : 1.0;
        cell_leakage_power : 1.5;
        pin ("A") {
            capacitance : 0.004;
            direction : "input";
            timing () {
                fall_constraint ("c") {
                    index_1("0.01, 0.1");
                    index_2("0.01, 0.1");
                    values("0.10, 0.20", \
                           "0.05, 0.15");
                }
                related_pin : "A";
                rise_constraint ("c") {
                    index_1("0.01, 0.1");
                    index_2("0.01, 0.1");
                    values("0.10, 0.20", \
                           "0.05, 0.15");
                }
                timing_type : "setup_rising";
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("t") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.10, 0.15", \
                           "0.12, 0.20");
                }
                cell_rise ("t") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.10, 0.15", \
                           "0.12, 0.20");
                }
                fall_transition ("t") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.05, 0.10", \
                           "0.06, 0.11");
                }
                related_pin : "A";
                rise_transition ("t") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.05, 0.10", \
                           "0.06, 0.11");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
