/* Made-up cell with one 2x2 table per kind for the interpolation tests */
library ("nokit_tt") {
    time_unit : "1ns";
    capacitive_load_unit (1,pf);
    lu_table_template ("nokit_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("nokit_buf") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0020000000;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                cell_rise ("nokit_2x2") {
                    index_1 ("0.1000, 0.3000");
                    index_2 ("0.0100, 0.0300");
                    values ("0.1000, 0.2000", \
                            "0.1400, 0.2600");
                }
                cell_fall ("nokit_2x2") {
                    index_1 ("0.1000, 0.3000");
                    index_2 ("0.0100, 0.0300");
                    values ("0.0800, 0.1600", \
                            "0.1000, 0.1900");
                }
                rise_transition ("nokit_2x2") {
                    index_1 ("0.1000, 0.3000");
                    index_2 ("0.0100, 0.0300");
                    values ("0.0500, 0.1500", \
                            "0.0600, 0.1600");
                }
                fall_transition ("nokit_2x2") {
                    index_1 ("0.1000, 0.3000");
                    index_2 ("0.0100, 0.0300");
                    values ("0.0400, 0.1200", \
                            "0.0500, 0.1300");
                }
            }
        }
    }
}
