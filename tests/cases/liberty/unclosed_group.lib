/* The cell group is never closed: the file ends inside the library. */
library (garbled) {
    cell (inv_1) {
        area : 5.6304;
        pin (A) {
            direction : input;
        }
}
