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
            "0.078, 0.212, 0.313547, 0.423028", \
            "0.189002, 0.294074, 0.39753, 0.513691", \
            "0.272732, 0.374779, 0.49277, 0.629197", \
            "0.367551, 0.476504, 0.620278, 0.79227" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.071, 0.057, 0.066, 0.087", \
            "0.165812, 0.125812, 0.125812, 0.141", \
            "0.232062, 0.179269, 0.166071, 0.176071", \
            "0.298071, 0.234071, 0.204071, 0.202071" \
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
            "-0.076, -0.209875, -0.312373, -0.421277", \
            "-0.186477, -0.291195, -0.395912, -0.511463", \
            "-0.27156, -0.372598, -0.491003, -0.62791", \
            "-0.367279, -0.47569, -0.620239, -0.791556" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.07, -0.055, -0.065, -0.085", \
            "-0.163813, -0.124813, -0.122813, -0.14", \
            "-0.230844, -0.17743, -0.164077, -0.174077", \
            "-0.297077, -0.231077, -0.203077, -0.200077" \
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
          values ("0.083, 0.457, 1.0725, 2.11781");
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
  cell (uttile_tg_lat) {
    area : 18.144;
    cell_leakage_power : 326.874;
    leakage_power () {
      value : 310.823;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 258.891;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 337.215;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 394.641;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 342.709;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 316.967;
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
            "0.0672841, 0.130576, 0.238734, 0.537344, 0.847621", \
            "0.0963902, 0.160206, 0.268153, 0.563515, 0.87449", \
            "0.149827, 0.216893, 0.325454, 0.627907, 0.938166", \
            "0.252884, 0.335093, 0.445284, 0.744969, 1.05653", \
            "0.330754, 0.431465, 0.547955, 0.851307, 1.16283" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0276025, 0.10859, 0.263492, 0.698618, 1.15323", \
            "0.0280953, 0.108633, 0.263363, 0.699306, 1.15261", \
            "0.0350988, 0.110839, 0.263898, 0.699307, 1.15291", \
            "0.0587312, 0.12387, 0.268567, 0.700098, 1.15334", \
            "0.0802856, 0.147439, 0.28094, 0.705889, 1.1571" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0753174, 0.13388, 0.22655, 0.481762, 0.746293", \
            "0.102555, 0.161916, 0.254834, 0.507874, 0.776922", \
            "0.150897, 0.214046, 0.308007, 0.565918, 0.830669", \
            "0.2349, 0.312354, 0.409708, 0.665656, 0.932655", \
            "0.288415, 0.382561, 0.487623, 0.748124, 1.01479" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0275716, 0.0926185, 0.216083, 0.571009, 0.940374", \
            "0.0280333, 0.0928926, 0.216436, 0.570998, 0.941229", \
            "0.0344392, 0.096138, 0.217719, 0.571113, 0.941409", \
            "0.0555754, 0.111039, 0.224563, 0.573271, 0.94281", \
            "0.0756299, 0.134035, 0.239102, 0.580567, 0.945992" \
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
            "0.0584583, 0.122244, 0.230225, 0.528866, 0.839523", \
            "0.0852772, 0.149475, 0.257498, 0.553674, 0.862818", \
            "0.129307, 0.197628, 0.306564, 0.6061, 0.922279", \
            "0.211389, 0.29731, 0.407835, 0.707938, 1.02067", \
            "0.272505, 0.376234, 0.494419, 0.79974, 1.11309" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0271688, 0.108511, 0.26305, 0.698648, 1.15344", \
            "0.0287788, 0.108846, 0.263584, 0.69839, 1.15242", \
            "0.0389361, 0.112214, 0.264605, 0.698461, 1.15342", \
            "0.0624304, 0.127934, 0.270406, 0.701261, 1.15443", \
            "0.080134, 0.14966, 0.281737, 0.708469, 1.15896" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0795694, 0.137889, 0.230432, 0.485523, 0.750219", \
            "0.109229, 0.168571, 0.261872, 0.521846, 0.782204", \
            "0.154538, 0.213443, 0.30692, 0.565725, 0.83691", \
            "0.237646, 0.298332, 0.392927, 0.651008, 0.921234", \
            "0.302325, 0.365999, 0.462348, 0.726912, 0.999731" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0276306, 0.0928548, 0.215781, 0.571462, 0.941372", \
            "0.0275752, 0.0925749, 0.21649, 0.571462, 0.941038", \
            "0.0277477, 0.0919863, 0.215672, 0.571028, 0.941606", \
            "0.0335071, 0.0947341, 0.217826, 0.571181, 0.940405", \
            "0.0407819, 0.0993289, 0.222665, 0.578177, 0.945671" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00928006, 0.0102534, 0.0112927, 0.0143407, 0.0178232", \
            "0.00933946, 0.0101131, 0.0111133, 0.0129771, 0.0181373", \
            "0.010484, 0.0110778, 0.0123382, 0.0156566, 0.0160423", \
            "0.0174672, 0.0176647, 0.0186059, 0.0212779, 0.0239037", \
            "0.0278814, 0.0276841, 0.0285752, 0.0318584, 0.0345805" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0181103, 0.0189775, 0.0197907, 0.0224253, 0.0249156", \
            "0.0182136, 0.0190469, 0.0195307, 0.0227505, 0.0253158", \
            "0.0194823, 0.02017, 0.0212523, 0.0236999, 0.0277614", \
            "0.0267942, 0.0267309, 0.0277052, 0.0301654, 0.0331145", \
            "0.036851, 0.0373722, 0.0375748, 0.0401576, 0.0428746" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0087573, 0.00989709, 0.0114002, 0.0141757, 0.0176938", \
            "0.00867362, 0.00944561, 0.0104087, 0.0122155, 0.0174839", \
            "0.0111688, 0.0117618, 0.0129101, 0.0170413, 0.0173544", \
            "0.0235534, 0.0243507, 0.0257708, 0.0290607, 0.0309354", \
            "0.0396861, 0.0408225, 0.0426318, 0.0474938, 0.0516574" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0148796, 0.0157398, 0.0166341, 0.0190181, 0.0218844", \
            "0.0154687, 0.0162346, 0.0167394, 0.0203063, 0.0214733", \
            "0.0177475, 0.0185762, 0.0195703, 0.0216982, 0.0252791", \
            "0.0288095, 0.029196, 0.0302454, 0.034052, 0.0371795", \
            "0.0424463, 0.0441426, 0.0456268, 0.0492434, 0.0535688" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00229138;
      rise_capacitance : 0.00229361;
      fall_capacitance : 0.00228914;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.058, 0.122, 0.163, 0.209125", \
            "0.168794, 0.231487, 0.284282, 0.344619", \
            "0.245202, 0.310865, 0.38371, 0.467937", \
            "0.323338, 0.400007, 0.498145, 0.61665" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.052, 0.048, 0.06, 0.084", \
            "0.156875, 0.126875, 0.134875, 0.158", \
            "0.218875, 0.184, 0.188359, 0.210359", \
            "0.275984, 0.242984, 0.245984, 0.270359" \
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
            "-0.056, -0.120593, -0.161973, -0.208526", \
            "-0.167548, -0.228973, -0.283573, -0.343821", \
            "-0.24241, -0.310254, -0.383399, -0.466831", \
            "-0.320795, -0.398947, -0.497019, -0.615445" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.051, -0.0462656, -0.0592656, -0.0822657", \
            "-0.153828, -0.125828, -0.133828, -0.157266", \
            "-0.217828, -0.183828, -0.187016, -0.209016", \
            "-0.274266, -0.242266, -0.245266, -0.267016" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.000201877, 0.00044843, 0.00202314, 0.00952663, 0.0199563");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00371119, 0.00407564, 0.00571114, 0.0132613, 0.0237007");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00451879;
      rise_capacitance : 0.00451889;
      fall_capacitance : 0.0045187;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.056, 0.4465, 1.07191, 2.11753");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.000125133, -1.02175e-05, 0.00137386, 0.00852671, 0.018741");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00713294, 0.00732588, 0.0087799, 0.0159949, 0.0262272");
        }
      }
    }
  }
}
