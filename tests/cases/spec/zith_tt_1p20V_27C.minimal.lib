/* The smallest Liberty that follows spec/limits.json at tt_1p20V_27C; the spec tests doctor one value
   of it at a time. Tables are left out: only the header, a template and one output pin. */
library (zith_tt_1p20V_27C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  default_max_transition : 2.5074;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  operating_conditions (zith_tt_1p20V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : zith_tt_1p20V_27C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (zith_th22_1) {
    area : 10;
    pin (Y) {
      direction : output;
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
