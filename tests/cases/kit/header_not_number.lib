library (tiny_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : fifty;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  lu_table_template (tiny_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.1");
  }
  cell (tiny_inv_1) {
    area : 5.4432;
  }
}
