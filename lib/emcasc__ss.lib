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
          values ("0.0287697, 0.0362938, 0.0546981, 0.123936, 0.241664, 0.515969, 1.10358", \
                  "0.0340177, 0.0414758, 0.0600235, 0.12968, 0.24761, 0.522031, 1.1097", \
                  "0.0440972, 0.0512917, 0.0696237, 0.139434, 0.257574, 0.532148, 1.11989", \
                  "0.059524, 0.0698097, 0.0899832, 0.159425, 0.277682, 0.552441, 1.14031", \
                  "0.0862948, 0.103379, 0.137396, 0.221373, 0.339051, 0.61373, 1.20171", \
                  "0.121918, 0.147554, 0.200825, 0.337236, 0.484787, 0.758528, 1.34581", \
                  "0.180511, 0.216914, 0.294846, 0.50963, 0.754445, 1.12901, 1.72027");
        }
        rise_transition ("emcasc_delay_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.0253491, 0.0355159, 0.0617675, 0.16394, 0.339095, 0.747793, 1.62357", \
                  "0.0253403, 0.0355285, 0.0617748, 0.163938, 0.339096, 0.747793, 1.62357", \
                  "0.0284136, 0.036898, 0.0617739, 0.16394, 0.339096, 0.747793, 1.62357", \
                  "0.0416619, 0.0481394, 0.067686, 0.16394, 0.339097, 0.747793, 1.62357", \
                  "0.0693107, 0.0812911, 0.104797, 0.179756, 0.339794, 0.747793, 1.62357", \
                  "0.11157, 0.131437, 0.170765, 0.265368, 0.390334, 0.752508, 1.62357", \
                  "0.188251, 0.217732, 0.280419, 0.441943, 0.611729, 0.902183, 1.65053");
        }
        cell_fall ("emcasc_delay_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.0193146, 0.0234926, 0.0337511, 0.0725554, 0.138662, 0.292747, 0.622856", \
                  "0.0245481, 0.0287921, 0.0392074, 0.0782284, 0.144416, 0.298545, 0.628674", \
                  "0.0322024, 0.037612, 0.0485271, 0.0877247, 0.15401, 0.308198, 0.638355", \
                  "0.0416201, 0.0494191, 0.0650866, 0.106891, 0.173265, 0.327526, 0.657723", \
                  "0.0568813, 0.0692509, 0.0943921, 0.158784, 0.23149, 0.385713, 0.715916", \
                  "0.0723637, 0.0914718, 0.130363, 0.231009, 0.344151, 0.522427, 0.852183", \
                  "0.0799454, 0.109801, 0.170879, 0.32972, 0.509805, 0.794949, 1.20396");
        }
        fall_transition ("emcasc_delay_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.0130202, 0.0182078, 0.0316676, 0.0842129, 0.174326, 0.384607, 0.835218", \
                  "0.0134005, 0.0182582, 0.0316896, 0.0842174, 0.174327, 0.384607, 0.835218", \
                  "0.0183672, 0.0220424, 0.0331605, 0.0842148, 0.174326, 0.384607, 0.835218", \
                  "0.0269684, 0.0321965, 0.0430429, 0.0863278, 0.174327, 0.384607, 0.835218", \
                  "0.0466106, 0.0545838, 0.0709696, 0.114973, 0.185611, 0.384606, 0.835218", \
                  "0.0825082, 0.0944102, 0.118691, 0.183426, 0.259986, 0.419284, 0.835919", \
                  "0.157223, 0.17588, 0.213392, 0.310955, 0.425571, 0.615748, 0.948119");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("emcasc_energy_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("0.00462406, 0.00470449, 0.00479567, 0.00487229, 0.00489516, 0.00490137, 0.00486386", \
                  "0.00446942, 0.004547, 0.00466775, 0.00481213, 0.00486556, 0.0048892, 0.00486066", \
                  "0.00439902, 0.00445004, 0.0045535, 0.00473261, 0.00481996, 0.00486728, 0.00485106", \
                  "0.00441262, 0.00443025, 0.0044825, 0.00463645, 0.00475019, 0.00482888, 0.00483346", \
                  "0.00467929, 0.00464844, 0.00460818, 0.00460348, 0.00466971, 0.00476152, 0.00479665", \
                  "0.00557435, 0.0054766, 0.00531033, 0.00502315, 0.00487082, 0.00481047, 0.00479824", \
                  "0.00828833, 0.00806598, 0.0076706, 0.0068852, 0.00625783, 0.00565028, 0.00523181");
        }
        fall_power ("emcasc_energy_7x7") {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5");
          index_2 ("0.0005, 0.0012, 0.003, 0.01, 0.022, 0.05, 0.11");
          values ("-0.000302989, -0.000244412, -0.000182166, -0.000133698, -0.000119769, -0.000112829, -0.000110412", \
                  "-0.000465919, -0.000385661, -0.000279131, -0.000173824, -0.00013964, -0.000122186, -0.000115076", \
                  "-0.000598794, -0.000521258, -0.000393086, -0.000231949, -0.000170201, -0.000136749, -0.000122061", \
                  "-0.000682665, -0.000628459, -0.000515891, -0.000317467, -0.000220104, -0.000161614, -0.000134098", \
                  "-0.000550856, -0.000563775, -0.000549743, -0.000422551, -0.000303441, -0.000209216, -0.000158281", \
                  "0.000240355, 0.000120258, -5.99761e-05, -0.000247419, -0.000257166, -0.00020605, -0.000159158", \
                  "0.00290681, 0.00262722, 0.0021101, 0.00116138, 0.000615892, 0.000263738, 9.46791e-05");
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
