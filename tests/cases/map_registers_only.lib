/* ========================================================================== */
/* map_registers_only.lib  one flip-flop for the mapping register path        */
/* ========================================================================== */
/* A test input for the register path of the mapping check. It holds no      */
/* measured figures and no timing tables. The area is the SIZE of the macro   */
/* in the kit LEF (7.36 um by 2.72 um).                                       */
library ("map_registers_only") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  nom_process : 1.0;
  nom_voltage : 1.800;
  nom_temperature : 25.00;
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    voltage : 1.800;
    temperature : 25.00;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.800);
  voltage_map ("VGND", 0.000);
  voltage_map ("VPB", 1.800);
  voltage_map ("VNB", 0.000);
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20.019200;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
}
