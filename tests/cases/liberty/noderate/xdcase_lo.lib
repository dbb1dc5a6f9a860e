/* load_kit case xdcase_lo without slew_derate_from_library */
library (xdcase_lo) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, ff) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 30 ;
  slew_lower_threshold_pct_fall : 30 ;
  slew_upper_threshold_pct_rise : 70 ;
  slew_upper_threshold_pct_fall : 70 ;
  operating_conditions (xdcase_lo) {
    process : 1 ;
    voltage : 0.90 ;
    temperature : 25 ;
  }
  cell (case_inv) {
    area : 1 ;
  }
}
