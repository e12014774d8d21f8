/* uttile_typ_1p20V_25C: written by uttile.liberty from the ngspice runs of uttile.characterise. Do not edit. */
/* Every corner uses the one nominal extraction that signoff extract writes, so interconnect corners */
/* are not covered. */
library (uttile_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (uttile_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : uttile_typ_1p20V_25C;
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
    cell_leakage_power : 322.611;
    leakage_power () {
      value : 349.52;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 288.603;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 310.531;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 351.885;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 290.968;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 344.158;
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
            "0.152927, 0.358063, 0.710917, 1.69273, 2.71325", \
            "0.181502, 0.387218, 0.740501, 1.72245, 2.7339", \
            "0.257926, 0.464937, 0.81876, 1.79964, 2.82213", \
            "0.437163, 0.659487, 1.01468, 1.99566, 3.01601", \
            "0.581605, 0.827534, 1.18266, 2.16472, 3.18524" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0470338, 0.304147, 0.793213, 2.1554, 3.57467", \
            "0.0471085, 0.304183, 0.793354, 2.15559, 3.57476", \
            "0.0499345, 0.304344, 0.793393, 2.15567, 3.57407", \
            "0.0711498, 0.308208, 0.794789, 2.15593, 3.57449", \
            "0.0972172, 0.315341, 0.796495, 2.15743, 3.57573" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.179244, 0.348033, 0.60782, 1.3266, 2.07438", \
            "0.202962, 0.372484, 0.632398, 1.35248, 2.09533", \
            "0.270023, 0.441359, 0.701821, 1.42091, 2.16971", \
            "0.425934, 0.618744, 0.881732, 1.60211, 2.34998", \
            "0.545101, 0.763975, 1.02879, 1.75004, 2.49933" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0471901, 0.220912, 0.560687, 1.51762, 2.51442", \
            "0.0474424, 0.220943, 0.560592, 1.51775, 2.5147", \
            "0.0505815, 0.221248, 0.560605, 1.51776, 2.51416", \
            "0.0722685, 0.23032, 0.564495, 1.51885, 2.51458", \
            "0.0970708, 0.243157, 0.567683, 1.5218, 2.51746" \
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
            "0.132584, 0.337741, 0.690805, 1.67083, 2.69023", \
            "0.162266, 0.36775, 0.720584, 1.69782, 2.71491", \
            "0.24239, 0.449864, 0.804003, 1.78449, 2.80512", \
            "0.411159, 0.641293, 0.996665, 1.97711, 2.99883", \
            "0.539039, 0.800417, 1.15438, 2.13648, 3.15679" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0472771, 0.30423, 0.793303, 2.15536, 3.57458", \
            "0.0473906, 0.304209, 0.793349, 2.15568, 3.57471", \
            "0.052643, 0.304296, 0.793179, 2.15573, 3.57439", \
            "0.0865466, 0.309431, 0.795265, 2.15559, 3.57417", \
            "0.12054, 0.317382, 0.796223, 2.15775, 3.57552" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.192518, 0.361116, 0.621455, 1.33941, 2.08688", \
            "0.223344, 0.392423, 0.65233, 1.36495, 2.10205", \
            "0.279296, 0.448838, 0.709081, 1.43042, 2.17995", \
            "0.398271, 0.566651, 0.826299, 1.54737, 2.29736", \
            "0.496312, 0.665468, 0.924953, 1.64421, 2.3925" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0474061, 0.221044, 0.560688, 1.51773, 2.51403", \
            "0.0474486, 0.221041, 0.560696, 1.51771, 2.51475", \
            "0.0468874, 0.221299, 0.560749, 1.51772, 2.51445", \
            "0.0487194, 0.220565, 0.559725, 1.51783, 2.51517", \
            "0.05216, 0.220759, 0.560103, 1.51666, 2.51426" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0202489, 0.0208294, 0.0207415, 0.0210575, 0.0216648", \
            "0.0198036, 0.0203881, 0.0209177, 0.0188315, 0.0203051", \
            "0.0193611, 0.0199827, 0.0198556, 0.0196905, 0.0207694", \
            "0.0213705, 0.0217936, 0.0218848, 0.0239572, 0.0243281", \
            "0.0260566, 0.0264642, 0.0266319, 0.0263926, 0.0274115" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0304075, 0.0311069, 0.0312375, 0.0318844, 0.0298056", \
            "0.0299609, 0.0306103, 0.0305474, 0.0299172, 0.0301293", \
            "0.029675, 0.0302593, 0.030475, 0.0309861, 0.0310121", \
            "0.032074, 0.0324953, 0.0326264, 0.0338228, 0.0342159", \
            "0.0369734, 0.0372108, 0.0374271, 0.0374911, 0.0377388" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0215273, 0.0222351, 0.0229051, 0.0218075, 0.0224364", \
            "0.0205752, 0.0212418, 0.0215053, 0.0209123, 0.0212759", \
            "0.0208586, 0.0213493, 0.0214335, 0.0209685, 0.0216778", \
            "0.0284963, 0.0288715, 0.0291051, 0.0302692, 0.0300149", \
            "0.0402324, 0.0404292, 0.0406712, 0.0403282, 0.0407207" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0247645, 0.0254132, 0.0259493, 0.0246339, 0.0250373", \
            "0.0241037, 0.0246435, 0.0246191, 0.0233083, 0.0239387", \
            "0.0246858, 0.0252282, 0.0253108, 0.0255505, 0.0243461", \
            "0.0288262, 0.0293894, 0.0299297, 0.0308648, 0.029261", \
            "0.0356243, 0.0363374, 0.0363462, 0.0363195, 0.0343325" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00848317;
      rise_capacitance : 0.00848083;
      fall_capacitance : 0.0084855;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.113, 0.274437, 0.416957, 0.570612", \
            "0.264969, 0.390226, 0.523834, 0.673849", \
            "0.392185, 0.49356, 0.626614, 0.783577", \
            "0.531245, 0.620432, 0.76137, 0.933181" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.111, 0.0766875, 0.0799043, 0.0919043", \
            "0.244295, 0.188295, 0.178295, 0.188904", \
            "0.349295, 0.280389, 0.253473, 0.251473", \
            "0.457536, 0.378786, 0.336786, 0.321473" \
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
            "-0.112, -0.272735, -0.414635, -0.56873", \
            "-0.263445, -0.388998, -0.521815, -0.672263", \
            "-0.39096, -0.490581, -0.624447, -0.782368", \
            "-0.530696, -0.619575, -0.760025, -0.932887" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.11, -0.075, -0.079375, -0.091375", \
            "-0.240875, -0.186875, -0.176875, -0.187375", \
            "-0.347187, -0.27742, -0.252348, -0.251348", \
            "-0.457348, -0.377285, -0.335285, -0.319348" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.00402473, -0.00409586, -0.0041159, -0.00412947, -0.00413195");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00417736, 0.00423278, 0.00424294, 0.00425556, 0.00425876");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0118162;
      rise_capacitance : 0.0118132;
      fall_capacitance : 0.0118192;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.13, 0.486, 1.09699, 2.12498");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("5.41646e-06, -0.000255805, 0.000372185, 0.00454724, 0.0109731");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0126658, 0.0124879, 0.0131606, 0.0173685, 0.0238082");
        }
      }
    }
  }
  cell (uttile_tg_lat) {
    area : 18.144;
    cell_leakage_power : 179.277;
    leakage_power () {
      value : 166.308;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 135.85;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 216.695;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 199.352;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 168.894;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 188.563;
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
            "0.100097, 0.197988, 0.368344, 0.840022, 1.33047", \
            "0.133406, 0.232113, 0.402345, 0.872906, 1.36058", \
            "0.20952, 0.310035, 0.480689, 0.951883, 1.44111", \
            "0.366741, 0.482355, 0.653007, 1.12477, 1.61535", \
            "0.485732, 0.623406, 0.796193, 1.26767, 1.75802" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0396864, 0.168123, 0.41063, 1.09035, 1.79972", \
            "0.0398313, 0.16805, 0.410379, 1.09067, 1.79998", \
            "0.0453722, 0.169157, 0.410591, 1.09056, 1.80021", \
            "0.072884, 0.179174, 0.413134, 1.09201, 1.80051", \
            "0.101336, 0.199545, 0.418661, 1.09327, 1.80163" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.117124, 0.205894, 0.345183, 0.730337, 1.13071", \
            "0.148486, 0.238248, 0.378362, 0.765017, 1.1631", \
            "0.219404, 0.311775, 0.452462, 0.837184, 1.23909", \
            "0.357125, 0.465657, 0.609043, 0.994775, 1.39511", \
            "0.4521, 0.580759, 0.729614, 1.1153, 1.51571" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0406198, 0.136406, 0.318066, 0.839537, 1.38365", \
            "0.0408076, 0.136511, 0.317965, 0.839276, 1.38356", \
            "0.0458217, 0.13833, 0.318323, 0.839074, 1.384", \
            "0.0706422, 0.153222, 0.324075, 0.841026, 1.38501", \
            "0.0957438, 0.175082, 0.334394, 0.843052, 1.38652" \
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
            "0.0864536, 0.184871, 0.355203, 0.826551, 1.31678", \
            "0.117016, 0.215792, 0.38514, 0.851952, 1.33909", \
            "0.18283, 0.285063, 0.45556, 0.927765, 1.41457", \
            "0.305515, 0.425955, 0.596128, 1.06813, 1.55988", \
            "0.396777, 0.541255, 0.714249, 1.18564, 1.67638" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0392146, 0.168075, 0.410222, 1.09095, 1.80019", \
            "0.0394476, 0.167984, 0.410643, 1.09112, 1.8002", \
            "0.0496663, 0.170333, 0.410876, 1.09105, 1.79986", \
            "0.0824358, 0.183108, 0.414623, 1.09309, 1.80082", \
            "0.10812, 0.206692, 0.421391, 1.09493, 1.80302" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.122481, 0.21123, 0.350231, 0.735212, 1.13513", \
            "0.156714, 0.246224, 0.387198, 0.774058, 1.168", \
            "0.224234, 0.312871, 0.453829, 0.843944, 1.25123", \
            "0.348138, 0.438327, 0.578438, 0.964306, 1.36772", \
            "0.443295, 0.537069, 0.678361, 1.06598, 1.46778" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0407875, 0.136592, 0.317945, 0.839347, 1.38407", \
            "0.0407483, 0.13655, 0.3181, 0.838965, 1.38336", \
            "0.0403571, 0.135738, 0.317929, 0.839303, 1.38376", \
            "0.0443777, 0.136816, 0.316957, 0.837145, 1.38223", \
            "0.0521583, 0.140448, 0.320118, 0.838858, 1.38125" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00776734, 0.00825372, 0.00910479, 0.0104788, 0.0121971", \
            "0.00767564, 0.00817881, 0.00875593, 0.0100959, 0.0120062", \
            "0.00781652, 0.00823238, 0.00871206, 0.00971786, 0.0114914", \
            "0.00963613, 0.00992386, 0.0105105, 0.0125376, 0.0149687", \
            "0.0126768, 0.012873, 0.0133681, 0.0150824, 0.0172255" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0147505, 0.0152076, 0.0156174, 0.0166553, 0.0182274", \
            "0.0146702, 0.0151171, 0.0153701, 0.0167329, 0.0184235", \
            "0.0148517, 0.015274, 0.0158876, 0.0173484, 0.0182958", \
            "0.0166845, 0.0169997, 0.0174174, 0.0186486, 0.0200156", \
            "0.0200192, 0.019952, 0.020331, 0.0217954, 0.0229164" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00749708, 0.0081228, 0.00909375, 0.0103696, 0.0120915", \
            "0.00706958, 0.00761997, 0.00807349, 0.00929913, 0.0113606", \
            "0.00751133, 0.00795062, 0.0085485, 0.00984866, 0.0108254", \
            "0.0113139, 0.0117414, 0.012292, 0.0139944, 0.0158495", \
            "0.0167978, 0.017454, 0.0181319, 0.0198812, 0.0216619" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0122831, 0.0127693, 0.0132181, 0.014481, 0.0159599", \
            "0.0124111, 0.0128418, 0.0129775, 0.0146146, 0.0152728", \
            "0.0131188, 0.0135588, 0.0141685, 0.0148883, 0.0167258", \
            "0.0166454, 0.0169963, 0.0174823, 0.0183721, 0.0192192", \
            "0.0211821, 0.0219043, 0.022583, 0.024106, 0.0250907" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00220367;
      rise_capacitance : 0.00220276;
      fall_capacitance : 0.00220458;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.082, 0.176, 0.233282, 0.294144", \
            "0.237494, 0.314617, 0.376315, 0.444397", \
            "0.350768, 0.421564, 0.491254, 0.5751", \
            "0.471358, 0.542601, 0.622592, 0.727071" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.083, 0.0654687, 0.0714687, 0.0884687", \
            "0.227282, 0.181282, 0.181282, 0.198469", \
            "0.329345, 0.27353, 0.263066, 0.275066", \
            "0.426816, 0.370816, 0.354816, 0.363066" \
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
            "-0.08, -0.175469, -0.232153, -0.29238", \
            "-0.235608, -0.312893, -0.374722, -0.442948", \
            "-0.350329, -0.418445, -0.489755, -0.573322", \
            "-0.470289, -0.540651, -0.621064, -0.726093" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.082, -0.0644688, -0.0704688, -0.0874688", \
            "-0.225594, -0.179594, -0.178594, -0.195469", \
            "-0.327657, -0.271842, -0.261378, -0.273378", \
            "-0.425128, -0.367128, -0.353128, -0.361378" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.000281004, 0.00023895, 0.000638612, 0.00293701, 0.00631129");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00304021, 0.00306162, 0.00348328, 0.00579626, 0.00917444");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00438985;
      rise_capacitance : 0.00438913;
      fall_capacitance : 0.00439058;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.088, 0.464, 1.08143, 2.1243");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("7.91268e-05, -7.60933e-05, 0.000237053, 0.00233272, 0.00555339");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00586004, 0.00575043, 0.00608413, 0.00818361, 0.0114002");
        }
      }
    }
  }
}
