library (tiny_lib) {
  define(cell_note, cell, string);
  delay_model : table_lookup; /* unquoted,
     two-line comment */
  voltage_unit : "1mV";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 40;
  input_threshold_pct_fall : 60
  output_threshold_pct_rise : 45.5;
  output_threshold_pct_fall : 55.5 ;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 15;
  slew_upper_threshold_pct_fall : 85;
  slew_derate_from_library : 0.5;
  nom_voltage : 1.2;
  nom_temperature : -40;
  nom_process : 2;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  lu_table_template (delay_swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
  }
  normalized_driver_waveform (waveform_template) {
    index_1 ("2, 20, 200");
    index_2 ("0, 1");
    values ("0, 3", \
            "0, 30", \
            "0, 300");
  }
  cell ("tiny__inv_1")
  {
    cell_note : "spans \
two lines";
    pg_pin (VDD) { pg_type : primary_power; }
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_fall (delay_2x3) {
          index_1 ("5, 50");
          index_2 ("0.5, 5, 50");
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_rise (delay_2x3) {
          index_1 ("6, 60");
          index_2 ("0.6, 6, 60");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
  cell (tiny__buf_1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A B";
        cell_fall (delay_swapped) {
          index_1 ("0.7, 7, 70");
          index_2 ("8, 80");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : three_state_enable;
      }
    }
    pin (B) { direction : input; }
    pin (A) { direction : input; }
    pin (EN) { direction : input; }
  }
}
