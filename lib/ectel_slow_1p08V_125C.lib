library (ectel_slow_1p08V_125C) {
  comment : "ectel TEL cells, characterised with ngspice on the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.002;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_max_transition : 0.75;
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
  operating_conditions (ectel_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ectel_slow_1p08V_125C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.08, 0.12, 0.2, 0.3, 0.5, 0.75");
    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.08, 0.12, 0.2, 0.3, 0.5, 0.75");
    index_2 ("0.0005, 0.002, 0.006, 0.02, 0.06");
  }
  power_lut_template (input_energy_template) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.05, 0.08, 0.12, 0.2, 0.3, 0.5, 0.75");
  }
  cell (ectel_buf_1) {
    area : 54.432;
    cell_leakage_power : 1235.67;
    leakage_power () {
      value : 1216;
      when : "!A & !A_N & !CK";
    }
    leakage_power () {
      value : 1203.4;
      when : "!A & !A_N & CK";
    }
    leakage_power () {
      value : 1240.59;
      when : "!A & A_N & CK";
    }
    leakage_power () {
      value : 1240.59;
      when : "A & !A_N & CK";
    }
    leakage_power () {
      value : 1277.79;
      when : "A & A_N & CK";
    }
    pin (Y) {
      direction : "output";
      function : "(CK & A)";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          values ( \
            "0.0908049, 0.0996626, 0.119531, 0.181767, 0.354868", \
            "0.104484, 0.113324, 0.133198, 0.195435, 0.368565", \
            "0.118801, 0.127633, 0.147455, 0.209709, 0.382867", \
            "0.13826, 0.147064, 0.166828, 0.229093, 0.40235", \
            "0.176337, 0.185151, 0.204897, 0.267185, 0.440583", \
            "0.216742, 0.226169, 0.246629, 0.30911, 0.482483", \
            "0.280165, 0.290756, 0.31247, 0.375963, 0.549573", \
            "0.340848, 0.352965, 0.376483, 0.440874, 0.615019" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0226523, 0.0313635, 0.0544505, 0.139223, 0.385904", \
            "0.0226592, 0.0313642, 0.0544531, 0.139217, 0.385907", \
            "0.0226549, 0.0313648, 0.0544625, 0.139225, 0.385906", \
            "0.0226869, 0.031357, 0.0544627, 0.139225, 0.385907", \
            "0.0237746, 0.0321111, 0.0548185, 0.139256, 0.385906", \
            "0.0272333, 0.035229, 0.0569183, 0.13973, 0.385908", \
            "0.0338466, 0.0411224, 0.0614775, 0.14227, 0.386543", \
            "0.0418817, 0.0488003, 0.0675457, 0.14501, 0.388056" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        cell_fall (delay_template) {
          values ( \
            "0.0820517, 0.0907369, 0.109164, 0.16309, 0.310402", \
            "0.0945062, 0.103128, 0.121485, 0.175489, 0.322836", \
            "0.107646, 0.116202, 0.134521, 0.188588, 0.33602", \
            "0.125305, 0.13382, 0.15213, 0.206254, 0.353787", \
            "0.156883, 0.165945, 0.184664, 0.238884, 0.386476", \
            "0.187455, 0.197438, 0.217419, 0.272686, 0.420058", \
            "0.232507, 0.244233, 0.266566, 0.323631, 0.471598", \
            "0.27195, 0.285637, 0.310929, 0.370647, 0.518699" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0230359, 0.0302157, 0.0486006, 0.114962, 0.310883", \
            "0.0230681, 0.0302382, 0.0486331, 0.11497, 0.310887", \
            "0.0230859, 0.0303014, 0.0486415, 0.114981, 0.310888", \
            "0.0233847, 0.0305267, 0.0488181, 0.115008, 0.310888", \
            "0.0270321, 0.0334297, 0.0504948, 0.115321, 0.310895", \
            "0.0323477, 0.0385017, 0.0546593, 0.117089, 0.310963", \
            "0.0420655, 0.0480251, 0.0628259, 0.121796, 0.31254", \
            "0.0527132, 0.058955, 0.0730095, 0.127628, 0.315051" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          values ( \
            "0.0892812, 0.0981246, 0.117992, 0.180131, 0.353095", \
            "0.10234, 0.111181, 0.130997, 0.193139, 0.366136", \
            "0.116471, 0.125268, 0.145048, 0.207161, 0.380228", \
            "0.135848, 0.144594, 0.164325, 0.226459, 0.399635", \
            "0.173571, 0.182427, 0.202181, 0.264333, 0.437622", \
            "0.213186, 0.222731, 0.24335, 0.305879, 0.479113", \
            "0.276691, 0.287411, 0.309321, 0.373025, 0.546674", \
            "0.340132, 0.352387, 0.376064, 0.440647, 0.615065" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0226502, 0.0313402, 0.0544279, 0.139205, 0.385905", \
            "0.0226836, 0.0313602, 0.0544149, 0.13922, 0.385905", \
            "0.0226236, 0.0313788, 0.0544448, 0.139226, 0.385896", \
            "0.022627, 0.0314359, 0.054501, 0.139231, 0.385901", \
            "0.0241916, 0.0324435, 0.0549678, 0.139276, 0.385906", \
            "0.0279085, 0.0358844, 0.0575278, 0.139939, 0.385902", \
            "0.0346998, 0.041943, 0.0621662, 0.142838, 0.386754", \
            "0.0424231, 0.0493253, 0.0680541, 0.145516, 0.388517" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.00378488, 0.00386878, 0.00399346, 0.00413254, 0.00417842", \
            "0.00376712, 0.00385038, 0.00397246, 0.00411124, 0.00416059", \
            "0.00375628, 0.00383729, 0.00395444, 0.00409226, 0.00414636", \
            "0.00373848, 0.00381301, 0.00392215, 0.00406394, 0.00413267", \
            "0.00370222, 0.00376174, 0.00385563, 0.00400121, 0.00409191", \
            "0.00368751, 0.00373841, 0.00381617, 0.00396138, 0.00406758", \
            "0.00367488, 0.00370677, 0.00376931, 0.00390233, 0.00402733", \
            "0.00368162, 0.00369674, 0.00374051, 0.00385705, 0.00398763" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        fall_power (energy_template) {
          values ( \
            "0.00846831, 0.00855861, 0.00868369, 0.00877843, 0.00880339", \
            "0.00827867, 0.00835904, 0.00847383, 0.00858032, 0.00861287", \
            "0.00818078, 0.00824951, 0.00835451, 0.00847232, 0.00851952", \
            "0.00810897, 0.00816884, 0.00826644, 0.00839459, 0.00846017", \
            "0.00807215, 0.00811737, 0.00820015, 0.00833191, 0.00841866", \
            "0.00811389, 0.00814412, 0.00820984, 0.0083349, 0.00843488", \
            "0.00829825, 0.00830676, 0.00834799, 0.00845396, 0.00856397", \
            "0.00861351, 0.00859863, 0.00861312, 0.00869592, 0.0088055" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "0.000888103, 0.000972698, 0.00109462, 0.00121479, 0.00123521", \
            "0.000652151, 0.000734343, 0.000850502, 0.00096983, 0.000997838", \
            "0.000543439, 0.000621788, 0.000730774, 0.000848192, 0.000884906", \
            "0.000463885, 0.0005338, 0.000633616, 0.000757568, 0.000811095", \
            "0.000406153, 0.000460904, 0.000548164, 0.000674801, 0.000749133", \
            "0.000431346, 0.000479092, 0.000549754, 0.000677501, 0.00076441", \
            "0.000577059, 0.000606488, 0.000663662, 0.000783564, 0.000886112", \
            "0.000840884, 0.000854201, 0.000895358, 0.00100205, 0.00111115" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : "output";
      function : "(CK & A_N)";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          values ( \
            "0.0906819, 0.0995353, 0.11941, 0.181654, 0.354747", \
            "0.104377, 0.113224, 0.133078, 0.195328, 0.36845", \
            "0.118701, 0.127526, 0.147358, 0.209608, 0.382768", \
            "0.138165, 0.146968, 0.166736, 0.229004, 0.402259", \
            "0.176233, 0.185061, 0.204808, 0.267089, 0.440481", \
            "0.216599, 0.226051, 0.246514, 0.308976, 0.482378", \
            "0.280005, 0.290593, 0.312313, 0.375814, 0.549415", \
            "0.340621, 0.352771, 0.37629, 0.44068, 0.614825" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0226701, 0.0313425, 0.054449, 0.139212, 0.385904", \
            "0.0226707, 0.0313575, 0.0544523, 0.13921, 0.385904", \
            "0.0226534, 0.0313681, 0.0544609, 0.139221, 0.385907", \
            "0.0227173, 0.0313175, 0.0544672, 0.139222, 0.385907", \
            "0.023778, 0.0321145, 0.0548149, 0.139257, 0.385907", \
            "0.0272598, 0.0352613, 0.056916, 0.139733, 0.385908", \
            "0.0338586, 0.0411029, 0.061527, 0.142262, 0.386544", \
            "0.0418918, 0.0488174, 0.0675651, 0.145027, 0.388059" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        cell_fall (delay_template) {
          values ( \
            "0.0820091, 0.0906943, 0.109121, 0.163047, 0.310359", \
            "0.0944738, 0.103095, 0.121452, 0.175456, 0.322803", \
            "0.107619, 0.116175, 0.134494, 0.188561, 0.335993", \
            "0.125281, 0.133796, 0.152107, 0.206231, 0.353764", \
            "0.156856, 0.165919, 0.18464, 0.23886, 0.386452", \
            "0.187424, 0.19741, 0.217392, 0.272659, 0.420031", \
            "0.232468, 0.244198, 0.266533, 0.323599, 0.471566", \
            "0.2719, 0.285591, 0.310889, 0.37061, 0.518661" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0230363, 0.030218, 0.0486015, 0.114962, 0.310883", \
            "0.0230715, 0.0302391, 0.0486342, 0.114971, 0.310887", \
            "0.0230868, 0.0303025, 0.0486443, 0.114981, 0.310888", \
            "0.0233892, 0.0305302, 0.0488199, 0.115008, 0.310888", \
            "0.0270397, 0.0334371, 0.0504998, 0.115322, 0.310895", \
            "0.0323583, 0.0385128, 0.0546675, 0.117092, 0.310963", \
            "0.0420822, 0.0480398, 0.0628363, 0.1218, 0.31254", \
            "0.0527383, 0.0589739, 0.0730249, 0.127635, 0.315052" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          values ( \
            "0.0891521, 0.0979974, 0.117857, 0.18, 0.352968", \
            "0.102228, 0.111068, 0.130869, 0.193006, 0.366017", \
            "0.11635, 0.125174, 0.144933, 0.207039, 0.380118", \
            "0.135738, 0.144485, 0.16421, 0.22635, 0.399516", \
            "0.173456, 0.182302, 0.202056, 0.264207, 0.437498", \
            "0.213042, 0.222587, 0.243209, 0.305743, 0.478975", \
            "0.276496, 0.287242, 0.309145, 0.372839, 0.546464", \
            "0.339923, 0.352177, 0.37586, 0.44044, 0.614844" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0226505, 0.0313243, 0.0544281, 0.139204, 0.3859", \
            "0.0226223, 0.0313224, 0.054394, 0.139215, 0.385907", \
            "0.0226561, 0.0312674, 0.0544569, 0.139223, 0.385904", \
            "0.0227011, 0.0314346, 0.054503, 0.139231, 0.385907", \
            "0.0242211, 0.0323649, 0.0549649, 0.139275, 0.385907", \
            "0.0279162, 0.0358893, 0.0575318, 0.139961, 0.385899", \
            "0.0347111, 0.0418828, 0.0621668, 0.14281, 0.386743", \
            "0.0424439, 0.0493166, 0.0680714, 0.145503, 0.388497" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          values ( \
            "0.00378625, 0.00387031, 0.00399499, 0.00413436, 0.00417975", \
            "0.003769, 0.00385212, 0.00397416, 0.0041132, 0.00416197", \
            "0.00375805, 0.00383919, 0.00395598, 0.00409369, 0.00414812", \
            "0.00374073, 0.00381417, 0.00392364, 0.00406572, 0.00413429", \
            "0.00370414, 0.0037635, 0.00385746, 0.00400357, 0.0040943", \
            "0.00368959, 0.00374043, 0.00381814, 0.00396323, 0.00407001", \
            "0.00367729, 0.00370919, 0.00377204, 0.00390463, 0.00402948", \
            "0.003684, 0.00369912, 0.00374288, 0.00385932, 0.00398996" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        fall_power (energy_template) {
          values ( \
            "0.00846831, 0.00855861, 0.00868369, 0.00877843, 0.00880339", \
            "0.00827867, 0.00835904, 0.00847383, 0.00858032, 0.00861287", \
            "0.00818078, 0.00824951, 0.00835451, 0.00847232, 0.00851952", \
            "0.00810897, 0.00816884, 0.00826644, 0.00839459, 0.00846017", \
            "0.00807215, 0.00811737, 0.00820015, 0.00833191, 0.00841866", \
            "0.00811389, 0.00814412, 0.00820984, 0.0083349, 0.00843488", \
            "0.00829825, 0.00830676, 0.00834799, 0.00845396, 0.00856397", \
            "0.00861351, 0.00859863, 0.00861312, 0.00869592, 0.0088055" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "0.000889685, 0.00097337, 0.00109558, 0.00121498, 0.00123505", \
            "0.000652083, 0.000735138, 0.000851119, 0.00096941, 0.000998262", \
            "0.000544181, 0.000622852, 0.000730338, 0.000848359, 0.000887503", \
            "0.000464251, 0.000534167, 0.000633917, 0.000757891, 0.000811139", \
            "0.00040695, 0.000460704, 0.000548166, 0.000675457, 0.000748903", \
            "0.000431695, 0.000479214, 0.000549585, 0.000678963, 0.000766253", \
            "0.000577402, 0.000606294, 0.000664131, 0.000783361, 0.000885508", \
            "0.000840924, 0.000854463, 0.000895256, 0.00100215, 0.00111084" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      capacitance : 0.00408318;
      rise_capacitance : 0.00371374;
      fall_capacitance : 0.00408318;
      max_transition : 0.75;
      internal_power () {
        rise_power (input_energy_template) {
          values ( \
            "-0.00266298, -0.00278351, -0.00284782, -0.00289772, -0.00295241, -0.00298953, -0.00302981, -0.0030583" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00337018;
      rise_capacitance : 0.00337018;
      fall_capacitance : 0.00320265;
      max_transition : 0.75;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.00336525;
      rise_capacitance : 0.00336525;
      fall_capacitance : 0.00320265;
      max_transition : 0.75;
    }
    pin (VPW) {
      direction : "input";
      capacitance : 0.00501952;
    }
  }
  cell (ectel_tapiso_1) {
    area : 58.0608;
    cell_leakage_power : 502.309;
    pin (VPW) {
      direction : "input";
      capacitance : 0.0427933;
    }
  }
}
