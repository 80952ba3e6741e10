/* Test fixture written for tests/test_51_verilog.py: the shape of the Elkeep
   Liberty (domino arcs as KIT-NOTES describes), with made-up linear tables
   delay = d0 + k_slew * slew + k_load * load. Not a characterization result. */
library (elkeep_fixture_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (ek_dand2_r4) {
    area : 8.1648;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : non_seq_setup_rising;
        rise_constraint (scalar) { values ("0.02"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : non_seq_hold_falling;
        rise_constraint (scalar) { values ("0.02"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : non_seq_setup_rising;
        rise_constraint (scalar) { values ("0.02"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : non_seq_hold_falling;
        rise_constraint (scalar) { values ("0.02"); }
      }
    }
    pin (Y) {
      direction : output;
      function : "CLK & A & B";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          values ("0.03572, 0.08052, 0.11172, 0.16332, 0.24972, 0.39372, 0.63372",\
            "0.05132, 0.09612, 0.12732, 0.17892, 0.26532, 0.40932, 0.64932",\
            "0.06680, 0.11160, 0.14280, 0.19440, 0.28080, 0.42480, 0.66480",\
            "0.09788, 0.14268, 0.17388, 0.22548, 0.31188, 0.45588, 0.69588",\
            "0.16016, 0.20496, 0.23616, 0.28776, 0.37416, 0.51816, 0.75816",\
            "0.28460, 0.32940, 0.36060, 0.41220, 0.49860, 0.64260, 0.88260",\
            "0.53348, 0.57828, 0.60948, 0.66108, 0.74748, 0.89148, 1.13148");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (delay_7x7) {
          values ("0.03079, 0.09799, 0.14479, 0.22219, 0.35179, 0.56779, 0.92779",\
            "0.04249, 0.10969, 0.15649, 0.23389, 0.36349, 0.57949, 0.93949",\
            "0.05410, 0.12130, 0.16810, 0.24550, 0.37510, 0.59110, 0.95110",\
            "0.07741, 0.14461, 0.19141, 0.26881, 0.39841, 0.61441, 0.97441",\
            "0.12412, 0.19132, 0.23812, 0.31552, 0.44512, 0.66112, 1.02112",\
            "0.21745, 0.28465, 0.33145, 0.40885, 0.53845, 0.75445, 1.11445",\
            "0.40411, 0.47131, 0.51811, 0.59551, 0.72511, 0.94111, 1.30111");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_7x7) {
          values ("0.03909, 0.08389, 0.11509, 0.16669, 0.25309, 0.39709, 0.63709",\
            "0.05625, 0.10105, 0.13225, 0.18385, 0.27025, 0.41425, 0.65425",\
            "0.07328, 0.11808, 0.14928, 0.20088, 0.28728, 0.43128, 0.67128",\
            "0.10747, 0.15227, 0.18347, 0.23507, 0.32147, 0.46547, 0.70547",\
            "0.17598, 0.22078, 0.25198, 0.30358, 0.38998, 0.53398, 0.77398",\
            "0.31286, 0.35766, 0.38886, 0.44046, 0.52686, 0.67086, 0.91086",\
            "0.58663, 0.63143, 0.66263, 0.71423, 0.80063, 0.94463, 1.18463");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_7x7) {
          values ("0.04446, 0.08926, 0.12046, 0.17206, 0.25846, 0.40246, 0.64246",\
            "0.06318, 0.10798, 0.13918, 0.19078, 0.27718, 0.42118, 0.66118",\
            "0.08176, 0.12656, 0.15776, 0.20936, 0.29576, 0.43976, 0.67976",\
            "0.11906, 0.16386, 0.19506, 0.24666, 0.33306, 0.47706, 0.71706",\
            "0.19379, 0.23859, 0.26979, 0.32139, 0.40779, 0.55179, 0.79179",\
            "0.34312, 0.38792, 0.41912, 0.47072, 0.55712, 0.70112, 0.94112",\
            "0.64178, 0.68658, 0.71778, 0.76938, 0.85578, 0.99978, 1.23978");
        }
      }
    }
  }
}
