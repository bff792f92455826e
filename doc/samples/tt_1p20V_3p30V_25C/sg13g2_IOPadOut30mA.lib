/* sg13g2_IOPadOut30mA at tt_1p20V_3p30V_25C, written by slipr.liberty from the project's ngspice runs */
library (sg13g2_IOPadOut30mA_tt_1p20V_3p30V_25C) {
  comment : "slipr characterisation of sg13g2_IOPadOut30mA, corner tt_1p20V_3p30V_25C";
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
    index_2 ("2, 6, 14, 18, 24, 30");
  }
  cell (sg13g2_IOPadOut30mA) {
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
      direction : "output";
      is_pad : true;
      function : "c2p";
      drive_current : 30;
      output_voltage : "pad";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 5.12268;
      max_transition : 3.80825;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30");
          values ( \
            "1.66419, 2.04657, 2.58973, 2.83361, 3.18894, 3.53869",  \
            "1.69425, 2.07701, 2.61893, 2.86286, 3.2182, 3.56793",  \
            "1.72581, 2.10855, 2.65004, 2.89362, 3.24899, 3.59869",  \
            "1.80257, 2.18456, 2.72957, 2.9758, 3.33093, 3.66731",  \
            "1.95752, 2.33973, 2.88182, 3.12415, 3.47935, 3.82641",  \
            "2.26698, 2.64915, 3.19152, 3.4347, 3.7895, 4.13922",  \
            "2.86408, 3.24646, 3.78969, 4.03339, 4.388, 4.73739" \
          );
        }
        cell_fall (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30");
          values ( \
            "1.47083, 1.74817, 2.20504, 2.41558, 2.72758, 3.04338",  \
            "1.48732, 1.76587, 2.21898, 2.42953, 2.74148, 3.05725",  \
            "1.49641, 1.77463, 2.22893, 2.4426, 2.75459, 3.07034",  \
            "1.51127, 1.78886, 2.2486, 2.46198, 2.77608, 3.08915",  \
            "1.52971, 1.80746, 2.26522, 2.47538, 2.78961, 3.10315",  \
            "1.55738, 1.83498, 2.29268, 2.50356, 2.81664, 3.13452",  \
            "1.61939, 1.89686, 2.35424, 2.56508, 2.87757, 3.19406" \
          );
        }
        rise_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30");
          values ( \
            "0.617697, 1.10414, 1.98757, 2.43536, 3.11641, 3.80581",  \
            "0.618071, 1.10455, 1.98799, 2.43566, 3.11693, 3.80638",  \
            "0.618049, 1.10472, 1.98803, 2.43671, 3.11747, 3.80663",  \
            "0.617917, 1.10473, 1.98866, 2.43694, 3.11813, 3.80825",  \
            "0.618051, 1.10452, 1.98874, 2.43635, 3.11735, 3.80714",  \
            "0.618066, 1.10449, 1.98829, 2.437, 3.11786, 3.80779",  \
            "0.617911, 1.10472, 1.98888, 2.43654, 3.11791, 3.80806" \
          );
        }
        fall_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("2, 6, 14, 18, 24, 30");
          values ( \
            "0.966805, 1.26331, 1.95904, 2.34657, 2.94988, 3.56856",  \
            "0.96711, 1.26374, 1.9594, 2.34686, 2.95006, 3.56866",  \
            "0.967369, 1.26402, 1.95986, 2.34742, 2.95042, 3.56901",  \
            "0.967601, 1.26418, 1.95978, 2.34739, 2.95107, 3.56938",  \
            "0.967861, 1.26438, 1.95999, 2.34757, 2.95057, 3.56959",  \
            "0.968509, 1.26472, 1.96058, 2.3479, 2.95124, 3.57011",  \
            "0.968711, 1.26498, 1.96017, 2.34758, 2.95099, 3.57015" \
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
      capacitance : 0.0400048;
      rise_capacitance : 0.0400784;
      fall_capacitance : 0.0399312;
    }
  }
}
