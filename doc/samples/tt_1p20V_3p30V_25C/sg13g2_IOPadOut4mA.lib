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
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.31503, 1.75136, 2.18389, 2.61538, 3.90801, 5.19982",  \
            "1.3443, 1.78055, 2.21307, 2.64454, 3.93716, 5.22895",  \
            "1.37536, 1.8115, 2.24396, 2.6754, 3.968, 5.2598",  \
            "1.45845, 1.88455, 2.32983, 2.76107, 4.05368, 5.34532",  \
            "1.60495, 2.03559, 2.47392, 2.90557, 4.19603, 5.46818",  \
            "1.91579, 2.34927, 2.77353, 3.20289, 4.49515, 5.77835",  \
            "2.51563, 2.95115, 3.37945, 3.80781, 5.09157, 6.37724" \
          );
        }
        cell_fall (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.14271, 1.56737, 1.99234, 2.41752, 3.69371, 4.97029",  \
            "1.15656, 1.58109, 2.00601, 2.43117, 3.70732, 4.9839",  \
            "1.16975, 1.59412, 2.01893, 2.44403, 3.7201, 4.99664",  \
            "1.19008, 1.61831, 2.04197, 2.46695, 3.74277, 5.01917",  \
            "1.20165, 1.62724, 2.05573, 2.49759, 3.76795, 5.00597",  \
            "1.23179, 1.65542, 2.07889, 2.50475, 3.77785, 5.06604",  \
            "1.29164, 1.71595, 2.13902, 2.56637, 3.83607, 5.07797" \
          );
        }
        rise_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.03285, 1.9178, 2.80888, 3.7013, 6.38062, 9.06074",  \
            "1.03335, 1.91793, 2.80902, 3.70145, 6.38068, 9.06074",  \
            "1.03451, 1.9183, 2.80907, 3.70166, 6.38079, 9.0608",  \
            "1.03599, 1.9184, 2.81018, 3.70177, 6.38124, 9.06111",  \
            "1.03694, 1.91944, 2.81045, 3.70253, 6.38157, 9.06095",  \
            "1.03699, 1.91836, 2.80897, 3.70287, 6.38239, 9.06317",  \
            "1.03646, 1.91978, 2.81038, 3.70244, 6.3818, 9.06298" \
          );
        }
        fall_transition (delay_template_7x6_1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.94182, 1.75844, 2.58346, 3.40946, 5.88841, 8.36784",  \
            "0.942139, 1.75863, 2.58354, 3.40955, 5.88851, 8.36791",  \
            "0.943127, 1.75907, 2.58353, 3.40962, 5.88865, 8.36798",  \
            "0.944492, 1.76073, 2.58396, 3.41052, 5.88909, 8.36839",  \
            "0.946061, 1.76032, 2.58503, 3.41034, 5.89086, 8.36975",  \
            "0.94503, 1.76087, 2.58546, 3.41134, 5.89122, 8.37018",  \
            "0.943576, 1.7602, 2.58501, 3.41131, 5.89076, 8.37109" \
          );
        }
      }
    }
    pin (c2p) {
      direction : "input";
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0400053;
      rise_capacitance : 0.0400791;
      fall_capacitance : 0.0399314;
    }
  }
}
