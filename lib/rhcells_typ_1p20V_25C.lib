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
    area : 48.9888;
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
      value : 258.36;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 248.112;
      when : "D&GATE&Q";
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00335602;
      rise_capacitance : 0.0033492;
      fall_capacitance : 0.00335602;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.14375, -0.02216, -0.2508", \
            "0.38379, 0.227255, -0.012635", \
            "1.25395, 1.11241, 0.920337" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.2125, 0.08189, -0.05055", \
            "0.50196, 0.3676, 0.22766", \
            "1.6673, 1.52732, 1.36113" \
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
            "-0.09375, 0.08275, 0.30875", \
            "-0.32673, -0.16898, 0.070145", \
            "-1.18365, -1.04465, -0.851462" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.18125, -0.05417, 0.08665", \
            "-0.48483, -0.352125, -0.211305", \
            "-1.66446, -1.52238, -1.35719" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00879068, 0.00853669, 0.00889671, 0.0118455, 0.0165338" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0112836, 0.0110049, 0.0114019, 0.0144769, 0.0192775" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00204678;
      rise_capacitance : 0.00204678;
      fall_capacitance : 0.00180266;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.20625, 0.34907, 0.70907" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00847039, 0.00836186, 0.00838843, 0.00942857, 0.011205" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0099054, 0.00977945, 0.00982792, 0.0108808, 0.0126542" \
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
            "0.251719, 0.339545, 0.456017, 0.773502, 1.10391", \
            "0.287444, 0.375257, 0.491721, 0.809213, 1.13962", \
            "0.39388, 0.481373, 0.597695, 0.915226, 1.24569", \
            "0.831374, 0.922324, 1.03827, 1.35537, 1.68587", \
            "1.36153, 1.45771, 1.57385, 1.8905, 2.22087" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0605472, 0.132876, 0.284401, 0.741568, 1.22105", \
            "0.0604012, 0.132835, 0.284397, 0.741565, 1.22105", \
            "0.0604784, 0.13257, 0.284356, 0.741551, 1.22106", \
            "0.0675539, 0.136338, 0.285043, 0.741576, 1.22106", \
            "0.0746781, 0.141238, 0.286216, 0.741701, 1.22114" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.362975, 0.432336, 0.52807, 0.781747, 1.04492", \
            "0.40414, 0.473487, 0.569209, 0.822884, 1.08606", \
            "0.546733, 0.616129, 0.71177, 0.965425, 1.22862", \
            "1.12438, 1.19379, 1.28931, 1.54279, 1.80599", \
            "1.84497, 1.91433, 2.00984, 2.26318, 2.52633" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0483653, 0.106576, 0.220586, 0.557622, 0.913391", \
            "0.0479182, 0.106566, 0.220528, 0.557613, 0.913404", \
            "0.0479036, 0.10649, 0.220503, 0.557599, 0.913399", \
            "0.0479291, 0.106525, 0.220546, 0.557608, 0.913391", \
            "0.0482481, 0.106665, 0.220595, 0.557616, 0.913376" \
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
            "0.306452, 0.390774, 0.506774, 0.823923, 1.15423", \
            "0.341766, 0.426082, 0.54209, 0.85925, 1.18954", \
            "0.424454, 0.50878, 0.624764, 0.941943, 1.27221", \
            "0.594191, 0.678548, 0.79448, 1.11161, 1.44193", \
            "0.722853, 0.807306, 0.92326, 1.24044, 1.57067" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0571105, 0.129881, 0.283828, 0.741557, 1.22106", \
            "0.0571284, 0.129862, 0.283825, 0.741556, 1.22106", \
            "0.0570255, 0.129973, 0.28384, 0.741561, 1.22105", \
            "0.0568634, 0.130024, 0.283647, 0.741409, 1.22098", \
            "0.0570628, 0.129942, 0.283769, 0.74129, 1.22071" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.347217, 0.416763, 0.512547, 0.766247, 1.02942", \
            "0.382565, 0.452089, 0.547842, 0.801506, 1.06469", \
            "0.465747, 0.535299, 0.631033, 0.884603, 1.14777", \
            "0.635003, 0.704513, 0.800229, 1.05374, 1.31681", \
            "0.760317, 0.829843, 0.925524, 1.17898, 1.44207" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0478719, 0.106421, 0.220464, 0.557597, 0.913412", \
            "0.047883, 0.106411, 0.220459, 0.557594, 0.913389", \
            "0.0478649, 0.106424, 0.220486, 0.557604, 0.913392", \
            "0.0483085, 0.106506, 0.220662, 0.557709, 0.913455", \
            "0.048105, 0.106452, 0.220586, 0.55777, 0.913628" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0505222, 0.0507069, 0.0509837, 0.0512477, 0.051328", \
            "0.0503922, 0.0505768, 0.0508526, 0.0511178, 0.0511995", \
            "0.0545846, 0.0547502, 0.0549961, 0.0552697, 0.0553665", \
            "0.0867575, 0.0866396, 0.086708, 0.0869, 0.0870204", \
            "0.128855, 0.128557, 0.128539, 0.128633, 0.128725" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0661763, 0.065908, 0.0658736, 0.0659539, 0.0659935", \
            "0.0679966, 0.0677305, 0.0676896, 0.0677691, 0.0678101", \
            "0.0791552, 0.0788785, 0.0788113, 0.0788823, 0.0789324", \
            "0.129648, 0.129366, 0.129255, 0.129266, 0.12932", \
            "0.191359, 0.19108, 0.190962, 0.190932, 0.190969" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0529542, 0.0532264, 0.0534913, 0.053631, 0.0536686", \
            "0.0527937, 0.0530626, 0.0533307, 0.0534725, 0.0535043", \
            "0.0528155, 0.0530751, 0.0533339, 0.0534819, 0.0535094", \
            "0.0543808, 0.0546285, 0.0548918, 0.055059, 0.0551025", \
            "0.0572121, 0.057448, 0.0577035, 0.0578683, 0.0579145" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0507545, 0.0505159, 0.0504633, 0.0505023, 0.0505404", \
            "0.0505995, 0.0503564, 0.0502941, 0.0503216, 0.050363", \
            "0.0507592, 0.0505223, 0.0504555, 0.0504502, 0.0504873", \
            "0.0526214, 0.0523844, 0.0523033, 0.052244, 0.0522505", \
            "0.055294, 0.0550553, 0.0549704, 0.0549045, 0.0548994" \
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
