/* Nothing but a comment: no library group. */
