library (ectel_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (ectel_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ectel_typ_1p20V_25C;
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
    cell_leakage_power : 1425.16;
    leakage_power () {
      value : 233.793;
      when : "!A & !A_N & !CK";
    }
    leakage_power () {
      value : 3143.88;
      when : "!A & !A_N & CK";
    }
    leakage_power () {
      value : 1723;
      when : "!A & A_N & CK";
    }
    leakage_power () {
      value : 1723.01;
      when : "A & !A_N & CK";
    }
    leakage_power () {
      value : 302.138;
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
            "0.0584636, 0.0641503, 0.0769087, 0.116737, 0.227227", \
            "0.0721758, 0.0778565, 0.0905756, 0.130388, 0.240916", \
            "0.0862887, 0.0919341, 0.1046, 0.144429, 0.255032", \
            "0.104284, 0.109972, 0.122654, 0.16248, 0.273165", \
            "0.133325, 0.139497, 0.152751, 0.192895, 0.303553", \
            "0.161446, 0.168207, 0.182067, 0.222602, 0.33346", \
            "0.20255, 0.210499, 0.225809, 0.267044, 0.378148", \
            "0.237669, 0.246952, 0.264245, 0.306804, 0.417577" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.014242, 0.019863, 0.0349303, 0.089709, 0.249269", \
            "0.014267, 0.0198404, 0.0349216, 0.0897146, 0.249269", \
            "0.0143156, 0.0199097, 0.0349673, 0.0897152, 0.249269", \
            "0.0150754, 0.0204669, 0.0351996, 0.089742, 0.249268", \
            "0.0178335, 0.0229245, 0.0369943, 0.09034, 0.24927", \
            "0.0211633, 0.0260527, 0.0393159, 0.0915974, 0.249701", \
            "0.0273767, 0.0321023, 0.0442049, 0.0936918, 0.250871", \
            "0.0343227, 0.0393282, 0.0506807, 0.0967763, 0.251968" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        cell_fall (delay_template) {
          values ( \
            "0.0540701, 0.0595219, 0.0709352, 0.103586, 0.191762", \
            "0.0662267, 0.0716065, 0.0829655, 0.115682, 0.203936", \
            "0.0785721, 0.0839352, 0.0952857, 0.128067, 0.216383", \
            "0.0928534, 0.0985808, 0.110224, 0.143099, 0.231433", \
            "0.114102, 0.120535, 0.133231, 0.1671, 0.25538", \
            "0.133212, 0.140486, 0.154351, 0.189171, 0.277942", \
            "0.158586, 0.16723, 0.183302, 0.22036, 0.309242", \
            "0.177721, 0.187578, 0.205961, 0.246058, 0.335269" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0143485, 0.0187051, 0.0299954, 0.0697267, 0.187567", \
            "0.0143589, 0.0187687, 0.0300468, 0.0697432, 0.187571", \
            "0.0147069, 0.0190379, 0.0302118, 0.0697826, 0.187573", \
            "0.0168864, 0.0208451, 0.0312607, 0.070024, 0.18758", \
            "0.0209884, 0.0248984, 0.0348178, 0.0718037, 0.18776", \
            "0.0257018, 0.0294856, 0.0388546, 0.0742643, 0.188766", \
            "0.0334588, 0.0377098, 0.0465821, 0.0790561, 0.190842", \
            "0.0413367, 0.0459317, 0.0553034, 0.0853106, 0.192886" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          values ( \
            "0.0572709, 0.0629573, 0.0756943, 0.115426, 0.225841", \
            "0.0707148, 0.0763822, 0.0890572, 0.128783, 0.239241", \
            "0.0847853, 0.0904006, 0.103036, 0.142774, 0.253312", \
            "0.102517, 0.108247, 0.12093, 0.160676, 0.271265", \
            "0.131087, 0.137334, 0.150677, 0.190898, 0.301453", \
            "0.15962, 0.166473, 0.180444, 0.221082, 0.331963", \
            "0.204541, 0.212498, 0.227829, 0.269123, 0.380385", \
            "0.249217, 0.258325, 0.275341, 0.317777, 0.428743" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0141912, 0.0198697, 0.0349165, 0.0897146, 0.249269", \
            "0.0141974, 0.0198767, 0.0349443, 0.0897139, 0.249268", \
            "0.0142877, 0.0199594, 0.0349861, 0.0897026, 0.249269", \
            "0.0154142, 0.0207303, 0.0353208, 0.0897555, 0.249269", \
            "0.0182667, 0.023346, 0.0373507, 0.0905091, 0.249273", \
            "0.0215105, 0.0264591, 0.0396604, 0.0919258, 0.249833", \
            "0.0273565, 0.0320274, 0.044281, 0.0938878, 0.251159", \
            "0.0332592, 0.0382099, 0.0497512, 0.096481, 0.252209" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          values ( \
            "0.00461906, 0.00472582, 0.0048856, 0.00507888, 0.00514658", \
            "0.0045936, 0.00469524, 0.00484523, 0.00503507, 0.00511312", \
            "0.00456397, 0.00465363, 0.00478975, 0.00498651, 0.00508673", \
            "0.0045327, 0.00460512, 0.00472212, 0.00492077, 0.00504388", \
            "0.00451956, 0.00457658, 0.00466706, 0.00485581, 0.0050038", \
            "0.0045215, 0.00456155, 0.00464255, 0.00480321, 0.00496503", \
            "0.0045585, 0.00456944, 0.00460883, 0.00474267, 0.00490761", \
            "0.00463493, 0.00460627, 0.0046041, 0.00469413, 0.00485495" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        fall_power (energy_template) {
          values ( \
            "0.0104085, 0.0105217, 0.0106838, 0.0108146, 0.0108517", \
            "0.0101731, 0.0102606, 0.0104025, 0.0105548, 0.0106198", \
            "0.0100888, 0.0101611, 0.0102875, 0.0104551, 0.0105452", \
            "0.0100824, 0.0101375, 0.0102468, 0.0104181, 0.0105299", \
            "0.0102149, 0.0102456, 0.010326, 0.0104805, 0.0106109", \
            "0.0104869, 0.0104903, 0.0105426, 0.0106757, 0.0108149", \
            "0.0111754, 0.0111297, 0.011132, 0.0112235, 0.0113607", \
            "0.0121496, 0.0120483, 0.0119943, 0.012039, 0.012162" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "0.000771093, 0.000878057, 0.00103049, 0.00119538, 0.00123517", \
            "0.000486972, 0.000586105, 0.000722783, 0.000885659, 0.000941808", \
            "0.00037924, 0.000464113, 0.000588379, 0.000758153, 0.0008372", \
            "0.00034207, 0.000409162, 0.000516347, 0.00068935, 0.0007869", \
            "0.000428721, 0.000480279, 0.000564216, 0.000728677, 0.000848488", \
            "0.0006374, 0.000673875, 0.00074951, 0.000889109, 0.00102095", \
            "0.00119129, 0.00120124, 0.00123971, 0.0013615, 0.00149704", \
            "0.00199908, 0.00197631, 0.00197976, 0.00206883, 0.00220604" \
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
            "0.0583895, 0.0640804, 0.076835, 0.116663, 0.227164", \
            "0.0721137, 0.0777994, 0.0905173, 0.130323, 0.240856", \
            "0.0862325, 0.0918654, 0.104541, 0.144366, 0.254971", \
            "0.104219, 0.109911, 0.122597, 0.162429, 0.273104", \
            "0.133242, 0.139427, 0.152669, 0.192802, 0.303473", \
            "0.161347, 0.168113, 0.18197, 0.222497, 0.333362", \
            "0.202426, 0.210379, 0.225673, 0.266899, 0.378012", \
            "0.23747, 0.246764, 0.264068, 0.306637, 0.417404" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0142509, 0.0198899, 0.0349132, 0.0897126, 0.249268", \
            "0.0142621, 0.0198902, 0.0348823, 0.0897135, 0.249269", \
            "0.0143151, 0.0199394, 0.0349661, 0.0896793, 0.249269", \
            "0.0150543, 0.0204494, 0.0351847, 0.0897347, 0.249266", \
            "0.0178437, 0.0229303, 0.0369987, 0.0903417, 0.24927", \
            "0.0211566, 0.0260619, 0.0393308, 0.0916028, 0.2497", \
            "0.0273978, 0.0321243, 0.0442199, 0.0936921, 0.250877", \
            "0.0343663, 0.0393104, 0.0507309, 0.0967906, 0.251971" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        cell_fall (delay_template) {
          values ( \
            "0.0540461, 0.0594978, 0.0709108, 0.103562, 0.191738", \
            "0.0662099, 0.0715897, 0.0829487, 0.115665, 0.20392", \
            "0.0785569, 0.0839203, 0.095271, 0.128052, 0.216368", \
            "0.0928365, 0.0985644, 0.110209, 0.143084, 0.231418", \
            "0.114082, 0.120516, 0.133213, 0.167082, 0.255363", \
            "0.133189, 0.140464, 0.154331, 0.189151, 0.277922", \
            "0.158554, 0.1672, 0.183275, 0.220336, 0.309217", \
            "0.177679, 0.187538, 0.205926, 0.246027, 0.335239" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0143493, 0.018705, 0.0299963, 0.0697273, 0.187566", \
            "0.014361, 0.0187707, 0.0300478, 0.0697434, 0.187571", \
            "0.0147108, 0.0190406, 0.0302135, 0.0697828, 0.187573", \
            "0.016892, 0.0208497, 0.0312632, 0.0700247, 0.18758", \
            "0.0209963, 0.0249039, 0.0348227, 0.0718049, 0.18776", \
            "0.0257129, 0.0294957, 0.0388614, 0.0742676, 0.188767", \
            "0.033471, 0.0377214, 0.0465901, 0.0790605, 0.190842", \
            "0.0413478, 0.0459417, 0.0553178, 0.0853211, 0.192887" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          values ( \
            "0.0571952, 0.0628889, 0.0756119, 0.115349, 0.225765", \
            "0.0706455, 0.0763067, 0.0889833, 0.128708, 0.239166", \
            "0.084715, 0.0903342, 0.102961, 0.142702, 0.253242", \
            "0.10244, 0.108171, 0.120856, 0.160597, 0.271196", \
            "0.130992, 0.137247, 0.150591, 0.190802, 0.301356", \
            "0.159513, 0.166367, 0.180338, 0.220968, 0.331855", \
            "0.204412, 0.212366, 0.227701, 0.269, 0.380232", \
            "0.249076, 0.258177, 0.275205, 0.317636, 0.428601" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0142534, 0.0198249, 0.0349157, 0.0897147, 0.249268", \
            "0.01424, 0.0198781, 0.0349248, 0.0897137, 0.249268", \
            "0.0143326, 0.0199444, 0.0349776, 0.0896918, 0.249266", \
            "0.0154305, 0.020737, 0.0352047, 0.0897177, 0.249267", \
            "0.01832, 0.023405, 0.0373582, 0.0905155, 0.249272", \
            "0.021514, 0.026511, 0.0397563, 0.0919045, 0.249827", \
            "0.0273598, 0.0321004, 0.0442862, 0.0938714, 0.251152", \
            "0.0332671, 0.0383062, 0.0497729, 0.0965108, 0.252198" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_template) {
          values ( \
            "0.00462184, 0.00472861, 0.00488871, 0.00508141, 0.00514788", \
            "0.00459578, 0.00469828, 0.00484681, 0.00503765, 0.00511588", \
            "0.00456635, 0.00465638, 0.00479168, 0.00498874, 0.00508919", \
            "0.00453548, 0.00460791, 0.00472433, 0.00492455, 0.00504649", \
            "0.00452242, 0.00457948, 0.00466932, 0.00485824, 0.00500656", \
            "0.00452455, 0.00456492, 0.00464547, 0.00480541, 0.00496745", \
            "0.00456189, 0.00457337, 0.00461305, 0.00474561, 0.0049106", \
            "0.00463867, 0.00460997, 0.00460747, 0.00469724, 0.004858" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        fall_power (energy_template) {
          values ( \
            "0.0104085, 0.0105217, 0.0106838, 0.0108146, 0.0108517", \
            "0.0101731, 0.0102606, 0.0104025, 0.0105548, 0.0106198", \
            "0.0100888, 0.0101611, 0.0102875, 0.0104551, 0.0105452", \
            "0.0100824, 0.0101375, 0.0102468, 0.0104181, 0.0105299", \
            "0.0102149, 0.0102456, 0.010326, 0.0104805, 0.0106109", \
            "0.0104869, 0.0104903, 0.0105426, 0.0106757, 0.0108149", \
            "0.0111754, 0.0111297, 0.011132, 0.0112235, 0.0113607", \
            "0.0121496, 0.0120483, 0.0119943, 0.012039, 0.012162" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_template) {
          values ( \
            "0.000772757, 0.000878719, 0.00103347, 0.00119678, 0.00123627", \
            "0.000488154, 0.00058638, 0.000724647, 0.000886017, 0.000942497", \
            "0.000379882, 0.000464823, 0.000588705, 0.000758823, 0.000838476", \
            "0.000342409, 0.000410173, 0.000516488, 0.000690626, 0.000790039", \
            "0.000429242, 0.000481745, 0.000564666, 0.000729285, 0.000848899", \
            "0.000637743, 0.000673891, 0.000748591, 0.00088971, 0.00102151", \
            "0.00119206, 0.00120147, 0.00124028, 0.00136139, 0.00149817", \
            "0.00200013, 0.00197683, 0.00198068, 0.00206926, 0.00220712" \
          );
        }
      }
    }
    pin (CK) {
      direction : "input";
      capacitance : 0.00421149;
      rise_capacitance : 0.00383639;
      fall_capacitance : 0.00421149;
      max_transition : 0.75;
      internal_power () {
        rise_power (input_energy_template) {
          values ( \
            "-0.00348064, -0.00365206, -0.0037296, -0.00378664, -0.00384763, -0.00388867, -0.00393524, -0.003969" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00348737;
      rise_capacitance : 0.00348737;
      fall_capacitance : 0.00332726;
      max_transition : 0.75;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.00348368;
      rise_capacitance : 0.00348368;
      fall_capacitance : 0.00332734;
      max_transition : 0.75;
    }
    pin (VPW) {
      direction : "input";
      capacitance : 0.00452716;
    }
  }
  cell (ectel_tapiso_1) {
    area : 58.0608;
    cell_leakage_power : 2134.65;
    pin (VPW) {
      direction : "input";
      capacitance : 0.0453222;
    }
  }
}
