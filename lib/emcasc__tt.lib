/* Written by emchar (src/tools/emchar.cpp) from the cell cards and ngspice runs at tt; do not edit. */
library ("emcasc__tt") {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.8);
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
    cell_leakage_power : 5.69857e-08;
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
    cell_leakage_power : 0.166135;
    leakage_power () {
      when : "!A";
      value : 0.00548512;
    }
    leakage_power () {
      when : "A";
      value : 0.326785;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00201936;
      rise_capacitance : 0.00201947;
      fall_capacitance : 0.00201924;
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
      max_transition : 1.33285;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("emcasc_delay_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.0218124, 0.0277023, 0.042136, 0.0959284, 0.186988, 0.398942, 0.852877", \
                  "0.0272911, 0.0329403, 0.0472399, 0.101314, 0.192611, 0.404722, 0.858736", \
                  "0.0366066, 0.0429372, 0.0568194, 0.110678, 0.202116, 0.414395, 0.868513", \
                  "0.0493545, 0.0583921, 0.0765177, 0.130275, 0.221532, 0.433888, 0.888121", \
                  "0.0759783, 0.0893936, 0.117466, 0.190569, 0.281748, 0.493316, 0.947346", \
                  "0.125226, 0.143118, 0.182003, 0.291736, 0.419128, 0.635503, 1.08744", \
                  "0.234234, 0.258651, 0.311389, 0.465211, 0.65923, 0.978231, 1.45557");
        }
        rise_transition ("emcasc_delay_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.0188177, 0.026797, 0.0473118, 0.127132, 0.263974, 0.583274, 1.26749", \
                  "0.0192756, 0.0268099, 0.047309, 0.127128, 0.263975, 0.583273, 1.26749", \
                  "0.0247179, 0.0305524, 0.048229, 0.127131, 0.263973, 0.583274, 1.26749", \
                  "0.0357182, 0.0428862, 0.0573834, 0.127734, 0.263973, 0.583274, 1.26749", \
                  "0.0553494, 0.0668073, 0.0898021, 0.151505, 0.269269, 0.583275, 1.26749", \
                  "0.0874537, 0.103082, 0.137398, 0.228461, 0.333332, 0.600998, 1.26749", \
                  "0.158145, 0.177618, 0.222102, 0.357767, 0.520251, 0.777376, 1.33285");
        }
        cell_fall ("emcasc_delay_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.0132913, 0.0160875, 0.0228769, 0.0484717, 0.0920186, 0.193498, 0.410895", \
                  "0.0173559, 0.0206751, 0.027571, 0.0532991, 0.0969034, 0.198415, 0.415826", \
                  "0.020537, 0.025321, 0.0348265, 0.0614101, 0.105062, 0.206608, 0.424038", \
                  "0.0224744, 0.0291979, 0.0428074, 0.0775179, 0.12148, 0.223036, 0.440475", \
                  "0.0191688, 0.029376, 0.0503266, 0.105309, 0.16752, 0.272624, 0.489934", \
                  "-0.00236673, 0.0127777, 0.04397, 0.126735, 0.222639, 0.376017, 0.606077", \
                  "-0.0785814, -0.0561681, -0.00941374, 0.116099, 0.262959, 0.502595, 0.853918");
        }
        fall_transition ("emcasc_delay_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.00825977, 0.0116496, 0.0204203, 0.0547032, 0.113544, 0.250869, 0.545149", \
                  "0.0106006, 0.0131967, 0.0208567, 0.0547, 0.113544, 0.250867, 0.54515", \
                  "0.0155201, 0.0187821, 0.0255596, 0.0552782, 0.113543, 0.250869, 0.54515", \
                  "0.0229084, 0.0273976, 0.0366583, 0.0632696, 0.114966, 0.250866, 0.54515", \
                  "0.0401898, 0.0468708, 0.0606587, 0.097868, 0.142948, 0.257795, 0.545151", \
                  "0.0730626, 0.0828317, 0.102809, 0.156702, 0.221375, 0.329987, 0.568641", \
                  "0.144892, 0.159381, 0.189455, 0.269158, 0.363991, 0.524437, 0.769467");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("emcasc_energy_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.0055722, 0.00569768, 0.00586891, 0.00604169, 0.0060991, 0.00612879, 0.00614153", \
                  "0.00541396, 0.00549482, 0.0056528, 0.00590975, 0.00602764, 0.00609675, 0.00612893", \
                  "0.0054268, 0.00545543, 0.00554003, 0.00577313, 0.0059335, 0.00604635, 0.00610553", \
                  "0.00564557, 0.00562123, 0.00560418, 0.00568961, 0.00583054, 0.00597417, 0.00606593", \
                  "0.00662388, 0.00651455, 0.00633122, 0.00604079, 0.0059344, 0.00595202, 0.00602453", \
                  "0.00935812, 0.00910754, 0.00867563, 0.00782296, 0.00716722, 0.0066056, 0.00631073", \
                  "0.0171313, 0.0166419, 0.0157217, 0.0138398, 0.0122011, 0.010265, 0.00856972");
        }
        fall_power ("emcasc_energy_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("-0.000585968, -0.000501196, -0.000406102, -0.0003283, -0.000305534, -0.000294302, -0.000288663", \
                  "-0.00077737, -0.000679853, -0.000540523, -0.000389447, -0.000336954, -0.000309656, -0.000296806", \
                  "-0.000898113, -0.00081784, -0.0006752, -0.000467763, -0.000380068, -0.000330641, -0.000306908", \
                  "-0.00086996, -0.000849286, -0.000765683, -0.00055914, -0.000438524, -0.000360975, -0.000321759", \
                  "-0.000120666, -0.000267815, -0.000449886, -0.000522577, -0.000457295, -0.000380284, -0.00033234", \
                  "0.00250671, 0.00213953, 0.00148357, 0.000456688, 5.73358e-05, -0.000124438, -0.000198601", \
                  "0.010238, 0.00960923, 0.00833585, 0.00545438, 0.00330728, 0.00173782, 0.000866823");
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
