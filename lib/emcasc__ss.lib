/* Written by emchar (src/tools/emchar.cpp) from the cell cards and ngspice runs at ss; do not edit. */
library ("emcasc__ss") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 1.5;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_100C_1v60";
  voltage_map ("VPWR", 1.6);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.6);
  voltage_map ("VNB", 0);
  lu_table_template ("emcasc_delay_7x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("emcasc_energy_7x7") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }

  cell ("em_conb_1") {
    area : 3.2844;
    cell_footprint : "em_conb";
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    cell_leakage_power : 1.11022e-08;
    pin ("HI") {
      direction : output;
      function : "1";
      power_down_function : "(!VPWR + VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("LO") {
      direction : output;
      function : "0";
      power_down_function : "(!VPWR + VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }

  cell ("em_fill_1") {
    area : 1.0948;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
  }

  cell ("em_fill_2") {
    area : 2.1896;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
  }

  cell ("em_inv_1") {
    area : 3.2844;
    cell_footprint : "em_inv";
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    cell_leakage_power : 1.00917;
    leakage_power () {
      when : "!A";
      value : 0.0185858;
    }
    leakage_power () {
      when : "A";
      value : 1.99976;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00198543;
      rise_capacitance : 0.00198553;
      fall_capacitance : 0.00198533;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      power_down_function : "(!VPWR + VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.11;
      max_transition : 1.65053;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("emcasc_delay_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.0287698, 0.0362938, 0.0546981, 0.123936, 0.241664, 0.515969, 1.10358", \
                  "0.0340176, 0.0414759, 0.0600233, 0.12968, 0.24761, 0.522031, 1.1097", \
                  "0.0440972, 0.0512917, 0.0696237, 0.139434, 0.257574, 0.532148, 1.11989", \
                  "0.0595233, 0.0698101, 0.0899832, 0.159425, 0.277682, 0.55244, 1.14031", \
                  "0.0862941, 0.103379, 0.137397, 0.221373, 0.339051, 0.61373, 1.20171", \
                  "0.121918, 0.147555, 0.200825, 0.337237, 0.484787, 0.758528, 1.34581", \
                  "0.18051, 0.216914, 0.294847, 0.50963, 0.754445, 1.12901, 1.72027");
        }
        rise_transition ("emcasc_delay_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.0253489, 0.0355151, 0.0617684, 0.163939, 0.339094, 0.747793, 1.62357", \
                  "0.0253408, 0.0355284, 0.0617745, 0.163939, 0.339096, 0.747793, 1.62357", \
                  "0.0284146, 0.0368977, 0.0617743, 0.16394, 0.339096, 0.747793, 1.62357", \
                  "0.0416592, 0.0481404, 0.0676858, 0.16394, 0.339097, 0.747793, 1.62357", \
                  "0.0693112, 0.0812884, 0.104799, 0.179756, 0.339793, 0.747793, 1.62357", \
                  "0.111574, 0.13144, 0.170765, 0.265366, 0.390335, 0.752507, 1.62357", \
                  "0.188254, 0.217733, 0.280419, 0.441944, 0.611727, 0.902182, 1.65053");
        }
        cell_fall ("emcasc_delay_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.0193147, 0.0234925, 0.033751, 0.0725554, 0.138662, 0.292747, 0.622856", \
                  "0.0245481, 0.0287921, 0.0392074, 0.0782283, 0.144416, 0.298545, 0.628674", \
                  "0.032202, 0.0376124, 0.0485271, 0.0877247, 0.15401, 0.308198, 0.638355", \
                  "0.0416196, 0.0494184, 0.0650863, 0.106891, 0.173265, 0.327526, 0.657723", \
                  "0.0568823, 0.0692514, 0.0943913, 0.158785, 0.23149, 0.385713, 0.715916", \
                  "0.0723627, 0.0914725, 0.130362, 0.23101, 0.344151, 0.522427, 0.852183", \
                  "0.0799447, 0.1098, 0.170879, 0.329719, 0.509805, 0.79495, 1.20395");
        }
        fall_transition ("emcasc_delay_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.0130206, 0.018207, 0.0316687, 0.0842136, 0.174326, 0.384607, 0.835218", \
                  "0.0134004, 0.0182582, 0.0316896, 0.0842173, 0.174326, 0.384607, 0.835218", \
                  "0.0183714, 0.0220425, 0.0331615, 0.0842152, 0.174326, 0.384607, 0.835218", \
                  "0.0269663, 0.0321944, 0.0430422, 0.0863283, 0.174327, 0.384607, 0.835218", \
                  "0.0466079, 0.0545813, 0.0709707, 0.114974, 0.185611, 0.384605, 0.835218", \
                  "0.0825052, 0.0944099, 0.118689, 0.183428, 0.259985, 0.419284, 0.83592", \
                  "0.157221, 0.175884, 0.21339, 0.310956, 0.425573, 0.615747, 0.948119");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("emcasc_energy_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.00462406, 0.00470449, 0.00479567, 0.00487228, 0.0048953, 0.00490693, 0.00491178", \
                  "0.00446942, 0.004547, 0.00466774, 0.00481212, 0.0048657, 0.00489461, 0.00490698", \
                  "0.00439902, 0.00445006, 0.00455349, 0.0047326, 0.0048201, 0.00487253, 0.00489738", \
                  "0.00441262, 0.00443025, 0.00448252, 0.00463644, 0.00475018, 0.00483381, 0.00487817", \
                  "0.00467928, 0.00464844, 0.00460818, 0.00460348, 0.00466985, 0.00476564, 0.00483657", \
                  "0.00557435, 0.0054766, 0.00531033, 0.00502314, 0.0048708, 0.00481315, 0.00483176", \
                  "0.00828833, 0.008066, 0.0076706, 0.0068852, 0.00625781, 0.0056512, 0.00525253");
        }
        fall_power ("emcasc_energy_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("-0.000302992, -0.000244411, -0.000182161, -0.000133689, -0.000119762, -0.000112823, -0.000110361", \
                  "-0.00046594, -0.000385659, -0.000279139, -0.000173827, -0.000139642, -0.000122187, -0.000115056", \
                  "-0.000598826, -0.000521246, -0.00039308, -0.000231955, -0.000170206, -0.000136747, -0.00012206", \
                  "-0.00068267, -0.000628456, -0.000515893, -0.000317469, -0.000220105, -0.000161613, -0.000134092", \
                  "-0.000550853, -0.000563774, -0.000549739, -0.000422546, -0.000303437, -0.000209217, -0.000158278", \
                  "0.000240355, 0.000120259, -5.99807e-05, -0.00024742, -0.000257164, -0.00020605, -0.000159157", \
                  "0.0029068, 0.00262722, 0.00211011, 0.00116139, 0.000615885, 0.000263733, 9.46796e-05");
        }
      }
    }
  }

  cell ("em_tap_1") {
    area : 1.0948;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
  }
}
