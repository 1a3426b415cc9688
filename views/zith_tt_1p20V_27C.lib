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
  default_input_pin_cap : 0.00665798;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0.00665798;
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
    area : 18.144;
    cell_footprint : "zith_th22";
    cell_leakage_power : 187.823;
    leakage_power () {
      value : 204.566;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 192.717;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 108.804;
      when : "A&B&Y";
    }
    leakage_power () {
      value : 230.903;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 190.148;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 199.802;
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
            "0.113026, 0.185262, 0.23014, 0.303048, 0.42418, 0.625455, 0.960963", \
            "0.141138, 0.212574, 0.257519, 0.330604, 0.451979, 0.65347, 0.988795", \
            "0.170175, 0.241236, 0.286246, 0.359402, 0.480782, 0.682216, 1.01725", \
            "0.216849, 0.289073, 0.334087, 0.407281, 0.52888, 0.730616, 1.06585", \
            "0.282308, 0.357106, 0.402166, 0.475644, 0.597785, 0.79936, 1.13506", \
            "0.36946, 0.451746, 0.496469, 0.569692, 0.691273, 0.893041, 1.23073", \
            "0.482376, 0.581271, 0.628, 0.701161, 0.822504, 1.0246, 1.36157" \
          );
        }
        rise_transition (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0339047, 0.120397, 0.182961, 0.287087, 0.461862, 0.753232, 1.23911", \
            "0.0340414, 0.120399, 0.182859, 0.286999, 0.461799, 0.753271, 1.2392", \
            "0.0348392, 0.120576, 0.182899, 0.287052, 0.461806, 0.753141, 1.239", \
            "0.0398562, 0.122465, 0.184049, 0.287439, 0.461719, 0.753286, 1.23916", \
            "0.0510909, 0.125661, 0.186351, 0.289338, 0.463171, 0.754099, 1.23943", \
            "0.0669087, 0.134377, 0.19109, 0.291848, 0.464966, 0.756458, 1.24111", \
            "0.0845816, 0.150313, 0.203483, 0.297648, 0.467434, 0.757756, 1.24286" \
          );
        }
        cell_fall (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.134595, 0.20029, 0.237352, 0.296334, 0.393507, 0.554467, 0.822039", \
            "0.159438, 0.224496, 0.261578, 0.320581, 0.417769, 0.578802, 0.846631", \
            "0.18698, 0.251908, 0.2891, 0.348238, 0.445529, 0.606557, 0.874156", \
            "0.23299, 0.300096, 0.33753, 0.396875, 0.494222, 0.655392, 0.923092", \
            "0.295717, 0.365928, 0.404126, 0.464385, 0.563007, 0.724198, 0.991926", \
            "0.376643, 0.454531, 0.493297, 0.553381, 0.651382, 0.813304, 1.08413", \
            "0.477676, 0.569963, 0.611968, 0.673509, 0.772042, 0.933889, 1.20347" \
          );
        }
        fall_transition (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0368555, 0.100389, 0.145729, 0.22208, 0.351403, 0.56808, 0.929731", \
            "0.036941, 0.100401, 0.145735, 0.222008, 0.351313, 0.568011, 0.929796", \
            "0.0373465, 0.100596, 0.145811, 0.222036, 0.351372, 0.568151, 0.92973", \
            "0.0430707, 0.103751, 0.147636, 0.222731, 0.351642, 0.568224, 0.930126", \
            "0.0522245, 0.108997, 0.152548, 0.227391, 0.355216, 0.570456, 0.930562", \
            "0.0677035, 0.119682, 0.159984, 0.231424, 0.357587, 0.573852, 0.934095", \
            "0.0856174, 0.139364, 0.174695, 0.242532, 0.363764, 0.575786, 0.936106" \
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
            "0.108603, 0.180483, 0.225326, 0.29828, 0.419525, 0.620931, 0.956508", \
            "0.136708, 0.20822, 0.253136, 0.32622, 0.447646, 0.649206, 0.984499", \
            "0.162948, 0.234253, 0.279252, 0.352408, 0.473756, 0.67526, 1.01036", \
            "0.206044, 0.278278, 0.323314, 0.39653, 0.518095, 0.719661, 1.05491", \
            "0.268858, 0.344328, 0.389445, 0.462633, 0.584193, 0.785568, 1.12124", \
            "0.354774, 0.437734, 0.483323, 0.556514, 0.678267, 0.880223, 1.21562", \
            "0.469554, 0.5673, 0.614938, 0.688617, 0.810191, 1.01212, 1.34755" \
          );
        }
        rise_transition (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0338697, 0.120367, 0.182905, 0.287029, 0.461801, 0.753296, 1.23905", \
            "0.0340053, 0.120318, 0.182885, 0.286956, 0.46175, 0.753248, 1.23916", \
            "0.0346894, 0.120538, 0.182987, 0.28698, 0.461669, 0.753246, 1.23903", \
            "0.0389726, 0.121771, 0.18359, 0.287248, 0.461952, 0.753388, 1.23903", \
            "0.0483897, 0.125021, 0.185635, 0.288801, 0.462752, 0.753916, 1.23913", \
            "0.0614253, 0.133327, 0.190466, 0.290864, 0.4646, 0.755342, 1.24007", \
            "0.0801, 0.150608, 0.200688, 0.297525, 0.468016, 0.756367, 1.2416" \
          );
        }
        cell_fall (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13199, 0.197385, 0.234455, 0.293483, 0.39073, 0.551763, 0.819442", \
            "0.157692, 0.22291, 0.260026, 0.319114, 0.416405, 0.577566, 0.84549", \
            "0.180953, 0.246226, 0.283444, 0.342625, 0.439991, 0.601119, 0.868831", \
            "0.219538, 0.286649, 0.324178, 0.383526, 0.481017, 0.642225, 0.910019", \
            "0.274136, 0.345553, 0.383871, 0.443761, 0.541635, 0.702761, 0.970565", \
            "0.347422, 0.42648, 0.466153, 0.526975, 0.625142, 0.787109, 1.05598", \
            "0.440492, 0.531941, 0.575153, 0.638202, 0.7372, 0.899016, 1.1672" \
          );
        }
        fall_transition (zith_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0368106, 0.10034, 0.145687, 0.22197, 0.351301, 0.568058, 0.929887", \
            "0.0369438, 0.100395, 0.145696, 0.221995, 0.351316, 0.567963, 0.929806", \
            "0.0376197, 0.100733, 0.145886, 0.222081, 0.351371, 0.5681, 0.929868", \
            "0.0415355, 0.103142, 0.147471, 0.222812, 0.35162, 0.568303, 0.930018", \
            "0.0496934, 0.108783, 0.151345, 0.225879, 0.353679, 0.568922, 0.93019", \
            "0.0634561, 0.118527, 0.160005, 0.230554, 0.357313, 0.571073, 0.932862", \
            "0.081585, 0.136626, 0.174578, 0.242233, 0.362927, 0.575788, 0.934049" \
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
            "0.00929475, 0.0105785, 0.0108282, 0.0109797, 0.0110653, 0.0110444, 0.0116831", \
            "0.00858825, 0.00968434, 0.0099721, 0.01021, 0.0104005, 0.0106387, 0.0105166", \
            "0.00823125, 0.00921584, 0.00951536, 0.00977389, 0.00998165, 0.0101407, 0.0101758", \
            "0.00806466, 0.00888868, 0.00918665, 0.00947529, 0.00972001, 0.00993548, 0.010057", \
            "0.00871431, 0.00927668, 0.00951801, 0.0097085, 0.0100091, 0.010251, 0.0104613", \
            "0.0104517, 0.0106532, 0.0108603, 0.0109448, 0.011113, 0.01162, 0.0118963", \
            "0.0144989, 0.0144117, 0.0146816, 0.0149579, 0.0153727, 0.0157825, 0.0159088" \
          );
        }
        fall_power (zith_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0197119, 0.0209416, 0.0211569, 0.0213328, 0.0214453, 0.0215237, 0.0216033", \
            "0.019124, 0.0202118, 0.0204523, 0.0206352, 0.020769, 0.0208455, 0.0208385", \
            "0.0189351, 0.0199245, 0.0201749, 0.0203977, 0.0205596, 0.0206542, 0.0207296", \
            "0.0190229, 0.0198214, 0.0200983, 0.0203545, 0.0205772, 0.0207672, 0.020893", \
            "0.0195345, 0.0202739, 0.0205335, 0.0208065, 0.0210586, 0.0212875, 0.0214469", \
            "0.0213873, 0.0218293, 0.0220746, 0.0223142, 0.0225926, 0.0228504, 0.0230729", \
            "0.0254442, 0.0253489, 0.0255753, 0.0258277, 0.026111, 0.0263563, 0.0265915" \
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
            "0.0080232, 0.00921168, 0.00944461, 0.0096051, 0.0097177, 0.00974717, 0.0103871", \
            "0.00762943, 0.00871811, 0.00898835, 0.00921508, 0.00940808, 0.00962955, 0.00952186", \
            "0.00742729, 0.00842985, 0.00871209, 0.0089501, 0.00913926, 0.00928873, 0.00933944", \
            "0.00726994, 0.00814265, 0.00844193, 0.00871294, 0.00893762, 0.00913629, 0.00924341", \
            "0.00768679, 0.00840237, 0.00865305, 0.00882362, 0.00911395, 0.00933181, 0.00952773", \
            "0.00924112, 0.00949889, 0.00974142, 0.00985571, 0.010111, 0.0104465, 0.0107084", \
            "0.0127374, 0.0127329, 0.0130452, 0.0133338, 0.0136519, 0.0140281, 0.0140045" \
          );
        }
        fall_power (zith_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0201224, 0.0212916, 0.0215141, 0.0217144, 0.0218558, 0.0219627, 0.0220678", \
            "0.0198873, 0.0209943, 0.0212339, 0.0214254, 0.0215758, 0.0216683, 0.0216895", \
            "0.0197436, 0.0207988, 0.0210477, 0.0212689, 0.0214363, 0.0215477, 0.0216419", \
            "0.0196605, 0.0205872, 0.0208736, 0.0211252, 0.0213447, 0.0215369, 0.0216725", \
            "0.0200724, 0.0207457, 0.0210211, 0.0213044, 0.0215587, 0.0217819, 0.0219483", \
            "0.0213634, 0.021919, 0.022203, 0.0224925, 0.0227934, 0.0229992, 0.0232229", \
            "0.0247419, 0.0249501, 0.0251832, 0.0254679, 0.0257877, 0.0260794, 0.0263998" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00665798;
      rise_capacitance : 0.00669132;
      rise_capacitance_range (0.00581075, 0.00759384);
      fall_capacitance : 0.00662464;
      fall_capacitance_range (0.00561923, 0.00754471);
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (zith_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00517446, -0.00517498, -0.00517178, -0.00517309, -0.00517797, -0.00517614, -0.00517517" \
          );
        }
        fall_power (zith_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00390581, 0.00389395, 0.00384674, 0.00379723, 0.00375685, 0.00367113, 0.0034052" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00644884;
      rise_capacitance : 0.00641703;
      rise_capacitance_range (0.00619861, 0.00668124);
      fall_capacitance : 0.00648064;
      fall_capacitance_range (0.0062229, 0.00669662);
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (zith_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00476459, -0.00476281, -0.00475753, -0.00475802, -0.00476608, -0.00476444, -0.00476701" \
          );
        }
        fall_power (zith_passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00501773, 0.00503334, 0.00502172, 0.0050175, 0.00502723, 0.00499745, 0.00478835" \
          );
        }
      }
    }
  }
}
