/*
 * Shape of the library's Liberty file, made-up numbers (tests/cases/views/make_cases.py).
 */
library (shape) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (ck_tran_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("4.8, 6");
    index_2 ("0.005, 0.01");
  }
  lu_table_template (inv_tran_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
  }
  cell (eel_buf) {
    area : 1;
    pin (CK) {
      direction : input;
      capacitance : 0.002;
      clock : true;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-1");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("-1");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-1");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("-1");
        }
      }
    }
    pin (PULSE) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("0.1, 0.101", \
            "0.11, 0.111");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("0.2, 0.201", \
            "0.21, 0.211");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("0.3, 0.301", \
            "0.31, 0.311");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("0.4, 0.401", \
            "0.41, 0.411");
        }
      }
    }
    pin (YB) {
      direction : output;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("0.5, 0.501", \
            "0.51, 0.511");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("0.6, 0.601", \
            "0.61, 0.611");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("0.7, 0.701", \
            "0.71, 0.711");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("0.8, 0.801", \
            "0.81, 0.811");
        }
      }
    }
  }
  cell (ecrl_buf) {
    area : 1;
    pin (CK) {
      direction : input;
      capacitance : 0.002;
      clock : true;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-1");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("-1");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-1");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("-1");
        }
      }
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("0.9, 0.901", \
            "0.91, 0.911");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("1, 1.001", \
            "1.01, 1.011");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("1.1, 1.101", \
            "1.11, 1.111");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("1.2, 1.201", \
            "1.21, 1.211");
        }
      }
    }
    pin (YB) {
      direction : output;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("1.3, 1.301", \
            "1.31, 1.311");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("1.4, 1.401", \
            "1.41, 1.411");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("1.5, 1.501", \
            "1.51, 1.511");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("1.6, 1.601", \
            "1.61, 1.611");
        }
      }
    }
  }
  cell (eel_in) {
    area : 1;
    pin (CK) {
      direction : input;
      capacitance : 0.002;
      clock : true;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-1");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("-1");
        }
      }
    }
    pin (PULSE) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("1.7, 1.701", \
            "1.71, 1.711");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("1.8, 1.801", \
            "1.81, 1.811");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("1.9, 1.901", \
            "1.91, 1.911");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("2, 2.001", \
            "2.01, 2.011");
        }
      }
    }
    pin (YB) {
      direction : output;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("2.1, 2.101", \
            "2.11, 2.111");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("2.2, 2.201", \
            "2.21, 2.211");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("2.3, 2.301", \
            "2.31, 2.311");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("2.4, 2.401", \
            "2.41, 2.411");
        }
      }
    }
  }
  cell (inv_3v3) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (inv_tran_load) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ("2.5, 2.501, 2.502, 2.503, 2.504, 2.505, 2.506", \
            "2.51, 2.511, 2.512, 2.513, 2.514, 2.515, 2.516", \
            "2.52, 2.521, 2.522, 2.523, 2.524, 2.525, 2.526", \
            "2.53, 2.531, 2.532, 2.533, 2.534, 2.535, 2.536", \
            "2.54, 2.541, 2.542, 2.543, 2.544, 2.545, 2.546", \
            "2.55, 2.551, 2.552, 2.553, 2.554, 2.555, 2.556");
        }
        rise_transition (inv_tran_load) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ("2.6, 2.601, 2.602, 2.603, 2.604, 2.605, 2.606", \
            "2.61, 2.611, 2.612, 2.613, 2.614, 2.615, 2.616", \
            "2.62, 2.621, 2.622, 2.623, 2.624, 2.625, 2.626", \
            "2.63, 2.631, 2.632, 2.633, 2.634, 2.635, 2.636", \
            "2.64, 2.641, 2.642, 2.643, 2.644, 2.645, 2.646", \
            "2.65, 2.651, 2.652, 2.653, 2.654, 2.655, 2.656");
        }
        cell_fall (inv_tran_load) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ("2.7, 2.701, 2.702, 2.703, 2.704, 2.705, 2.706", \
            "2.71, 2.711, 2.712, 2.713, 2.714, 2.715, 2.716", \
            "2.72, 2.721, 2.722, 2.723, 2.724, 2.725, 2.726", \
            "2.73, 2.731, 2.732, 2.733, 2.734, 2.735, 2.736", \
            "2.74, 2.741, 2.742, 2.743, 2.744, 2.745, 2.746", \
            "2.75, 2.751, 2.752, 2.753, 2.754, 2.755, 2.756");
        }
        fall_transition (inv_tran_load) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ("2.8, 2.801, 2.802, 2.803, 2.804, 2.805, 2.806", \
            "2.81, 2.811, 2.812, 2.813, 2.814, 2.815, 2.816", \
            "2.82, 2.821, 2.822, 2.823, 2.824, 2.825, 2.826", \
            "2.83, 2.831, 2.832, 2.833, 2.834, 2.835, 2.836", \
            "2.84, 2.841, 2.842, 2.843, 2.844, 2.845, 2.846", \
            "2.85, 2.851, 2.852, 2.853, 2.854, 2.855, 2.856");
        }
      }
    }
  }
  cell (tap) {
    area : 1;
  }
}
