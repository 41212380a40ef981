/* A string that is never closed. */
library (garbled) {
    cell (inv_1) {
        pin (Y) {
            direction : output;
            function : "!A;
        }
    }
}
