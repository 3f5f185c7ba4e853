/* made-up tables for the kitcompare tests, in the layout our Liberty writer uses */
library (nokit) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell (nokit_inv) {
        area : 1;
        cell_leakage_power : 0;
        pin (A) {
            direction : input;
            capacitance : 0.001;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template_2x3) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.010, 0.021, 0.090", \
                            "0.030, 0.045, 0.120");
                }
                cell_fall (delay_template_2x3) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.008, 0.016, 0.070", \
                            "0.025, 0.045, 0.110");
                }
                rise_transition (delay_template_2x3) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.005, 0.05");
                    values ("0.012, 0.030, 0.150", \
                            "0.040, 0.055, 0.170");
                }
                fall_transition (delay_template_2x3) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.010, 0.025, 0.120", \
                            "0.039, 0.050, 0.140");
                }
            }
        }
    }
    cell (nokit_nand2) {
        area : 1;
        cell_leakage_power : 0;
        pin (A) {
            direction : input;
            capacitance : 0.001;
        }
        pin (B) {
            direction : input;
            capacitance : 0.001;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template_2x3) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.002, 0.02, 0.2");
                    values ("0.033, 0.045, 0.130", \
                            "0.050, 0.065, 0.160");
                }
                cell_fall (delay_template_2x3) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.002, 0.02, 0.2");
                    values ("0.012, 0.019, 0.080", \
                            "0.030, 0.040, 0.110");
                }
                rise_transition (delay_template_2x3) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.002, 0.02, 0.2");
                    values ("0.015, 0.031, 0.150", \
                            "0.042, 0.058, 0.175");
                }
                fall_transition (delay_template_2x3) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.002, 0.02, 0.2");
                    values ("0.012, 0.027, 0.105", \
                            "0.036, 0.049, 0.125");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template_2x3) {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02, 0.2");
                    values ("0.035, 0.047, 0.135", \
                            "0.052, 0.068, 0.165");
                }
                cell_fall (delay_template_2x3) {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02, 0.2");
                    values ("0.014, 0.022, 0.085", \
                            "0.032, 0.040, 0.115");
                }
                rise_transition (delay_template_2x3) {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02, 0.2");
                    values ("0.0101, 0.030, 0.140", \
                            "0.045, 0.060, 0.180");
                }
                fall_transition (delay_template_2x3) {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02, 0.2");
                    values ("0.011, 0.026, 0.100", \
                            "0.035, 0.048, 0.070");
                }
            }
        }
    }
}
