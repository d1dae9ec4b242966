/* ========================================================================== */
/* header_missing_derate.lib  slew derate left out                            */
/* ========================================================================== */
library (header_missing_derate) {
  delay_model : table_lookup ;
  time_unit : "100ps" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (10, FF) ;
  nom_voltage : 1.60 ;
  nom_temperature : -40.0 ;
  input_threshold_pct_rise : 50.0 ;
  input_threshold_pct_fall : 45.0 ;
  output_threshold_pct_rise : 55.0 ;
  output_threshold_pct_fall : 50.0 ;
  slew_lower_threshold_pct_rise : 10.0 ;
  slew_upper_threshold_pct_rise : 90.0 ;
  slew_lower_threshold_pct_fall : 30.0 ;
  slew_upper_threshold_pct_fall : 70.0 ;
  cell (inv_1) {
    area : 3.75 ;
  }
}
