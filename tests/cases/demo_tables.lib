library ("demo_tt") {
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_turned_2_3") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    cell ("demo_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            /* tables first, related_pin after them, as the kit writes them */
            timing () {
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 0.2000000000");
                    index_2("0.0010000000, 0.0020000000, 0.0040000000");
                    values("1.1000000000, 1.2000000000, 1.3000000000", \
                        "2.1000000000, 2.2000000000, 2.3000000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
    cell ("demo_nand") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "B";
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 0.2000000000");
                    index_2("0.0010000000, 0.0020000000, 0.0040000000");
                    values("5.1000000000, 5.2000000000, 5.3000000000", \
                        "6.1000000000, 6.2000000000, 6.3000000000");
                }
            }
        }
    }
    cell ("demo_buf") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_turned_2_3") {
                    index_1("0.0010000000, 0.0020000000");
                    index_2("0.0100000000, 0.2000000000, 0.4000000000");
                    values("7.1000000000, 7.2000000000, 7.3000000000", \
                        "8.1000000000, 8.2000000000, 8.3000000000");
                }
            }
        }
    }
}
