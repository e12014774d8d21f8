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
            "0.1125, 0.273633, 0.415884, 0.569805", \
            "0.26435, 0.390278, 0.522945, 0.673222", \
            "0.391262, 0.493387, 0.625831, 0.783626", \
            "0.531542, 0.620285, 0.761393, 0.93341" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.110625, 0.0765234, 0.0796484, 0.0921484", \
            "0.242998, 0.187373, 0.178623, 0.188398", \
            "0.349034, 0.279449, 0.253355, 0.25148", \
            "0.457618, 0.378447, 0.336572, 0.320855" \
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
            "-0.111875, -0.273118, -0.415466, -0.569491", \
            "-0.263844, -0.389717, -0.522871, -0.672377", \
            "-0.390702, -0.491793, -0.625266, -0.782724", \
            "-0.530696, -0.619738, -0.760448, -0.932801" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.11, -0.075625, -0.079375, -0.091875", \
            "-0.242598, -0.186973, -0.177598, -0.188125", \
            "-0.347766, -0.27875, -0.252869, -0.250994", \
            "-0.457259, -0.377337, -0.336087, -0.320369" \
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
          values ("0.13, 0.485625, 1.09585, 2.12532");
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
}
