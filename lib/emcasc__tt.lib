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
          values ("0.0218126, 0.0277025, 0.0421361, 0.0959284, 0.186988, 0.398942, 0.852877", \
                  "0.027291, 0.0329403, 0.0472399, 0.101314, 0.192611, 0.404722, 0.858736", \
                  "0.0366067, 0.0429371, 0.0568194, 0.110678, 0.202116, 0.414394, 0.868513", \
                  "0.049355, 0.0583919, 0.0765177, 0.130275, 0.221532, 0.433888, 0.888121", \
                  "0.0759785, 0.0893935, 0.117466, 0.190569, 0.281748, 0.493316, 0.947346", \
                  "0.125225, 0.143117, 0.182003, 0.291736, 0.419128, 0.635503, 1.08744", \
                  "0.234235, 0.258651, 0.311389, 0.46521, 0.65923, 0.978231, 1.45557");
        }
        rise_transition ("emcasc_delay_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.0188168, 0.0267975, 0.0473119, 0.127131, 0.263974, 0.583274, 1.26749", \
                  "0.0192753, 0.0268097, 0.0473085, 0.127128, 0.263974, 0.583274, 1.26749", \
                  "0.0247179, 0.0305524, 0.0482291, 0.127132, 0.263974, 0.583274, 1.26749", \
                  "0.0357178, 0.0428837, 0.0573843, 0.127734, 0.263973, 0.583274, 1.26749", \
                  "0.0553452, 0.0668075, 0.089802, 0.151506, 0.26927, 0.583274, 1.26749", \
                  "0.0874545, 0.103083, 0.137401, 0.228462, 0.333333, 0.600998, 1.26749", \
                  "0.158147, 0.177615, 0.222105, 0.357768, 0.520253, 0.777377, 1.33285");
        }
        cell_fall ("emcasc_delay_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.0132912, 0.0160875, 0.0228769, 0.0484717, 0.0920186, 0.193498, 0.410895", \
                  "0.0173559, 0.020675, 0.027571, 0.0532991, 0.0969034, 0.198415, 0.415826", \
                  "0.0205372, 0.0253208, 0.0348267, 0.0614101, 0.105062, 0.206608, 0.424038", \
                  "0.0224742, 0.0291984, 0.0428076, 0.0775184, 0.12148, 0.223036, 0.440475", \
                  "0.0191681, 0.0293757, 0.0503273, 0.105309, 0.16752, 0.272624, 0.489934", \
                  "-0.00236718, 0.0127788, 0.0439702, 0.126736, 0.22264, 0.376017, 0.606077", \
                  "-0.0785819, -0.0561679, -0.00941334, 0.1161, 0.262958, 0.502595, 0.853918");
        }
        fall_transition ("emcasc_delay_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.00826005, 0.0116493, 0.0204204, 0.054703, 0.113544, 0.250868, 0.545149", \
                  "0.0105996, 0.0131956, 0.0208558, 0.0546995, 0.113544, 0.250867, 0.54515", \
                  "0.0155224, 0.0187838, 0.0255599, 0.0552784, 0.113543, 0.250869, 0.545149", \
                  "0.0229089, 0.0273956, 0.0366555, 0.0632695, 0.114965, 0.250867, 0.54515", \
                  "0.0401907, 0.0468716, 0.060659, 0.0978701, 0.142947, 0.257795, 0.545151", \
                  "0.0730649, 0.0828324, 0.10281, 0.156703, 0.221374, 0.329986, 0.568641", \
                  "0.144894, 0.159379, 0.189457, 0.269158, 0.363991, 0.524438, 0.769468");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("emcasc_energy_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.0055722, 0.00569768, 0.00586891, 0.00604169, 0.00609911, 0.00612844, 0.00613796", \
                  "0.00541396, 0.00549482, 0.0056528, 0.00590975, 0.00602765, 0.0060964, 0.00612536", \
                  "0.0054268, 0.00545543, 0.00554003, 0.00577331, 0.00593351, 0.00604618, 0.00610196", \
                  "0.00564557, 0.00562123, 0.00560418, 0.00568961, 0.00583055, 0.00597382, 0.00606236", \
                  "0.00662387, 0.00651455, 0.00633122, 0.00604079, 0.0059344, 0.00595168, 0.00602096", \
                  "0.00935812, 0.00910752, 0.00867563, 0.00782297, 0.00716722, 0.00660543, 0.00630715", \
                  "0.0171313, 0.0166419, 0.0157217, 0.0138398, 0.0122009, 0.010265, 0.00856794");
        }
        fall_power ("emcasc_energy_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("-0.00058594, -0.000501182, -0.000406109, -0.000328321, -0.000305554, -0.000294322, -0.000288739", \
                  "-0.000777372, -0.000679866, -0.000540522, -0.000389444, -0.000336951, -0.000309654, -0.000296826", \
                  "-0.000898112, -0.000817846, -0.0006752, -0.000467758, -0.000380065, -0.000330639, -0.000306909", \
                  "-0.000869971, -0.000849288, -0.000765669, -0.000559143, -0.00043852, -0.000360976, -0.000321766", \
                  "-0.000120671, -0.000267821, -0.000449892, -0.000522569, -0.000457292, -0.000380284, -0.00033234", \
                  "0.0025067, 0.00213952, 0.00148357, 0.000456683, 5.73386e-05, -0.000124436, -0.000198604", \
                  "0.010238, 0.00960923, 0.00833586, 0.00545439, 0.00330727, 0.00173783, 0.000866819");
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
