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
  default_input_pin_cap : 0.00635051;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0.00635051;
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
    area : 18.144;
    cell_footprint : "zith_th22";
    cell_leakage_power : 845.401;
    leakage_power () {
      value : 587.952;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 747.387;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 673.932;
      when : "A&B&Y";
    }
    leakage_power () {
      value : 1091.52;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 734.819;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 1236.79;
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
            "0.179377, 0.29142, 0.361256, 0.474874, 0.663785, 0.977673, 1.50025", \
            "0.207424, 0.31881, 0.388698, 0.502393, 0.691314, 1.00527, 1.52789", \
            "0.237384, 0.348106, 0.418074, 0.531968, 0.721124, 1.03532, 1.55809", \
            "0.297422, 0.407851, 0.477876, 0.591967, 0.781308, 1.09558, 1.618", \
            "0.390544, 0.503606, 0.573944, 0.687996, 0.877486, 1.19179, 1.71475", \
            "0.51945, 0.639425, 0.709422, 0.823697, 1.01384, 1.32885, 1.85148", \
            "0.688285, 0.827252, 0.897481, 1.01101, 1.20019, 1.51524, 2.03997" \
          );
        }
        rise_transition (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0522923, 0.185449, 0.281639, 0.441764, 0.710482, 1.15857, 1.90555", \
            "0.0523154, 0.185357, 0.281513, 0.441623, 0.710382, 1.15844, 1.90552", \
            "0.0525614, 0.185372, 0.281491, 0.441615, 0.710343, 1.15846, 1.90539", \
            "0.0551072, 0.18582, 0.281619, 0.441677, 0.710361, 1.15837, 1.90539", \
            "0.0650199, 0.189059, 0.284042, 0.442901, 0.710409, 1.15869, 1.90557", \
            "0.0861543, 0.197085, 0.288637, 0.446064, 0.71366, 1.16076, 1.90592", \
            "0.11643, 0.216463, 0.299558, 0.451652, 0.717395, 1.16408, 1.91006" \
          );
        }
        cell_fall (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.209153, 0.31519, 0.376112, 0.473691, 0.634949, 0.902323, 1.34698", \
            "0.233907, 0.339334, 0.400253, 0.497814, 0.659001, 0.926313, 1.37088", \
            "0.262104, 0.367057, 0.428044, 0.525708, 0.687003, 0.954365, 1.39915", \
            "0.31995, 0.424958, 0.486084, 0.584008, 0.745481, 1.01297, 1.45753", \
            "0.410746, 0.519996, 0.582221, 0.680331, 0.842002, 1.10959, 1.55448", \
            "0.53208, 0.648454, 0.711044, 0.810192, 0.973373, 1.24235, 1.6869", \
            "0.684283, 0.817594, 0.881947, 0.98114, 1.14322, 1.4122, 1.85953" \
          );
        }
        fall_transition (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0577952, 0.162484, 0.237532, 0.363682, 0.577146, 0.934171, 1.53012", \
            "0.0577319, 0.162382, 0.237361, 0.363478, 0.5769, 0.934018, 1.52982", \
            "0.0580109, 0.162524, 0.23737, 0.363491, 0.576849, 0.934117, 1.52983", \
            "0.0596577, 0.16313, 0.23759, 0.363643, 0.576965, 0.934097, 1.53007", \
            "0.0704796, 0.168928, 0.242111, 0.366102, 0.577702, 0.934332, 1.53024", \
            "0.091145, 0.18011, 0.249602, 0.372302, 0.583809, 0.938423, 1.53166", \
            "0.120415, 0.202212, 0.265664, 0.382067, 0.588217, 0.943621, 1.53801" \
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
            "0.172023, 0.283573, 0.353385, 0.467112, 0.656195, 0.970325, 1.49306", \
            "0.202914, 0.314162, 0.383998, 0.497741, 0.686822, 1.00095, 1.52383", \
            "0.232466, 0.343351, 0.413268, 0.527186, 0.716441, 1.03079, 1.55372", \
            "0.288774, 0.399543, 0.469628, 0.583742, 0.773156, 1.08748, 1.6101", \
            "0.379202, 0.492681, 0.562719, 0.676673, 0.866168, 1.18075, 1.70355", \
            "0.509276, 0.63003, 0.70037, 0.8145, 1.00388, 1.31857, 1.84053", \
            "0.686652, 0.824486, 0.895713, 1.00987, 1.19916, 1.51376, 2.03752" \
          );
        }
        rise_transition (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0522322, 0.185397, 0.28158, 0.441694, 0.710478, 1.15864, 1.90569", \
            "0.0522999, 0.185282, 0.281448, 0.441556, 0.710308, 1.15847, 1.9056", \
            "0.0525246, 0.185376, 0.28149, 0.441528, 0.710279, 1.1584, 1.90547", \
            "0.0545096, 0.185622, 0.281639, 0.441614, 0.710294, 1.1585, 1.90556", \
            "0.0631862, 0.188564, 0.282786, 0.442099, 0.710668, 1.15856, 1.90571", \
            "0.0800676, 0.195902, 0.287474, 0.444544, 0.711884, 1.15973, 1.90587", \
            "0.107844, 0.213386, 0.298509, 0.45077, 0.716042, 1.162, 1.90794" \
          );
        }
        cell_fall (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.204172, 0.309781, 0.370751, 0.468449, 0.629868, 0.897411, 1.34224", \
            "0.233917, 0.339406, 0.4004, 0.49811, 0.659508, 0.927043, 1.37183", \
            "0.260624, 0.365939, 0.427011, 0.524813, 0.686299, 0.953909, 1.39892", \
            "0.311345, 0.416906, 0.478208, 0.576198, 0.737856, 1.00552, 1.45036", \
            "0.392305, 0.502031, 0.563978, 0.662247, 0.823976, 1.0919, 1.5369", \
            "0.504169, 0.622724, 0.685944, 0.785035, 0.947272, 1.21515, 1.65966", \
            "0.649431, 0.784505, 0.850658, 0.951175, 1.11386, 1.38216, 1.82825" \
          );
        }
        fall_transition (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0577275, 0.162432, 0.237432, 0.363577, 0.577005, 0.934273, 1.53004", \
            "0.0577183, 0.162368, 0.237326, 0.363418, 0.576816, 0.93403, 1.53003", \
            "0.0579821, 0.162469, 0.237382, 0.36346, 0.576833, 0.934081, 1.52999", \
            "0.0594097, 0.162889, 0.237762, 0.3636, 0.576894, 0.934153, 1.53013", \
            "0.0676121, 0.167298, 0.240655, 0.365223, 0.577512, 0.934194, 1.53029", \
            "0.0848007, 0.178628, 0.249082, 0.370895, 0.580834, 0.936403, 1.53122", \
            "0.110822, 0.199394, 0.264652, 0.381345, 0.587589, 0.940648, 1.53413" \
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
            "0.0076206, 0.00858806, 0.00877112, 0.00888243, 0.00894044, 0.00899625, 0.00898452", \
            "0.00719842, 0.00810035, 0.00829853, 0.00843684, 0.00851051, 0.008589, 0.0088127", \
            "0.00695912, 0.00775887, 0.0079713, 0.00814601, 0.00829441, 0.00843879, 0.00854477", \
            "0.0066614, 0.0073809, 0.00760273, 0.00780433, 0.00796159, 0.00809408, 0.00815471", \
            "0.00659656, 0.00720374, 0.00742362, 0.00762231, 0.0078273, 0.00798896, 0.00812842", \
            "0.00710929, 0.00756329, 0.00776276, 0.00800011, 0.00825856, 0.00834138, 0.0085262", \
            "0.00849396, 0.00880727, 0.00900145, 0.00915532, 0.00937813, 0.00943718, 0.00979805" \
          );
        }
        fall_power (zith_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0156159, 0.0165526, 0.0167132, 0.0168482, 0.0169368, 0.0170105, 0.0170523", \
            "0.0152194, 0.0161106, 0.0162859, 0.0164148, 0.0165076, 0.0165766, 0.0166424", \
            "0.0150462, 0.0158661, 0.0160426, 0.0161956, 0.016308, 0.0163913, 0.0163978", \
            "0.0148686, 0.0156102, 0.0158127, 0.0159853, 0.0161257, 0.0162416, 0.0163179", \
            "0.0148778, 0.0155253, 0.0157451, 0.0159543, 0.0161347, 0.0162968, 0.0164095", \
            "0.0154511, 0.015906, 0.0161058, 0.0163206, 0.0165388, 0.0167103, 0.0168667", \
            "0.0168692, 0.0171416, 0.0173281, 0.0175362, 0.0177582, 0.0179766, 0.0182121" \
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
            "0.00667071, 0.00756727, 0.00774104, 0.00785787, 0.00793825, 0.0080146, 0.00803314", \
            "0.00640103, 0.00726132, 0.00744406, 0.00757947, 0.00766384, 0.00777043, 0.00799957", \
            "0.00628789, 0.00708865, 0.00728715, 0.00745107, 0.00759678, 0.00774982, 0.0078418", \
            "0.00610493, 0.00683769, 0.00705142, 0.0072364, 0.00737844, 0.00750556, 0.0075673", \
            "0.00602871, 0.00664044, 0.00685849, 0.00705794, 0.00724632, 0.00739287, 0.00752157", \
            "0.00635895, 0.00683216, 0.00703488, 0.00727116, 0.00751235, 0.00758438, 0.00775304", \
            "0.00743525, 0.00777754, 0.00797313, 0.00812862, 0.00833816, 0.00841128, 0.00878514" \
          );
        }
        fall_power (zith_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0158594, 0.0167514, 0.0169179, 0.0170768, 0.0171893, 0.0172992, 0.0173634", \
            "0.0156933, 0.0165734, 0.0167513, 0.016894, 0.017008, 0.0170999, 0.0171907", \
            "0.0156159, 0.0164636, 0.0166407, 0.0167993, 0.0169244, 0.0170255, 0.017051", \
            "0.0154729, 0.0162787, 0.0164826, 0.0166542, 0.0167981, 0.0169244, 0.0170165", \
            "0.015359, 0.0160809, 0.0163045, 0.0165221, 0.0167025, 0.0168682, 0.0169908", \
            "0.0156778, 0.0161823, 0.0163997, 0.016615, 0.016825, 0.0170273, 0.0171876", \
            "0.0168295, 0.0170919, 0.0172931, 0.0175181, 0.0177432, 0.0179856, 0.0182132" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00635051;
      rise_capacitance : 0.006379;
      rise_capacitance_range (0.00552944, 0.00723688);
      fall_capacitance : 0.00632201;
      fall_capacitance_range (0.00544534, 0.00719036);
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (zith_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00394825, -0.00394827, -0.00394532, -0.00394642, -0.00395043, -0.00394828, -0.00394634" \
          );
        }
        fall_power (zith_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00311292, 0.00310267, 0.00308289, 0.00305307, 0.00301822, 0.00298282, 0.00290752" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00610867;
      rise_capacitance : 0.00607612;
      rise_capacitance_range (0.0058532, 0.00634081);
      fall_capacitance : 0.00614123;
      fall_capacitance_range (0.00592753, 0.006358);
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (zith_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00363356, -0.00363207, -0.00362753, -0.003628, -0.00363501, -0.00363397, -0.00363558" \
          );
        }
        fall_power (zith_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00386073, 0.00387199, 0.00387124, 0.00387175, 0.00387403, 0.00387909, 0.00384565" \
          );
        }
      }
    }
  }
}
