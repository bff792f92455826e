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
            "0.0566838, 0.0741168, 0.0929369, 0.126575, 0.159102, 0.191397, 0.223587",  \
            "0.0437322, 0.0619124, 0.0806227, 0.115723, 0.149928, 0.18327, 0.215606",  \
            "0.00259117, 0.0220364, 0.0412749, 0.0760202, 0.109614, 0.143001, 0.176187",  \
            "-0.022063, -0.0019096, 0.0175723, 0.052395, 0.0859342, 0.119125, 0.152159",  \
            "-0.164494, -0.141522, -0.120577, -0.0851174, -0.0516411, -0.0187099, 0.0140418",  \
            "-0.493881, -0.46625, -0.442272, -0.404639, -0.370826, -0.338028, -0.305543",  \
            "-0.819754, -0.788894, -0.762225, -0.72221, -0.687726, -0.654856, -0.622437" \
          );
        }
        cell_fall (delay_template_7x7_1) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.005, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.39918, 0.430015, 0.456953, 0.497085, 0.530202, 0.559981, 0.587751",  \
            "0.446355, 0.477072, 0.504143, 0.544442, 0.577315, 0.607076, 0.635058",  \
            "0.564989, 0.595796, 0.622846, 0.663073, 0.696018, 0.725763, 0.753789",  \
            "0.627594, 0.658378, 0.685424, 0.725667, 0.758583, 0.788344, 0.816394",  \
            "0.948617, 0.979326, 1.00643, 1.04661, 1.07955, 1.10931, 1.13737",  \
            "1.60008, 1.6308, 1.65776, 1.69794, 1.73085, 1.7606, 1.78866",  \
            "2.19688, 2.22771, 2.25487, 2.29521, 2.32812, 2.35787, 2.38592" \
          );
        }
        rise_transition (delay_template_7x7_1) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.005, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0317442, 0.0574735, 0.0903501, 0.156825, 0.224162, 0.292298, 0.360586",  \
            "0.0346436, 0.0601634, 0.0937312, 0.161698, 0.229059, 0.297099, 0.365137",  \
            "0.0420468, 0.0661232, 0.097964, 0.164154, 0.231994, 0.301038, 0.369433",  \
            "0.0453792, 0.0684037, 0.0997312, 0.16552, 0.233086, 0.301363, 0.370074",  \
            "0.0567535, 0.0808567, 0.110609, 0.172621, 0.238188, 0.304997, 0.372619",  \
            "0.0787384, 0.104022, 0.131081, 0.188553, 0.250764, 0.315089, 0.380597",  \
            "0.0954591, 0.122192, 0.149433, 0.203978, 0.262866, 0.325096, 0.389431" \
          );
        }
        fall_transition (delay_template_7x7_1) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5");
          index_2 ("0.005, 0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.100346, 0.124153, 0.148422, 0.190547, 0.232441, 0.274583, 0.3182",  \
            "0.100795, 0.123723, 0.148265, 0.190441, 0.232536, 0.274787, 0.31769",  \
            "0.100474, 0.124299, 0.147606, 0.190241, 0.232422, 0.274607, 0.318058",  \
            "0.10006, 0.124255, 0.147597, 0.190239, 0.232382, 0.274625, 0.318071",  \
            "0.100546, 0.123719, 0.147419, 0.190501, 0.231987, 0.274616, 0.318126",  \
            "0.100645, 0.124405, 0.148432, 0.191012, 0.232668, 0.274943, 0.317824",  \
            "0.111394, 0.133628, 0.156073, 0.196241, 0.236511, 0.278183, 0.320646" \
          );
        }
      }
    }
    pin (pad) {
      direction : "input";
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.111471;
      rise_capacitance : 0.111444;
      fall_capacitance : 0.111498;
    }
  }
}
