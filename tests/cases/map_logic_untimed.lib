/* ========================================================================== */
/* map_logic_untimed.lib  four logic cells for the mapping check             */
/* ========================================================================== */
/* A test input for the logic path of the mapping check. It holds no         */
/* measured figures and no timing tables, so ABC maps by area alone. The     */
/* template has a single point only because ABC rejects a library without   */
/* one. The areas are the SIZE of each macro in the kit LEF.                  */
library ("map_logic_untimed") {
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
}
