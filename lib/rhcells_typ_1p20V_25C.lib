library (rhcells_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (rhcells_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : rhcells_typ_1p20V_25C;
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
    cell_leakage_power : 287.935;
    leakage_power () {
      value : 308.99;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 290.984;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 298.741;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 322.422;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 258.361;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 248.112;
      when : "D&GATE&Q";
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00380858;
      rise_capacitance : 0.00380858;
      fall_capacitance : 0.00380194;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.15, 0.01586, -0.1382", \
            "0.38298, 0.24509, 0.08353", \
            "1.26052, 1.12451, 0.957325" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.221875, 0.094795, -0.046025", \
            "0.518395, 0.38944, 0.239245", \
            "1.6876, 1.56239, 1.40282" \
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
            "-0.125, 0.01267, 0.17335", \
            "-0.35798, -0.225935, -0.06338", \
            "-1.23084, -1.09879, -0.934363" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.19375, -0.0702, 0.0865", \
            "-0.49733, -0.37378, -0.22083", \
            "-1.68165, -1.55622, -1.39765" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00778418, 0.00742905, 0.00770608, 0.0105699, 0.0152017" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0135911, 0.0131987, 0.0134994, 0.0164328, 0.0211773" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0023599;
      rise_capacitance : 0.0023599;
      fall_capacitance : 0.00235527;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.1875, 0.30046, 0.60046" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00918332, 0.00888752, 0.00889578, 0.00995641, 0.0117608" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0100669, 0.00981771, 0.00983456, 0.0109081, 0.0126999" \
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
            "0.253828, 0.346567, 0.463292, 0.780444, 1.11074", \
            "0.288951, 0.381691, 0.498416, 0.815576, 1.14588", \
            "0.395284, 0.488176, 0.604881, 0.92205, 1.25237", \
            "0.834921, 0.930441, 1.04695, 1.36392, 1.69426", \
            "1.36732, 1.46614, 1.58263, 1.89944, 2.22977" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.045763, 0.12001, 0.272679, 0.729554, 1.20904", \
            "0.0457506, 0.12, 0.272678, 0.729632, 1.20906", \
            "0.045727, 0.120006, 0.272672, 0.729619, 1.20907", \
            "0.0503003, 0.121997, 0.2731, 0.72965, 1.20909", \
            "0.0541896, 0.124378, 0.273509, 0.729824, 1.20923" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.385, 0.465429, 0.563329, 0.817361, 1.08051", \
            "0.426091, 0.506408, 0.604286, 0.858321, 1.12148", \
            "0.568516, 0.648868, 0.746722, 1.00073, 1.2639", \
            "1.1461, 1.22646, 1.32427, 1.5782, 1.84137", \
            "1.86911, 1.94954, 2.04736, 2.30126, 2.5644" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.038845, 0.10039, 0.213133, 0.548776, 0.904308", \
            "0.0385323, 0.100133, 0.213096, 0.548756, 0.904295", \
            "0.0388316, 0.100231, 0.213078, 0.548741, 0.904303", \
            "0.0389006, 0.100283, 0.213094, 0.548834, 0.904368", \
            "0.0387361, 0.100438, 0.21318, 0.54887, 0.904372" \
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
            "0.281994, 0.373263, 0.489848, 0.806966, 1.13725", \
            "0.316166, 0.407404, 0.523996, 0.841106, 1.17138", \
            "0.389911, 0.481144, 0.597739, 0.914853, 1.24512", \
            "0.536079, 0.627453, 0.74404, 1.06115, 1.39142", \
            "0.645984, 0.73732, 0.853903, 1.17103, 1.5013" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0432505, 0.119061, 0.272427, 0.729549, 1.20904", \
            "0.0431528, 0.119051, 0.272409, 0.729546, 1.20905", \
            "0.0431936, 0.11905, 0.27241, 0.729623, 1.2091", \
            "0.0432674, 0.119057, 0.272462, 0.729611, 1.2091", \
            "0.0432835, 0.119163, 0.272436, 0.729625, 1.20909" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.344906, 0.425402, 0.523359, 0.777366, 1.04049", \
            "0.379046, 0.459527, 0.55748, 0.811486, 1.07461", \
            "0.45252, 0.532989, 0.630937, 0.884939, 1.14807", \
            "0.597173, 0.677673, 0.775625, 1.02961, 1.29274", \
            "0.704921, 0.785316, 0.883253, 1.13724, 1.40037" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0388667, 0.100348, 0.213105, 0.548765, 0.904307", \
            "0.0386619, 0.100326, 0.2131, 0.54884, 0.904313", \
            "0.0384922, 0.100302, 0.213094, 0.548854, 0.904365", \
            "0.0389134, 0.100349, 0.213105, 0.548837, 0.904364", \
            "0.0388071, 0.100141, 0.213053, 0.548833, 0.904364" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0467029, 0.0465669, 0.0466804, 0.0468088, 0.0468465", \
            "0.0463824, 0.046247, 0.0463598, 0.0464882, 0.0465261", \
            "0.0504716, 0.0503218, 0.0504193, 0.0505501, 0.0505946", \
            "0.0821984, 0.0818717, 0.0818612, 0.0819512, 0.0820084", \
            "0.124013, 0.123582, 0.12352, 0.123552, 0.123599" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0672404, 0.0671616, 0.0672562, 0.0673828, 0.0674279", \
            "0.068993, 0.0689211, 0.0690127, 0.0691381, 0.0691843", \
            "0.0800626, 0.0800093, 0.0800907, 0.0802088, 0.0802584", \
            "0.13037, 0.130297, 0.13036, 0.130452, 0.1305", \
            "0.192322, 0.192229, 0.192288, 0.192363, 0.192406" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0457053, 0.0457008, 0.045831, 0.0459398, 0.0459707", \
            "0.0453447, 0.045341, 0.0454719, 0.0455795, 0.0456082", \
            "0.0454268, 0.045424, 0.0455537, 0.0456613, 0.0456898", \
            "0.047077, 0.0470604, 0.0471887, 0.0472977, 0.047329", \
            "0.0497256, 0.0497137, 0.0498387, 0.0499503, 0.049984" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0472783, 0.0472379, 0.0473531, 0.0474643, 0.047498", \
            "0.0469312, 0.0468915, 0.0470064, 0.0471168, 0.0471501", \
            "0.0470368, 0.046999, 0.0471136, 0.0472219, 0.0472555", \
            "0.0487282, 0.0486884, 0.0488022, 0.0489085, 0.0489429", \
            "0.0514335, 0.0513848, 0.0514974, 0.0516034, 0.0516389" \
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
