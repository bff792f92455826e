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
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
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
  lu_table_template (delay_template_7x7_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
    index_2 ("0.005, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  cell (sg13g2_IOPadIn) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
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
      related_power_pin : vdd;
      related_ground_pin : vss;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_1) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.005, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0560725, 0.073846, 0.0927022, 0.12638, 0.158947, 0.191247, 0.223469",  \
            "0.0434003, 0.0614885, 0.0803791, 0.115538, 0.149782, 0.183047, 0.215421",  \
            "0.00247338, 0.0217711, 0.0409692, 0.0758042, 0.109482, 0.142829, 0.176016",  \
            "-0.0220668, -0.00214296, 0.0172917, 0.0521546, 0.0857396, 0.118963, 0.152005",  \
            "-0.16444, -0.141568, -0.120737, -0.0852591, -0.0518232, -0.0188832, 0.013885",  \
            "-0.493808, -0.466182, -0.442306, -0.404745, -0.370979, -0.338178, -0.305663",  \
            "-0.819701, -0.788817, -0.762207, -0.722271, -0.687844, -0.654963, -0.622565" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.005, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.39982, 0.430658, 0.45778, 0.49805, 0.53099, 0.560689, 0.588676",  \
            "0.44672, 0.477532, 0.504637, 0.544905, 0.577849, 0.607575, 0.635596",  \
            "0.565191, 0.595987, 0.623069, 0.663319, 0.696265, 0.726013, 0.754056",  \
            "0.627728, 0.658527, 0.685606, 0.725848, 0.75879, 0.78854, 0.816589",  \
            "0.948648, 0.979421, 1.00648, 1.04671, 1.07963, 1.10938, 1.13743",  \
            "1.60008, 1.63081, 1.65782, 1.69796, 1.73086, 1.76059, 1.78865",  \
            "2.19692, 2.22778, 2.25493, 2.2952, 2.32812, 2.35785, 2.38589" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.005, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0295082, 0.0565734, 0.0894838, 0.15639, 0.22407, 0.292081, 0.360311",  \
            "0.0328098, 0.0591529, 0.0929361, 0.161126, 0.228778, 0.296759, 0.364978",  \
            "0.0391038, 0.0643153, 0.0965515, 0.163424, 0.231794, 0.300817, 0.369204",  \
            "0.0420316, 0.066947, 0.0986272, 0.164588, 0.23237, 0.300982, 0.370039",  \
            "0.0551192, 0.0794907, 0.109145, 0.171883, 0.237395, 0.304324, 0.372151",  \
            "0.0769972, 0.10231, 0.130065, 0.187938, 0.249871, 0.314246, 0.380039",  \
            "0.0946432, 0.121095, 0.148489, 0.203235, 0.262346, 0.324538, 0.388631" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.005, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0994723, 0.123128, 0.147127, 0.189773, 0.231571, 0.274079, 0.317412",  \
            "0.0993208, 0.122994, 0.14699, 0.189595, 0.231462, 0.273903, 0.317363",  \
            "0.0991475, 0.122797, 0.146834, 0.189482, 0.231381, 0.27389, 0.317235",  \
            "0.0990925, 0.122749, 0.146813, 0.189432, 0.231355, 0.273846, 0.317236",  \
            "0.099014, 0.122692, 0.146743, 0.189419, 0.23137, 0.273816, 0.317238",  \
            "0.0991497, 0.122992, 0.147181, 0.189971, 0.231798, 0.274213, 0.317569",  \
            "0.110495, 0.132365, 0.154872, 0.195412, 0.235922, 0.277523, 0.320113" \
          );
        }
      }
    }
    pin (pad) {
      direction : "input";
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.111484;
      rise_capacitance : 0.111477;
      fall_capacitance : 0.111492;
    }
  }
}
