library (liberty_scan_flop) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (SCAN) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay) { index_1 ("1, 2"); index_2 ("3, 4"); values ("61, 62", "63, 64"); }
      }
    }
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "SE";
        timing_type : combinational;
        cell_rise (delay) { index_1 ("7, 8"); index_2 ("9, 10"); values ("71, 72", "73, 74"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay) { index_1 ("5, 10, 20"); index_2 ("1.44, 2.88"); values ("81, 82", "83, 84", "85, 86"); }
      }
    }
    pin (SE) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (t) { index_1 ("5, 20"); index_2 ("5, 20"); values ("101, 102", "103, 104"); }
        fall_constraint (t) { index_1 ("5, 20"); index_2 ("5, 20"); values ("105, 106", "107, 108"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (t) { index_1 ("5, 20"); index_2 ("5, 20"); values ("111, 112", "113, 114"); }
        fall_constraint (t) { index_1 ("5, 20"); index_2 ("5, 20"); values ("115, 116", "117, 118"); }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "SE";
        timing_type : setup_rising;
        rise_constraint (t) { index_1 ("5, 20"); index_2 ("5, 20"); values ("201, 202", "203, 204"); }
        fall_constraint (t) { index_1 ("5, 20"); index_2 ("5, 20"); values ("205, 206", "207, 208"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (t) { index_1 ("5, 20"); index_2 ("5, 20"); values ("1, 2", "3, 4"); }
        fall_constraint (t) { index_1 ("5, 20"); index_2 ("5, 20"); values ("5, 6", "7, 8"); }
      }
      timing () {
        related_pin : "SE";
        timing_type : hold_rising;
        rise_constraint (t) { index_1 ("5, 20"); index_2 ("5, 20"); values ("211, 212", "213, 214"); }
        fall_constraint (t) { index_1 ("5, 20"); index_2 ("5, 20"); values ("215, 216", "217, 218"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (t) { index_1 ("5, 20"); index_2 ("5, 20"); values ("-1, -2", "-3, -4"); }
        fall_constraint (t) { index_1 ("5, 20"); index_2 ("5, 20"); values ("9, 10", "11, 12"); }
      }
    }
  }
}
