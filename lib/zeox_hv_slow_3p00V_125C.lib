/* zeox_hv_slow_3p00V_125C: written by char/characterise.tcl from ngspice runs on the netlists of signoff extract */
library (zeox_hv_slow_3p00V_125C) {
  comment : "cell_leakage_power is the mean of the cell's leakage_power states";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 2;
  default_leakage_power_density : 0;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (zeox_hv_slow_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : zeox_hv_slow_3p00V_125C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
    index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
    index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1");
  }
  cell (hv_inv_1) {
    area : 9.6768;
    cell_leakage_power : 53.7978;
    leakage_power () {
      value : 9.12027;
      when : "!A";
    }
    leakage_power () {
      value : 98.4753;
      when : "A";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1");
          values ( \
            "0.0430413, 0.0745152, 0.111255, 0.183043, 0.325438, 0.538511, 0.751452", \
            "0.0515742, 0.0826217, 0.119686, 0.19198, 0.334783, 0.548079, 0.761116", \
            "0.0642903, 0.0984445, 0.135186, 0.207546, 0.350596, 0.564084, 0.777217", \
            "0.0792356, 0.125683, 0.168623, 0.240351, 0.383138, 0.5966, 0.809753", \
            "0.107406, 0.174473, 0.236884, 0.334647, 0.484982, 0.697284, 0.909806", \
            "0.136026, 0.226005, 0.309046, 0.438378, 0.637474, 0.869904, 1.08126", \
            "0.170834, 0.292329, 0.404203, 0.577226, 0.841047, 1.15193, 1.41179" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1");
          values ( \
            "0.032688, 0.0729659, 0.123461, 0.224587, 0.426859, 0.730286, 1.03371", \
            "0.0334356, 0.0728946, 0.123478, 0.224598, 0.426862, 0.730284, 1.03371", \
            "0.0459771, 0.0769259, 0.123404, 0.224591, 0.426868, 0.73029, 1.03371", \
            "0.0632811, 0.0996027, 0.137976, 0.22763, 0.426869, 0.730288, 1.03371", \
            "0.102531, 0.153082, 0.202509, 0.282834, 0.44987, 0.732433, 1.03371", \
            "0.155416, 0.223229, 0.285631, 0.386789, 0.550884, 0.795273, 1.06342", \
            "0.241375, 0.336737, 0.421243, 0.550756, 0.755596, 1.01043, 1.24263" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1");
          values ( \
            "0.0487347, 0.082933, 0.122894, 0.200674, 0.354517, 0.584517, 0.814312", \
            "0.0557936, 0.08966, 0.130062, 0.20853, 0.362983, 0.593323, 0.82327", \
            "0.0694233, 0.104162, 0.144135, 0.22267, 0.377485, 0.608127, 0.83823", \
            "0.0863461, 0.132751, 0.176035, 0.253554, 0.407953, 0.638564, 0.868709", \
            "0.118211, 0.18551, 0.248866, 0.348563, 0.505957, 0.734574, 0.963762", \
            "0.152962, 0.242881, 0.326649, 0.458181, 0.661985, 0.902949, 1.12959", \
            "0.199807, 0.321062, 0.43335, 0.60803, 0.876497, 1.19499, 1.46246" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1");
          values ( \
            "0.0310799, 0.0727522, 0.125001, 0.229632, 0.438914, 0.752862, 1.06681", \
            "0.0309284, 0.0727654, 0.125034, 0.229635, 0.438915, 0.75286, 1.06681", \
            "0.0402372, 0.0748143, 0.125009, 0.229637, 0.438915, 0.752862, 1.06681", \
            "0.0586064, 0.0945999, 0.135906, 0.231112, 0.438914, 0.75286, 1.06681", \
            "0.0974985, 0.15032, 0.200177, 0.281367, 0.456997, 0.753579, 1.06682", \
            "0.148812, 0.220163, 0.285079, 0.388223, 0.553241, 0.808582, 1.08971", \
            "0.231985, 0.331948, 0.420047, 0.554555, 0.764248, 1.01972, 1.25863" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1");
          values ( \
            "0.0415751, 0.0434945, 0.0442622, 0.044774, 0.045068, 0.045206, 0.04526", \
            "0.0404915, 0.0421466, 0.0431729, 0.0440417, 0.044627, 0.044918, 0.045041", \
            "0.0409931, 0.0417545, 0.0425495, 0.0434513, 0.044201, 0.044621, 0.04481", \
            "0.0440432, 0.0434405, 0.0434021, 0.0436991, 0.044186, 0.044552, 0.044741", \
            "0.0559265, 0.0532148, 0.0512987, 0.0493073, 0.047699, 0.046814, 0.046418", \
            "0.0775481, 0.0731297, 0.0693848, 0.0645761, 0.059357, 0.055481, 0.05336", \
            "0.122205, 0.116046, 0.110289, 0.101926, 0.09125, 0.081779, 0.075824" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1");
          values ( \
            "-0.0144931, -0.0123229, -0.0113171, -0.0106809, -0.0102969, -0.0101071, -0.0100245", \
            "-0.015494, -0.0137468, -0.0125288, -0.0114251, -0.0106588, -0.0102726, -0.0101067", \
            "-0.0154983, -0.0144691, -0.0134653, -0.012274, -0.0112387, -0.0106428, -0.0103713", \
            "-0.0126263, -0.0129268, -0.0127652, -0.0122125, -0.0114359, -0.010856, -0.0105573", \
            "-0.000725461, -0.00295291, -0.00462321, -0.00639588, -0.00779976, -0.00852846, -0.00883767", \
            "0.0210373, 0.0173962, 0.0141289, 0.00970872, 0.00470397, 0.000894632, -0.00122171", \
            "0.065918, 0.0609077, 0.0560222, 0.0486017, 0.0385871, 0.0292951, 0.0233059" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00599603;
      rise_capacitance : 0.0059956;
      fall_capacitance : 0.00599647;
      max_transition : 2;
    }
  }
  cell (hv_nand2_1) {
    area : 14.5152;
    cell_leakage_power : 53.8943;
    leakage_power () {
      value : 3.20904;
      when : "!A&!B";
    }
    leakage_power () {
      value : 9.12027;
      when : "!A&B";
    }
    leakage_power () {
      value : 8.00136;
      when : "A&!B";
    }
    leakage_power () {
      value : 195.247;
      when : "A&B";
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0456217, 0.0626277, 0.0819853, 0.118811, 0.190649, 0.297478, 0.404071", \
            "0.0545641, 0.070971, 0.0904078, 0.127673, 0.200063, 0.307259, 0.41402", \
            "0.0677222, 0.086815, 0.105863, 0.143077, 0.215685, 0.323156, 0.430078", \
            "0.0803131, 0.1069, 0.13351, 0.175516, 0.247951, 0.355459, 0.46245", \
            "0.097712, 0.137297, 0.177061, 0.240996, 0.340005, 0.455399, 0.562148", \
            "0.105959, 0.159839, 0.213939, 0.300836, 0.435203, 0.592751, 0.723489", \
            "0.0976458, 0.171049, 0.244819, 0.363387, 0.546684, 0.760764, 0.93819" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0318841, 0.0519957, 0.0772722, 0.127771, 0.228907, 0.380611, 0.532321", \
            "0.0316712, 0.052035, 0.0772706, 0.127786, 0.228914, 0.380608, 0.532321", \
            "0.0429899, 0.057749, 0.0792949, 0.12777, 0.228898, 0.380613, 0.532322", \
            "0.0614016, 0.0813282, 0.10048, 0.139826, 0.230884, 0.38061, 0.532323", \
            "0.103388, 0.131432, 0.159742, 0.207417, 0.285654, 0.408686, 0.544206", \
            "0.16068, 0.200267, 0.238598, 0.299453, 0.397327, 0.520354, 0.634152", \
            "0.253701, 0.311472, 0.36665, 0.45154, 0.579249, 0.731842, 0.865316" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0796944, 0.110463, 0.146586, 0.215392, 0.349052, 0.547398, 0.745097", \
            "0.0822162, 0.112368, 0.148643, 0.218454, 0.353599, 0.552985, 0.751198", \
            "0.0945387, 0.123105, 0.158423, 0.227816, 0.363461, 0.563627, 0.762335", \
            "0.117302, 0.151365, 0.186737, 0.253874, 0.388009, 0.587874, 0.786708", \
            "0.16613, 0.212, 0.26014, 0.341787, 0.477849, 0.673261, 0.869856", \
            "0.229845, 0.28929, 0.350599, 0.452945, 0.621414, 0.832926, 1.02499", \
            "0.333152, 0.412164, 0.492795, 0.625186, 0.837875, 1.10096, 1.33107" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0595599, 0.0960796, 0.141776, 0.233041, 0.415549, 0.689264, 0.962961", \
            "0.0595302, 0.0961142, 0.141775, 0.233059, 0.415546, 0.689263, 0.962957", \
            "0.0625566, 0.0960558, 0.141754, 0.233051, 0.415553, 0.68926, 0.962962", \
            "0.0833622, 0.111355, 0.150129, 0.23444, 0.415545, 0.689263, 0.962959", \
            "0.116628, 0.158139, 0.203623, 0.280466, 0.436397, 0.692439, 0.962959", \
            "0.167107, 0.218173, 0.271533, 0.36414, 0.524374, 0.752139, 0.99617", \
            "0.250869, 0.318664, 0.386798, 0.499115, 0.68692, 0.934219, 1.15843" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0456346, 0.0474091, 0.0484306, 0.0492778, 0.0498088, 0.05005, 0.050146", \
            "0.0447304, 0.0461623, 0.0472795, 0.0484549, 0.0493867, 0.049888, 0.050107", \
            "0.0449248, 0.0457663, 0.0466201, 0.0477358, 0.0488257, 0.049513, 0.04984", \
            "0.0469774, 0.0470233, 0.0472759, 0.0478525, 0.0486715, 0.049324, 0.049678", \
            "0.0565861, 0.0553255, 0.0542956, 0.0531391, 0.0521827, 0.051685, 0.051481", \
            "0.0749293, 0.0727048, 0.0705421, 0.0674335, 0.0637132, 0.06073, 0.058999", \
            "0.113224, 0.110104, 0.106844, 0.101618, 0.0941656, 0.086941, 0.0821351" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "-0.0128648, -0.0114305, -0.010379, -0.00933663, -0.00866904, -0.00834202, -0.00819524", \
            "-0.0147497, -0.0134492, -0.0122854, -0.0108732, -0.00959136, -0.00885361, -0.0085244", \
            "-0.0149654, -0.0142358, -0.0134052, -0.0121511, -0.0107128, -0.00969109, -0.00917165", \
            "-0.0126903, -0.0127511, -0.012631, -0.0121721, -0.0112565, -0.0103319, -0.00976424", \
            "-0.00261363, -0.00365538, -0.00461394, -0.00587817, -0.00713178, -0.00781492, -0.00803792", \
            "0.0160243, 0.0142999, 0.0125431, 0.00982197, 0.0061344, 0.00280473, 0.00076905", \
            "0.0545774, 0.0521987, 0.0496631, 0.0454664, 0.0390806, 0.0322457, 0.0272943" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0584267, 0.0740887, 0.0928193, 0.129265, 0.201011, 0.30789, 0.414529", \
            "0.0667163, 0.0825712, 0.101484, 0.138155, 0.210101, 0.317102, 0.423794", \
            "0.0831853, 0.098407, 0.117251, 0.153975, 0.226013, 0.333103, 0.439845", \
            "0.104303, 0.125953, 0.148989, 0.187151, 0.258978, 0.365939, 0.472616", \
            "0.141252, 0.17271, 0.206442, 0.263489, 0.355778, 0.467383, 0.573575", \
            "0.177024, 0.218777, 0.26365, 0.339607, 0.462866, 0.612556, 0.739072", \
            "0.218595, 0.274233, 0.334091, 0.435479, 0.599939, 0.799318, 0.968501" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0499314, 0.0700468, 0.0952793, 0.145823, 0.246942, 0.398677, 0.550396", \
            "0.0494513, 0.0699637, 0.0952619, 0.145822, 0.246946, 0.398678, 0.550392", \
            "0.0563635, 0.0735067, 0.0964825, 0.145758, 0.246956, 0.398667, 0.550391", \
            "0.0792489, 0.0963715, 0.114638, 0.156158, 0.248695, 0.398674, 0.550396", \
            "0.1281, 0.152332, 0.178256, 0.223303, 0.300371, 0.425381, 0.561725", \
            "0.194669, 0.227869, 0.261961, 0.318634, 0.413046, 0.533397, 0.648997", \
            "0.304557, 0.352546, 0.400628, 0.477511, 0.59791, 0.74651, 0.878093" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0921516, 0.122869, 0.158774, 0.227067, 0.360238, 0.558325, 0.755915", \
            "0.0952029, 0.125397, 0.161567, 0.231033, 0.36571, 0.564767, 0.76282", \
            "0.101991, 0.131209, 0.166886, 0.236504, 0.372144, 0.572187, 0.770805", \
            "0.115182, 0.147576, 0.183922, 0.251866, 0.386618, 0.586768, 0.785693", \
            "0.146774, 0.187514, 0.231351, 0.308371, 0.445672, 0.641842, 0.838825", \
            "0.188018, 0.239627, 0.293813, 0.385783, 0.5419, 0.750044, 0.944831", \
            "0.248553, 0.316345, 0.386866, 0.504151, 0.695097, 0.935966, 1.15333" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0595492, 0.096122, 0.141774, 0.233056, 0.415554, 0.689262, 0.962958", \
            "0.0596195, 0.0960925, 0.141778, 0.233046, 0.415554, 0.689257, 0.962962", \
            "0.0623765, 0.0966504, 0.14183, 0.23306, 0.415548, 0.689261, 0.962961", \
            "0.079756, 0.109117, 0.149406, 0.235294, 0.415556, 0.689263, 0.962959", \
            "0.124772, 0.157251, 0.196473, 0.273343, 0.434388, 0.694408, 0.963163", \
            "0.186436, 0.224725, 0.268446, 0.349819, 0.506331, 0.742204, 0.993512", \
            "0.286397, 0.336037, 0.390617, 0.486095, 0.654396, 0.891872, 1.12417" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0599992, 0.0602191, 0.0603502, 0.0604648, 0.0605464, 0.060589, 0.060604", \
            "0.0588166, 0.0591664, 0.0594271, 0.0597043, 0.0599305, 0.060058, 0.060115", \
            "0.0585601, 0.0587929, 0.0590176, 0.0593053, 0.0595867, 0.059767, 0.059854", \
            "0.0603568, 0.0601309, 0.0600067, 0.0599374, 0.0599359, 0.059962, 0.05998", \
            "0.0701761, 0.068914, 0.0677536, 0.0662182, 0.0645541, 0.063325, 0.062647", \
            "0.0898927, 0.0877261, 0.085498, 0.0820966, 0.077677, 0.073834, 0.071482", \
            "0.13185, 0.12881, 0.125489, 0.11996, 0.111713, 0.103321, 0.097558" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "-0.0122233, -0.0108703, -0.00989363, -0.00903071, -0.00855212, -0.0083039, -0.00818927", \
            "-0.0141893, -0.0128866, -0.0117705, -0.0105002, -0.00937718, -0.00873434, -0.00845462", \
            "-0.0152119, -0.0142932, -0.01336, -0.0120371, -0.0105992, -0.00961694, -0.00912794", \
            "-0.0138406, -0.0136465, -0.0133075, -0.0125959, -0.0114742, -0.0104538, -0.00985514", \
            "-0.00368786, -0.00467258, -0.00553766, -0.0066113, -0.00759158, -0.00806687, -0.00819275", \
            "0.0167695, 0.0149476, 0.0130966, 0.0102695, 0.00654448, 0.00326149, 0.00126529", \
            "0.0595058, 0.0569534, 0.0542159, 0.0496763, 0.0428006, 0.0355421, 0.0303473" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00626382;
      rise_capacitance : 0.00626287;
      fall_capacitance : 0.00626477;
      max_transition : 2;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00582772;
      rise_capacitance : 0.00583197;
      fall_capacitance : 0.00582347;
      max_transition : 2;
    }
  }
  cell (hv_aoi21_1) {
    area : 19.3536;
    cell_leakage_power : 81.2004;
    leakage_power () {
      value : 12.0037;
      when : "!A1&!A2&!B1";
    }
    leakage_power () {
      value : 98.4753;
      when : "!A1&!A2&B1";
    }
    leakage_power () {
      value : 17.9149;
      when : "!A1&A2&!B1";
    }
    leakage_power () {
      value : 98.4753;
      when : "!A1&A2&B1";
    }
    leakage_power () {
      value : 16.7959;
      when : "A1&!A2&!B1";
    }
    leakage_power () {
      value : 98.4753;
      when : "A1&!A2&B1";
    }
    leakage_power () {
      value : 232.273;
      when : "A1&A2&!B1";
    }
    leakage_power () {
      value : 75.1899;
      when : "A1&A2&B1";
    }
    pin (Y) {
      direction : output;
      function : "!((A1 & A2) | B1)";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.112783, 0.147593, 0.185786, 0.257607, 0.398417, 0.608305, 0.81782", \
            "0.11971, 0.15328, 0.191817, 0.264977, 0.407045, 0.617652, 0.827489", \
            "0.128472, 0.161189, 0.199874, 0.273992, 0.417364, 0.628894, 0.839187", \
            "0.139111, 0.175398, 0.214367, 0.288185, 0.432137, 0.644558, 0.855426", \
            "0.152032, 0.196199, 0.243627, 0.327506, 0.476652, 0.687533, 0.897887", \
            "0.159299, 0.216254, 0.275537, 0.375288, 0.543602, 0.768774, 0.978683", \
            "0.158672, 0.233078, 0.309941, 0.437113, 0.642981, 0.901135, 1.13395" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0747685, 0.113708, 0.16262, 0.260228, 0.454945, 0.746624, 1.03816", \
            "0.0750548, 0.113842, 0.162642, 0.260221, 0.454946, 0.746624, 1.03816", \
            "0.0767509, 0.114505, 0.162897, 0.260265, 0.454943, 0.746618, 1.03816", \
            "0.09311, 0.125084, 0.168934, 0.261434, 0.454989, 0.746622, 1.03816", \
            "0.142473, 0.174233, 0.215901, 0.297951, 0.472728, 0.751284, 1.0383", \
            "0.226001, 0.25833, 0.298604, 0.379262, 0.54485, 0.797768, 1.06785", \
            "0.361921, 0.402776, 0.451208, 0.540489, 0.705653, 0.951338, 1.19857" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.149678, 0.179941, 0.216041, 0.28563, 0.420905, 0.620724, 0.819298", \
            "0.152496, 0.183084, 0.219461, 0.289391, 0.424981, 0.624994, 0.82366", \
            "0.161914, 0.192619, 0.229177, 0.299417, 0.435393, 0.635695, 0.834513", \
            "0.188648, 0.218471, 0.25456, 0.324408, 0.460186, 0.660477, 0.859329", \
            "0.263655, 0.300146, 0.34112, 0.414148, 0.546535, 0.744356, 0.941845", \
            "0.352036, 0.397665, 0.448786, 0.539553, 0.696078, 0.898156, 1.09206", \
            "0.486965, 0.545402, 0.610593, 0.72537, 0.921198, 1.17257, 1.39595" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.124018, 0.161298, 0.207343, 0.298922, 0.481543, 0.755284, 1.02901", \
            "0.123977, 0.161259, 0.207346, 0.298915, 0.481541, 0.755287, 1.02901", \
            "0.123501, 0.161105, 0.207294, 0.298916, 0.481541, 0.755288, 1.02901", \
            "0.128318, 0.163283, 0.20758, 0.298687, 0.481536, 0.755285, 1.02901", \
            "0.17851, 0.214981, 0.253769, 0.329791, 0.49354, 0.756063, 1.02901", \
            "0.247118, 0.291224, 0.339495, 0.42525, 0.575992, 0.80793, 1.05551", \
            "0.363215, 0.420854, 0.481988, 0.586269, 0.763858, 0.99928, 1.2187" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0657311, 0.0678553, 0.068871, 0.0694713, 0.0698222, 0.0699864, 0.0700508", \
            "0.0647828, 0.0664831, 0.0676119, 0.0686552, 0.0694312, 0.0698357, 0.0700111", \
            "0.0635362, 0.0648666, 0.0660269, 0.0673933, 0.0686079, 0.0693214, 0.0696468", \
            "0.0634484, 0.0641278, 0.0649014, 0.0660929, 0.0674901, 0.0684968, 0.0690142", \
            "0.0693998, 0.0688446, 0.0684937, 0.0682831, 0.0684389, 0.0688361, 0.0691436", \
            "0.0854517, 0.0836806, 0.0820333, 0.0797999, 0.077326, 0.0755124, 0.0745363", \
            "0.122267, 0.11938, 0.11637, 0.111619, 0.105064, 0.0989317, 0.0949451" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.00352344, 0.00360639, 0.00366144, 0.0037128, 0.00375051, 0.00377092, 0.00378096", \
            "0.00189534, 0.00208364, 0.00223486, 0.00240585, 0.00255905, 0.00265305, 0.00269879", \
            "0.000700327, 0.000919294, 0.00112751, 0.00140396, 0.00169007, 0.00188274, 0.00197979", \
            "0.00080275, 0.000822544, 0.000884485, 0.00102772, 0.00124669, 0.00143764, 0.00154836", \
            "0.00735705, 0.00665508, 0.00599106, 0.00509412, 0.00412056, 0.00342019, 0.00304803", \
            "0.0232835, 0.021844, 0.0203178, 0.0179199, 0.0147079, 0.0118494, 0.0100844", \
            "0.05908, 0.0569062, 0.0544612, 0.0502708, 0.0438316, 0.0371206, 0.0324343" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.146002, 0.175586, 0.211606, 0.282527, 0.423011, 0.632835, 0.842351", \
            "0.152294, 0.182383, 0.218806, 0.290149, 0.43098, 0.641005, 0.850612", \
            "0.161913, 0.192336, 0.229109, 0.300942, 0.44227, 0.652622, 0.86239", \
            "0.177393, 0.208311, 0.245149, 0.317144, 0.45886, 0.66959, 0.879577", \
            "0.202174, 0.239824, 0.282747, 0.361823, 0.505846, 0.715026, 0.924239", \
            "0.234582, 0.280381, 0.331346, 0.421738, 0.58149, 0.800828, 1.00802", \
            "0.283041, 0.340815, 0.404504, 0.515512, 0.704073, 0.949413, 1.17558" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.109598, 0.14867, 0.197515, 0.295079, 0.489797, 0.781499, 1.07307", \
            "0.109708, 0.148704, 0.197552, 0.295083, 0.489796, 0.781505, 1.07307", \
            "0.110217, 0.148974, 0.197645, 0.295106, 0.489801, 0.781505, 1.07307", \
            "0.120403, 0.155796, 0.201491, 0.295781, 0.48983, 0.781505, 1.07307", \
            "0.168822, 0.202301, 0.244702, 0.327363, 0.505459, 0.785536, 1.07318", \
            "0.252056, 0.285437, 0.326295, 0.407808, 0.572919, 0.829188, 1.10084", \
            "0.395381, 0.436006, 0.483127, 0.570141, 0.733897, 0.979075, 1.2261" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.164297, 0.194498, 0.230537, 0.300065, 0.435291, 0.635083, 0.833646", \
            "0.167987, 0.198498, 0.234797, 0.304625, 0.440113, 0.640062, 0.838698", \
            "0.173494, 0.204341, 0.24099, 0.311298, 0.447305, 0.647607, 0.84642", \
            "0.189329, 0.219381, 0.255763, 0.326036, 0.462235, 0.66279, 0.861769", \
            "0.235231, 0.269934, 0.309742, 0.382946, 0.517634, 0.716149, 0.914018", \
            "0.29184, 0.333291, 0.380286, 0.464912, 0.615161, 0.819776, 1.0145", \
            "0.372997, 0.425062, 0.483682, 0.587758, 0.767274, 1.00192, 1.21669" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.123982, 0.161272, 0.207339, 0.298911, 0.481542, 0.755286, 1.02901", \
            "0.123928, 0.161233, 0.207325, 0.298907, 0.481541, 0.755286, 1.02901", \
            "0.123523, 0.161078, 0.207288, 0.298912, 0.481535, 0.755289, 1.02901", \
            "0.128529, 0.164001, 0.208518, 0.298704, 0.481529, 0.755289, 1.02901", \
            "0.175848, 0.208525, 0.248128, 0.326285, 0.493981, 0.757988, 1.02902", \
            "0.25112, 0.287465, 0.329547, 0.408905, 0.562074, 0.801374, 1.05502", \
            "0.37921, 0.425356, 0.476466, 0.567046, 0.729205, 0.959852, 1.18759" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0814727, 0.0815842, 0.081648, 0.0817028, 0.0817396, 0.0817551, 0.0817594", \
            "0.0803158, 0.0805911, 0.0807854, 0.0809815, 0.0811359, 0.0812173, 0.0812547", \
            "0.0792674, 0.0796435, 0.079955, 0.0803153, 0.0806373, 0.0808291, 0.0809175", \
            "0.0787625, 0.0790207, 0.0792926, 0.0796864, 0.0801285, 0.0804427, 0.0806001", \
            "0.0839359, 0.0833688, 0.082901, 0.0823602, 0.0818809, 0.0815988, 0.0814653", \
            "0.100789, 0.0990602, 0.0973493, 0.0948614, 0.0918231, 0.0893178, 0.0878317", \
            "0.141005, 0.138159, 0.135073, 0.130009, 0.122665, 0.115459, 0.110649" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.00366259, 0.00369325, 0.00371269, 0.00372976, 0.00374176, 0.00374839, 0.00375235", \
            "0.00206623, 0.00222218, 0.00234153, 0.00247111, 0.00258484, 0.00265491, 0.00268954", \
            "0.000533421, 0.000807846, 0.00105338, 0.00136063, 0.00166127, 0.00185601, 0.00195213", \
            "-2.16377e-05, 0.000131417, 0.000312285, 0.000601674, 0.000960357, 0.00124131, 0.0013948", \
            "0.00602017, 0.00544255, 0.00491527, 0.00422926, 0.00351199, 0.00300547, 0.00273487", \
            "0.023044, 0.0215787, 0.0200526, 0.0177019, 0.0146143, 0.0118886, 0.010198", \
            "0.0625372, 0.0601762, 0.057541, 0.0530737, 0.0463204, 0.0393847, 0.0345724" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.110972, 0.142341, 0.179729, 0.252089, 0.393744, 0.604229, 0.814047", \
            "0.114562, 0.145996, 0.183765, 0.256901, 0.399527, 0.610715, 0.820889", \
            "0.126363, 0.157046, 0.194458, 0.267569, 0.410664, 0.622418, 0.832945", \
            "0.156842, 0.186436, 0.222495, 0.294227, 0.436422, 0.648012, 0.858632", \
            "0.220205, 0.261025, 0.306666, 0.387364, 0.526953, 0.734986, 0.943775", \
            "0.302277, 0.35345, 0.40996, 0.50919, 0.679219, 0.895193, 1.09995", \
            "0.432212, 0.498873, 0.571815, 0.697788, 0.908976, 1.17808, 1.41595" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.108967, 0.14832, 0.197357, 0.295043, 0.489798, 0.781504, 1.07307", \
            "0.108725, 0.148226, 0.197326, 0.295033, 0.489798, 0.781505, 1.07307", \
            "0.107243, 0.147778, 0.197124, 0.295006, 0.48979, 0.781504, 1.07307", \
            "0.122029, 0.156142, 0.200634, 0.294303, 0.489765, 0.7815, 1.07307", \
            "0.163084, 0.20663, 0.253369, 0.332757, 0.504643, 0.782207, 1.07306", \
            "0.218228, 0.266185, 0.320069, 0.418434, 0.586184, 0.834794, 1.09874", \
            "0.317273, 0.377455, 0.441826, 0.553435, 0.749844, 1.01373, 1.25262" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0539469, 0.0726479, 0.0939673, 0.134569, 0.213295, 0.329911, 0.445834", \
            "0.0631537, 0.0808862, 0.102224, 0.143287, 0.222761, 0.339921, 0.456107", \
            "0.0786625, 0.0960898, 0.117033, 0.157926, 0.237644, 0.355173, 0.471592", \
            "0.0960205, 0.121007, 0.146803, 0.188892, 0.26819, 0.385707, 0.502215", \
            "0.119823, 0.157536, 0.196649, 0.260757, 0.361126, 0.481373, 0.597191", \
            "0.136904, 0.187528, 0.240287, 0.32696, 0.463232, 0.624211, 0.758268", \
            "0.148193, 0.219459, 0.291415, 0.407648, 0.588789, 0.80278, 0.98234" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.051482, 0.0729181, 0.0992816, 0.15174, 0.256446, 0.41344, 0.570432", \
            "0.0514512, 0.0729001, 0.0993093, 0.151744, 0.256447, 0.413439, 0.570433", \
            "0.0575588, 0.0754524, 0.0996515, 0.15173, 0.256444, 0.413446, 0.570432", \
            "0.0829132, 0.0976136, 0.116345, 0.159523, 0.256923, 0.413438, 0.570434", \
            "0.139602, 0.161416, 0.185738, 0.22879, 0.305207, 0.435272, 0.578213", \
            "0.215041, 0.244744, 0.277127, 0.332631, 0.42554, 0.54321, 0.661478", \
            "0.335881, 0.378469, 0.424281, 0.500708, 0.622782, 0.772401, 0.903137" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0627302, 0.063434, 0.0639464, 0.064469, 0.064883, 0.065108, 0.065207", \
            "0.0612899, 0.0620252, 0.0626705, 0.0634574, 0.0642017, 0.064664, 0.064883", \
            "0.0607478, 0.061247, 0.0617777, 0.0625619, 0.0634649, 0.064118, 0.064457", \
            "0.0620501, 0.0620636, 0.062177, 0.0625028, 0.0631061, 0.063707, 0.064076", \
            "0.0702029, 0.0693809, 0.068609, 0.0675701, 0.0664952, 0.065846, 0.065585", \
            "0.0867425, 0.0851822, 0.0835919, 0.0811412, 0.0778382, 0.074858, 0.073028", \
            "0.12231, 0.119925, 0.117372, 0.113207, 0.107047, 0.100619, 0.096032" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "-0.0125275, -0.0105828, -0.00942806, -0.00833816, -0.00757778, -0.00721652, -0.00706907", \
            "-0.0127219, -0.0113653, -0.0101706, -0.00876257, -0.00753791, -0.00684515, -0.00653585", \
            "-0.0124454, -0.0115308, -0.0105951, -0.00928424, -0.00789062, -0.00695912, -0.00650219", \
            "-0.0107523, -0.0104466, -0.00999464, -0.00917573, -0.00804644, -0.00711851, -0.00660422", \
            "-0.00165152, -0.00264396, -0.00351003, -0.00436955, -0.00479786, -0.00490049, -0.00488309", \
            "0.0176399, 0.0158304, 0.014004, 0.0112465, 0.00769392, 0.00465021, 0.00282626", \
            "0.0579827, 0.0554321, 0.0526997, 0.0481865, 0.0414368, 0.0344711, 0.0295925" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00601462;
      rise_capacitance : 0.006014;
      fall_capacitance : 0.00601523;
      max_transition : 2;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0058585;
      rise_capacitance : 0.00586303;
      fall_capacitance : 0.00585397;
      max_transition : 2;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.00625403;
      rise_capacitance : 0.0062541;
      fall_capacitance : 0.00625397;
      max_transition : 2;
    }
  }
  cell (hv_buf_2) {
    area : 19.3536;
    cell_leakage_power : 160.379;
    leakage_power () {
      value : 204.367;
      when : "!A";
    }
    leakage_power () {
      value : 116.39;
      when : "A";
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.02, 0.04, 0.08, 0.14, 0.2");
          values ( \
            "0.191641, 0.236424, 0.279964, 0.356568, 0.50116, 0.715038, 0.928311", \
            "0.198563, 0.243282, 0.286795, 0.363401, 0.508007, 0.721894, 0.935168", \
            "0.212518, 0.257154, 0.300601, 0.377174, 0.521804, 0.735718, 0.949008", \
            "0.244361, 0.288697, 0.331926, 0.408383, 0.553046, 0.767041, 0.980381", \
            "0.327727, 0.374718, 0.419169, 0.496082, 0.640491, 0.854348, 1.06768", \
            "0.418871, 0.470876, 0.518728, 0.598281, 0.743868, 0.958131, 1.17126", \
            "0.544857, 0.603911, 0.657389, 0.742801, 0.891381, 1.10596, 1.3194" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.02, 0.04, 0.08, 0.14, 0.2");
          values ( \
            "0.0487616, 0.0881521, 0.134376, 0.229664, 0.427536, 0.72955, 1.03278", \
            "0.0488274, 0.0881882, 0.134376, 0.229667, 0.427547, 0.729551, 1.03278", \
            "0.0488669, 0.0881967, 0.134422, 0.229691, 0.427551, 0.72955, 1.03278", \
            "0.0488186, 0.0884488, 0.134636, 0.229813, 0.42758, 0.729555, 1.03278", \
            "0.0572041, 0.0966827, 0.141122, 0.233235, 0.428489, 0.729707, 1.03281", \
            "0.0687949, 0.110169, 0.154012, 0.24268, 0.433747, 0.732101, 1.03407", \
            "0.0859297, 0.13077, 0.175869, 0.261417, 0.444715, 0.738101, 1.03826" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.02, 0.04, 0.08, 0.14, 0.2");
          values ( \
            "0.192508, 0.23916, 0.285574, 0.368224, 0.524487, 0.755437, 0.985643", \
            "0.200797, 0.247396, 0.293793, 0.376457, 0.532737, 0.763694, 0.993903", \
            "0.216186, 0.262645, 0.308957, 0.391587, 0.547901, 0.7789, 1.00913", \
            "0.249251, 0.295326, 0.341358, 0.423834, 0.580198, 0.811311, 1.04162", \
            "0.331575, 0.379873, 0.426822, 0.509422, 0.665367, 0.896306, 1.12661", \
            "0.420369, 0.472717, 0.52182, 0.605861, 0.762761, 0.994236, 1.22427", \
            "0.540432, 0.599254, 0.653323, 0.741442, 0.899475, 1.1304, 1.36084" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.02, 0.04, 0.08, 0.14, 0.2");
          values ( \
            "0.0463598, 0.0875549, 0.135763, 0.234641, 0.439307, 0.751636, 1.06532", \
            "0.0462789, 0.0875283, 0.135757, 0.234636, 0.439302, 0.751631, 1.06532", \
            "0.0463762, 0.0875888, 0.135817, 0.234668, 0.439312, 0.751637, 1.06532", \
            "0.0464934, 0.0878724, 0.136078, 0.234816, 0.439349, 0.751642, 1.06532", \
            "0.0540139, 0.0957201, 0.142357, 0.238288, 0.440315, 0.75181, 1.06535", \
            "0.0643582, 0.107428, 0.153087, 0.246335, 0.445772, 0.754733, 1.06695", \
            "0.0805222, 0.127323, 0.17341, 0.262547, 0.454526, 0.760142, 1.07145" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.02, 0.04, 0.08, 0.14, 0.2");
          values ( \
            "0.0676093, 0.0675847, 0.0687358, 0.070327, 0.071686, 0.07243, 0.072757", \
            "0.0662989, 0.0662077, 0.0673333, 0.068926, 0.0703, 0.07105, 0.07138", \
            "0.0652543, 0.0650776, 0.0661273, 0.06769, 0.069103, 0.069895, 0.070246", \
            "0.0663361, 0.0658048, 0.0665362, 0.067918, 0.069385, 0.070297, 0.07072", \
            "0.0800509, 0.077317, 0.076621, 0.076729, 0.077521, 0.078307, 0.078751", \
            "0.106818, 0.101707, 0.0995269, 0.098008, 0.097477, 0.097636, 0.09787", \
            "0.161974, 0.153725, 0.149539, 0.145717, 0.142906, 0.141619, 0.141199" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.02, 0.04, 0.08, 0.14, 0.2");
          values ( \
            "0.119854, 0.120404, 0.121914, 0.123989, 0.125871, 0.126961, 0.127457", \
            "0.118517, 0.11903, 0.120535, 0.122627, 0.124531, 0.125633, 0.126133", \
            "0.117773, 0.118153, 0.119557, 0.121621, 0.123578, 0.124734, 0.125262", \
            "0.118841, 0.118766, 0.119805, 0.121662, 0.123689, 0.124996, 0.125619", \
            "0.131677, 0.129574, 0.129146, 0.129623, 0.130922, 0.132123, 0.132797", \
            "0.156938, 0.152869, 0.150983, 0.149753, 0.149624, 0.150173, 0.15065", \
            "0.210272, 0.203682, 0.199939, 0.196346, 0.193742, 0.192702, 0.192464" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00632942;
      rise_capacitance : 0.00632907;
      fall_capacitance : 0.00632977;
      max_transition : 2;
    }
  }
  cell (hv_tiehi) {
    area : 9.6768;
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
  cell (hv_tielo) {
    area : 9.6768;
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
    pin (L_LO) {
      direction : output;
      function : "0";
    }
  }
  cell (hv_tap) {
    area : 9.6768;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
  }
  cell (hv_fill_1) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
  }
  cell (hv_fill_2) {
    area : 4.8384;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
  }
}
