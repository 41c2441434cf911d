/* ------------------------------------------------------------------------------ */
/* verilog_tt.lib: tt corner case of the Verilog generator */
/* ------------------------------------------------------------------------------ */

library (irvane_rf8x8_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 0.4);
  voltage_map (VSS, 0);
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.5, 2, 8");
  }
  lu_table_template (slew) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.1, 1");
  }
  lu_table_template (constraint) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.01, 0.1, 1");
  }
  power_lut_template (power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.5, 2, 8");
  }

  cell (rf_rport) {
    area : 16.383;
    cell_leakage_power : 1.5;
    leakage_power () { when : "QB&RWL&!RWLB"; value : 1; }
    leakage_power () { when : "!QB&RWL&!RWLB"; value : 2; }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (QB) { direction : input; capacitance : 2; }
    pin (RWL) { direction : input; capacitance : 1; }
    pin (RWLB) { direction : input; capacitance : 1; }
    pin (RBL) {
      direction : output;
      function : "!QB";
      three_state : "!RWL";
      timing () {
        related_pin : "QB";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("0.1, 0.101, 0.102", \
                  "0.11, 0.111, 0.112", \
                  "0.12, 0.121, 0.122");
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("0.2, 0.201, 0.202", \
                  "0.21, 0.211, 0.212", \
                  "0.22, 0.221, 0.222");
        }
        rise_transition (delay) {
          values ("0.6, 0.601, 0.602", \
                  "0.61, 0.611, 0.612", \
                  "0.62, 0.621, 0.622");
        }
        fall_transition (delay) {
          values ("0.7, 0.701, 0.702", \
                  "0.71, 0.711, 0.712", \
                  "0.72, 0.721, 0.722");
        }
      }
      timing () {
        related_pin : "RWL";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("0.3, 0.301, 0.302", \
                  "0.31, 0.311, 0.312", \
                  "0.32, 0.321, 0.322");
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("0.4, 0.401, 0.402", \
                  "0.41, 0.411, 0.412", \
                  "0.42, 0.421, 0.422");
        }
        rise_transition (delay) {
          values ("0.8, 0.801, 0.802", \
                  "0.81, 0.811, 0.812", \
                  "0.82, 0.821, 0.822");
        }
        fall_transition (delay) {
          values ("0.9, 0.901, 0.902", \
                  "0.91, 0.911, 0.912", \
                  "0.92, 0.921, 0.922");
        }
      }
      timing () {
        related_pin : "RWL";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (slew) { values ("0.5, 0.51, 0.52"); }
        cell_fall (slew) { values ("0.6, 0.61, 0.62"); }
        rise_transition (slew) { values ("0.7, 0.71, 0.72"); }
        fall_transition (slew) { values ("0.8, 0.81, 0.82"); }
      }
      internal_power () {
        related_pin : "QB";
        rise_power (power) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("0.002, 0.003, 0.004", \
                  "0.012, 0.013, 0.014", \
                  "0.022, 0.023, 0.024");
        }
        fall_power (power) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("0.003, 0.004, 0.005", \
                  "0.013, 0.014, 0.015", \
                  "0.023, 0.024, 0.025");
        }
      }
    }
  }

  cell (rf_stcell) {
    area : 21.156;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    latch ("IQ", "IQN") { enable : "WWL"; data_in : "WBL"; }
    pin (WWL) { direction : input; capacitance : 1; }
    pin (WBLB) { direction : input; capacitance : 1; }
    pin (WBL) {
      direction : input;
      capacitance : 1;
      timing () {
        related_pin : "WWL";
        timing_type : setup_falling;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("0.7, 0.701, 0.702", \
                  "0.71, 0.711, 0.712", \
                  "0.72, 0.721, 0.722");
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("0.65, 0.651, 0.652", \
                  "0.66, 0.661, 0.662", \
                  "0.67, 0.671, 0.672");
        }
      }
      timing () {
        related_pin : "WWL";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("0.03, 0.031, 0.032", \
                  "0.04, 0.041, 0.042", \
                  "0.05, 0.051, 0.052");
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("0.08, 0.081, 0.082", \
                  "0.09, 0.091, 0.092", \
                  "0.1, 0.101, 0.102");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "WWL";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("0.13, 0.131, 0.132", \
                  "0.14, 0.141, 0.142", \
                  "0.15, 0.151, 0.152");
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("0.23, 0.231, 0.232", \
                  "0.24, 0.241, 0.242", \
                  "0.25, 0.251, 0.252");
        }
        rise_transition (delay) {
          values ("0.63, 0.631, 0.632", \
                  "0.64, 0.641, 0.642", \
                  "0.65, 0.651, 0.652");
        }
        fall_transition (delay) {
          values ("0.73, 0.731, 0.732", \
                  "0.74, 0.741, 0.742", \
                  "0.75, 0.751, 0.752");
        }
      }
      timing () {
        related_pin : "WBL";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("0.15, 0.151, 0.152", \
                  "0.16, 0.161, 0.162", \
                  "0.17, 0.171, 0.172");
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("0.25, 0.251, 0.252", \
                  "0.26, 0.261, 0.262", \
                  "0.27, 0.271, 0.272");
        }
        rise_transition (delay) {
          values ("0.65, 0.651, 0.652", \
                  "0.66, 0.661, 0.662", \
                  "0.67, 0.671, 0.672");
        }
        fall_transition (delay) {
          values ("0.75, 0.751, 0.752", \
                  "0.76, 0.761, 0.762", \
                  "0.77, 0.771, 0.772");
        }
      }
    }
    pin (QB) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "WWL";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("0.17, 0.171, 0.172", \
                  "0.18, 0.181, 0.182", \
                  "0.19, 0.191, 0.192");
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("0.27, 0.271, 0.272", \
                  "0.28, 0.281, 0.282", \
                  "0.29, 0.291, 0.292");
        }
        rise_transition (delay) {
          values ("0.67, 0.671, 0.672", \
                  "0.68, 0.681, 0.682", \
                  "0.69, 0.691, 0.692");
        }
        fall_transition (delay) {
          values ("0.77, 0.771, 0.772", \
                  "0.78, 0.781, 0.782", \
                  "0.79, 0.791, 0.792");
        }
      }
      timing () {
        related_pin : "WBL";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("0.19, 0.191, 0.192", \
                  "0.2, 0.201, 0.202", \
                  "0.21, 0.211, 0.212");
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("0.29, 0.291, 0.292", \
                  "0.3, 0.301, 0.302", \
                  "0.31, 0.311, 0.312");
        }
        rise_transition (delay) {
          values ("0.69, 0.691, 0.692", \
                  "0.7, 0.701, 0.702", \
                  "0.71, 0.711, 0.712");
        }
        fall_transition (delay) {
          values ("0.79, 0.791, 0.792", \
                  "0.8, 0.801, 0.802", \
                  "0.81, 0.811, 0.812");
        }
      }
    }
  }
}
