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
            "0.1825, 0.364688, 0.566804, 0.789448", \
            "0.370675, 0.523979, 0.707371, 0.920773", \
            "0.560508, 0.68138, 0.855134, 1.06758", \
            "0.773752, 0.866951, 1.03264, 1.25016" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.173125, 0.113487, 0.107896, 0.112896", \
            "0.339225, 0.2661, 0.2461, 0.250396", \
            "0.499187, 0.410458, 0.370254, 0.358947", \
            "0.664923, 0.562658, 0.507658, 0.476447" \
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
            "-0.181875, -0.363932, -0.566614, -0.78909", \
            "-0.370031, -0.52287, -0.706563, -0.920315", \
            "-0.559885, -0.680028, -0.854612, -1.0674", \
            "-0.772856, -0.86609, -1.03184, -1.24944" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.1725, -0.11253, -0.106908, -0.112533", \
            "-0.338236, -0.265111, -0.245736, -0.250033", \
            "-0.498769, -0.409724, -0.370072, -0.358197", \
            "-0.664043, -0.561777, -0.506777, -0.476322" \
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
          values ("0.20625, 0.544179, 1.15487, 2.17767");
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
}
