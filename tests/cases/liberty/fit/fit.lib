/*
 * Library for the linear fit tests
 */
library (fit_lib) {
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
  default_operating_conditions : "typ" ;
  operating_conditions ("typ") {
    process : 1 ;
    voltage : 1.10 ;
    temperature : 25.0 ;
  }
  lu_table_template (slew_load_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.2, 0.4") ;
    index_2 ("0.01, 0.02, 0.04") ;
  }
  /* The same axes with the load first */
  lu_table_template (load_slew_3x3) {
    variable_1 : total_output_net_capacitance ;
    variable_2 : input_net_transition ;
    index_1 ("0.01, 0.02, 0.04") ;
    index_2 ("0.1, 0.2, 0.4") ;
  }
  lu_table_template (slew_one_load) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.2, 0.4") ;
    index_2 ("0.01") ;
  }
  lu_table_template (slew_time) {
    variable_1 : input_net_transition ;
    variable_2 : related_pin_transition ;
    index_1 ("0.1, 0.2, 0.4") ;
    index_2 ("0.01, 0.02, 0.04") ;
  }
  /* cell_rise and cell_fall hold the same delays, cell_fall with the load first */
  cell (fit_cell) {
    pin (A) {
      direction : input ;
    }
    pin (S) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A&S)|(!A&!S)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (slew_load_3x3) {
          values ("1.00, 1.20, 1.60", \
                  "1.10, 1.32, 1.74", \
                  "1.30, 1.56, 2.08") ;
        }
        cell_fall (load_slew_3x3) {
          values ("1.00, 1.10, 1.30", \
                  "1.20, 1.32, 1.56", \
                  "1.60, 1.74, 2.08") ;
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        when : "S" ;
        cell_rise (slew_load_3x3) {
          values ("9, 9, 9", "9, 9, 9", "9, 9, 9") ;
        }
      }
      timing () {
        related_pin : "S" ;
        timing_sense : positive_unate ;
        cell_rise (slew_load_3x3) {
          values ("1, 2, 3", "2, 3, 4", "3, 4, 5") ;
        }
      }
      timing () {
        related_pin : "S" ;
        timing_sense : negative_unate ;
        cell_rise (slew_load_3x3) {
          values ("2, 3, 4", "3, 4, 5", "4, 5, 6") ;
        }
      }
    }
  }
  cell (one_load_cell) {
    pin (A) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (slew_one_load) {
          values ("1.0", "1.1", "1.3") ;
        }
        cell_fall (slew_time) {
          values ("1, 2, 3", "2, 3, 4", "3, 4, 5") ;
        }
      }
    }
  }
  cell (conditional_cell) {
    pin (A) {
      direction : input ;
    }
    pin (B) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A&B)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        when : "B" ;
        cell_rise (slew_load_3x3) {
          values ("1, 2, 3", "2, 3, 4", "3, 4, 5") ;
        }
      }
    }
  }
}
