/* format trial of the VBIAS pin; every table value is a placeholder, not a characterisation */
library (ucross_trial) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  capacitive_load_unit (1, pf) ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  nom_process : 1 ;
  nom_voltage : 1.2 ;
  nom_temperature : 25 ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  voltage_map (VDD, 1.2) ;
  voltage_map (VDDQ, 3.3) ;
  voltage_map (VSS, 0) ;
  operating_conditions (typ) { process : 1 ; voltage : 1.2 ; temperature : 25 ; }
  default_operating_conditions : typ ;
  lu_table_template (t2) { variable_1 : input_net_transition ; variable_2 : total_output_net_capacitance ; index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.01") ; }
  cell (LSUP_X1) {
    area : 76.2048 ;
    is_level_shifter : true ;
    level_shifter_type : LH ;
    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; std_cell_main_rail : true ; }
    pg_pin (VDDQ) { voltage_name : VDDQ ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
    pin (A) { direction : input ; capacitance : 0.004 ; related_power_pin : VDD ; related_ground_pin : VSS ; input_signal_level : VDD ; level_shifter_data_pin : true ; }
    pin (VBIAS) { direction : input ; capacitance : 0.002 ; related_power_pin : VDDQ ; related_ground_pin : VSS ; }
    pin (X) {
      direction : output ; function : "A" ; related_power_pin : VDDQ ; related_ground_pin : VSS ; power_down_function : "!VDD + !VDDQ + VSS" ;
      timing () { related_pin : "A" ; timing_sense : positive_unate ;
        cell_rise (t2) { values ("0.2, 0.3", "0.25, 0.35") ; }
        rise_transition (t2) { values ("0.05, 0.1", "0.06, 0.11") ; }
        cell_fall (t2) { values ("0.6, 0.7", "0.65, 0.75") ; }
        fall_transition (t2) { values ("0.05, 0.1", "0.06, 0.11") ; }
      }
    }
  }
}
