library (rhcells_slow_1p08V_125C) {
  comment : "written by iterchain.characterise from the extracted cell netlists";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (rhcells_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : rhcells_slow_1p08V_125C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
  }
  power_lut_template (power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (passive_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }
  cell (rh_dlhq_1) {
    area : 48.9888;
    cell_footprint : "rh_dlhq";
    cell_leakage_power : 1487.09;
    leakage_power () {
      value : 1525.71;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 1330.09;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 1386.32;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 1933.63;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 1443.08;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 1303.69;
      when : "D&GATE&Q";
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00323592;
      rise_capacitance : 0.00323592;
      fall_capacitance : 0.00323547;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.25, 0.03467, -0.31665", \
            "0.48298, 0.280775, -0.08367", \
            "1.4449, 1.25207, 0.947625" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.34375, 0.16019, -0.04905", \
            "0.61909, 0.43553, 0.21879", \
            "1.79545, 1.60814, 1.35671" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.15, 0.07239, 0.42195", \
            "-0.38298, -0.173715, 0.17772", \
            "-1.3224, -1.13563, -0.8367" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.2875, -0.11453, 0.11235", \
            "-0.58402, -0.40355, -0.18417", \
            "-1.78322, -1.59525, -1.34212" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00713487, 0.0069619, 0.00694641, 0.00795511, 0.00972682" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00909099, 0.00889693, 0.00887724, 0.00984398, 0.0115845" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00197959;
      rise_capacitance : 0.00197959;
      fall_capacitance : 0.00175569;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.340625, 0.48738, 1.08738" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00711182, 0.00703777, 0.00694512, 0.00721708, 0.00780627" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0079979, 0.0079197, 0.00783455, 0.0080966, 0.00867561" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.412032, 0.552898, 0.736426, 1.23366, 1.75134", \
            "0.448412, 0.589276, 0.772804, 1.27004, 1.78773", \
            "0.557441, 0.698109, 0.881551, 1.3788, 1.89652", \
            "1.0226, 1.16279, 1.3456, 1.84273, 2.3606", \
            "1.61048, 1.75987, 1.9431, 2.43958, 2.95732" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0953832, 0.210308, 0.441882, 1.14702, 1.88807", \
            "0.0954035, 0.210225, 0.4419, 1.14702, 1.88807", \
            "0.0952991, 0.21023, 0.441855, 1.14701, 1.88808", \
            "0.0981328, 0.210493, 0.44193, 1.14702, 1.88808", \
            "0.110054, 0.21889, 0.443814, 1.14709, 1.88808" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.579258, 0.691654, 0.850068, 1.27392, 1.7137", \
            "0.619053, 0.731468, 0.889876, 1.31372, 1.75356", \
            "0.757501, 0.869912, 1.02823, 1.45206, 1.89207", \
            "1.33979, 1.45218, 1.6103, 2.03394, 2.47415", \
            "2.07527, 2.18765, 2.34572, 2.76917, 3.20936" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0766159, 0.173396, 0.363633, 0.92454, 1.51488", \
            "0.0764546, 0.173356, 0.363691, 0.924532, 1.51487", \
            "0.0766013, 0.173415, 0.363671, 0.92454, 1.51488", \
            "0.0764188, 0.173388, 0.363704, 0.924542, 1.51488", \
            "0.0766865, 0.173392, 0.36372, 0.924547, 1.51488" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.502032, 0.63766, 0.820136, 1.31691, 1.8345", \
            "0.53898, 0.674613, 0.85711, 1.35387, 1.87143", \
            "0.643871, 0.779524, 0.96202, 1.45878, 1.97628", \
            "0.904931, 1.04067, 1.22318, 1.72002, 2.23753", \
            "1.11749, 1.25337, 1.4358, 1.93246, 2.44995" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0902652, 0.205639, 0.440725, 1.147, 1.88808", \
            "0.0903041, 0.205633, 0.440704, 1.147, 1.88808", \
            "0.0903004, 0.205635, 0.440695, 1.14699, 1.88808", \
            "0.0904056, 0.205778, 0.44077, 1.147, 1.88807", \
            "0.0903835, 0.205874, 0.440575, 1.14669, 1.88787" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.576525, 0.689108, 0.847605, 1.27151, 1.71149", \
            "0.613516, 0.726058, 0.884499, 1.30837, 1.7484", \
            "0.718782, 0.831295, 0.989681, 1.41343, 1.85352", \
            "0.980849, 1.0934, 1.25174, 1.67522, 2.11527", \
            "1.1907, 1.30327, 1.46165, 1.8852, 2.32525" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0763665, 0.173289, 0.363579, 0.92453, 1.51488", \
            "0.0765114, 0.173291, 0.363616, 0.924537, 1.51488", \
            "0.0765182, 0.173265, 0.36361, 0.92454, 1.51488", \
            "0.0764277, 0.173228, 0.363595, 0.924532, 1.51488", \
            "0.076311, 0.173296, 0.363709, 0.924777, 1.51505" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0401079, 0.0403504, 0.0405778, 0.0407832, 0.0401991", \
            "0.039933, 0.0401751, 0.0404037, 0.0406091, 0.0400398", \
            "0.0407332, 0.0409743, 0.0411937, 0.0414025, 0.0408809", \
            "0.0545383, 0.0546732, 0.0548115, 0.0550065, 0.0546474", \
            "0.0755612, 0.075581, 0.0756571, 0.0757951, 0.0755856" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0509131, 0.0507252, 0.0506924, 0.05075, 0.0502766", \
            "0.0514185, 0.0512294, 0.0511946, 0.0512515, 0.0507963", \
            "0.0558202, 0.0556318, 0.0555842, 0.0556385, 0.0552323", \
            "0.0787903, 0.0785956, 0.0785143, 0.0785385, 0.0782457", \
            "0.10779, 0.107593, 0.107502, 0.107494, 0.1073" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0426441, 0.0429922, 0.0431838, 0.0433032, 0.0426232", \
            "0.042575, 0.0429224, 0.0431157, 0.0432351, 0.0425664", \
            "0.0424979, 0.0428456, 0.0430368, 0.0431559, 0.0425318", \
            "0.0430783, 0.0434213, 0.0436037, 0.0437359, 0.0433839", \
            "0.0444015, 0.0447577, 0.0449341, 0.0450688, 0.0449514" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.040211, 0.0400247, 0.0399616, 0.0400115, 0.039464", \
            "0.0401284, 0.0399404, 0.0398696, 0.039913, 0.0393841", \
            "0.040059, 0.0398703, 0.0397909, 0.0398132, 0.0393306", \
            "0.0407074, 0.0405286, 0.0404471, 0.040427, 0.0401373", \
            "0.0418552, 0.0416717, 0.0415834, 0.0415516, 0.041432" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
