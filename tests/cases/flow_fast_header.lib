library (sg13g2_stdcell_fast_1p32V_m40C) {
  delay_model : table_lookup;
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
}
