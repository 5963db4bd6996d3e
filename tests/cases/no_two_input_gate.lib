/* ----------------------------------------------------------------------------
   no_two_input_gate.lib  made-up library without a two-input gate
   ----------------------------------------------------------------------------
   An inverter, a buffer, an and-or-invert and a 2-to-1 mux with made-up
   tables, for the mapping check. It holds a buffer because ABC's mapper
   stops on a segmentation fault without one, before it comes to the missing
   two-input gate. */
library (vulpine_map_test) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (test_inv) {
    area : 3.75;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.035, 0.116", "0.058, 0.143");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.039, 0.120", "0.062, 0.147");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.043, 0.124", "0.066, 0.151");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.047, 0.128", "0.070, 0.155");
        }
      }
    }
  }
  cell (test_buf) {
    area : 3.75;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.051, 0.132", "0.074, 0.159");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.055, 0.136", "0.078, 0.163");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.059, 0.140", "0.082, 0.167");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.063, 0.144", "0.086, 0.171");
        }
      }
    }
  }
  cell (test_a21oi) {
    area : 5;
    pin (A1) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";
      max_capacitance : 0.08;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.067, 0.148", "0.090, 0.175");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.071, 0.152", "0.094, 0.179");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.075, 0.156", "0.098, 0.183");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.079, 0.160", "0.102, 0.187");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.083, 0.164", "0.106, 0.191");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.087, 0.168", "0.110, 0.195");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.091, 0.172", "0.114, 0.199");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.095, 0.176", "0.118, 0.203");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.099, 0.180", "0.122, 0.207");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.103, 0.184", "0.126, 0.211");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.107, 0.188", "0.130, 0.215");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.111, 0.192", "0.134, 0.219");
        }
      }
    }
  }
  cell (test_mux2) {
    area : 11.25;
    pin (A0) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S)|(A1&S)";
      max_capacitance : 0.08;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.115, 0.196", "0.138, 0.223");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.119, 0.200", "0.142, 0.227");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.123, 0.204", "0.146, 0.231");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.127, 0.208", "0.150, 0.235");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.131, 0.212", "0.154, 0.239");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.135, 0.216", "0.158, 0.243");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.139, 0.220", "0.162, 0.247");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.143, 0.224", "0.166, 0.251");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.147, 0.228", "0.170, 0.255");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.151, 0.232", "0.174, 0.259");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.155, 0.236", "0.178, 0.263");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.004, 0.07");
          values ("0.159, 0.240", "0.182, 0.267");
        }
      }
    }
  }
}
