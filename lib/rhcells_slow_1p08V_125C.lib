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
    cell_leakage_power : 2686.32;
    leakage_power () {
      value : 2403.73;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 2927.69;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 2298.05;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 3702.4;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 2445.87;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 2340.2;
      when : "D&GATE&Q";
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.010771;
      rise_capacitance : 0.0107697;
      fall_capacitance : 0.010771;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.144531, -0.0716813, -0.499656", \
            "0.363391, 0.154679, -0.292046", \
            "0.936019, 0.792931, 0.623706" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.241406, 0.188456, 0.313219", \
            "0.421436, 0.338486, 0.322624", \
            "0.656869, 0.477356, 0.213994" \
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
            "-0.0890625, 0.133328, 0.574763", \
            "-0.326455, -0.104065, 0.342995", \
            "-0.9179, -0.764885, -0.431262" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.102344, 0.0362087, 0.289481", \
            "-0.304436, -0.149946, 0.108014", \
            "-0.644994, -0.463316, -0.175356" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0107073, 0.0102795, 0.010338, 0.0126116, 0.0164546" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0176737, 0.0172235, 0.0173175, 0.0195515, 0.0234028" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00359125;
      rise_capacitance : 0.00359125;
      fall_capacitance : 0.00326429;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.300781, 0.515229, 1.08427" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0180433, 0.0178997, 0.0177904, 0.0185155, 0.0199849" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0179098, 0.0177405, 0.0176711, 0.0183562, 0.0197323" \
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
            "0.329242, 0.439346, 0.602764, 1.05339, 1.52246", \
            "0.365259, 0.475289, 0.638715, 1.08936, 1.55845", \
            "0.473908, 0.583539, 0.746814, 1.19754, 1.66668", \
            "0.816743, 0.922887, 1.08615, 1.53686, 2.00608", \
            "1.12221, 1.22884, 1.39217, 1.84309, 2.31242" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0706055, 0.167392, 0.39012, 1.03353, 1.70522", \
            "0.0704976, 0.1674, 0.390131, 1.03353, 1.70522", \
            "0.0697592, 0.167272, 0.390124, 1.03357, 1.70523", \
            "0.0611464, 0.165604, 0.390071, 1.03355, 1.70523", \
            "0.0612342, 0.166164, 0.3904, 1.03402, 1.70556" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.371248, 0.466337, 0.601116, 0.964343, 1.34185", \
            "0.406482, 0.501564, 0.636346, 0.999583, 1.37711", \
            "0.510495, 0.605578, 0.740339, 1.10358, 1.48115", \
            "0.802595, 0.899306, 1.03486, 1.39829, 1.77591", \
            "1.03363, 1.13388, 1.2706, 1.63464, 2.01281" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0537413, 0.136244, 0.301023, 0.783112, 1.28915", \
            "0.0537497, 0.136239, 0.301058, 0.783143, 1.28917", \
            "0.0536257, 0.136203, 0.301058, 0.783144, 1.28917", \
            "0.0541855, 0.137795, 0.302181, 0.783368, 1.28919", \
            "0.0577483, 0.141079, 0.303979, 0.78479, 1.29043" \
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
            "0.376178, 0.48148, 0.644371, 1.09515, 1.56446", \
            "0.41291, 0.518214, 0.681141, 1.13193, 1.60121", \
            "0.517514, 0.622936, 0.785764, 1.23657, 1.70584", \
            "0.768427, 0.8745, 1.03711, 1.48777, 1.9571", \
            "0.963316, 1.06989, 1.23263, 1.68286, 2.15192" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0609207, 0.165128, 0.389891, 1.03355, 1.70523", \
            "0.0610486, 0.165174, 0.389832, 1.03355, 1.70523", \
            "0.0613269, 0.16525, 0.389843, 1.03353, 1.70522", \
            "0.0622842, 0.165308, 0.389658, 1.03352, 1.70523", \
            "0.062904, 0.165532, 0.389664, 1.03303, 1.70486" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.436721, 0.532352, 0.667558, 1.03071, 1.4081", \
            "0.47316, 0.568754, 0.703945, 1.06715, 1.44456", \
            "0.575961, 0.671551, 0.806767, 1.17004, 1.5475", \
            "0.828622, 0.924209, 1.05954, 1.42289, 1.80041", \
            "1.02803, 1.12366, 1.25903, 1.62263, 2.00035" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0538893, 0.136049, 0.301032, 0.783167, 1.28918", \
            "0.0539908, 0.136097, 0.301009, 0.783139, 1.28918", \
            "0.053897, 0.136053, 0.301027, 0.783117, 1.28916", \
            "0.0537525, 0.136224, 0.301188, 0.783115, 1.28916", \
            "0.0540294, 0.13647, 0.301323, 0.783492, 1.28946" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0347987, 0.034807, 0.0349142, 0.0350026, 0.034814", \
            "0.0345165, 0.034518, 0.0346232, 0.034717, 0.0345353", \
            "0.0368435, 0.0368456, 0.0369302, 0.0370327, 0.0368761", \
            "0.049022, 0.0490477, 0.0491079, 0.0491975, 0.0491271", \
            "0.0623686, 0.0623983, 0.0624595, 0.0625394, 0.0625342" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.056932, 0.0570334, 0.057131, 0.0572011, 0.0570487", \
            "0.0569083, 0.0570066, 0.0571039, 0.057175, 0.0570296", \
            "0.0594577, 0.0595647, 0.0596581, 0.0597303, 0.0596031", \
            "0.0686721, 0.0687962, 0.0688908, 0.0689658, 0.0689005", \
            "0.0774091, 0.0775234, 0.0776221, 0.0777023, 0.0776907" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0383581, 0.0384074, 0.0384613, 0.0385535, 0.038378", \
            "0.0382312, 0.0382792, 0.0383412, 0.0384366, 0.0382602", \
            "0.038874, 0.0389241, 0.0389712, 0.0390695, 0.0389099", \
            "0.0426037, 0.042688, 0.0427294, 0.0428062, 0.0427476", \
            "0.0464465, 0.0465763, 0.0466336, 0.0466776, 0.0466795" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.052183, 0.0523761, 0.0526126, 0.0527598, 0.0525915", \
            "0.0520123, 0.0522043, 0.0524406, 0.0525975, 0.0524383", \
            "0.0522694, 0.0524554, 0.0526973, 0.0528682, 0.0527313", \
            "0.055779, 0.0559535, 0.0561967, 0.0563816, 0.0563308", \
            "0.0600205, 0.0601595, 0.0603922, 0.060601, 0.0606173" \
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
