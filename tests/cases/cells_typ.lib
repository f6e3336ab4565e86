/* ----------------------------------------------------------------------------
 * cells_typ.lib  three kit cell names with linear delay tables
 * ---------------------------------------------------------------------------- */
library (cells_typ) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.21");
    index_2 ("0.001, 0.021");
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.21");
          index_2 ("0.001, 0.021");
          values ( \
            "0.013, 0.053", \
            "0.033, 0.073" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.21");
          index_2 ("0.001, 0.021");
          values ( \
            "0.0105, 0.0405", \
            "0.0305, 0.0605" \
          );
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.21");
          index_2 ("0.001, 0.021");
          values ( \
            "0.025, 0.085", \
            "0.065, 0.125" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.21");
          index_2 ("0.001, 0.021");
          values ( \
            "0.036, 0.116", \
            "0.076, 0.156" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.21");
          index_2 ("0.001, 0.021");
          values ( \
            "0.03, 0.09", \
            "0.07, 0.13" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.21");
          index_2 ("0.001, 0.021");
          values ( \
            "0.046, 0.126", \
            "0.086, 0.166" \
          );
        }
      }
    }
  }
  cell (sg13g2_dfrbpq_1) {
    pin (CLK) {
      direction : "input";
      capacitance : 0.0025;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0015;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.005;
    }
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.21");
          index_2 ("0.001, 0.021");
          values ( \
            "0.156, 0.256", \
            "0.176, 0.276" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.21");
          index_2 ("0.001, 0.021");
          values ( \
            "0.165, 0.245", \
            "0.185, 0.265" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.21");
          index_2 ("0.001, 0.021");
          values ( \
            "0.105, 0.185", \
            "0.125, 0.205" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.21");
          index_2 ("0.001, 0.021");
          values ( \
            "0.105, 0.185", \
            "0.125, 0.205" \
          );
        }
      }
    }
  }
}
