/* A simple attribute without its colon. */
library (garbled) {
    cell (inv_1) {
        area 5.6304;
    }
}
