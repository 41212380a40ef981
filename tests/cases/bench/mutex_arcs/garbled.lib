/* garbled.lib  test input: mutex_1 cut off inside its first timing group */
library ("ipc12t_cases_tt_025C_1v80") {
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  cell ("mutex_1") {
    pin ("G1") {
      direction : "output";
      timing () {
        related_pin : "R1";
        when : "R2"
