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
    area : 61.6896;
    cell_footprint : "rh_dlhq";
    cell_leakage_power : 2612.93;
    leakage_power () {
      value : 2294.06;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 2818.02;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 2297.22;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 3592.73;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 2336.21;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 2339.37;
      when : "D&GATE&Q";
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0107694;
      rise_capacitance : 0.0107688;
      fall_capacitance : 0.0107694;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.153125, -0.065735, -0.476175", \
            "0.368455, 0.157095, -0.27022", \
            "0.944775, 0.79904, 0.656725" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.246875, 0.211575, 0.385375", \
            "0.426905, 0.34848, 0.37603", \
            "0.667025, 0.489225, 0.261775" \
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
            "-0.09375, 0.13217, 0.55585", \
            "-0.32673, -0.106435, 0.317245", \
            "-0.92115, -0.77023, -0.453425" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.10625, 0.02436, 0.2468", \
            "-0.31099, -0.163505, 0.062685", \
            "-0.64995, -0.47434, -0.216275" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0107274, 0.0103009, 0.01036, 0.0126337, 0.0164767" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0176665, 0.0172177, 0.0173123, 0.0195462, 0.0233974" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00329075;
      rise_capacitance : 0.00329075;
      fall_capacitance : 0.00296936;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.34375, 0.59791, 1.32205" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.01778, 0.0176414, 0.0175375, 0.0181006, 0.0192764" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.017473, 0.0173384, 0.0172514, 0.0177652, 0.018871" \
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
            "0.326144, 0.436432, 0.599859, 1.05049, 1.51957", \
            "0.362229, 0.472459, 0.635886, 1.08655, 1.55564", \
            "0.471372, 0.580983, 0.744286, 1.19502, 1.66416", \
            "0.815247, 0.921342, 1.08462, 1.53533, 2.00455", \
            "1.12082, 1.22744, 1.3908, 1.84172, 2.31106" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0708746, 0.167516, 0.390117, 1.03355, 1.70523", \
            "0.0708179, 0.167482, 0.39011, 1.03354, 1.70523", \
            "0.0694817, 0.167241, 0.390145, 1.03356, 1.70523", \
            "0.0608224, 0.165614, 0.390094, 1.03355, 1.70523", \
            "0.0610363, 0.166148, 0.390418, 1.03403, 1.70557" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.373996, 0.469313, 0.604144, 0.967363, 1.34487", \
            "0.409067, 0.504369, 0.639203, 1.00243, 1.37996", \
            "0.513026, 0.608326, 0.74314, 1.10638, 1.48395", \
            "0.804604, 0.901512, 1.03712, 1.40054, 1.77816", \
            "1.03544, 1.13572, 1.2725, 1.63655, 2.01471" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0539988, 0.136325, 0.301111, 0.783115, 1.28916", \
            "0.0539886, 0.136327, 0.301129, 0.783148, 1.28919", \
            "0.0538585, 0.136294, 0.301156, 0.783148, 1.28919", \
            "0.054436, 0.137836, 0.302237, 0.783367, 1.28919", \
            "0.0577418, 0.141112, 0.304035, 0.784806, 1.29042" \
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
            "0.41472, 0.519751, 0.68261, 1.1334, 1.60273", \
            "0.451371, 0.556409, 0.719307, 1.17012, 1.63942", \
            "0.560808, 0.665873, 0.828686, 1.27953, 1.74881", \
            "0.861311, 0.967037, 1.12969, 1.58035, 2.04969", \
            "1.1091, 1.2154, 1.37814, 1.82836, 2.29751" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0602375, 0.16503, 0.389831, 1.03355, 1.70524", \
            "0.0604834, 0.165019, 0.389823, 1.03352, 1.70522", \
            "0.0604729, 0.165086, 0.389802, 1.03354, 1.70523", \
            "0.0618724, 0.165116, 0.389775, 1.03353, 1.70523", \
            "0.0622094, 0.165398, 0.38966, 1.03313, 1.70494" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.481039, 0.576782, 0.712043, 1.07524, 1.45262", \
            "0.517476, 0.613244, 0.748499, 1.11173, 1.48914", \
            "0.625639, 0.721437, 0.8567, 1.21999, 1.59745", \
            "0.928093, 1.02386, 1.15918, 1.52256, 1.90009", \
            "1.18135, 1.27722, 1.41265, 1.77629, 2.154" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0543782, 0.13627, 0.301106, 0.783152, 1.28918", \
            "0.0544662, 0.136237, 0.301124, 0.78311, 1.28917", \
            "0.0543608, 0.136242, 0.301103, 0.783127, 1.28917", \
            "0.0541868, 0.136408, 0.301165, 0.783118, 1.28916", \
            "0.0542635, 0.136657, 0.301402, 0.783462, 1.28939" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0347555, 0.0347636, 0.0348721, 0.0349605, 0.0347726", \
            "0.0344594, 0.0344596, 0.0345671, 0.0346609, 0.0344798", \
            "0.0367926, 0.0367952, 0.0368795, 0.036983, 0.036827", \
            "0.048986, 0.0490137, 0.0490745, 0.0491641, 0.0490928", \
            "0.0623305, 0.0623614, 0.0624228, 0.0625038, 0.0624986" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0569899, 0.0570896, 0.0571865, 0.057256, 0.0571041", \
            "0.0569659, 0.057062, 0.0571585, 0.0572293, 0.0570844", \
            "0.0595168, 0.0596215, 0.0597144, 0.0597864, 0.0596596", \
            "0.0687191, 0.0688424, 0.0689381, 0.0690133, 0.0689479", \
            "0.0774435, 0.0775591, 0.0776592, 0.0777399, 0.0777284" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.039227, 0.0392714, 0.0393191, 0.0394147, 0.0392272", \
            "0.039088, 0.0391318, 0.039186, 0.0392847, 0.039099", \
            "0.0393991, 0.0394468, 0.0394928, 0.0395946, 0.0394252", \
            "0.0432179, 0.0432922, 0.0433278, 0.0434028, 0.0433298", \
            "0.0470055, 0.0471244, 0.0471746, 0.0472182, 0.0472114" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0531042, 0.0532925, 0.0535298, 0.0536839, 0.0535067", \
            "0.0529609, 0.0531475, 0.0533836, 0.0535456, 0.0533782", \
            "0.0530699, 0.0532508, 0.0534906, 0.0536655, 0.0535209", \
            "0.0566997, 0.0568631, 0.0571092, 0.0573026, 0.0572428", \
            "0.060913, 0.0610468, 0.0612808, 0.0614975, 0.0615093" \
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
