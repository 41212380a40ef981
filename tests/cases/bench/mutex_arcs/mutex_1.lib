/* mutex_1.lib  test input of the mutex_1 handover arc bench */
/*
 * Every table is 2 by 2 and has a base value of its own, 0.1 ns for G1
 * falling from R1 when R2 and so on. The second slew adds 0.01 ns and the
 * second load 0.001 ns. The groups when !R1 and when !R2 are not handover
 * arcs, and their bases are 0.9 ns and above.
 */
library ("ipc12t_cases_tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template ("delay_2x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell ("mutex_1") {
    area : 24.3984;
    pin ("R1") {
      direction : "input";
      capacitance : 0.0024;
    }
    pin ("R2") {
      direction : "input";
      capacitance : 0.0024;
    }
    pin ("G1") {
      direction : "output";
      function : "IQ1";
      timing () {
        related_pin : "R1";
        when : "!R2";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall ("delay_2x2") {
          values ("0.900, 0.901", \
                  "0.910, 0.911");
        }
        fall_transition ("delay_2x2") {
          values ("0.920, 0.921", \
                  "0.930, 0.931");
        }
      }
      timing () {
        related_pin : "R1";
        when : "!R2";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ("0.940, 0.941", \
                  "0.950, 0.951");
        }
        rise_transition ("delay_2x2") {
          values ("0.960, 0.961", \
                  "0.970, 0.971");
        }
      }
      timing () {
        related_pin : "R1";
        when : "R2";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall ("delay_2x2") {
          values ("0.100, 0.101", \
                  "0.110, 0.111");
        }
        fall_transition ("delay_2x2") {
          values ("0.200, 0.201", \
                  "0.210, 0.211");
        }
      }
      timing () {
        related_pin : "R2";
        when : "R1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ("0.700, 0.701", \
                  "0.710, 0.711");
        }
        rise_transition ("delay_2x2") {
          values ("0.800, 0.801", \
                  "0.810, 0.811");
        }
      }
    }
    pin ("G2") {
      direction : "output";
      function : "IQ2";
      timing () {
        related_pin : "R2";
        when : "!R1";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall ("delay_2x2") {
          values ("0.980, 0.981", \
                  "0.990, 0.991");
        }
        fall_transition ("delay_2x2") {
          values ("1.000, 1.001", \
                  "1.010, 1.011");
        }
      }
      timing () {
        related_pin : "R1";
        when : "R2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ("0.300, 0.301", \
                  "0.310, 0.311");
        }
        rise_transition ("delay_2x2") {
          values ("0.400, 0.401", \
                  "0.410, 0.411");
        }
      }
      timing () {
        related_pin : "R2";
        when : "R1";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall ("delay_2x2") {
          values ("0.500, 0.501", \
                  "0.510, 0.511");
        }
        fall_transition ("delay_2x2") {
          values ("0.600, 0.601", \
                  "0.610, 0.611");
        }
      }
    }
  }
}
