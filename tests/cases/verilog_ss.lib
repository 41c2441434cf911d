/* ------------------------------------------------------------------------------ */
/* verilog_ss.lib: ss corner case of the Verilog generator */
/* ------------------------------------------------------------------------------ */

library (irvane_rf8x8_ss) {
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
          values ("1.1, 1.101, 1.102", \
                  "1.11, 1.111, 1.112", \
                  "1.12, 1.121, 1.122");
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("1.2, 1.201, 1.202", \
                  "1.21, 1.211, 1.212", \
                  "1.22, 1.221, 1.222");
        }
        rise_transition (delay) {
          values ("1.6, 1.601, 1.602", \
                  "1.61, 1.611, 1.612", \
                  "1.62, 1.621, 1.622");
        }
        fall_transition (delay) {
          values ("1.7, 1.701, 1.702", \
                  "1.71, 1.711, 1.712", \
                  "1.72, 1.721, 1.722");
        }
      }
      timing () {
        related_pin : "RWL";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("1.3, 1.301, 1.302", \
                  "1.31, 1.311, 1.312", \
                  "1.32, 1.321, 1.322");
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("1.4, 1.401, 1.402", \
                  "1.41, 1.411, 1.412", \
                  "1.42, 1.421, 1.422");
        }
        rise_transition (delay) {
          values ("1.8, 1.801, 1.802", \
                  "1.81, 1.811, 1.812", \
                  "1.82, 1.821, 1.822");
        }
        fall_transition (delay) {
          values ("1.9, 1.901, 1.902", \
                  "1.91, 1.911, 1.912", \
                  "1.92, 1.921, 1.922");
        }
      }
      timing () {
        related_pin : "RWL";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (slew) { values ("1.5, 1.51, 1.52"); }
        cell_fall (slew) { values ("1.6, 1.61, 1.62"); }
        rise_transition (slew) { values ("1.7, 1.71, 1.72"); }
        fall_transition (slew) { values ("1.8, 1.81, 1.82"); }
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
          values ("1.65, 1.651, 1.652", \
                  "1.66, 1.661, 1.662", \
                  "1.67, 1.671, 1.672");
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("1.7, 1.701, 1.702", \
                  "1.71, 1.711, 1.712", \
                  "1.72, 1.721, 1.722");
        }
      }
      timing () {
        related_pin : "WWL";
        timing_type : hold_falling;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("1.08, 1.081, 1.082", \
                  "1.09, 1.091, 1.092", \
                  "1.1, 1.101, 1.102");
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("1.03, 1.031, 1.032", \
                  "1.04, 1.041, 1.042", \
                  "1.05, 1.051, 1.052");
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
          values ("1.13, 1.131, 1.132", \
                  "1.14, 1.141, 1.142", \
                  "1.15, 1.151, 1.152");
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("1.23, 1.231, 1.232", \
                  "1.24, 1.241, 1.242", \
                  "1.25, 1.251, 1.252");
        }
        rise_transition (delay) {
          values ("1.63, 1.631, 1.632", \
                  "1.64, 1.641, 1.642", \
                  "1.65, 1.651, 1.652");
        }
        fall_transition (delay) {
          values ("1.73, 1.731, 1.732", \
                  "1.74, 1.741, 1.742", \
                  "1.75, 1.751, 1.752");
        }
      }
      timing () {
        related_pin : "WBL";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("1.15, 1.151, 1.152", \
                  "1.16, 1.161, 1.162", \
                  "1.17, 1.171, 1.172");
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("1.25, 1.251, 1.252", \
                  "1.26, 1.261, 1.262", \
                  "1.27, 1.271, 1.272");
        }
        rise_transition (delay) {
          values ("1.65, 1.651, 1.652", \
                  "1.66, 1.661, 1.662", \
                  "1.67, 1.671, 1.672");
        }
        fall_transition (delay) {
          values ("1.75, 1.751, 1.752", \
                  "1.76, 1.761, 1.762", \
                  "1.77, 1.771, 1.772");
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
          values ("1.17, 1.171, 1.172", \
                  "1.18, 1.181, 1.182", \
                  "1.19, 1.191, 1.192");
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("1.27, 1.271, 1.272", \
                  "1.28, 1.281, 1.282", \
                  "1.29, 1.291, 1.292");
        }
        rise_transition (delay) {
          values ("1.67, 1.671, 1.672", \
                  "1.68, 1.681, 1.682", \
                  "1.69, 1.691, 1.692");
        }
        fall_transition (delay) {
          values ("1.77, 1.771, 1.772", \
                  "1.78, 1.781, 1.782", \
                  "1.79, 1.791, 1.792");
        }
      }
      timing () {
        related_pin : "WBL";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("1.19, 1.191, 1.192", \
                  "1.2, 1.201, 1.202", \
                  "1.21, 1.211, 1.212");
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.5, 2, 8");
          values ("1.29, 1.291, 1.292", \
                  "1.3, 1.301, 1.302", \
                  "1.31, 1.311, 1.312");
        }
        rise_transition (delay) {
          values ("1.69, 1.691, 1.692", \
                  "1.7, 1.701, 1.702", \
                  "1.71, 1.711, 1.712");
        }
        fall_transition (delay) {
          values ("1.79, 1.791, 1.792", \
                  "1.8, 1.801, 1.802", \
                  "1.81, 1.811, 1.812");
        }
      }
    }
  }
}
