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
    area : 61.6896;
    cell_footprint : "rh_dlhq";
    cell_leakage_power : 448.87;
    leakage_power () {
      value : 425.311;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 534.38;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 435.85;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 560.891;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 363.126;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 373.665;
      when : "D&GATE&Q";
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.011;
      rise_capacitance : 0.011;
      fall_capacitance : 0.0109936;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.09375, -0.07922, -0.3136", \
            "0.2879, 0.12993, -0.147575", \
            "0.712, 0.611217, 0.573712" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.153125, 0.146065, 0.320325", \
            "0.266085, 0.218713, 0.224223", \
            "0.462925, 0.319928, 0.160438" \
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
            "-0.05, 0.13356, 0.3953", \
            "-0.26886, -0.094675, 0.185815", \
            "-0.6943, -0.595115, -0.42525" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.065625, 0.040275, 0.178875", \
            "-0.220945, -0.103795, 0.042305", \
            "-0.452225, -0.312575, -0.1421" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0121069, 0.0118001, 0.0126634, 0.0191335, 0.0291716" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0216582, 0.0213432, 0.0222171, 0.029064, 0.0394314" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00338582;
      rise_capacitance : 0.00338582;
      fall_capacitance : 0.00305822;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.20625, 0.43923, 0.91365" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0221256, 0.0219731, 0.0220351, 0.0239229, 0.0272169" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.021594, 0.0214135, 0.0215137, 0.0234371, 0.026736" \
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
            "0.194447, 0.26503, 0.369206, 0.656417, 0.955378", \
            "0.230262, 0.300772, 0.404919, 0.692173, 0.991149", \
            "0.329492, 0.3986, 0.502657, 0.789941, 1.08898", \
            "0.59542, 0.663255, 0.767355, 1.05476, 1.35383", \
            "0.820273, 0.888924, 0.993081, 1.28044, 1.57958" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0449879, 0.10823, 0.251902, 0.667706, 1.10199", \
            "0.0447779, 0.108232, 0.251913, 0.6677, 1.10199", \
            "0.0422355, 0.107405, 0.25185, 0.667737, 1.102", \
            "0.0390228, 0.106878, 0.251962, 0.667929, 1.10214", \
            "0.0403464, 0.107565, 0.252132, 0.668044, 1.10237" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.232505, 0.291376, 0.372903, 0.590686, 0.816951", \
            "0.266809, 0.325635, 0.407162, 0.624954, 0.85122", \
            "0.355801, 0.414786, 0.496306, 0.714103, 0.940362", \
            "0.561074, 0.622335, 0.7049, 0.923249, 1.14979", \
            "0.707026, 0.770945, 0.854586, 1.0731, 1.29963" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0338797, 0.0838579, 0.182824, 0.473367, 0.779121", \
            "0.0338731, 0.0838716, 0.182823, 0.473366, 0.779111", \
            "0.033555, 0.0838833, 0.18289, 0.473369, 0.779125", \
            "0.0352978, 0.0862446, 0.18442, 0.474302, 0.779741", \
            "0.0376823, 0.0886863, 0.186014, 0.47467, 0.780264" \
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
            "0.254152, 0.321484, 0.425335, 0.712596, 1.01165", \
            "0.289949, 0.357309, 0.461162, 0.74847, 1.04752", \
            "0.385163, 0.452687, 0.556438, 0.84375, 1.14284", \
            "0.595165, 0.663042, 0.766789, 1.05377, 1.3529", \
            "0.760202, 0.828464, 0.932256, 1.21921, 1.51816" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0392303, 0.106476, 0.251682, 0.667719, 1.10199", \
            "0.0394163, 0.10645, 0.251665, 0.667735, 1.10201", \
            "0.0397959, 0.10663, 0.25166, 0.66773, 1.10201", \
            "0.0397092, 0.106641, 0.251537, 0.667506, 1.10188", \
            "0.0405459, 0.106831, 0.251605, 0.667438, 1.10157" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.297308, 0.35653, 0.438322, 0.656173, 0.88234", \
            "0.332973, 0.392158, 0.473931, 0.6918, 0.917991", \
            "0.427102, 0.486262, 0.568051, 0.78593, 1.01214", \
            "0.639925, 0.699145, 0.781014, 0.999021, 1.22527", \
            "0.810002, 0.869443, 0.951423, 1.16949, 1.39579" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0340417, 0.0838179, 0.182837, 0.473393, 0.779157", \
            "0.0340053, 0.0837867, 0.182837, 0.473413, 0.779147", \
            "0.0339585, 0.0837751, 0.182832, 0.473376, 0.77914", \
            "0.0339679, 0.0839848, 0.183036, 0.473502, 0.779218", \
            "0.0340374, 0.0843575, 0.183207, 0.47361, 0.77936" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0428357, 0.0427872, 0.0429139, 0.0430231, 0.0430543", \
            "0.0430408, 0.0429806, 0.0430984, 0.0432184, 0.0432532", \
            "0.0492291, 0.0491963, 0.0492794, 0.049409, 0.0494608", \
            "0.0730567, 0.0730355, 0.0731059, 0.0732115, 0.0732699", \
            "0.098661, 0.0986195, 0.0986867, 0.0987863, 0.0988402" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0715962, 0.0717065, 0.0718265, 0.0719123, 0.0719365", \
            "0.0723344, 0.0724506, 0.0725692, 0.0726568, 0.0726816", \
            "0.0779965, 0.0781311, 0.0782457, 0.0783333, 0.0783591", \
            "0.0938557, 0.0940008, 0.0941297, 0.0942267, 0.0942587", \
            "0.110262, 0.110354, 0.110485, 0.110586, 0.11062" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0501805, 0.050275, 0.050337, 0.0504751, 0.0505352", \
            "0.0500626, 0.0501564, 0.0502217, 0.0503758, 0.0504323", \
            "0.0519711, 0.0520535, 0.0520927, 0.0522468, 0.0523145", \
            "0.0591723, 0.0593287, 0.0593807, 0.0594989, 0.0595786", \
            "0.0662991, 0.066512, 0.0665811, 0.0666687, 0.0667314" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0667567, 0.0669483, 0.0672046, 0.0674006, 0.0674473", \
            "0.0665733, 0.0667561, 0.0670092, 0.0672125, 0.0672674", \
            "0.0677691, 0.0679781, 0.0682394, 0.0684462, 0.0685116", \
            "0.07469, 0.0748342, 0.075085, 0.0753029, 0.0753752", \
            "0.082264, 0.0823812, 0.0826198, 0.0828731, 0.0829558" \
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
