/* Text after the brace that closes the library. */
library (garbled) {
    cell (inv_1) {
        area : 5.6304;
    }
}
cell (orphan) {
}
