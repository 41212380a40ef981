/* A comment that is never closed. */
library (garbled) {
    cell (inv_1) {
        area : 5.6304; /* the rest of the file
    }
}
