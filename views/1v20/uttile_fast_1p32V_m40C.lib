/* uttile_fast_1p32V_m40C: written by uttile.liberty from the ngspice runs of uttile.characterise. Do not edit. */
/* Every corner uses the one nominal extraction that signoff extract writes, so interconnect corners */
/* are not covered. */
library (uttile_fast_1p32V_m40C) {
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
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (uttile_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : uttile_fast_1p32V_m40C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (pulse_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }
  cell (uttile_idice_lat) {
    area : 58.0608;
    cell_leakage_power : 721.121;
    leakage_power () {
      value : 753.594;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 649.728;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 718.042;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 813.345;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 709.48;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 682.535;
      when : "!CLK&!D&Q";
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "CLK";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.102113, 0.233369, 0.455147, 1.06946, 1.70789", \
            "0.126409, 0.258027, 0.479152, 1.09381, 1.72841", \
            "0.1817, 0.316791, 0.539004, 1.15491, 1.79047", \
            "0.299679, 0.451919, 0.675039, 1.2909, 1.93093", \
            "0.394885, 0.571147, 0.797625, 1.41469, 2.05409" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0311166, 0.193433, 0.503827, 1.37006, 2.2715", \
            "0.0313851, 0.193456, 0.504141, 1.37012, 2.27188", \
            "0.0362991, 0.194423, 0.504099, 1.36975, 2.27187", \
            "0.0572573, 0.200009, 0.506151, 1.37053, 2.27177", \
            "0.0790181, 0.212411, 0.511693, 1.37271, 2.27275" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.114082, 0.228263, 0.404118, 0.891705, 1.39814", \
            "0.134451, 0.248872, 0.425046, 0.913383, 1.41822", \
            "0.183134, 0.302442, 0.479294, 0.967393, 1.47267", \
            "0.282735, 0.421542, 0.600481, 1.08957, 1.59688", \
            "0.355105, 0.517974, 0.702166, 1.19301, 1.70109" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0314042, 0.152181, 0.387424, 1.05049, 1.74004", \
            "0.0315649, 0.152163, 0.387551, 1.0502, 1.7401", \
            "0.036859, 0.154025, 0.388064, 1.05057, 1.74016", \
            "0.0566283, 0.162771, 0.391284, 1.05247, 1.74221", \
            "0.0765291, 0.178138, 0.399319, 1.05569, 1.74389" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0883202, 0.219349, 0.440977, 1.05454, 1.69297", \
            "0.116123, 0.247269, 0.468286, 1.07804, 1.7144", \
            "0.17518, 0.311202, 0.533413, 1.14872, 1.7867", \
            "0.289299, 0.448044, 0.67053, 1.28641, 1.92786", \
            "0.374503, 0.554116, 0.775414, 1.39089, 2.02941" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0313843, 0.193469, 0.504155, 1.37, 2.27125", \
            "0.0317433, 0.193524, 0.503889, 1.36969, 2.27198", \
            "0.0400136, 0.194734, 0.504151, 1.36945, 2.27187", \
            "0.069598, 0.200145, 0.50598, 1.37075, 2.2716", \
            "0.0926451, 0.209069, 0.506346, 1.37197, 2.27333" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.124036, 0.237573, 0.413418, 0.899786, 1.40576", \
            "0.148602, 0.26293, 0.438168, 0.928643, 1.42268", \
            "0.187578, 0.301151, 0.478139, 0.964168, 1.48187", \
            "0.270142, 0.383676, 0.559815, 1.04801, 1.55966", \
            "0.337326, 0.452475, 0.62822, 1.11689, 1.62798" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0314187, 0.152213, 0.387637, 1.05008, 1.7408", \
            "0.0314328, 0.152205, 0.387741, 1.05012, 1.74039", \
            "0.0309148, 0.152151, 0.387998, 1.05064, 1.74039", \
            "0.0337429, 0.151704, 0.387209, 1.05007, 1.74063", \
            "0.0413429, 0.152686, 0.3872, 1.05004, 1.7406" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0243332, 0.0252621, 0.0272283, 0.0254084, 0.0254322", \
            "0.0237185, 0.0247201, 0.023725, 0.024677, 0.0252064", \
            "0.0244586, 0.0250813, 0.0266511, 0.0288664, 0.0211537", \
            "0.0352495, 0.0355767, 0.0364404, 0.034635, 0.0340371", \
            "0.0525262, 0.0523589, 0.0524624, 0.0525076, 0.0537525" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0374591, 0.0382075, 0.03872, 0.0363145, 0.0383817", \
            "0.0368487, 0.037545, 0.0373999, 0.0388146, 0.0380639", \
            "0.0379603, 0.03856, 0.0395995, 0.0419488, 0.0375527", \
            "0.0493496, 0.0495735, 0.0501931, 0.0497257, 0.0501201", \
            "0.0666982, 0.0663511, 0.066592, 0.0667175, 0.0698417" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0253983, 0.0266455, 0.027924, 0.0267191, 0.0272723", \
            "0.024793, 0.025749, 0.0250067, 0.0249291, 0.0275124", \
            "0.0292318, 0.029949, 0.0311985, 0.0345437, 0.0282659", \
            "0.0553617, 0.0554418, 0.0561124, 0.0554751, 0.0558105", \
            "0.0899529, 0.0891266, 0.0893604, 0.0893066, 0.0924918" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0299763, 0.0307553, 0.0311301, 0.0296894, 0.0307711", \
            "0.0296539, 0.03035, 0.029932, 0.0291238, 0.0307744", \
            "0.0326429, 0.0331381, 0.0349504, 0.0331986, 0.0352633", \
            "0.0469335, 0.0476117, 0.0480073, 0.0495209, 0.0462987", \
            "0.0683187, 0.0695355, 0.0703179, 0.0663675, 0.0759419" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00869492;
      rise_capacitance : 0.0086947;
      fall_capacitance : 0.00869515;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.078125, 0.21125, 0.313175, 0.422266", \
            "0.188066, 0.292868, 0.396859, 0.512607", \
            "0.273217, 0.373669, 0.491387, 0.628419", \
            "0.367555, 0.476063, 0.620742, 0.792215" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.070625, 0.05625, 0.066875, 0.086875", \
            "0.165108, 0.125108, 0.125108, 0.14125", \
            "0.231983, 0.178693, 0.166204, 0.174329", \
            "0.298079, 0.233079, 0.203704, 0.201204" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0775, -0.20998, -0.312962, -0.421576", \
            "-0.187013, -0.291527, -0.396041, -0.51237", \
            "-0.27193, -0.373432, -0.490794, -0.628328", \
            "-0.3672, -0.475235, -0.620035, -0.79165" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.07, -0.055, -0.06625, -0.08625", \
            "-0.164482, -0.124482, -0.124482, -0.140625", \
            "-0.231357, -0.178065, -0.164742, -0.174117", \
            "-0.297242, -0.232867, -0.202867, -0.200367" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.0050151, -0.00510309, -0.00512741, -0.00514301, -0.00514529");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00519232, 0.00525446, 0.00526507, 0.00527943, 0.00528295");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0120674;
      rise_capacitance : 0.012067;
      fall_capacitance : 0.0120678;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.083125, 0.4575, 1.07165, 2.1176");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.00046225, -0.00022179, 0.0025391, 0.0168272, 0.037243");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.015399, 0.0158026, 0.0187068, 0.0331408, 0.0536139");
        }
      }
    }
  }
}
