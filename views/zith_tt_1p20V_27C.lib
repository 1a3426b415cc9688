library (zith_tt_1p20V_27C) {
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
  default_input_pin_cap : 0.00702807;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0.00702807;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_fanout_load : 1;
  in_place_swap_mode : match_footprint;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (zith_tt_1p20V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : zith_tt_1p20V_27C;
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
    cell_leakage_power : 187.752;
    leakage_power () {
      value : 204.135;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 192.715;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 108.801;
      when : "A&B&Y";
    }
    leakage_power () {
      value : 230.916;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 190.142;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 199.806;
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
            "0.117502, 0.189218, 0.23382, 0.306281, 0.426709, 0.626859, 0.960464", \
            "0.144915, 0.215792, 0.260478, 0.333121, 0.453811, 0.654225, 0.987817", \
            "0.17376, 0.244301, 0.289092, 0.361856, 0.482568, 0.682916, 1.01613", \
            "0.22079, 0.292547, 0.337271, 0.410134, 0.531112, 0.731813, 1.06527", \
            "0.286982, 0.360999, 0.405779, 0.479133, 0.600695, 0.801185, 1.13513", \
            "0.374947, 0.456146, 0.500823, 0.573608, 0.694633, 0.895388, 1.23166", \
            "0.489658, 0.586601, 0.632877, 0.705778, 0.826633, 1.02783, 1.36328" \
          );
        }
        rise_transition (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0347154, 0.120797, 0.183027, 0.286585, 0.460397, 0.750231, 1.23355", \
            "0.0348775, 0.12077, 0.182974, 0.286561, 0.460396, 0.750323, 1.23365", \
            "0.0356567, 0.120931, 0.183052, 0.286557, 0.460408, 0.750189, 1.23342", \
            "0.0411115, 0.122858, 0.184142, 0.28689, 0.460336, 0.750325, 1.23353", \
            "0.0512625, 0.125851, 0.186302, 0.288778, 0.461961, 0.751165, 1.23382", \
            "0.0665736, 0.134736, 0.191037, 0.291496, 0.463486, 0.753649, 1.23557", \
            "0.0843339, 0.150087, 0.203554, 0.296866, 0.465887, 0.754938, 1.23742" \
          );
        }
        cell_fall (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.138926, 0.204392, 0.24141, 0.300353, 0.397512, 0.558485, 0.826074", \
            "0.163055, 0.227781, 0.264822, 0.32381, 0.421, 0.582037, 0.84989", \
            "0.190496, 0.255065, 0.292215, 0.351358, 0.448666, 0.609713, 0.877333", \
            "0.236782, 0.303628, 0.341024, 0.400383, 0.497766, 0.658937, 0.926656", \
            "0.300036, 0.369629, 0.407819, 0.468217, 0.567042, 0.728248, 0.995967", \
            "0.381655, 0.458546, 0.497215, 0.557359, 0.655448, 0.817526, 1.08853", \
            "0.483438, 0.574447, 0.616102, 0.677591, 0.776152, 0.938158, 1.20796" \
          );
        }
        fall_transition (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0374567, 0.100957, 0.146357, 0.222711, 0.352135, 0.568813, 0.930495", \
            "0.0375681, 0.101029, 0.146334, 0.222644, 0.351964, 0.568789, 0.930469", \
            "0.0381199, 0.101282, 0.146491, 0.222637, 0.352013, 0.568847, 0.93054", \
            "0.0439646, 0.104493, 0.148361, 0.223538, 0.3522, 0.568822, 0.930789", \
            "0.05279, 0.109469, 0.152988, 0.228437, 0.35621, 0.571226, 0.931271", \
            "0.0678057, 0.120415, 0.160227, 0.231951, 0.358425, 0.574906, 0.935065", \
            "0.0853237, 0.139219, 0.175329, 0.242835, 0.364079, 0.576329, 0.937197" \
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
            "0.110197, 0.181538, 0.226156, 0.29875, 0.419383, 0.619747, 0.953546", \
            "0.138105, 0.209053, 0.253752, 0.326475, 0.447286, 0.64781, 0.981342", \
            "0.164292, 0.2351, 0.279867, 0.352665, 0.473405, 0.673856, 1.0072", \
            "0.207639, 0.279248, 0.324075, 0.396922, 0.517868, 0.718391, 1.05187", \
            "0.271073, 0.345637, 0.390554, 0.463378, 0.584341, 0.78466, 1.11861", \
            "0.35799, 0.439607, 0.484941, 0.557815, 0.678955, 0.879851, 1.21352", \
            "0.473792, 0.569958, 0.617222, 0.690553, 0.811557, 1.01248, 1.34621" \
          );
        }
        rise_transition (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0346877, 0.120774, 0.182988, 0.286562, 0.460374, 0.750338, 1.2335", \
            "0.0348098, 0.120768, 0.182974, 0.286486, 0.460331, 0.750276, 1.23359", \
            "0.0356582, 0.120907, 0.183062, 0.286502, 0.460289, 0.75031, 1.23357", \
            "0.0395799, 0.122061, 0.183606, 0.286764, 0.460539, 0.750402, 1.23361", \
            "0.0485697, 0.12519, 0.185737, 0.288318, 0.461348, 0.750935, 1.23358", \
            "0.0610745, 0.132987, 0.190457, 0.290262, 0.463207, 0.752372, 1.2347", \
            "0.0806239, 0.149895, 0.200326, 0.296818, 0.466486, 0.753484, 1.23598" \
          );
        }
        cell_fall (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.133249, 0.198375, 0.235452, 0.294518, 0.391821, 0.552914, 0.820634", \
            "0.158659, 0.223585, 0.260702, 0.319815, 0.417158, 0.578365, 0.846341", \
            "0.181846, 0.246828, 0.284046, 0.343258, 0.440672, 0.601847, 0.869608", \
            "0.220492, 0.287184, 0.3247, 0.38408, 0.481633, 0.6429, 0.910741", \
            "0.275458, 0.346203, 0.38446, 0.444335, 0.542247, 0.703455, 0.971328", \
            "0.349379, 0.427476, 0.466999, 0.527767, 0.625982, 0.787987, 1.05694", \
            "0.443188, 0.533408, 0.576277, 0.63913, 0.738119, 0.899988, 1.16824" \
          );
        }
        fall_transition (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0374224, 0.10094, 0.146307, 0.222679, 0.352008, 0.56881, 0.930585", \
            "0.0375632, 0.100944, 0.14633, 0.222667, 0.352011, 0.568697, 0.930519", \
            "0.0382014, 0.101286, 0.14647, 0.222746, 0.352077, 0.568815, 0.930531", \
            "0.0423533, 0.103621, 0.148018, 0.223451, 0.352331, 0.56901, 0.930714", \
            "0.0498455, 0.109167, 0.151703, 0.226422, 0.354276, 0.569642, 0.930828", \
            "0.0636436, 0.118508, 0.16015, 0.230935, 0.35787, 0.571676, 0.933478", \
            "0.0821065, 0.136313, 0.174441, 0.242121, 0.363397, 0.57638, 0.934717" \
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
            "0.00958157, 0.0108638, 0.0111036, 0.0112353, 0.0112921, 0.0112424, 0.0118523", \
            "0.00877895, 0.00986086, 0.0101391, 0.0103618, 0.0105289, 0.0107791, 0.010645", \
            "0.00836652, 0.00934208, 0.00963992, 0.00989341, 0.0100909, 0.0102415, 0.0102418", \
            "0.00814497, 0.0089548, 0.00925349, 0.00954345, 0.00978481, 0.00999428, 0.010105", \
            "0.0086822, 0.00928208, 0.00952569, 0.00972914, 0.0100319, 0.010275, 0.0104817", \
            "0.0103195, 0.0106269, 0.0108267, 0.0109139, 0.0110698, 0.0116068, 0.0118807", \
            "0.0143241, 0.0143754, 0.0146307, 0.0149069, 0.0153535, 0.0157957, 0.0159772" \
          );
        }
        fall_power (zith_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0206119, 0.0218741, 0.0220796, 0.0222425, 0.0223407, 0.0224099, 0.0224956", \
            "0.0199414, 0.021048, 0.0212851, 0.0214588, 0.021583, 0.0216575, 0.0216248", \
            "0.0197113, 0.0207147, 0.0209658, 0.0211861, 0.0213418, 0.021428, 0.0214977", \
            "0.0197138, 0.0205684, 0.0208513, 0.021113, 0.0213375, 0.0215266, 0.0216507", \
            "0.0201929, 0.0209799, 0.0212477, 0.0215325, 0.0217914, 0.0220258, 0.0221866", \
            "0.0220223, 0.0225089, 0.0227598, 0.0230108, 0.0233015, 0.0235678, 0.0237954", \
            "0.0259852, 0.0260062, 0.0262395, 0.0264984, 0.0267913, 0.0270415, 0.0272718" \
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
            "0.00833213, 0.00951276, 0.00974785, 0.00991134, 0.0100285, 0.0100556, 0.0107075", \
            "0.00794221, 0.00902735, 0.00930035, 0.00953128, 0.00972848, 0.00995955, 0.00985306", \
            "0.0077324, 0.00873909, 0.00902493, 0.00926762, 0.00946206, 0.00961633, 0.00967065", \
            "0.00757028, 0.00844841, 0.00875105, 0.00902758, 0.00925802, 0.00946269, 0.00957461", \
            "0.00800064, 0.00870921, 0.00896385, 0.00913514, 0.00943315, 0.00965701, 0.00986013", \
            "0.00954843, 0.00979493, 0.0100353, 0.0101444, 0.0103942, 0.0107645, 0.0110312", \
            "0.0130145, 0.0130281, 0.0133417, 0.0136364, 0.0139723, 0.0143581, 0.0143729" \
          );
        }
        fall_power (zith_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0204904, 0.021698, 0.0219316, 0.0221411, 0.0222919, 0.0224067, 0.0225227", \
            "0.0202414, 0.0213874, 0.02164, 0.0218439, 0.0220068, 0.0221087, 0.0221363", \
            "0.0200879, 0.021183, 0.0214454, 0.0216806, 0.0218615, 0.0219844, 0.0220904", \
            "0.0200016, 0.0209605, 0.0212621, 0.0215308, 0.0217672, 0.0219749, 0.022124", \
            "0.0203927, 0.0211117, 0.0214021, 0.0217024, 0.021975, 0.0222166, 0.0224011", \
            "0.0216846, 0.0222831, 0.0225818, 0.0228915, 0.0232133, 0.0234322, 0.0236747", \
            "0.0250934, 0.0252939, 0.0255418, 0.0258443, 0.0261835, 0.0264961, 0.0268388" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00702807;
      rise_capacitance : 0.00706307;
      rise_capacitance_range (0.00608035, 0.00807968);
      fall_capacitance : 0.00699308;
      fall_capacitance_range (0.00591311, 0.00796843);
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (zith_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00581165, -0.00581289, -0.00581017, -0.00581134, -0.00581616, -0.00581483, -0.00581388" \
          );
        }
        fall_power (zith_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00406392, 0.00405981, 0.00401667, 0.00396728, 0.00393105, 0.00384797, 0.00358685" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00642726;
      rise_capacitance : 0.00639777;
      rise_capacitance_range (0.00617116, 0.00667413);
      fall_capacitance : 0.00645675;
      fall_capacitance_range (0.0062024, 0.00666762);
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (zith_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00482987, -0.00482824, -0.00482317, -0.00482356, -0.00483143, -0.00482994, -0.00483215" \
          );
        }
        fall_power (zith_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00516116, 0.00517052, 0.00514885, 0.00512569, 0.00512657, 0.00509477, 0.00488781" \
          );
        }
      }
    }
  }
}
