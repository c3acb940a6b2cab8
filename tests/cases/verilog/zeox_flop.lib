/* Small hand-made library with the flip-flop, for the Verilog writer's tests */
library (zeox_flop) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
    index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.2, 2");
    index_2 ("0.02, 0.2, 2");
  }
  lu_table_template (pulse_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.2, 2");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
    index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1");
  }
  power_lut_template (passive_7) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
  }
  cell (hv_dfrbp_1) {
    area : 91.9296;
    cell_leakage_power : 0.84465;
    leakage_power () {
      value : 0.8124;
      when : "!D&!CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 0.9317;
      when : "!D&!CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 0.7762;
      when : "!D&CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 1.0453;
      when : "!D&CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 0.8891;
      when : "D&!CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 0.9035;
      when : "D&!CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 0.8418;
      when : "D&CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 1.1276;
      when : "D&CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 0.6637;
      when : "!D&!CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 0.7109;
      when : "!D&CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 0.6982;
      when : "D&!CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 0.7354;
      when : "D&CLK&!RESET_B&!Q";
    }
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          values ( \
            "0.2940, 0.3064, 0.3219, 0.3529, 0.4149, 0.5079, 0.6009", \
            "0.2971, 0.3095, 0.3250, 0.3560, 0.4180, 0.5110, 0.6040", \
            "0.3024, 0.3148, 0.3303, 0.3614, 0.4234, 0.5163, 0.6094", \
            "0.3133, 0.3257, 0.3412, 0.3722, 0.4342, 0.5272, 0.6202", \
            "0.3477, 0.3600, 0.3755, 0.4066, 0.4686, 0.5615, 0.6545", \
            "0.4109, 0.4233, 0.4388, 0.4698, 0.5318, 0.6248, 0.7178", \
            "0.5599, 0.5723, 0.5878, 0.6188, 0.6808, 0.7738, 0.8668" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0898, 0.1130, 0.1420, 0.2000, 0.3160, 0.4900, 0.6640", \
            "0.0914, 0.1146, 0.1436, 0.2016, 0.3176, 0.4916, 0.6656", \
            "0.0943, 0.1174, 0.1464, 0.2044, 0.3205, 0.4945, 0.6684", \
            "0.1001, 0.1233, 0.1523, 0.2103, 0.3263, 0.5003, 0.6743", \
            "0.1194, 0.1426, 0.1716, 0.2296, 0.3456, 0.5196, 0.6936", \
            "0.1577, 0.1809, 0.2099, 0.2679, 0.3839, 0.5579, 0.7319", \
            "0.2567, 0.2799, 0.3089, 0.3669, 0.4829, 0.6569, 0.8309" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.2796, 0.2892, 0.3012, 0.3252, 0.3732, 0.4452, 0.5172", \
            "0.2824, 0.2920, 0.3040, 0.3280, 0.3760, 0.4480, 0.5200", \
            "0.2872, 0.2968, 0.3088, 0.3328, 0.3808, 0.4528, 0.5249", \
            "0.2971, 0.3067, 0.3187, 0.3427, 0.3907, 0.4627, 0.5347", \
            "0.3285, 0.3381, 0.3501, 0.3741, 0.4221, 0.4941, 0.5661", \
            "0.3867, 0.3963, 0.4083, 0.4323, 0.4803, 0.5523, 0.6243", \
            "0.5257, 0.5353, 0.5473, 0.5713, 0.6193, 0.6913, 0.7633" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0643, 0.0811, 0.1021, 0.1441, 0.2281, 0.3541, 0.4801", \
            "0.0656, 0.0824, 0.1034, 0.1454, 0.2294, 0.3554, 0.4814", \
            "0.0679, 0.0847, 0.1057, 0.1477, 0.2318, 0.3578, 0.4838", \
            "0.0728, 0.0896, 0.1106, 0.1526, 0.2366, 0.3626, 0.4886", \
            "0.0891, 0.1059, 0.1269, 0.1689, 0.2530, 0.3790, 0.5050", \
            "0.1224, 0.1392, 0.1602, 0.2022, 0.2862, 0.4122, 0.5382", \
            "0.2114, 0.2282, 0.2492, 0.2912, 0.3752, 0.5012, 0.6272" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          values ( \
            "0.2208, 0.2312, 0.2442, 0.2702, 0.3222, 0.4002, 0.4782", \
            "0.2245, 0.2349, 0.2479, 0.2739, 0.3259, 0.4039, 0.4819", \
            "0.2308, 0.2412, 0.2542, 0.2802, 0.3322, 0.4103, 0.4883", \
            "0.2437, 0.2541, 0.2671, 0.2931, 0.3451, 0.4231, 0.5011", \
            "0.2841, 0.2944, 0.3075, 0.3335, 0.3855, 0.4635, 0.5414", \
            "0.3573, 0.3677, 0.3807, 0.4067, 0.4587, 0.5367, 0.6147", \
            "0.5263, 0.5367, 0.5497, 0.5757, 0.6277, 0.7057, 0.7837" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0549, 0.0749, 0.0999, 0.1499, 0.2499, 0.3999, 0.5499", \
            "0.0562, 0.0762, 0.1012, 0.1512, 0.2512, 0.4012, 0.5512", \
            "0.0585, 0.0785, 0.1035, 0.1535, 0.2535, 0.4036, 0.5536", \
            "0.0634, 0.0834, 0.1084, 0.1584, 0.2584, 0.4084, 0.5584", \
            "0.0797, 0.0998, 0.1247, 0.1748, 0.2747, 0.4248, 0.5748", \
            "0.1130, 0.1330, 0.1580, 0.2080, 0.3080, 0.4580, 0.6080", \
            "0.2020, 0.2220, 0.2470, 0.2970, 0.3970, 0.5470, 0.6970" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0329, 0.0361, 0.0401, 0.0481, 0.0641, 0.0881, 0.1121", \
            "0.0331, 0.0363, 0.0403, 0.0483, 0.0643, 0.0883, 0.1123", \
            "0.0334, 0.0366, 0.0406, 0.0486, 0.0646, 0.0886, 0.1126", \
            "0.0340, 0.0372, 0.0412, 0.0492, 0.0652, 0.0892, 0.1132", \
            "0.0358, 0.0390, 0.0430, 0.0510, 0.0670, 0.0910, 0.1150", \
            "0.0388, 0.0420, 0.0460, 0.0540, 0.0700, 0.0940, 0.1180", \
            "0.0448, 0.0480, 0.0520, 0.0600, 0.0760, 0.1000, 0.1240" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0306, 0.0338, 0.0378, 0.0458, 0.0618, 0.0858, 0.1098", \
            "0.0307, 0.0339, 0.0379, 0.0459, 0.0619, 0.0859, 0.1100", \
            "0.0310, 0.0342, 0.0382, 0.0462, 0.0622, 0.0862, 0.1102", \
            "0.0315, 0.0347, 0.0387, 0.0467, 0.0627, 0.0867, 0.1107", \
            "0.0330, 0.0362, 0.0402, 0.0482, 0.0642, 0.0882, 0.1122", \
            "0.0355, 0.0387, 0.0427, 0.0507, 0.0667, 0.0907, 0.1147", \
            "0.0405, 0.0437, 0.0477, 0.0557, 0.0717, 0.0957, 0.1197" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_7x7) {
          values ( \
            "0.0135, 0.0167, 0.0207, 0.0287, 0.0447, 0.0687, 0.0927", \
            "0.0136, 0.0168, 0.0208, 0.0288, 0.0448, 0.0688, 0.0928", \
            "0.0138, 0.0170, 0.0210, 0.0290, 0.0450, 0.0690, 0.0930", \
            "0.0142, 0.0174, 0.0214, 0.0294, 0.0454, 0.0694, 0.0934", \
            "0.0154, 0.0186, 0.0226, 0.0306, 0.0466, 0.0706, 0.0946", \
            "0.0174, 0.0206, 0.0246, 0.0326, 0.0486, 0.0726, 0.0966", \
            "0.0214, 0.0246, 0.0286, 0.0366, 0.0526, 0.0766, 0.1006" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          values ( \
            "0.2486, 0.2610, 0.2765, 0.3075, 0.3695, 0.4625, 0.5555", \
            "0.2517, 0.2641, 0.2796, 0.3106, 0.3726, 0.4656, 0.5586", \
            "0.2571, 0.2694, 0.2849, 0.3160, 0.3780, 0.4709, 0.5639", \
            "0.2679, 0.2803, 0.2958, 0.3268, 0.3888, 0.4818, 0.5748", \
            "0.3023, 0.3146, 0.3301, 0.3612, 0.4232, 0.5161, 0.6092", \
            "0.3655, 0.3779, 0.3934, 0.4244, 0.4864, 0.5794, 0.6724", \
            "0.5145, 0.5269, 0.5424, 0.5734, 0.6354, 0.7284, 0.8214" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0766, 0.0998, 0.1288, 0.1868, 0.3028, 0.4768, 0.6508", \
            "0.0782, 0.1014, 0.1304, 0.1884, 0.3044, 0.4784, 0.6524", \
            "0.0811, 0.1043, 0.1333, 0.1913, 0.3073, 0.4813, 0.6552", \
            "0.0869, 0.1101, 0.1391, 0.1971, 0.3131, 0.4871, 0.6611", \
            "0.1062, 0.1294, 0.1584, 0.2164, 0.3324, 0.5065, 0.6804", \
            "0.1445, 0.1677, 0.1967, 0.2547, 0.3707, 0.5447, 0.7187", \
            "0.2435, 0.2667, 0.2957, 0.3537, 0.4697, 0.6437, 0.8177" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.2352, 0.2448, 0.2568, 0.2808, 0.3288, 0.4008, 0.4728", \
            "0.2380, 0.2476, 0.2596, 0.2836, 0.3316, 0.4036, 0.4756", \
            "0.2428, 0.2524, 0.2644, 0.2884, 0.3364, 0.4084, 0.4804", \
            "0.2527, 0.2623, 0.2743, 0.2983, 0.3463, 0.4183, 0.4903", \
            "0.2841, 0.2937, 0.3057, 0.3297, 0.3777, 0.4497, 0.5217", \
            "0.3423, 0.3519, 0.3639, 0.3879, 0.4359, 0.5079, 0.5799", \
            "0.4813, 0.4909, 0.5029, 0.5269, 0.5749, 0.6469, 0.7189" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0555, 0.0723, 0.0933, 0.1353, 0.2193, 0.3453, 0.4713", \
            "0.0568, 0.0736, 0.0946, 0.1366, 0.2206, 0.3466, 0.4726", \
            "0.0591, 0.0759, 0.0969, 0.1389, 0.2229, 0.3490, 0.4750", \
            "0.0640, 0.0808, 0.1018, 0.1438, 0.2278, 0.3538, 0.4798", \
            "0.0804, 0.0972, 0.1182, 0.1602, 0.2442, 0.3702, 0.4962", \
            "0.1136, 0.1304, 0.1514, 0.1934, 0.2774, 0.4034, 0.5294", \
            "0.2026, 0.2194, 0.2404, 0.2824, 0.3664, 0.4924, 0.6184" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_7x7) {
          values ( \
            "0.2563, 0.2667, 0.2797, 0.3057, 0.3577, 0.4357, 0.5137", \
            "0.2600, 0.2704, 0.2834, 0.3094, 0.3614, 0.4394, 0.5174", \
            "0.2663, 0.2767, 0.2897, 0.3157, 0.3677, 0.4457, 0.5237", \
            "0.2792, 0.2896, 0.3026, 0.3286, 0.3806, 0.4586, 0.5366", \
            "0.3196, 0.3299, 0.3429, 0.3690, 0.4209, 0.4990, 0.5770", \
            "0.3928, 0.4032, 0.4162, 0.4422, 0.4942, 0.5722, 0.6502", \
            "0.5618, 0.5722, 0.5852, 0.6112, 0.6632, 0.7412, 0.8192" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0877, 0.1077, 0.1327, 0.1827, 0.2827, 0.4327, 0.5827", \
            "0.0890, 0.1090, 0.1340, 0.1840, 0.2840, 0.4340, 0.5840", \
            "0.0913, 0.1114, 0.1363, 0.1864, 0.2863, 0.4364, 0.5864", \
            "0.0962, 0.1162, 0.1412, 0.1912, 0.2912, 0.4412, 0.5912", \
            "0.1125, 0.1326, 0.1575, 0.2076, 0.3075, 0.4576, 0.6076", \
            "0.1458, 0.1658, 0.1908, 0.2408, 0.3408, 0.4908, 0.6408", \
            "0.2348, 0.2548, 0.2798, 0.3298, 0.4298, 0.5798, 0.7298" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0329, 0.0361, 0.0401, 0.0481, 0.0641, 0.0881, 0.1121", \
            "0.0331, 0.0363, 0.0403, 0.0483, 0.0643, 0.0883, 0.1123", \
            "0.0334, 0.0366, 0.0406, 0.0486, 0.0646, 0.0886, 0.1126", \
            "0.0340, 0.0372, 0.0412, 0.0492, 0.0652, 0.0892, 0.1132", \
            "0.0358, 0.0390, 0.0430, 0.0510, 0.0670, 0.0910, 0.1150", \
            "0.0388, 0.0420, 0.0460, 0.0540, 0.0700, 0.0940, 0.1180", \
            "0.0448, 0.0480, 0.0520, 0.0600, 0.0760, 0.1000, 0.1240" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0306, 0.0338, 0.0378, 0.0458, 0.0618, 0.0858, 0.1098", \
            "0.0307, 0.0339, 0.0379, 0.0459, 0.0619, 0.0859, 0.1100", \
            "0.0310, 0.0342, 0.0382, 0.0462, 0.0622, 0.0862, 0.1102", \
            "0.0315, 0.0347, 0.0387, 0.0467, 0.0627, 0.0867, 0.1107", \
            "0.0330, 0.0362, 0.0402, 0.0482, 0.0642, 0.0882, 0.1122", \
            "0.0355, 0.0387, 0.0427, 0.0507, 0.0667, 0.0907, 0.1147", \
            "0.0405, 0.0437, 0.0477, 0.0557, 0.0717, 0.0957, 0.1197" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_7x7) {
          values ( \
            "0.0135, 0.0167, 0.0207, 0.0287, 0.0447, 0.0687, 0.0927", \
            "0.0136, 0.0168, 0.0208, 0.0288, 0.0448, 0.0688, 0.0928", \
            "0.0138, 0.0170, 0.0210, 0.0290, 0.0450, 0.0690, 0.0930", \
            "0.0142, 0.0174, 0.0214, 0.0294, 0.0454, 0.0694, 0.0934", \
            "0.0154, 0.0186, 0.0226, 0.0306, 0.0466, 0.0706, 0.0946", \
            "0.0174, 0.0206, 0.0246, 0.0326, 0.0486, 0.0726, 0.0966", \
            "0.0214, 0.0246, 0.0286, 0.0366, 0.0526, 0.0766, 0.1006" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0105;
      rise_capacitance : 0.0108;
      fall_capacitance : 0.0102;
      max_transition : 2;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.1222, 0.1420, 0.3400", "0.1114, 0.1312, 0.3292", "0.0034, 0.0232, 0.2212");
        }
        fall_constraint (constraint_3x3) {
          values ("0.1478, 0.1712, 0.4052", "0.1352, 0.1586, 0.3926", "0.0092, 0.0326, 0.2666");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.0491, -0.0563, -0.1283", "-0.0401, -0.0473, -0.1193", "0.0499, 0.0427, -0.0293");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.0636, -0.0726, -0.1626", "-0.0528, -0.0618, -0.1518", "0.0552, 0.0462, -0.0438");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_7) {
          values ( \
            "0.0059, 0.0060, 0.0061, 0.0063, 0.0069, 0.0079, 0.0099" \
          );
        }
        fall_power (passive_7) {
          values ( \
            "0.0054, 0.0055, 0.0056, 0.0058, 0.0064, 0.0074, 0.0094" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0031;
      rise_capacitance : 0.0032;
      fall_capacitance : 0.0030;
      max_transition : 2;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          values ("0.2112, 0.2184, 0.2904");
        }
        fall_constraint (pulse_3) {
          values ("0.2371, 0.2461, 0.3361");
        }
      }
      internal_power () {
        rise_power (passive_7) {
          values ( \
            "0.0335, 0.0336, 0.0338, 0.0342, 0.0354, 0.0374, 0.0414" \
          );
        }
        fall_power (passive_7) {
          values ( \
            "0.0290, 0.0291, 0.0293, 0.0297, 0.0309, 0.0329, 0.0369" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0044;
      rise_capacitance : 0.0045;
      fall_capacitance : 0.0043;
      max_transition : 2;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ("0.0849, 0.1011, 0.2631", "0.0759, 0.0921, 0.2541", "-0.0141, 0.0021, 0.1641");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.0443, -0.0497, -0.1037", "-0.0335, -0.0389, -0.0929", "0.0745, 0.0691, 0.0151");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) {
          values ("0.1845, 0.1953, 0.3033");
        }
      }
      internal_power () {
        rise_power (passive_7) {
          values ( \
            "0.0067, 0.0068, 0.0069, 0.0071, 0.0077, 0.0087, 0.0107" \
          );
        }
        fall_power (passive_7) {
          values ( \
            "0.0090, 0.0091, 0.0092, 0.0094, 0.0100, 0.0110, 0.0130" \
          );
        }
      }
    }
  }
}
