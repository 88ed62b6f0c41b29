/* Test input of tests/datasheet.test: a cut-down dcotrim_b3_x1 Liberty with three of its eight codes, codes 0, 3 and 7 in that order. Constant tables, not characterised figures. */
library (dcotrim_b3_x1_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (dcotrim_b3_x1) {
    area : 43.5456;
    cell_leakage_power : 310.5;
    pin (A) { direction : input; capacitance : 0.00612; }
    pin (EN) { direction : input; capacitance : 0.00305; }
    pin (T0) { direction : input; capacitance : 0.00104; }
    pin (T1) { direction : input; capacitance : 0.0018; }
    pin (T2) { direction : input; capacitance : 0.00181; }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "!EN";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "EN&!T0&!T1&!T2";
        sdf_cond : "EN&!T0&!T1&!T2";
        cell_rise (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0612, 0.0612", "0.0612, 0.0612"); }
        rise_transition (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.042, 0.042", "0.042, 0.042"); }
        cell_fall (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0583, 0.0583", "0.0583, 0.0583"); }
        fall_transition (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.038, 0.038", "0.038, 0.038"); }
      }
      internal_power () {
        related_pin : "A";
        when : "EN&!T0&!T1&!T2";
        rise_power (energy_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0021, 0.0021", "0.0021, 0.0021"); }
        fall_power (energy_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0019, 0.0019", "0.0019, 0.0019"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "EN&T0&T1&!T2";
        sdf_cond : "EN&T0&T1&!T2";
        cell_rise (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.042, 0.042", "0.042, 0.042"); }
        rise_transition (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.03, 0.03", "0.03, 0.03"); }
        cell_fall (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.041, 0.041", "0.041, 0.041"); }
        fall_transition (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.029, 0.029", "0.029, 0.029"); }
      }
      internal_power () {
        related_pin : "A";
        when : "EN&T0&T1&!T2";
        rise_power (energy_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0026, 0.0026", "0.0026, 0.0026"); }
        fall_power (energy_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0025, 0.0025", "0.0025, 0.0025"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "EN&T0&T1&T2";
        sdf_cond : "EN&T0&T1&T2";
        cell_rise (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0311, 0.0311", "0.0311, 0.0311"); }
        rise_transition (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0222, 0.0222", "0.0222, 0.0222"); }
        cell_fall (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0297, 0.0297", "0.0297, 0.0297"); }
        fall_transition (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0205, 0.0205", "0.0205, 0.0205"); }
      }
      internal_power () {
        related_pin : "A";
        when : "EN&T0&T1&T2";
        rise_power (energy_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0033, 0.0033", "0.0033, 0.0033"); }
        fall_power (energy_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0031, 0.0031", "0.0031, 0.0031"); }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.045, 0.045", "0.045, 0.045"); }
        rise_transition (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.031, 0.031", "0.031, 0.031"); }
        cell_fall (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.0398, 0.0398", "0.0398, 0.0398"); }
        fall_transition (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.027, 0.027", "0.027, 0.027"); }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.025, 0.025", "0.025, 0.025"); }
        cell_fall (delay_template) { index_1 ("0.015, 0.6"); index_2 ("0.001, 0.05"); values ("0.027, 0.027", "0.027, 0.027"); }
      }
    }
  }
}
