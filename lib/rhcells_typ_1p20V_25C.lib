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
    cell_leakage_power : 458.232;
    leakage_power () {
      value : 437.913;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 546.981;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 438.732;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 573.493;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 375.728;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 376.548;
      when : "D&GATE&Q";
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0110008;
      rise_capacitance : 0.0110008;
      fall_capacitance : 0.0109955;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.08125, -0.0890725, -0.363487", \
            "0.281578, 0.12438, -0.175347", \
            "0.7032, 0.605065, 0.535962" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.144531, 0.114526, 0.213881", \
            "0.244254, 0.202061, 0.153291", \
            "0.453769, 0.307514, 0.112494" \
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
            "-0.0414063, 0.138624, 0.429369", \
            "-0.263796, -0.0865787, 0.219166", \
            "-0.693981, -0.587076, -0.392894" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0625, 0.052225, 0.226125", \
            "-0.218703, -0.08804, 0.0924225", \
            "-0.448825, -0.301288, -0.0973875" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.012104, 0.0117956, 0.0126584, 0.0191286, 0.0291668" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.021667, 0.0213501, 0.0222236, 0.0290705, 0.039438" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00369732;
      rise_capacitance : 0.00369732;
      fall_capacitance : 0.00336766;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.179688, 0.37472, 0.7236" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0225133, 0.0222876, 0.0224289, 0.0247531, 0.0287816" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0220993, 0.0218932, 0.0220743, 0.0244565, 0.0284325" \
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
            "0.196238, 0.266785, 0.370939, 0.65815, 0.957113", \
            "0.23193, 0.302401, 0.406542, 0.693782, 0.992758", \
            "0.330718, 0.399887, 0.503945, 0.791226, 1.09026", \
            "0.596264, 0.664146, 0.768224, 1.05563, 1.3547", \
            "0.821243, 0.889903, 0.994042, 1.28141, 1.58055" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0449749, 0.108216, 0.251916, 0.667687, 1.10198", \
            "0.0449512, 0.108194, 0.251921, 0.66768, 1.10198", \
            "0.0421462, 0.107417, 0.251829, 0.667742, 1.102", \
            "0.0393332, 0.106852, 0.251937, 0.667913, 1.10213", \
            "0.0404676, 0.107598, 0.252137, 0.668037, 1.10236" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.230893, 0.289599, 0.371094, 0.588887, 0.815151", \
            "0.265267, 0.323966, 0.405456, 0.62326, 0.849523", \
            "0.354265, 0.413152, 0.494639, 0.71243, 0.938692", \
            "0.559945, 0.621183, 0.703711, 0.922057, 1.14861", \
            "0.706074, 0.769926, 0.853538, 1.07205, 1.29857" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0337759, 0.0837879, 0.182812, 0.473369, 0.779114", \
            "0.033715, 0.083759, 0.182826, 0.473365, 0.779113", \
            "0.0333012, 0.0838159, 0.182817, 0.473345, 0.779123", \
            "0.0353905, 0.0861498, 0.184359, 0.474287, 0.779745", \
            "0.0376766, 0.0886731, 0.18597, 0.474658, 0.780266" \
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
            "0.230978, 0.298375, 0.402228, 0.689478, 0.988533", \
            "0.266719, 0.334141, 0.438019, 0.725305, 1.02435", \
            "0.35176, 0.419338, 0.523143, 0.810446, 1.10952", \
            "0.52211, 0.590097, 0.693832, 0.980834, 1.27991", \
            "0.644907, 0.713208, 0.817017, 1.10398, 1.40293" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0392549, 0.106571, 0.251714, 0.667721, 1.10201", \
            "0.0390815, 0.106565, 0.251713, 0.667727, 1.10198", \
            "0.0393079, 0.106664, 0.251724, 0.667696, 1.10197", \
            "0.0402393, 0.106744, 0.251553, 0.667458, 1.10182", \
            "0.0406215, 0.106875, 0.251675, 0.667415, 1.10153" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.270784, 0.329751, 0.411506, 0.629341, 0.855513", \
            "0.306199, 0.365167, 0.446909, 0.66476, 0.890951", \
            "0.39008, 0.449031, 0.530788, 0.748647, 0.97486", \
            "0.562696, 0.621671, 0.703493, 0.921471, 1.14776", \
            "0.689903, 0.749212, 0.831132, 1.04917, 1.27547" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0338606, 0.0836762, 0.182737, 0.47338, 0.77911", \
            "0.0338786, 0.0836819, 0.182726, 0.473359, 0.779129", \
            "0.0338528, 0.0836714, 0.182725, 0.473359, 0.77912", \
            "0.033856, 0.0838907, 0.18293, 0.473557, 0.779259", \
            "0.0338604, 0.0842324, 0.183111, 0.473624, 0.77936" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0429146, 0.0428638, 0.0429882, 0.0430974, 0.0431286", \
            "0.0431268, 0.0430649, 0.0431799, 0.0432999, 0.0433348", \
            "0.0492862, 0.0492535, 0.0493369, 0.0494665, 0.0495183", \
            "0.0731114, 0.0730856, 0.0731551, 0.0732607, 0.0733191", \
            "0.0987362, 0.0986914, 0.0987562, 0.098857, 0.0989098" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0715146, 0.0716323, 0.0717531, 0.0718399, 0.0718644", \
            "0.0722483, 0.0723722, 0.0724919, 0.0725803, 0.0726051", \
            "0.077929, 0.0780583, 0.0781729, 0.078261, 0.0782872", \
            "0.0938096, 0.0939499, 0.094077, 0.0941738, 0.0942059", \
            "0.110222, 0.11031, 0.110439, 0.110539, 0.110573" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0490587, 0.0491542, 0.0492229, 0.0493562, 0.0494138", \
            "0.0489853, 0.049077, 0.0491496, 0.0492977, 0.0493506", \
            "0.0511902, 0.0512659, 0.0513087, 0.0514652, 0.0515303", \
            "0.0583445, 0.0585192, 0.0585788, 0.0587018, 0.058779", \
            "0.0659302, 0.0661497, 0.0662258, 0.066317, 0.066377" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0655106, 0.0657143, 0.065971, 0.0661608, 0.066205", \
            "0.0652653, 0.0654625, 0.0657175, 0.0659173, 0.0659701", \
            "0.0666299, 0.0668557, 0.0671188, 0.0673205, 0.0673821", \
            "0.0734596, 0.0736416, 0.0738894, 0.0740978, 0.0741666", \
            "0.0815037, 0.0816241, 0.0818614, 0.0821077, 0.0821871" \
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
