/*
 * Small library for the reader tests
 */
library (small_lib) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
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
  nom_process : 1.0 ;
  nom_voltage : 1.10 ;
  nom_temperature : 25.0 ;
  default_operating_conditions : "typ" ;
  // Give two operating conditions so that the default has to choose
  operating_conditions (fast) {
    process : 1 ;
    voltage : 1.30 ;
    temperature : -40 ;
  }
  operating_conditions ("typ") {
    process : 1 ;
    voltage : 1.10 ;
    temperature : 25.0 ;
  }
  voltage_map (VDD, 1.10) ;
  voltage_map ("VSS", 0.0) ;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.4") ;
    index_2 ("0.01, 0.02, 0.05") ;
  }
  lu_table_template (slew_3) {
    variable_1 : input_net_transition ;
    index_1 ("0.1, 0.2, 0.4") ;
  }
  cell (small_inv) {
    area : 1.5 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_2x3) {
          values ("0.11, 0.12, 0.15", \
                  "0.21, 0.22, 0.25") ;
        }
        cell_fall (delay_2x3) {
          index_1 ("0.2, 0.8") ;
          index_2 ("0.01, 0.03, 0.09") ;
          values ( \
            "0.31, 0.32, 0.35", \
            "0.41, 0.42, 0.45" \
          ) ;
        }
      }
    }
  }
  cell ("small_buf") {
    area : 2.5 ;
    pin (A) {
      direction : input ;
      capacitance : 0.003 ;
    }
    pin (Y) {
      direction : output ;
      function : "A" ;
      timing () {
        related_pin : "A" ;
        rise_transition (slew_3) {
          values ("0.05, 0.07, 0.11") ;
        }
      }
    }
  }
}
