/* A simple attribute without its semicolon. */
library (garbled) {
    cell (inv_1) {
        area : 5.6304
        pin (A) {
            direction : input;
        }
    }
}
