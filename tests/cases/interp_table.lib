library (interp_table) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_voltage : 1.2;
  nom_temperature : 25.0;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.002;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_max_transition : 2.0;
  operating_conditions (typical) {
    process : 1.0;
    voltage : 1.2;
    temperature : 25.0;
  }
  default_operating_conditions : typical;
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.3, 1.0");
    index_2 ("0.001, 0.005, 0.02, 0.08");
  }
  cell (itab) {
    area : 1.0;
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
        cell_rise (delay_4x4) {
          index_1 ("0.02, 0.08, 0.3, 1.0");
          index_2 ("0.001, 0.005, 0.02, 0.08");
          values ( \
            "0.030, 0.060, 0.150, 0.500", \
            "0.045, 0.078, 0.172, 0.530", \
            "0.090, 0.130, 0.240, 0.610", \
            "0.210, 0.260, 0.400, 0.820" \
          );
        }
        rise_transition (delay_4x4) {
          index_1 ("0.02, 0.08, 0.3, 1.0");
          index_2 ("0.001, 0.005, 0.02, 0.08");
          values ( \
            "0.020, 0.050, 0.160, 0.600", \
            "0.032, 0.062, 0.175, 0.615", \
            "0.070, 0.100, 0.210, 0.650", \
            "0.180, 0.210, 0.320, 0.760" \
          );
        }
        cell_fall (delay_4x4) {
          index_1 ("0.02, 0.08, 0.3, 1.0");
          index_2 ("0.001, 0.005, 0.02, 0.08");
          values ( \
            "0.025, 0.048, 0.120, 0.410", \
            "0.038, 0.064, 0.140, 0.435", \
            "0.080, 0.110, 0.195, 0.500", \
            "0.190, 0.225, 0.330, 0.680" \
          );
        }
        fall_transition (delay_4x4) {
          index_1 ("0.02, 0.08, 0.3, 1.0");
          index_2 ("0.001, 0.005, 0.02, 0.08");
          values ( \
            "0.015, 0.040, 0.130, 0.480", \
            "0.026, 0.051, 0.142, 0.495", \
            "0.060, 0.085, 0.175, 0.530", \
            "0.160, 0.185, 0.270, 0.620" \
          );
        }
      }
    }
  }
}
