/* uttile_slow_1p08V_125C: written by uttile.liberty from the ngspice runs of uttile.characterise. Do not edit. */
/* Every corner uses the one nominal extraction that signoff extract writes, so interconnect corners */
/* are not covered. */
library (uttile_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (uttile_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : uttile_slow_1p08V_125C;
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
    cell_leakage_power : 1555.47;
    leakage_power () {
      value : 1629.17;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1148.61;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 1255.94;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 1983.31;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 1502.74;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 1813.06;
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
            "0.250666, 0.573974, 1.13068, 2.67558, 4.28577", \
            "0.282239, 0.606114, 1.1626, 2.70826, 4.30985", \
            "0.371145, 0.695106, 1.25243, 2.79671, 4.40246", \
            "0.63272, 0.97002, 1.52915, 3.07582, 4.68549", \
            "0.854638, 1.21485, 1.77482, 3.3225, 4.93216" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0756297, 0.474943, 1.23568, 3.35463, 5.56117", \
            "0.0757739, 0.475011, 1.23586, 3.35469, 5.56173", \
            "0.0762272, 0.47503, 1.23579, 3.35481, 5.56176", \
            "0.0959628, 0.478336, 1.2366, 3.35475, 5.56199", \
            "0.127168, 0.484285, 1.23895, 3.35588, 5.56219" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.286676, 0.563327, 0.999023, 2.20348, 3.45693", \
            "0.313782, 0.591585, 1.02741, 2.23262, 3.47869", \
            "0.391305, 0.669448, 1.10639, 2.31204, 3.56468", \
            "0.619983, 0.917182, 1.35718, 2.56544, 3.82059", \
            "0.804212, 1.12835, 1.56992, 2.78124, 4.03734" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0768686, 0.367201, 0.936048, 2.53294, 4.19654", \
            "0.0770879, 0.367256, 0.935902, 2.53309, 4.19666", \
            "0.0776067, 0.367313, 0.935991, 2.53301, 4.19629", \
            "0.0990154, 0.375062, 0.938406, 2.53333, 4.19678", \
            "0.128976, 0.385917, 0.943084, 2.53603, 4.19757" \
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
            "0.217479, 0.540687, 1.09734, 2.6439, 4.25338", \
            "0.247376, 0.571017, 1.12747, 2.67182, 4.27773", \
            "0.340979, 0.664871, 1.22253, 2.7661, 4.37419", \
            "0.590208, 0.933426, 1.49271, 3.03928, 4.64906", \
            "0.787304, 1.16545, 1.72499, 3.2724, 4.88182" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.076188, 0.475051, 1.23578, 3.35443, 5.56134", \
            "0.0762609, 0.475023, 1.23591, 3.35465, 5.5614", \
            "0.0773942, 0.475029, 1.23579, 3.35497, 5.562", \
            "0.112061, 0.479515, 1.23666, 3.35487, 5.56201", \
            "0.157042, 0.487242, 1.23968, 3.35565, 5.56171" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.309426, 0.585809, 1.02315, 2.22941, 3.48325", \
            "0.343927, 0.620883, 1.05549, 2.25496, 3.50318", \
            "0.423078, 0.700381, 1.13719, 2.34367, 3.59646", \
            "0.597292, 0.873058, 1.30966, 2.51925, 3.7764", \
            "0.743072, 1.01947, 1.45533, 2.66424, 3.92226" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0772468, 0.367388, 0.935962, 2.53278, 4.19591", \
            "0.0771871, 0.36738, 0.935961, 2.53277, 4.19653", \
            "0.077141, 0.367351, 0.93602, 2.53317, 4.19642", \
            "0.0774204, 0.366327, 0.936169, 2.53348, 4.19707", \
            "0.0803231, 0.367105, 0.93465, 2.53336, 4.1981" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.016648, 0.0170796, 0.0171221, 0.0177698, 0.0165825", \
            "0.0163723, 0.0167912, 0.0168409, 0.0171324, 0.0155444", \
            "0.0159686, 0.016402, 0.0165988, 0.0158013, 0.0157523", \
            "0.0161246, 0.0165043, 0.0166695, 0.0171812, 0.015374", \
            "0.0175193, 0.0178433, 0.0180299, 0.0184546, 0.0178515" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0244417, 0.0250256, 0.025066, 0.025375, 0.0255588", \
            "0.0241737, 0.0247198, 0.0247999, 0.0254828, 0.0247591", \
            "0.0238554, 0.0243894, 0.0246138, 0.0245861, 0.0244749", \
            "0.0241932, 0.0246057, 0.024841, 0.0254615, 0.0248658", \
            "0.025708, 0.0260222, 0.0262338, 0.0265573, 0.0264768" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0180132, 0.0186013, 0.0186943, 0.0201566, 0.0181733", \
            "0.0173327, 0.0177508, 0.0178369, 0.0173635, 0.0163015", \
            "0.0168552, 0.0172731, 0.0173384, 0.0170303, 0.0170105", \
            "0.0191831, 0.0195454, 0.0197325, 0.0196793, 0.0187144", \
            "0.0237546, 0.024052, 0.0242196, 0.0241289, 0.0236792" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0202197, 0.0208839, 0.0207647, 0.0206549, 0.0221126", \
            "0.0197564, 0.0202596, 0.020569, 0.0207135, 0.0203493", \
            "0.0196119, 0.020122, 0.0203541, 0.020187, 0.0196387", \
            "0.0211937, 0.0216673, 0.0217144, 0.0221973, 0.0215967", \
            "0.0236829, 0.0241934, 0.0241201, 0.0240415, 0.0238954" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00831569;
      rise_capacitance : 0.00831268;
      fall_capacitance : 0.0083187;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.184, 0.36511, 0.566029, 0.790494", \
            "0.371519, 0.524389, 0.707264, 0.922017", \
            "0.560219, 0.681105, 0.854879, 1.06803", \
            "0.774384, 0.86804, 1.03226, 1.25122" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.174, 0.113938, 0.108307, 0.114307", \
            "0.340057, 0.266057, 0.246057, 0.250307", \
            "0.49962, 0.411113, 0.371009, 0.35973", \
            "0.665309, 0.563809, 0.507809, 0.47673" \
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
            "-0.182, -0.36325, -0.565741, -0.788799", \
            "-0.369387, -0.522695, -0.706091, -0.919498", \
            "-0.559825, -0.680337, -0.853573, -1.06742", \
            "-0.772765, -0.865206, -1.03186, -1.24953" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.172, -0.111298, -0.107504, -0.111504", \
            "-0.337192, -0.265192, -0.245192, -0.249504", \
            "-0.498067, -0.410088, -0.368848, -0.358538", \
            "-0.663555, -0.560617, -0.506617, -0.475538" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.00317244, -0.0032283, -0.00324453, -0.00325652, -0.00326021");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00331248, 0.00335349, 0.0033617, 0.00337192, 0.00337414");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0115744;
      rise_capacitance : 0.0115699;
      fall_capacitance : 0.0115789;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.208, 0.54525, 1.15511, 2.1783");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.000333958, 2.29926e-05, 0.000130606, 0.00158973, 0.00399078");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0103032, 0.0100248, 0.0101428, 0.0115349, 0.0138629");
        }
      }
    }
  }
  cell (uttile_tg_lat) {
    area : 18.144;
    cell_leakage_power : 1017.04;
    leakage_power () {
      value : 794.721;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 554.376;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 1183.12;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 1354.37;
      when : "CLK&D&Q";
    }
    leakage_power () {
      value : 1114.03;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 1101.62;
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
            "0.16231, 0.316072, 0.581683, 1.32088, 2.08914", \
            "0.197468, 0.351852, 0.617613, 1.35534, 2.11836", \
            "0.293468, 0.448162, 0.714555, 1.45159, 2.22025", \
            "0.528049, 0.697689, 0.96426, 1.70181, 2.46962", \
            "0.71331, 0.907812, 1.17519, 1.91227, 2.67966" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0610398, 0.259858, 0.634176, 1.68573, 2.78163", \
            "0.0611101, 0.259847, 0.63425, 1.68587, 2.78191", \
            "0.0632429, 0.260044, 0.634208, 1.68552, 2.78189", \
            "0.0940127, 0.269192, 0.63636, 1.68614, 2.78193", \
            "0.129816, 0.287613, 0.640483, 1.68789, 2.78264" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.186952, 0.333731, 0.568096, 1.21577, 1.89051", \
            "0.220663, 0.368217, 0.60299, 1.25103, 1.9216", \
            "0.310408, 0.458519, 0.694086, 1.34239, 2.01696", \
            "0.520984, 0.686018, 0.923726, 1.57203, 2.24667", \
            "0.675741, 0.863594, 1.10476, 1.75308, 2.42732" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0646228, 0.224872, 0.529784, 1.40203, 2.31277", \
            "0.0647053, 0.22482, 0.529927, 1.40209, 2.31295", \
            "0.0663892, 0.225181, 0.529792, 1.40233, 2.31295", \
            "0.0939237, 0.238862, 0.534605, 1.40286, 2.31238", \
            "0.127171, 0.260245, 0.541944, 1.40574, 2.31482" \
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
            "0.139836, 0.294199, 0.559857, 1.29823, 2.06577", \
            "0.171, 0.325817, 0.591554, 1.32709, 2.09072", \
            "0.258876, 0.415071, 0.681481, 1.41921, 2.18905", \
            "0.448308, 0.623963, 0.890619, 1.6283, 2.39617", \
            "0.591003, 0.796204, 1.06273, 1.79978, 2.56752" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0602701, 0.259795, 0.634019, 1.68567, 2.78189", \
            "0.0603392, 0.259762, 0.634231, 1.68554, 2.78196", \
            "0.0668852, 0.260367, 0.634147, 1.6859, 2.78192", \
            "0.108625, 0.273317, 0.638452, 1.68695, 2.78192", \
            "0.147038, 0.296619, 0.643305, 1.68966, 2.78396" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.196776, 0.343474, 0.578428, 1.22465, 1.89913", \
            "0.232877, 0.37991, 0.614536, 1.26064, 1.9307", \
            "0.324581, 0.471925, 0.707587, 1.35751, 2.03196", \
            "0.512034, 0.659257, 0.893348, 1.54189, 2.21821", \
            "0.657444, 0.807488, 1.04261, 1.68992, 2.3651" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0648313, 0.224917, 0.529841, 1.402, 2.31266", \
            "0.0648144, 0.224905, 0.529729, 1.40226, 2.31292", \
            "0.0646604, 0.224968, 0.529939, 1.40214, 2.31288", \
            "0.0675447, 0.223983, 0.5269, 1.40095, 2.31279", \
            "0.0741488, 0.227008, 0.529149, 1.39876, 2.30979" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00643943, 0.00679037, 0.00710051, 0.00863701, 0.00923773", \
            "0.00636105, 0.00669931, 0.00709087, 0.00810768, 0.00912744", \
            "0.00632949, 0.00663379, 0.00698421, 0.00775737, 0.00905792", \
            "0.00686174, 0.00712425, 0.00750631, 0.00850638, 0.0094149", \
            "0.00802896, 0.0081529, 0.00851509, 0.00958536, 0.0106667" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0118702, 0.012235, 0.0123712, 0.0132695, 0.0138904", \
            "0.0117928, 0.0121328, 0.0123496, 0.012874, 0.0140228", \
            "0.011767, 0.0120996, 0.0123958, 0.0132825, 0.0139784", \
            "0.0123059, 0.012556, 0.0128507, 0.0136865, 0.0147188", \
            "0.0134259, 0.0135279, 0.0138278, 0.0146949, 0.0156333" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00631762, 0.0067516, 0.00711811, 0.00857869, 0.00922693", \
            "0.00595219, 0.00632141, 0.006689, 0.00753528, 0.00864792", \
            "0.00589302, 0.00623926, 0.00656279, 0.00735237, 0.00853628", \
            "0.00719941, 0.00751521, 0.00785451, 0.00886062, 0.0100683", \
            "0.00936921, 0.0097365, 0.0101127, 0.01112, 0.0122435" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00997098, 0.0103268, 0.0105024, 0.0113561, 0.0120153", \
            "0.00997685, 0.0102585, 0.0105035, 0.0109234, 0.0115289", \
            "0.0102711, 0.0105727, 0.0108594, 0.0116004, 0.0124186", \
            "0.0115853, 0.0119082, 0.0122043, 0.0131075, 0.0142041", \
            "0.0135, 0.0139191, 0.0142233, 0.0151528, 0.0162787" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00212298;
      rise_capacitance : 0.00212164;
      fall_capacitance : 0.00212432;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.134, 0.26, 0.350563, 0.439711", \
            "0.328839, 0.437055, 0.524724, 0.615221", \
            "0.501309, 0.591587, 0.680455, 0.781821", \
            "0.687639, 0.767271, 0.856684, 0.973468" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.134, 0.099875, 0.0998748, 0.111875", \
            "0.317157, 0.255157, 0.247157, 0.259875", \
            "0.472157, 0.393446, 0.37008, 0.37408", \
            "0.62719, 0.54119, 0.51119, 0.50408" \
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
            "-0.132, -0.258547, -0.349503, -0.439038", \
            "-0.327443, -0.435133, -0.522376, -0.613911", \
            "-0.499075, -0.590255, -0.680011, -0.780987", \
            "-0.68657, -0.764674, -0.855561, -0.971896" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.132, -0.097875, -0.0989409, -0.110941", \
            "-0.313534, -0.253534, -0.245534, -0.256941", \
            "-0.471034, -0.392284, -0.368906, -0.372906", \
            "-0.626016, -0.540016, -0.510016, -0.502906" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.000349951, 0.000246494, 0.000350506, 0.00118295, 0.0024785");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00248429, 0.00241891, 0.00252231, 0.00332452, 0.00459256");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00426559;
      rise_capacitance : 0.00426384;
      fall_capacitance : 0.00426733;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.144, 0.503, 1.1155, 2.15112");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.000209466, 2.04205e-05, 6.87118e-05, 0.000802222, 0.00200952");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00475053, 0.00458276, 0.00463442, 0.00531911, 0.00647664");
        }
      }
    }
  }
}
