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
    area : 58.0608;
    cell_footprint : "rh_dlhq";
    cell_leakage_power : 1487.47;
    leakage_power () {
      value : 1526.07;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 1330.5;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 1386.68;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 1933.98;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 1443.49;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 1304.1;
      when : "D&GATE&Q";
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00369235;
      rise_capacitance : 0.00368926;
      fall_capacitance : 0.00369235;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.2625, 0.07188, -0.1806", \
            "0.49548, 0.302985, 0.04113", \
            "1.45553, 1.26678, 0.9993" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.35625, 0.17975, -0.05375", \
            "0.64571, 0.46546, 0.230085", \
            "1.83168, 1.6533, 1.4048" \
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
            "-0.2125, -0.02894, 0.2328", \
            "-0.44548, -0.26567, -0.00768", \
            "-1.40365, -1.22009, -0.9621" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.3125, -0.136, 0.105", \
            "-0.60902, -0.43252, -0.19527", \
            "-1.81385, -1.63735, -1.38885" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00799934, 0.00775131, 0.00765289, 0.00860204, 0.010336" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0110479, 0.0107608, 0.010675, 0.0115622, 0.0132551" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00230975;
      rise_capacitance : 0.00230932;
      fall_capacitance : 0.00230975;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.315625, 0.436455, 0.931455" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0068296, 0.00665242, 0.00649566, 0.00676177, 0.0073603" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00820709, 0.0080244, 0.00789026, 0.00814743, 0.00873232" \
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
            "0.419875, 0.569898, 0.753383, 1.25021, 1.76775", \
            "0.455544, 0.605546, 0.789031, 1.28585, 1.8034", \
            "0.563604, 0.713741, 0.897216, 1.39405, 1.9116", \
            "1.02962, 1.18016, 1.36339, 1.86018, 2.3778", \
            "1.62109, 1.77831, 1.96163, 2.45817, 2.97575" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0736841, 0.19078, 0.423337, 1.12865, 1.86973", \
            "0.0736711, 0.190773, 0.423327, 1.12864, 1.86973", \
            "0.0738093, 0.190676, 0.423359, 1.12871, 1.86974", \
            "0.0757351, 0.191278, 0.423492, 1.12871, 1.86976", \
            "0.0833942, 0.195458, 0.424305, 1.1288, 1.86976" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.617307, 0.747485, 0.909034, 1.33327, 1.77307", \
            "0.656639, 0.786771, 0.948312, 1.37254, 1.8124", \
            "0.794822, 0.925014, 1.08653, 1.51074, 1.95072", \
            "1.37588, 1.50603, 1.66746, 2.09159, 2.53172", \
            "2.11467, 2.24478, 2.4062, 2.83025, 3.27038" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.06313, 0.163437, 0.351346, 0.90997, 1.50005", \
            "0.0630868, 0.163395, 0.35132, 0.909955, 1.50004", \
            "0.0630295, 0.163445, 0.351339, 0.909999, 1.50005", \
            "0.0631644, 0.163411, 0.351368, 0.910019, 1.50005", \
            "0.0631643, 0.163432, 0.35137, 0.91002, 1.50008" \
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
            "0.464597, 0.613171, 0.796431, 1.29316, 1.81068", \
            "0.500188, 0.648766, 0.832024, 1.32875, 1.84626", \
            "0.599254, 0.747762, 0.931018, 1.42773, 1.94524", \
            "0.828415, 0.977039, 1.1603, 1.65701, 2.17449", \
            "1.0124, 1.1611, 1.34436, 1.84108, 2.35857" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0712037, 0.189454, 0.423022, 1.1287, 1.86975", \
            "0.071184, 0.18942, 0.423022, 1.12869, 1.86973", \
            "0.0709822, 0.18956, 0.42304, 1.1287, 1.86977", \
            "0.0711518, 0.189554, 0.423021, 1.1287, 1.86977", \
            "0.0711534, 0.18962, 0.423078, 1.1287, 1.86977" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.572361, 0.702585, 0.864225, 1.28844, 1.72838", \
            "0.607913, 0.738148, 0.899787, 1.32399, 1.76396", \
            "0.706801, 0.837047, 0.99868, 1.42288, 1.8629", \
            "0.934774, 1.065, 1.22663, 1.65083, 2.0909", \
            "1.11659, 1.2468, 1.40842, 1.83261, 2.27269" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0630946, 0.163341, 0.351266, 0.910015, 1.50008", \
            "0.0630884, 0.163331, 0.351262, 0.910005, 1.50005", \
            "0.0632024, 0.163379, 0.351314, 0.910027, 1.50008", \
            "0.0630796, 0.163304, 0.351306, 0.910028, 1.50008", \
            "0.0631468, 0.163343, 0.351283, 0.910017, 1.50008" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0372934, 0.037273, 0.0373757, 0.0374797, 0.0368958", \
            "0.0370213, 0.0370009, 0.0371043, 0.0372073, 0.0366394", \
            "0.0376317, 0.0376102, 0.0377107, 0.0378138, 0.0372895", \
            "0.0511108, 0.051035, 0.0510909, 0.051191, 0.0508098", \
            "0.0718544, 0.0717017, 0.0717205, 0.0717916, 0.0715552" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0519704, 0.0519664, 0.0520447, 0.0521449, 0.0517067", \
            "0.0523861, 0.0523836, 0.0524607, 0.0525604, 0.0521394", \
            "0.0567545, 0.056753, 0.0568251, 0.0569219, 0.0565442", \
            "0.0795402, 0.079534, 0.0795943, 0.0796749, 0.0793968", \
            "0.108629, 0.108619, 0.108674, 0.108742, 0.108559" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0299189, 0.0299711, 0.0300798, 0.0301639, 0.0295395", \
            "0.0296164, 0.0296691, 0.0297773, 0.0298615, 0.0292515", \
            "0.0291431, 0.0291963, 0.0293048, 0.0293869, 0.0288286", \
            "0.0283611, 0.0284164, 0.0285238, 0.0286063, 0.0283035", \
            "0.0277384, 0.0277964, 0.0279021, 0.0279858, 0.0278856" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0374568, 0.0374623, 0.0375531, 0.0376453, 0.037147", \
            "0.0372643, 0.0372697, 0.0373602, 0.037452, 0.0369684", \
            "0.0371231, 0.0371297, 0.0372198, 0.0373097, 0.0368706", \
            "0.0376485, 0.0376554, 0.037745, 0.0378333, 0.0375968", \
            "0.0387413, 0.038746, 0.0388351, 0.038923, 0.0388482" \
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
