/* A word where index_1 needs a number. */
library (garbled) {
    cell (inv_1) {
        pin (Y) {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise (del_3_3) {
                    index_1("0.01, fast, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.10, 0.20, 0.30", \
                           "0.11, 0.21, 0.31", \
                           "0.12, 0.22, 0.32");
                }
            }
        }
    }
}
