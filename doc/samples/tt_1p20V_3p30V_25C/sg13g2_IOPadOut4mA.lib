/* sg13g2_IOPadOut4mA at tt_1p20V_3p30V_25C, written by slipr.liberty from the project's ngspice runs */
library (sg13g2_IOPadOut4mA_tt_1p20V_3p30V_25C) {
  comment : "slipr characterisation of sg13g2_IOPadOut4mA, corner tt_1p20V_3p30V_25C";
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
  cell (sg13g2_IOPadOut4mA) {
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
      drive_current : 4;
      output_voltage : "pad";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 1.18817;
      max_transition : 9.06231;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.31503, 1.75136, 2.18389, 2.61538, 3.90801, 5.19982",  \
            "1.34565, 1.78055, 2.21307, 2.64454, 3.93716, 5.22895",  \
            "1.37568, 1.8115, 2.24396, 2.6754, 3.968, 5.2598",  \
            "1.45316, 1.88734, 2.32637, 2.76107, 4.05368, 5.34532",  \
            "1.608, 2.04375, 2.47269, 2.90595, 4.19101, 5.46818",  \
            "1.9175, 2.35235, 2.78202, 3.21429, 4.49845, 5.77817",  \
            "2.51478, 2.95098, 3.38277, 3.81203, 5.09242, 6.36517" \
          );
        }
        cell_fall (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.14271, 1.56737, 1.99234, 2.41752, 3.69371, 4.97029",  \
            "1.15724, 1.58109, 2.00601, 2.43117, 3.70732, 4.9839",  \
            "1.16777, 1.59412, 2.01893, 2.44403, 3.7201, 4.99664",  \
            "1.18299, 1.61292, 2.03763, 2.46695, 3.74277, 5.01917",  \
            "1.20142, 1.62796, 2.05044, 2.49185, 3.77643, 5.00597",  \
            "1.22811, 1.6538, 2.0794, 2.50743, 3.76566, 5.03561",  \
            "1.28961, 1.71486, 2.14058, 2.56632, 3.85088, 5.12695" \
          );
        }
        rise_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.03285, 1.9178, 2.80888, 3.7013, 6.38062, 9.06074",  \
            "1.03316, 1.91793, 2.80902, 3.70145, 6.38068, 9.06074",  \
            "1.03344, 1.9183, 2.80907, 3.70166, 6.38079, 9.0608",  \
            "1.0332, 1.91792, 2.80895, 3.70177, 6.38124, 9.06111",  \
            "1.03348, 1.91833, 2.80937, 3.70213, 6.38224, 9.06095",  \
            "1.03321, 1.91826, 2.80939, 3.70154, 6.38205, 9.06231",  \
            "1.0332, 1.91843, 2.80928, 3.70224, 6.38166, 9.06126" \
          );
        }
        fall_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.94182, 1.75844, 2.58346, 3.40946, 5.88841, 8.36784",  \
            "0.9423, 1.75863, 2.58354, 3.40955, 5.88851, 8.36791",  \
            "0.942295, 1.75907, 2.58353, 3.40962, 5.88865, 8.36798",  \
            "0.942315, 1.75913, 2.58437, 3.41052, 5.88909, 8.36839",  \
            "0.942295, 1.75912, 2.58456, 3.41029, 5.88992, 8.36975",  \
            "0.942402, 1.75922, 2.58395, 3.41057, 5.89009, 8.37067",  \
            "0.94243, 1.75936, 2.58399, 3.41083, 5.89071, 8.36916" \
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
      capacitance : 0.0400053;
      rise_capacitance : 0.0400791;
      fall_capacitance : 0.0399314;
    }
  }
}
