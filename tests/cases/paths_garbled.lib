library (udalshift_asap7_seq_tt_25c) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (DFFHQNx2_ASAP7_75t_L) {
    pin (D) {
      direction : input;
      rise_capacitance : 0.591
      fall_capacitance : 0.582;
