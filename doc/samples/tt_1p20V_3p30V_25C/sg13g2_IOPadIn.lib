/* sg13g2_IOPadIn at tt_1p20V_3p30V_25C, written by slipr.liberty from the project's ngspice runs */
library (sg13g2_IOPadIn_tt_1p20V_3p30V_25C) {
  comment : "slipr characterisation of sg13g2_IOPadIn, corner tt_1p20V_3p30V_25C";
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
  default_max_transition : 3.5;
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
  output_voltage (core) {
    vol : 0;
    voh : 1.2;
    vomin : 0;
    vomax : 1.2;
  }
  lu_table_template (delay_template_11x8_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.3, 0.48, 0.6, 0.9, 1.2, 1.6, 1.8, 2.4, 3.5");
    index_2 ("0.005, 0.012, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  cell (sg13g2_IOPadIn) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_footprint : "input";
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
    pin (p2c) {
      direction : "output";
      function : "pad";
      output_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.24;
      max_transition : 0.388631;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x8_1) {
          index_1 ("0.12, 0.24, 0.3, 0.48, 0.6, 0.9, 1.2, 1.6, 1.8, 2.4, 3.5");
          index_2 ("0.005, 0.012, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0560725, 0.0632149, 0.073846, 0.0927022, 0.12638, 0.158947, 0.191247, 0.223469",  \
            "0.0434003, 0.0507851, 0.0614885, 0.0803791, 0.115538, 0.149782, 0.183047, 0.215421",  \
            "0.0345774, 0.0421225, 0.0529536, 0.0718735, 0.106854, 0.140881, 0.174575, 0.207915",  \
            "0.00247338, 0.0105075, 0.0217711, 0.0409692, 0.0758042, 0.109482, 0.142829, 0.176016",  \
            "-0.0220668, -0.0137109, -0.00214296, 0.0172917, 0.0521546, 0.0857396, 0.118963, 0.152005",  \
            "-0.0901238, -0.0810176, -0.0686791, -0.0485726, -0.0134625, 0.0199954, 0.0530417, 0.0859156",  \
            "-0.16444, -0.15466, -0.141568, -0.120737, -0.0852591, -0.0518232, -0.0188832, 0.013885",  \
            "-0.269746, -0.259182, -0.245127, -0.223295, -0.1872, -0.153714, -0.120853, -0.088207",  \
            "-0.324342, -0.313431, -0.298917, -0.276576, -0.240144, -0.206606, -0.173779, -0.141158",  \
            "-0.493808, -0.481966, -0.466182, -0.442306, -0.404745, -0.370979, -0.338178, -0.305663",  \
            "-0.819701, -0.806585, -0.788817, -0.762207, -0.722271, -0.687844, -0.654963, -0.622565" \
          );
        }
        cell_fall (delay_template_11x8_1) {
          index_1 ("0.12, 0.24, 0.3, 0.48, 0.6, 0.9, 1.2, 1.6, 1.8, 2.4, 3.5");
          index_2 ("0.005, 0.012, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.39982, 0.412827, 0.430658, 0.45778, 0.49805, 0.53099, 0.560689, 0.588676",  \
            "0.44672, 0.459713, 0.477532, 0.504637, 0.544905, 0.577849, 0.607575, 0.635596",  \
            "0.474841, 0.48783, 0.505642, 0.53274, 0.573001, 0.605947, 0.635684, 0.663718",  \
            "0.565191, 0.578184, 0.595987, 0.623069, 0.663319, 0.696265, 0.726013, 0.754056",  \
            "0.627728, 0.640716, 0.658527, 0.685606, 0.725848, 0.75879, 0.78854, 0.816589",  \
            "0.787206, 0.800182, 0.817976, 0.84506, 0.885286, 0.918223, 0.947971, 0.976027",  \
            "0.948648, 0.961625, 0.979421, 1.00648, 1.04671, 1.07963, 1.10938, 1.13743",  \
            "1.16519, 1.17816, 1.19596, 1.22302, 1.26322, 1.29613, 1.32587, 1.35393",  \
            "1.27376, 1.28674, 1.30452, 1.33157, 1.37176, 1.40468, 1.43441, 1.46247",  \
            "1.60008, 1.61305, 1.63081, 1.65782, 1.69796, 1.73086, 1.76059, 1.78865",  \
            "2.19692, 2.20994, 2.22778, 2.25493, 2.2952, 2.32812, 2.35785, 2.38589" \
          );
        }
        rise_transition (delay_template_11x8_1) {
          index_1 ("0.12, 0.24, 0.3, 0.48, 0.6, 0.9, 1.2, 1.6, 1.8, 2.4, 3.5");
          index_2 ("0.005, 0.012, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0295082, 0.0398778, 0.0565734, 0.0894838, 0.15639, 0.22407, 0.292081, 0.360311",  \
            "0.0328098, 0.0425503, 0.0591529, 0.0929361, 0.161126, 0.228778, 0.296759, 0.364978",  \
            "0.0344325, 0.044067, 0.0604028, 0.0937123, 0.162324, 0.230138, 0.298193, 0.366357",  \
            "0.0391038, 0.0485214, 0.0643153, 0.0965515, 0.163424, 0.231794, 0.300817, 0.369204",  \
            "0.0420316, 0.0513882, 0.066947, 0.0986272, 0.164588, 0.23237, 0.300982, 0.370039",  \
            "0.0488363, 0.0581896, 0.0733242, 0.103856, 0.168058, 0.234666, 0.302353, 0.370728",  \
            "0.0551192, 0.0645861, 0.0794907, 0.109145, 0.171883, 0.237395, 0.304324, 0.372151",  \
            "0.0628767, 0.0725779, 0.0874089, 0.116203, 0.177048, 0.241369, 0.307437, 0.374522",  \
            "0.0665414, 0.0763932, 0.0912626, 0.119685, 0.179785, 0.24346, 0.309089, 0.375871",  \
            "0.0769972, 0.0872024, 0.10231, 0.130065, 0.187938, 0.249871, 0.314246, 0.380039",  \
            "0.0946432, 0.105207, 0.121095, 0.148489, 0.203235, 0.262346, 0.324538, 0.388631" \
          );
        }
        fall_transition (delay_template_11x8_1) {
          index_1 ("0.12, 0.24, 0.3, 0.48, 0.6, 0.9, 1.2, 1.6, 1.8, 2.4, 3.5");
          index_2 ("0.005, 0.012, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0994723, 0.10887, 0.123128, 0.147127, 0.189773, 0.231571, 0.274079, 0.317412",  \
            "0.0993208, 0.108722, 0.122994, 0.14699, 0.189595, 0.231462, 0.273903, 0.317363",  \
            "0.0992675, 0.108674, 0.122916, 0.146962, 0.189567, 0.231403, 0.273973, 0.317337",  \
            "0.0991475, 0.10855, 0.122797, 0.146834, 0.189482, 0.231381, 0.27389, 0.317235",  \
            "0.0990925, 0.10851, 0.122749, 0.146813, 0.189432, 0.231355, 0.273846, 0.317236",  \
            "0.0990268, 0.108447, 0.122707, 0.146759, 0.189458, 0.231323, 0.273922, 0.317251",  \
            "0.099014, 0.108424, 0.122692, 0.146743, 0.189419, 0.23137, 0.273816, 0.317238",  \
            "0.0989977, 0.108416, 0.122676, 0.146779, 0.189531, 0.231434, 0.274019, 0.317283",  \
            "0.0990216, 0.108428, 0.122694, 0.146809, 0.189614, 0.231481, 0.274067, 0.317378",  \
            "0.0991497, 0.108642, 0.122992, 0.147181, 0.189971, 0.231798, 0.274213, 0.317569",  \
            "0.110495, 0.119127, 0.132365, 0.154872, 0.195412, 0.235922, 0.277523, 0.320113" \
          );
        }
      }
    }
    pin (pad) {
      direction : "input";
      is_pad : true;
      input_voltage : "pad";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_transition : 3.5;
      capacitance : 0.111484;
      rise_capacitance : 0.111477;
      fall_capacitance : 0.111492;
    }
  }
}
