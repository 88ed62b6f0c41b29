/* Test input of tests/datasheet.test: a cut-down dcotrim_b3_x1 Liberty with three of its eight codes, codes 7, 3 and 0 in that order. Constant tables, not characterised figures. */
library (dcotrim_b3_x1_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (dcotrim_b3_x1) {
    area : 43.5456;
    cell_leakage_power : 1520;
    pin (A) { direction : input; capacitance : 0.00598; }
    pin (EN) { direction : input; capacitance : 0.00297; }
    pin (T0) { direction : input; capacitance : 0.00101; }
    pin (T1) { direction : input; capacitance : 0.00176; }
    pin (T2) { direction : input; capacitance : 0.00177; }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "!EN";
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.038, 0.038", "0.038, 0.038"); }
        cell_fall (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.041, 0.041", "0.041, 0.041"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "EN&T0&T1&T2";
        sdf_cond : "EN&T0&T1&T2";
        cell_rise (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0478, 0.0478", "0.0478, 0.0478"); }
        rise_transition (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.034, 0.034", "0.034, 0.034"); }
        cell_fall (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0455, 0.0455", "0.0455, 0.0455"); }
        fall_transition (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0315, 0.0315", "0.0315, 0.0315"); }
      }
      internal_power () {
        related_pin : "A";
        when : "EN&T0&T1&T2";
        rise_power (energy_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0027, 0.0027", "0.0027, 0.0027"); }
        fall_power (energy_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.00255, 0.00255", "0.00255, 0.00255"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "EN&T0&T1&!T2";
        sdf_cond : "EN&T0&T1&!T2";
        cell_rise (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.064, 0.064", "0.064, 0.064"); }
        rise_transition (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.046, 0.046", "0.046, 0.046"); }
        cell_fall (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0625, 0.0625", "0.0625, 0.0625"); }
        fall_transition (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.044, 0.044", "0.044, 0.044"); }
      }
      internal_power () {
        related_pin : "A";
        when : "EN&T0&T1&!T2";
        rise_power (energy_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0021, 0.0021", "0.0021, 0.0021"); }
        fall_power (energy_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.002, 0.002", "0.002, 0.002"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "EN&!T0&!T1&!T2";
        sdf_cond : "EN&!T0&!T1&!T2";
        cell_rise (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0934, 0.0934", "0.0934, 0.0934"); }
        rise_transition (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.065, 0.065", "0.065, 0.065"); }
        cell_fall (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0891, 0.0891", "0.0891, 0.0891"); }
        fall_transition (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.059, 0.059", "0.059, 0.059"); }
      }
      internal_power () {
        related_pin : "A";
        when : "EN&!T0&!T1&!T2";
        rise_power (energy_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0017, 0.0017", "0.0017, 0.0017"); }
        fall_power (energy_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0016, 0.0016", "0.0016, 0.0016"); }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.069, 0.069", "0.069, 0.069"); }
        rise_transition (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.047, 0.047", "0.047, 0.047"); }
        cell_fall (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0612, 0.0612", "0.0612, 0.0612"); }
        fall_transition (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.041, 0.041", "0.041, 0.041"); }
      }
    }
  }
}
