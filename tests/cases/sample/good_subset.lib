/*
 * Subset that the sample good.tcl gives of the small library at sg13g2_slow_1p08V_125C
 */
library ("xd_sg13g2_slow_1p08V_125C") {
  delay_model : "table_lookup" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1pW" ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  nom_process : 1 ;
  nom_voltage : 1.08 ;
  nom_temperature : 125 ;
  default_operating_conditions : "slow_1p08V_125C" ;
  capacitive_load_unit (1, "pf") ;
  voltage_map ("VDD", 1.08) ;
  voltage_map ("VSS", 0) ;
  operating_conditions ("slow_1p08V_125C") {
    process : 1 ;
    voltage : 1.08 ;
    temperature : 125 ;
  }
  lu_table_template ("xd_sg13g2_nand2_1_A_Y_neg_rise") {
    variable_1 : "input_net_transition" ;
    variable_2 : "total_output_net_capacitance" ;
    index_1 ("0.02, 2") ;
    index_2 ("0.001, 0.3") ;
  }
  lu_table_template ("xd_sg13g2_nand2_1_B_Y_neg_fall") {
    variable_1 : "input_net_transition" ;
    variable_2 : "total_output_net_capacitance" ;
    index_1 ("0.02, 2") ;
    index_2 ("0.001, 0.3") ;
  }
  lu_table_template ("xd_sg13g2_dfrbp_1_CLK_Q_rising_edge_rise") {
    variable_1 : "input_net_transition" ;
    variable_2 : "total_output_net_capacitance" ;
    index_1 ("0.02, 2") ;
    index_2 ("0.001, 0.3") ;
  }
  lu_table_template ("xd_sg13g2_dfrbp_1_RESET_B_Q_clear_CLK0D1_fall") {
    variable_1 : "input_net_transition" ;
    variable_2 : "total_output_net_capacitance" ;
    index_1 ("0.02, 2") ;
    index_2 ("0.001, 0.3") ;
  }
  cell ("sg13g2_nand2_1") {
    area : 7.2576 ;
    pg_pin ("VDD") {
      pg_type : "primary_power" ;
      voltage_name : "VDD" ;
    }
    pg_pin ("VSS") {
      pg_type : "primary_ground" ;
      voltage_name : "VSS" ;
    }
    pin ("Y") {
      direction : "output" ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      function : "!(A*B)" ;
      max_capacitance : 0.3 ;
      timing () {
        related_pin : "A" ;
        timing_sense : "negative_unate" ;
        timing_type : "combinational" ;
        cell_rise ("xd_sg13g2_nand2_1_A_Y_neg_rise") {
          index_1 ("0.02, 2") ;
          index_2 ("0.001, 0.3") ;
          values ("0.011, 0.111", \
                  "0.211, 0.311") ;
        }
        rise_transition ("xd_sg13g2_nand2_1_A_Y_neg_rise") {
          index_1 ("0.02, 2") ;
          index_2 ("0.001, 0.3") ;
          values ("0.012, 0.112", \
                  "0.212, 0.312") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : "negative_unate" ;
        timing_type : "combinational" ;
        cell_fall ("xd_sg13g2_nand2_1_B_Y_neg_fall") {
          index_1 ("0.02, 2") ;
          index_2 ("0.001, 0.3") ;
          values ("0.023, 0.123", \
                  "0.223, 0.323") ;
        }
        fall_transition ("xd_sg13g2_nand2_1_B_Y_neg_fall") {
          index_1 ("0.02, 2") ;
          index_2 ("0.001, 0.3") ;
          values ("0.024, 0.124", \
                  "0.224, 0.324") ;
        }
      }
    }
    pin ("A") {
      direction : "input" ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.0031 ;
      rise_capacitance : 0.0032 ;
      fall_capacitance : 0.003 ;
      max_transition : 2 ;
    }
    pin ("B") {
      direction : "input" ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.0033 ;
      rise_capacitance : 0.0034 ;
      fall_capacitance : 0.0032 ;
      max_transition : 2 ;
    }
  }
  cell ("sg13g2_dfrbp_1") {
    area : 52.6176 ;
    ff ("IQ", "IQN") {
      clocked_on : "CLK" ;
      next_state : "D" ;
      clear : "!RESET_B" ;
    }
    pg_pin ("VDD") {
      pg_type : "primary_power" ;
      voltage_name : "VDD" ;
    }
    pg_pin ("VSS") {
      pg_type : "primary_ground" ;
      voltage_name : "VSS" ;
    }
    pin ("Q") {
      direction : "output" ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      function : "IQ" ;
      max_capacitance : 0.3 ;
      timing () {
        related_pin : "CLK" ;
        timing_sense : "non_unate" ;
        timing_type : "rising_edge" ;
        cell_rise ("xd_sg13g2_dfrbp_1_CLK_Q_rising_edge_rise") {
          index_1 ("0.02, 2") ;
          index_2 ("0.001, 0.3") ;
          values ("0.031, 0.131", \
                  "0.231, 0.331") ;
        }
        rise_transition ("xd_sg13g2_dfrbp_1_CLK_Q_rising_edge_rise") {
          index_1 ("0.02, 2") ;
          index_2 ("0.001, 0.3") ;
          values ("0.032, 0.132", \
                  "0.232, 0.332") ;
        }
      }
      timing () {
        related_pin : "RESET_B" ;
        timing_sense : "positive_unate" ;
        timing_type : "clear" ;
        when : "!CLK&D" ;
        cell_fall ("xd_sg13g2_dfrbp_1_RESET_B_Q_clear_CLK0D1_fall") {
          index_1 ("0.02, 2") ;
          index_2 ("0.001, 0.3") ;
          values ("0.041, 0.141", \
                  "0.241, 0.341") ;
        }
        fall_transition ("xd_sg13g2_dfrbp_1_RESET_B_Q_clear_CLK0D1_fall") {
          index_1 ("0.02, 2") ;
          index_2 ("0.001, 0.3") ;
          values ("0.042, 0.142", \
                  "0.242, 0.342") ;
        }
      }
    }
    pin ("CLK") {
      direction : "input" ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.0035 ;
      rise_capacitance : 0.0036 ;
      fall_capacitance : 0.0034 ;
      max_transition : 2 ;
      clock : "true" ;
    }
    pin ("D") {
      direction : "input" ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.0016 ;
      rise_capacitance : 0.0017 ;
      fall_capacitance : 0.0015 ;
      max_transition : 2 ;
    }
    pin ("RESET_B") {
      direction : "input" ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.0036 ;
      rise_capacitance : 0.0037 ;
      fall_capacitance : 0.0035 ;
      max_transition : 2 ;
    }
  }
}
