/* sg13g2_IOPadTriOut16mA at tt_1p20V_3p30V_25C, written by slipr.liberty from the project's ngspice runs */
library (sg13g2_IOPadTriOut16mA_tt_1p20V_3p30V_25C) {
  comment : "slipr characterisation of sg13g2_IOPadTriOut16mA, corner tt_1p20V_3p30V_25C";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  define_cell_area (pad_drivers, pad_driver_sites);
  define_cell_area (bond_pads, pad_slots);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_max_transition : 2.5;
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (vss, 0);
  voltage_map (iovss, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (tt_1p20V_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_3p30V_25C;
  input_voltage (core) {
    vil : 0;
    vih : 1.2;
    vimin : 0;
    vimax : 1.2;
  }
  output_voltage (pad) {
    vol : 0;
    voh : 3.3;
    vomin : 0;
    vomax : 3.3;
  }
  lu_table_template (delay_template_7x6_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10");
  }
  cell (sg13g2_IOPadTriOut16mA) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_footprint : "tri_out";
    pad_drivers : 1;
    bond_pads : 1;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      drive_current : 16;
      output_voltage : "pad";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 4.46566;
      max_transition : 2.37983;
      capacitance : 0.159748;
      rise_capacitance : 0.159758;
      fall_capacitance : 0.159738;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.38207, 1.53984, 1.67095, 1.79129, 2.12931, 2.45675",  \
            "1.4011, 1.55905, 1.68937, 1.80847, 2.14782, 2.47528",  \
            "1.41559, 1.57476, 1.70452, 1.82488, 2.16173, 2.49505",  \
            "1.43809, 1.59587, 1.72767, 1.84754, 2.18902, 2.51976",  \
            "1.46587, 1.62377, 1.7555, 1.87654, 2.21602, 2.55024",  \
            "1.49849, 1.65641, 1.78772, 1.90888, 2.24685, 2.58126",  \
            "1.53286, 1.69093, 1.82233, 1.94302, 2.28471, 2.61398" \
          );
        }
        cell_fall (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.20094, 1.3226, 1.43186, 1.53501, 1.83469, 2.13849",  \
            "1.22258, 1.34397, 1.45248, 1.55537, 1.85488, 2.15843",  \
            "1.24082, 1.36242, 1.47115, 1.57406, 1.87251, 2.17572",  \
            "1.27809, 1.39945, 1.50906, 1.61122, 1.90957, 2.21131",  \
            "1.33577, 1.45731, 1.56653, 1.66936, 1.96672, 2.26599",  \
            "1.42241, 1.54395, 1.65303, 1.75593, 2.05116, 2.34797",  \
            "1.5581, 1.67965, 1.78885, 1.89199, 2.18938, 2.48795" \
          );
        }
        rise_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.470789, 0.682494, 0.887948, 1.09494, 1.72969, 2.37835",  \
            "0.470825, 0.682617, 0.888225, 1.09541, 1.73018, 2.37858",  \
            "0.470624, 0.682836, 0.888484, 1.09562, 1.73049, 2.37897",  \
            "0.470623, 0.682526, 0.888347, 1.09524, 1.73049, 2.37983",  \
            "0.470645, 0.682556, 0.888427, 1.09572, 1.73077, 2.37955",  \
            "0.470587, 0.682574, 0.888526, 1.09571, 1.73068, 2.37907",  \
            "0.47125, 0.682873, 0.888515, 1.09563, 1.73048, 2.37952" \
          );
        }
        fall_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.54584, 0.699976, 0.865502, 1.04285, 1.60963, 2.1987",  \
            "0.548951, 0.702955, 0.868176, 1.04503, 1.61119, 2.19989",  \
            "0.552475, 0.706022, 0.87064, 1.04745, 1.61296, 2.20137",  \
            "0.556756, 0.709405, 0.87389, 1.04961, 1.61496, 2.20395",  \
            "0.558649, 0.711058, 0.875241, 1.05086, 1.61399, 2.20607",  \
            "0.556624, 0.709451, 0.873944, 1.05055, 1.61562, 2.20376",  \
            "0.547713, 0.701756, 0.867247, 1.04441, 1.61244, 2.20183" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.37011, 1.52854, 1.65956, 1.77968, 2.11703, 2.444",  \
            "1.38897, 1.54663, 1.67658, 1.79774, 2.1346, 2.46158",  \
            "1.40379, 1.56314, 1.6947, 1.81511, 2.14932, 2.48157",  \
            "1.42564, 1.58418, 1.71634, 1.83714, 2.17706, 2.50597",  \
            "1.45372, 1.61235, 1.74394, 1.86407, 2.20175, 2.53083",  \
            "1.4876, 1.64628, 1.77771, 1.89793, 2.23536, 2.56332",  \
            "1.5226, 1.68125, 1.81259, 1.93322, 2.27304, 2.59863" \
          );
        }
        cell_fall (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.04302, 1.1741, 1.29083, 1.40227, 1.72665, 2.04726",  \
            "1.0621, 1.19417, 1.31164, 1.41945, 1.74355, 2.06417",  \
            "1.07355, 1.20463, 1.32143, 1.432, 1.76007, 2.07576",  \
            "1.09101, 1.22239, 1.33953, 1.44879, 1.77503, 2.08562",  \
            "1.11274, 1.24375, 1.36098, 1.47245, 1.79214, 2.12281",  \
            "1.13863, 1.26983, 1.38653, 1.49804, 1.8151, 2.13629",  \
            "1.16495, 1.2961, 1.41226, 1.52431, 1.84959, 2.17068" \
          );
        }
        rise_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.48286, 0.69144, 0.895206, 1.101, 1.73339, 2.38074",  \
            "0.483185, 0.691801, 0.895674, 1.10177, 1.73387, 2.38118",  \
            "0.48316, 0.691898, 0.895614, 1.10162, 1.73459, 2.38159",  \
            "0.483156, 0.691806, 0.895804, 1.10176, 1.73416, 2.38237",  \
            "0.483182, 0.69184, 0.895796, 1.10158, 1.73422, 2.38237",  \
            "0.482982, 0.691777, 0.895651, 1.10158, 1.73417, 2.38171",  \
            "0.483129, 0.69184, 0.895817, 1.10153, 1.73398, 2.3814" \
          );
        }
        fall_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.3576, 0.551925, 0.746143, 0.942548, 1.54232, 2.15115",  \
            "0.357859, 0.552561, 0.746464, 0.943417, 1.5428, 2.15148",  \
            "0.357918, 0.552507, 0.746497, 0.943478, 1.54318, 2.15192",  \
            "0.357957, 0.552408, 0.74682, 0.943476, 1.54313, 2.1522",  \
            "0.357839, 0.552236, 0.746931, 0.943362, 1.54307, 2.15196",  \
            "0.357944, 0.552516, 0.746886, 0.943442, 1.54316, 2.1519",  \
            "0.357968, 0.552314, 0.746825, 0.943146, 1.54297, 2.15214" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.06864, 1.06864, 1.06864, 1.06864, 1.06864, 1.06864",  \
            "1.09299, 1.09299, 1.09299, 1.09299, 1.09299, 1.09299",  \
            "1.11029, 1.11029, 1.11029, 1.11029, 1.11029, 1.11029",  \
            "1.1385, 1.1385, 1.1385, 1.1385, 1.1385, 1.1385",  \
            "1.17728, 1.17728, 1.17728, 1.17728, 1.17728, 1.17728",  \
            "1.23376, 1.23376, 1.23376, 1.23376, 1.23376, 1.23376",  \
            "1.31793, 1.31793, 1.31793, 1.31793, 1.31793, 1.31793" \
          );
        }
        cell_fall (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.59968, 1.59968, 1.59968, 1.59968, 1.59968, 1.59968",  \
            "1.62438, 1.62438, 1.62438, 1.62438, 1.62438, 1.62438",  \
            "1.64485, 1.64485, 1.64485, 1.64485, 1.64485, 1.64485",  \
            "1.68315, 1.68315, 1.68315, 1.68315, 1.68315, 1.68315",  \
            "1.73746, 1.73746, 1.73746, 1.73746, 1.73746, 1.73746",  \
            "1.81586, 1.81586, 1.81586, 1.81586, 1.81586, 1.81586",  \
            "1.93789, 1.93789, 1.93789, 1.93789, 1.93789, 1.93789" \
          );
        }
        rise_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.283094, 0.283094, 0.283094, 0.283094, 0.283094, 0.283094",  \
            "0.283109, 0.283109, 0.283109, 0.283109, 0.283109, 0.283109",  \
            "0.283211, 0.283211, 0.283211, 0.283211, 0.283211, 0.283211",  \
            "0.283105, 0.283105, 0.283105, 0.283105, 0.283105, 0.283105",  \
            "0.283131, 0.283131, 0.283131, 0.283131, 0.283131, 0.283131",  \
            "0.28304, 0.28304, 0.28304, 0.28304, 0.28304, 0.28304",  \
            "0.283198, 0.283198, 0.283198, 0.283198, 0.283198, 0.283198" \
          );
        }
        fall_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.73114, 0.73114, 0.73114, 0.73114, 0.73114, 0.73114",  \
            "0.731151, 0.731151, 0.731151, 0.731151, 0.731151, 0.731151",  \
            "0.731151, 0.731151, 0.731151, 0.731151, 0.731151, 0.731151",  \
            "0.731148, 0.731148, 0.731148, 0.731148, 0.731148, 0.731148",  \
            "0.731137, 0.731137, 0.731137, 0.731137, 0.731137, 0.731137",  \
            "0.73115, 0.73115, 0.73115, 0.73115, 0.73115, 0.73115",  \
            "0.731167, 0.731167, 0.731167, 0.731167, 0.731167, 0.731167" \
          );
        }
      }
    }
    pin (c2p) {
      direction : "input";
      input_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_transition : 2.5;
      capacitance : 0.0332658;
      rise_capacitance : 0.0333588;
      fall_capacitance : 0.0331728;
    }
    pin (c2p_en) {
      direction : "input";
      input_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_transition : 2.5;
      capacitance : 0.0270108;
      rise_capacitance : 0.0264342;
      fall_capacitance : 0.0275875;
    }
  }
}
