/*
 * Made-up library with flops: a plain one, one with an active-low clear and a scan one
 */
library (xdcase_map_flop) {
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
  nom_voltage : 1.20 ;
  nom_temperature : 25.0 ;
  default_operating_conditions : typ ;
  operating_conditions (typ) {
    process : 1 ;
    voltage : 1.20 ;
    temperature : 25.0 ;
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.5") ;
    index_2 ("0.005, 0.05") ;
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition ;
    variable_2 : constrained_pin_transition ;
    index_1 ("0.1, 0.5") ;
    index_2 ("0.1, 0.5") ;
  }
  cell (xdcase_buf) {
    area : 2.5 ;
    pin (A) {
      direction : input ;
      capacitance : 0.0018 ;
    }
    pin (Y) {
      direction : output ;
      function : "A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        cell_rise (delay_2x2) {
          values ("0.08, 0.28", "0.14, 0.35") ;
        }
        cell_fall (delay_2x2) {
          values ("0.09, 0.27", "0.16, 0.36") ;
        }
        rise_transition (delay_2x2) {
          values ("0.04, 0.33", "0.05, 0.34") ;
        }
        fall_transition (delay_2x2) {
          values ("0.04, 0.29", "0.05, 0.30") ;
        }
      }
    }
  }
  cell (xdcase_inv) {
    area : 2.0 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_2x2) {
          values ("0.05, 0.30", "0.09, 0.36") ;
        }
        cell_fall (delay_2x2) {
          values ("0.04, 0.25", "0.08, 0.31") ;
        }
        rise_transition (delay_2x2) {
          values ("0.06, 0.52", "0.12, 0.55") ;
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.41", "0.10, 0.44") ;
        }
      }
    }
  }
  cell (xdcase_nand2) {
    area : 3.0 ;
    pin (A) {
      direction : input ;
      capacitance : 0.0025 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.0024 ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A&B)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_2x2) {
          values ("0.06, 0.33", "0.10, 0.39") ;
        }
        cell_fall (delay_2x2) {
          values ("0.07, 0.38", "0.11, 0.44") ;
        }
        rise_transition (delay_2x2) {
          values ("0.07, 0.57", "0.13, 0.60") ;
        }
        fall_transition (delay_2x2) {
          values ("0.08, 0.66", "0.14, 0.70") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        cell_rise (delay_2x2) {
          values ("0.07, 0.34", "0.11, 0.40") ;
        }
        cell_fall (delay_2x2) {
          values ("0.08, 0.39", "0.12, 0.45") ;
        }
        rise_transition (delay_2x2) {
          values ("0.07, 0.58", "0.13, 0.61") ;
        }
        fall_transition (delay_2x2) {
          values ("0.08, 0.67", "0.14, 0.71") ;
        }
      }
    }
  }
  cell (xdcase_dff) {
    area : 11.0 ;
    ff (IQ, IQN) {
      clocked_on : "CLK" ;
      next_state : "D" ;
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.0017 ;
    }
    pin (D) {
      direction : input ;
      capacitance : 0.0016 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_2x2) {
          values ("0.12, 0.10", "0.17, 0.14") ;
        }
        fall_constraint (constraint_2x2) {
          values ("0.15, 0.13", "0.21, 0.18") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (constraint_2x2) {
          values ("-0.03, -0.05", "0.02, -0.01") ;
        }
        fall_constraint (constraint_2x2) {
          values ("-0.06, -0.08", "-0.01, -0.04") ;
        }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (delay_2x2) {
          values ("0.26, 0.47", "0.31, 0.53") ;
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.36", "0.07, 0.38") ;
        }
        cell_fall (delay_2x2) {
          values ("0.28, 0.44", "0.34, 0.50") ;
        }
        fall_transition (delay_2x2) {
          values ("0.04, 0.31", "0.06, 0.33") ;
        }
      }
    }
  }
  cell (xdcase_dffrn) {
    area : 14.0 ;
    ff (IQ, IQN) {
      clocked_on : "CLK" ;
      next_state : "D" ;
      clear : "!RESET_B" ;
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.0017 ;
    }
    pin (D) {
      direction : input ;
      capacitance : 0.0016 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_2x2) {
          values ("0.12, 0.10", "0.17, 0.14") ;
        }
        fall_constraint (constraint_2x2) {
          values ("0.15, 0.13", "0.21, 0.18") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (constraint_2x2) {
          values ("-0.03, -0.05", "0.02, -0.01") ;
        }
        fall_constraint (constraint_2x2) {
          values ("-0.06, -0.08", "-0.01, -0.04") ;
        }
      }
    }
    pin (RESET_B) {
      direction : input ;
      capacitance : 0.0019 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : recovery_rising ;
        rise_constraint (constraint_2x2) {
          values ("0.09, 0.07", "0.13, 0.11") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : removal_rising ;
        rise_constraint (constraint_2x2) {
          values ("0.04, 0.02", "0.08, 0.05") ;
        }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (delay_2x2) {
          values ("0.26, 0.47", "0.31, 0.53") ;
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.36", "0.07, 0.38") ;
        }
        cell_fall (delay_2x2) {
          values ("0.28, 0.44", "0.34, 0.50") ;
        }
        fall_transition (delay_2x2) {
          values ("0.04, 0.31", "0.06, 0.33") ;
        }
      }
      timing () {
        related_pin : "RESET_B" ;
        timing_type : clear ;
        timing_sense : positive_unate ;
        cell_fall (delay_2x2) {
          values ("0.22, 0.41", "0.27, 0.47") ;
        }
        fall_transition (delay_2x2) {
          values ("0.04, 0.30", "0.06, 0.32") ;
        }
      }
    }
    pin (Q_N) {
      direction : output ;
      function : "IQN" ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (delay_2x2) {
          values ("0.30, 0.52", "0.36, 0.58") ;
        }
        rise_transition (delay_2x2) {
          values ("0.06, 0.40", "0.08, 0.42") ;
        }
        cell_fall (delay_2x2) {
          values ("0.29, 0.48", "0.35, 0.54") ;
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.34", "0.07, 0.36") ;
        }
      }
      timing () {
        related_pin : "RESET_B" ;
        timing_type : clear ;
        timing_sense : negative_unate ;
        cell_rise (delay_2x2) {
          values ("0.25, 0.46", "0.30, 0.51") ;
        }
        rise_transition (delay_2x2) {
          values ("0.06, 0.39", "0.08, 0.41") ;
        }
      }
    }
  }
  cell (xdcase_sdff) {
    area : 15.0 ;
    ff (IQ, IQN) {
      clocked_on : "CLK" ;
      next_state : "(D&!SCE) | (SCD&SCE)" ;
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.0017 ;
    }
    pin (D) {
      direction : input ;
      capacitance : 0.0016 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_2x2) {
          values ("0.12, 0.10", "0.17, 0.14") ;
        }
        fall_constraint (constraint_2x2) {
          values ("0.15, 0.13", "0.21, 0.18") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (constraint_2x2) {
          values ("-0.03, -0.05", "0.02, -0.01") ;
        }
        fall_constraint (constraint_2x2) {
          values ("-0.06, -0.08", "-0.01, -0.04") ;
        }
      }
    }
    pin (SCD) {
      direction : input ;
      capacitance : 0.0015 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_2x2) {
          values ("0.12, 0.10", "0.17, 0.14") ;
        }
        fall_constraint (constraint_2x2) {
          values ("0.15, 0.13", "0.21, 0.18") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (constraint_2x2) {
          values ("-0.03, -0.05", "0.02, -0.01") ;
        }
        fall_constraint (constraint_2x2) {
          values ("-0.06, -0.08", "-0.01, -0.04") ;
        }
      }
    }
    pin (SCE) {
      direction : input ;
      capacitance : 0.0021 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_2x2) {
          values ("0.12, 0.10", "0.17, 0.14") ;
        }
        fall_constraint (constraint_2x2) {
          values ("0.15, 0.13", "0.21, 0.18") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (constraint_2x2) {
          values ("-0.03, -0.05", "0.02, -0.01") ;
        }
        fall_constraint (constraint_2x2) {
          values ("-0.06, -0.08", "-0.01, -0.04") ;
        }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (delay_2x2) {
          values ("0.26, 0.47", "0.31, 0.53") ;
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.36", "0.07, 0.38") ;
        }
        cell_fall (delay_2x2) {
          values ("0.28, 0.44", "0.34, 0.50") ;
        }
        fall_transition (delay_2x2) {
          values ("0.04, 0.31", "0.06, 0.33") ;
        }
      }
    }
  }
}
