/*
 * Bus pins for the reader tests
 */
library (bus_lib) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1.0 ;
  bus_naming_style : "%s[%d]" ;
  operating_conditions (typ) {
    process : 1 ;
    voltage : 1.10 ;
    temperature : 25 ;
  }
  type (data_4) {
    base_type : array ;
    data_type : bit ;
    bit_width : 4 ;
    bit_from : 3 ;
    bit_to : 0 ;
    downto : true ;
  }
  cell (bus_and) {
    area : 2.0 ;
    bus (D) {
      bus_type : data_4 ;
      direction : input ;
      pin (D[3:0]) {
        capacitance : 0.002 ;
      }
      pin(D[2]) {
        capacitance : 0.003 ;
      }
    }
    pin (Y) {
      direction : output ;
      function : "D[0]&D[2]" ;
    }
  }
}
