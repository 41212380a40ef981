/* One closing brace too many at the end. */
library (garbled) {
    cell (inv_1) {
        area : 5.6304;
    }
}
}
