library (zith_ss_1p08V_125C) {
  comment : "Zith cells, characterised with ngspice on extracted netlists";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5074;
  default_input_pin_cap : 0.00672189;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0.00672189;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_fanout_load : 1;
  in_place_swap_mode : match_footprint;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (zith_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : zith_ss_1p08V_125C;
  lu_table_template (zith_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (zith_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (zith_passive_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (zith_th22_1) {
    area : 16.3296;
    cell_footprint : "zith_th22";
    cell_leakage_power : 845.362;
    leakage_power () {
      value : 587.9;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 747.341;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 673.924;
      when : "A&B&Y";
    }
    leakage_power () {
      value : 1091.51;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 734.731;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 1236.77;
      when : "!A&B&Y";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
H H : - : H, \
L H : - : N, \
H L : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      state_function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.186688, 0.29801, 0.367526, 0.480627, 0.668713, 0.981373, 1.50196", \
            "0.213693, 0.324363, 0.393974, 0.507205, 0.69536, 1.00807, 1.52869", \
            "0.243218, 0.353124, 0.422795, 0.536261, 0.724675, 1.03767, 1.5585", \
            "0.303059, 0.412707, 0.482481, 0.596174, 0.784815, 1.0979, 1.61838", \
            "0.396875, 0.509119, 0.579285, 0.692933, 0.881798, 1.19499, 1.71609", \
            "0.526967, 0.645501, 0.715394, 0.829283, 1.01906, 1.333, 1.85393", \
            "0.697571, 0.834196, 0.904291, 1.01748, 1.20605, 1.52021, 2.0432" \
          );
        }
        rise_transition (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053521, 0.186337, 0.282185, 0.441746, 0.709442, 1.15585, 1.90011", \
            "0.0535283, 0.186281, 0.282088, 0.44167, 0.709373, 1.15583, 1.90012", \
            "0.0537743, 0.186309, 0.282079, 0.441613, 0.709375, 1.15586, 1.89996", \
            "0.0554796, 0.186497, 0.282262, 0.441642, 0.709379, 1.15573, 1.90007", \
            "0.0657367, 0.190308, 0.284652, 0.443001, 0.709476, 1.15608, 1.90023", \
            "0.0870825, 0.197594, 0.289073, 0.446233, 0.713002, 1.15823, 1.90055", \
            "0.118026, 0.216177, 0.300195, 0.451379, 0.716567, 1.16174, 1.90499" \
          );
        }
        cell_fall (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.21596, 0.321505, 0.382337, 0.479858, 0.641087, 0.908462, 1.35311", \
            "0.239596, 0.344482, 0.405328, 0.50286, 0.664079, 0.931401, 1.37602", \
            "0.267431, 0.371768, 0.43269, 0.530329, 0.691638, 0.959025, 1.40385", \
            "0.325177, 0.429527, 0.49065, 0.588557, 0.750064, 1.01757, 1.46219", \
            "0.416405, 0.525081, 0.587326, 0.685505, 0.847218, 1.11487, 1.55981", \
            "0.538497, 0.653673, 0.716289, 0.815587, 0.97911, 1.24828, 1.69301", \
            "0.691499, 0.82313, 0.887267, 0.986455, 1.14873, 1.41807, 1.8658" \
          );
        }
        fall_transition (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0586847, 0.163413, 0.238543, 0.364797, 0.578269, 0.93536, 1.53121", \
            "0.0586564, 0.163342, 0.238435, 0.364673, 0.578163, 0.935321, 1.53106", \
            "0.0588068, 0.163416, 0.238463, 0.364643, 0.578074, 0.935343, 1.53116", \
            "0.0601743, 0.163833, 0.238655, 0.364683, 0.578132, 0.935203, 1.5312", \
            "0.0711178, 0.170069, 0.243163, 0.367278, 0.578718, 0.935563, 1.53132", \
            "0.0918179, 0.180391, 0.250714, 0.374005, 0.585387, 0.940121, 1.53308", \
            "0.120372, 0.202157, 0.265843, 0.382678, 0.589984, 0.945213, 1.53998" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.174336, 0.28511, 0.354684, 0.468021, 0.656454, 0.969475, 1.49032", \
            "0.204821, 0.31531, 0.38491, 0.498278, 0.686721, 0.999754, 1.52076", \
            "0.234295, 0.3444, 0.414096, 0.527629, 0.716247, 1.02951, 1.55056", \
            "0.290586, 0.400563, 0.470443, 0.584174, 0.772938, 1.08616, 1.6069", \
            "0.381433, 0.49385, 0.563643, 0.677221, 0.86607, 1.17954, 1.70048", \
            "0.512641, 0.631662, 0.701731, 0.815501, 1.00424, 1.31784, 1.83795", \
            "0.691791, 0.827037, 0.897876, 1.01166, 1.20031, 1.51386, 2.03579" \
          );
        }
        rise_transition (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0534747, 0.186308, 0.282166, 0.4417, 0.709471, 1.15595, 1.90027", \
            "0.0534461, 0.186207, 0.282027, 0.441574, 0.709345, 1.15588, 1.90023", \
            "0.0537008, 0.186243, 0.282083, 0.441548, 0.709301, 1.15576, 1.90019", \
            "0.0551647, 0.186574, 0.282186, 0.441626, 0.709297, 1.1559, 1.90024", \
            "0.0641111, 0.189316, 0.283272, 0.442059, 0.709688, 1.15587, 1.90038", \
            "0.0798799, 0.196461, 0.287832, 0.444519, 0.710907, 1.1571, 1.90063", \
            "0.107811, 0.21325, 0.298091, 0.450488, 0.715055, 1.1594, 1.90246" \
          );
        }
        cell_fall (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.205746, 0.310819, 0.371791, 0.469548, 0.631046, 0.898674, 1.34357", \
            "0.235036, 0.339966, 0.400954, 0.498711, 0.660198, 0.927814, 1.37269", \
            "0.261566, 0.366314, 0.42738, 0.525228, 0.6868, 0.954487, 1.39958", \
            "0.312111, 0.417099, 0.478399, 0.576444, 0.738181, 1.00593, 1.45083", \
            "0.393081, 0.501925, 0.56382, 0.66213, 0.82395, 1.09198, 1.53705", \
            "0.505483, 0.622554, 0.685607, 0.784658, 0.946937, 1.21488, 1.65947", \
            "0.652114, 0.784717, 0.850466, 0.95081, 1.11353, 1.38198, 1.82817" \
          );
        }
        fall_transition (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.058625, 0.163351, 0.238463, 0.36473, 0.578227, 0.935455, 1.53127", \
            "0.0586444, 0.163255, 0.238347, 0.364557, 0.57803, 0.93524, 1.53125", \
            "0.0588519, 0.16339, 0.238374, 0.364598, 0.578015, 0.935297, 1.53123", \
            "0.0601469, 0.163809, 0.238759, 0.364733, 0.578098, 0.935351, 1.53131", \
            "0.068191, 0.168032, 0.241507, 0.366253, 0.578691, 0.935375, 1.53147", \
            "0.0852515, 0.178989, 0.249658, 0.371748, 0.581878, 0.93754, 1.53238", \
            "0.110858, 0.199052, 0.264647, 0.381814, 0.588464, 0.941762, 1.53524" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (zith_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00786092, 0.00882717, 0.00900213, 0.00909573, 0.00913268, 0.00916689, 0.0091368", \
            "0.00737076, 0.00826786, 0.00845988, 0.00858502, 0.00864119, 0.00869376, 0.0089099", \
            "0.00709629, 0.00788307, 0.00808967, 0.00825401, 0.00838837, 0.00851871, 0.00863549", \
            "0.00673661, 0.00746039, 0.00768103, 0.00787929, 0.00802963, 0.0081524, 0.00820007", \
            "0.00660683, 0.00723614, 0.00745743, 0.00765525, 0.00786078, 0.00801812, 0.0081511", \
            "0.00707528, 0.00755681, 0.00775596, 0.00799428, 0.00825856, 0.00834138, 0.0085262", \
            "0.00848514, 0.00877044, 0.00896257, 0.00911233, 0.00933709, 0.00937994, 0.00970517" \
          );
        }
        fall_power (zith_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0163628, 0.0173249, 0.0174766, 0.0175992, 0.0176747, 0.0177399, 0.0177729", \
            "0.0159034, 0.0168165, 0.0169867, 0.0171058, 0.0171876, 0.0172486, 0.0173155", \
            "0.0157025, 0.0165383, 0.0167122, 0.0168592, 0.016964, 0.0170423, 0.0170427", \
            "0.0154802, 0.0162425, 0.0164475, 0.0166195, 0.0167565, 0.0168678, 0.01694", \
            "0.0154605, 0.0161201, 0.0163477, 0.0165626, 0.0167469, 0.0169098, 0.0170215", \
            "0.0159979, 0.0164692, 0.0166766, 0.016901, 0.0171286, 0.0173037, 0.017464", \
            "0.0174087, 0.0176793, 0.0178742, 0.0180912, 0.0183247, 0.0185519, 0.018796" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : "VDD";
        rise_power (zith_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0069066, 0.0077945, 0.00796925, 0.00808964, 0.00817261, 0.00825112, 0.00826858", \
            "0.0066422, 0.00749698, 0.00768144, 0.00781955, 0.00790684, 0.00801559, 0.00825121", \
            "0.00652619, 0.00732311, 0.00752367, 0.00769083, 0.00784086, 0.00799822, 0.00809452", \
            "0.0063363, 0.00707054, 0.00728686, 0.00747551, 0.00762144, 0.00775288, 0.00781894", \
            "0.00625191, 0.00687113, 0.0070921, 0.00729435, 0.00748824, 0.00763911, 0.00777213", \
            "0.00657733, 0.00706318, 0.00726946, 0.00751146, 0.00776075, 0.0078317, 0.00800576", \
            "0.00764482, 0.00800401, 0.00820177, 0.00835974, 0.00857361, 0.00863916, 0.00901518" \
          );
        }
        fall_power (zith_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0161539, 0.0170743, 0.0172479, 0.0174171, 0.0175376, 0.0176506, 0.0177222", \
            "0.0159797, 0.0168918, 0.0170789, 0.0172308, 0.0173535, 0.0174527, 0.0175512", \
            "0.0158962, 0.0167754, 0.0169624, 0.0171313, 0.0172665, 0.0173764, 0.0174056", \
            "0.015744, 0.0165815, 0.0167967, 0.0169801, 0.0171353, 0.0172719, 0.0173732", \
            "0.0156167, 0.0163716, 0.0166072, 0.0168397, 0.0170341, 0.0172135, 0.0173471", \
            "0.0159301, 0.0164692, 0.0166983, 0.0169271, 0.0171513, 0.0173705, 0.0175453", \
            "0.0170726, 0.0173784, 0.017592, 0.0178318, 0.0180736, 0.0183365, 0.018581" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00672189;
      rise_capacitance : 0.00675222;
      rise_capacitance_range (0.00579849, 0.00772447);
      fall_capacitance : 0.00669157;
      fall_capacitance_range (0.00574577, 0.00762111);
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (zith_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00447434, -0.00447476, -0.00447247, -0.00447358, -0.00447763, -0.00447565, -0.0044738" \
          );
        }
        fall_power (zith_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00321548, 0.00321272, 0.00319614, 0.00316973, 0.00313621, 0.00310362, 0.00303152" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00608807;
      rise_capacitance : 0.00605727;
      rise_capacitance_range (0.00582599, 0.00633388);
      fall_capacitance : 0.00611888;
      fall_capacitance_range (0.0059169, 0.00633141);
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (zith_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00368667, -0.0036855, -0.003681, -0.00368144, -0.00368827, -0.00368704, -0.00368865" \
          );
        }
        fall_power (zith_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00397767, 0.00398525, 0.00397983, 0.00397144, 0.00396178, 0.00396123, 0.0039265" \
          );
        }
      }
    }
  }
}
