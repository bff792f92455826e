/* sg13g2_IOPadInOut30mA at tt_1p20V_3p30V_25C, written by slipr.liberty from the project's ngspice runs */
library (sg13g2_IOPadInOut30mA_tt_1p20V_3p30V_25C) {
  comment : "slipr characterisation of sg13g2_IOPadInOut30mA, corner tt_1p20V_3p30V_25C";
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
  default_max_transition : 1.55758;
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
  input_voltage (pad) {
    vil : 0;
    vih : 3.3;
    vimin : 0;
    vimax : 3.3;
  }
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
  output_voltage (core) {
    vol : 0;
    voh : 1.2;
    vomin : 0;
    vomax : 1.2;
  }
  lu_table_template (delay_template_7x6_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10");
  }
  cell (sg13g2_IOPadInOut30mA) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_footprint : "inout";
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
      direction : "inout";
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      drive_current : 30;
      input_voltage : "pad";
      output_voltage : "pad";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 5.43262;
      max_transition : 1.55758;
      capacitance : 0.236036;
      rise_capacitance : 0.23603;
      fall_capacitance : 0.236041;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.57748, 1.72323, 1.8381, 1.93657, 2.18249, 2.39276",  \
            "1.59701, 1.74272, 1.85762, 1.95619, 2.19958, 2.41126",  \
            "1.61173, 1.75749, 1.87271, 1.97049, 2.21613, 2.42866",  \
            "1.63389, 1.77961, 1.89454, 1.99267, 2.23837, 2.45244",  \
            "1.66191, 1.80731, 1.92228, 2.02074, 2.26814, 2.48055",  \
            "1.69445, 1.83994, 1.95479, 2.05331, 2.29945, 2.5119",  \
            "1.72787, 1.87392, 1.98902, 2.08768, 2.33438, 2.5451" \
          );
        }
        cell_fall (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.46519, 1.54903, 1.62473, 1.69535, 1.88829, 2.06387",  \
            "1.48699, 1.5707, 1.64618, 1.71634, 1.90871, 2.08434",  \
            "1.50542, 1.58904, 1.66469, 1.73511, 1.92764, 2.10257",  \
            "1.54286, 1.62651, 1.70203, 1.77267, 1.9647, 2.13944",  \
            "1.60063, 1.6842, 1.7598, 1.83022, 2.02314, 2.19762",  \
            "1.68716, 1.77079, 1.84633, 1.9169, 2.10948, 2.2843",  \
            "1.82244, 1.90619, 1.98182, 2.0524, 2.24491, 2.42039" \
          );
        }
        rise_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.459618, 0.623169, 0.757308, 0.878992, 1.21789, 1.54773",  \
            "0.459211, 0.623247, 0.75749, 0.879426, 1.21819, 1.5481",  \
            "0.458848, 0.622867, 0.757196, 0.878989, 1.21824, 1.54826",  \
            "0.458574, 0.622822, 0.75718, 0.878841, 1.21821, 1.54852",  \
            "0.458419, 0.622459, 0.757109, 0.878939, 1.21819, 1.54827",  \
            "0.458732, 0.62262, 0.757159, 0.879072, 1.2182, 1.54845",  \
            "0.460366, 0.623947, 0.757932, 0.879388, 1.21862, 1.54831" \
          );
        }
        fall_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.878624, 0.925959, 0.995798, 1.07229, 1.31274, 1.5678",  \
            "0.882723, 0.929554, 0.999452, 1.07574, 1.31597, 1.5704",  \
            "0.887422, 0.934082, 1.00333, 1.07907, 1.31946, 1.57352",  \
            "0.893236, 0.939238, 1.00784, 1.08375, 1.32296, 1.57988",  \
            "0.895626, 0.941224, 1.01013, 1.08577, 1.32498, 1.57758",  \
            "0.893005, 0.938978, 1.00768, 1.08368, 1.32331, 1.57625",  \
            "0.880989, 0.928097, 0.997854, 1.07434, 1.31483, 1.56894" \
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
            "1.55025, 1.70409, 1.82194, 1.92182, 2.16924, 2.37986",  \
            "1.56935, 1.72276, 1.84025, 1.94109, 2.18757, 2.39753",  \
            "1.58401, 1.73798, 1.85699, 1.95636, 2.20487, 2.41671",  \
            "1.60574, 1.75971, 1.87778, 1.97768, 2.22721, 2.43927",  \
            "1.63393, 1.788, 1.90604, 2.00604, 2.25327, 2.4668",  \
            "1.66777, 1.82182, 1.93976, 2.03981, 2.28816, 2.50054",  \
            "1.70278, 1.8568, 1.97478, 2.07481, 2.32265, 2.53375" \
          );
        }
        cell_fall (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.10737, 1.21567, 1.30355, 1.38141, 1.58675, 1.77316",  \
            "1.12666, 1.23462, 1.3236, 1.39927, 1.6039, 1.79007",  \
            "1.13787, 1.246, 1.33416, 1.41246, 1.61625, 1.80104",  \
            "1.15542, 1.26359, 1.35149, 1.42965, 1.63348, 1.8179",  \
            "1.17705, 1.2853, 1.3734, 1.45113, 1.65719, 1.8436",  \
            "1.20296, 1.31127, 1.39902, 1.47705, 1.68277, 1.86929",  \
            "1.22929, 1.33752, 1.42531, 1.50329, 1.7078, 1.89264" \
          );
        }
        rise_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.496856, 0.647914, 0.776472, 0.895064, 1.22934, 1.55678",  \
            "0.497109, 0.648272, 0.77675, 0.895473, 1.2297, 1.55736",  \
            "0.497203, 0.648165, 0.776892, 0.895528, 1.22983, 1.55751",  \
            "0.497181, 0.648205, 0.776797, 0.895572, 1.22992, 1.55758",  \
            "0.497185, 0.648129, 0.776751, 0.895516, 1.23011, 1.55747",  \
            "0.49718, 0.648266, 0.776843, 0.89547, 1.2301, 1.55744",  \
            "0.497125, 0.648225, 0.77666, 0.895564, 1.22976, 1.55758" \
          );
        }
        fall_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.3399, 0.461576, 0.571675, 0.677345, 0.987321, 1.29768",  \
            "0.340134, 0.461906, 0.57221, 0.677778, 0.98784, 1.29834",  \
            "0.340337, 0.461787, 0.57207, 0.677986, 0.987783, 1.29852",  \
            "0.340109, 0.461972, 0.572147, 0.677958, 0.987785, 1.29868",  \
            "0.340324, 0.462048, 0.572006, 0.678002, 0.988077, 1.29849",  \
            "0.340258, 0.462052, 0.572084, 0.677858, 0.98784, 1.29853",  \
            "0.340177, 0.461988, 0.571956, 0.677979, 0.987942, 1.29834" \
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
            "1.34925, 1.34925, 1.34925, 1.34925, 1.34925, 1.34925",  \
            "1.37389, 1.37389, 1.37389, 1.37389, 1.37389, 1.37389",  \
            "1.39072, 1.39072, 1.39072, 1.39072, 1.39072, 1.39072",  \
            "1.41928, 1.41928, 1.41928, 1.41928, 1.41928, 1.41928",  \
            "1.45808, 1.45808, 1.45808, 1.45808, 1.45808, 1.45808",  \
            "1.5147, 1.5147, 1.5147, 1.5147, 1.5147, 1.5147",  \
            "1.59862, 1.59862, 1.59862, 1.59862, 1.59862, 1.59862" \
          );
        }
        cell_fall (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "2.5794, 2.5794, 2.5794, 2.5794, 2.5794, 2.5794",  \
            "2.60391, 2.60391, 2.60391, 2.60391, 2.60391, 2.60391",  \
            "2.62449, 2.62449, 2.62449, 2.62449, 2.62449, 2.62449",  \
            "2.6628, 2.6628, 2.6628, 2.6628, 2.6628, 2.6628",  \
            "2.71713, 2.71713, 2.71713, 2.71713, 2.71713, 2.71713",  \
            "2.79547, 2.79547, 2.79547, 2.79547, 2.79547, 2.79547",  \
            "2.91747, 2.91747, 2.91747, 2.91747, 2.91747, 2.91747" \
          );
        }
        rise_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.415123, 0.415123, 0.415123, 0.415123, 0.415123, 0.415123",  \
            "0.41527, 0.41527, 0.41527, 0.41527, 0.41527, 0.41527",  \
            "0.415233, 0.415233, 0.415233, 0.415233, 0.415233, 0.415233",  \
            "0.415261, 0.415261, 0.415261, 0.415261, 0.415261, 0.415261",  \
            "0.415291, 0.415291, 0.415291, 0.415291, 0.415291, 0.415291",  \
            "0.415287, 0.415287, 0.415287, 0.415287, 0.415287, 0.415287",  \
            "0.415194, 0.415194, 0.415194, 0.415194, 0.415194, 0.415194" \
          );
        }
        fall_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.42498, 1.42498, 1.42498, 1.42498, 1.42498, 1.42498",  \
            "1.4249, 1.4249, 1.4249, 1.4249, 1.4249, 1.4249",  \
            "1.42496, 1.42496, 1.42496, 1.42496, 1.42496, 1.42496",  \
            "1.42496, 1.42496, 1.42496, 1.42496, 1.42496, 1.42496",  \
            "1.42496, 1.42496, 1.42496, 1.42496, 1.42496, 1.42496",  \
            "1.42496, 1.42496, 1.42496, 1.42496, 1.42496, 1.42496",  \
            "1.42493, 1.42493, 1.42493, 1.42493, 1.42493, 1.42493" \
          );
        }
      }
    }
    pin (p2c) {
      direction : "output";
      function : "pad";
      output_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
    pin (c2p) {
      direction : "input";
      input_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_transition : 2.5;
      capacitance : 0.0332636;
      rise_capacitance : 0.0333573;
      fall_capacitance : 0.0331698;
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
