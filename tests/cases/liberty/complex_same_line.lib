/* Two complex attributes on one line need a semicolon between them. */
library (garbled) {
    lu_table_template (del_3) {
        variable_1 : input_net_transition;
        index_1("1, 2, 3") index_2("1, 2, 3");
    }
}
