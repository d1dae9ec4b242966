/* ========================================================================== */
/* map_logic_registers.lib  four logic cells and one flip-flop               */
/* ========================================================================== */
/* A test input for mapping the registered designs. It joins the cells of   */
/* map_logic_untimed.lib and map_registers_only.lib and, like them, holds    */
/* no measured figures and no timing tables.                                  */
library ("map_logic_registers") {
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
  lu_table_template ("untimed") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.0");
    index_2 ("1.0");
  }
  cell ("sky130_fd_sc_hd__buf_1") {
    area : 3.753600;
    pin ("A") {
      direction : "input";
    }
    pin ("X") {
      direction : "output";
      function : "A";
    }
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.753600;
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
    }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.753600;
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "(!(A&B))";
    }
  }
  cell ("sky130_fd_sc_hd__xor2_1") {
    area : 8.758400;
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("X") {
      direction : "output";
      function : "(A&!B) | (!A&B)";
    }
  }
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
