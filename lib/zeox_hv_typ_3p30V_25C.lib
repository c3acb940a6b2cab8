/* zeox_hv_typ_3p30V_25C: written by char/characterise.tcl from ngspice runs on the netlists of signoff extract */
library (zeox_hv_typ_3p30V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 3.3;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (zeox_hv_typ_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : zeox_hv_typ_3p30V_25C;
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
    cell_leakage_power : 0.343819;
    leakage_power () {
      value : 0.0627472;
      when : "!A";
    }
    leakage_power () {
      value : 0.624891;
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
            "0.0292735, 0.0497883, 0.0736701, 0.120066, 0.211687, 0.348581, 0.485329", \
            "0.0387079, 0.0587014, 0.0825298, 0.129141, 0.221077, 0.358171, 0.495013", \
            "0.0480536, 0.0748032, 0.0991508, 0.145379, 0.237238, 0.374385, 0.511273", \
            "0.0618662, 0.0966628, 0.129267, 0.179904, 0.270982, 0.407716, 0.544436", \
            "0.0904882, 0.141183, 0.187859, 0.261001, 0.374471, 0.512144, 0.647701", \
            "0.123931, 0.192432, 0.255112, 0.352019, 0.500709, 0.677716, 0.825362", \
            "0.173889, 0.266553, 0.351471, 0.482157, 0.680041, 0.911937, 1.10731" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1");
          values ( \
            "0.0206679, 0.0463281, 0.0784984, 0.143057, 0.272167, 0.465824, 0.659491", \
            "0.0253174, 0.0466716, 0.0784958, 0.143066, 0.272166, 0.465826, 0.659489", \
            "0.0360423, 0.0561154, 0.0826239, 0.143031, 0.272152, 0.465826, 0.659496", \
            "0.050068, 0.0773181, 0.103489, 0.154841, 0.273213, 0.465825, 0.659492", \
            "0.0844964, 0.122822, 0.158827, 0.218502, 0.3188, 0.484282, 0.664172", \
            "0.130117, 0.18362, 0.231205, 0.305392, 0.425972, 0.577123, 0.733436", \
            "0.205198, 0.281312, 0.348013, 0.447692, 0.598592, 0.784594, 0.947277" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1");
          values ( \
            "0.0323111, 0.0546697, 0.0807873, 0.131312, 0.230872, 0.379507, 0.527951", \
            "0.0399782, 0.0615163, 0.087529, 0.138324, 0.238274, 0.387169, 0.535735", \
            "0.0476455, 0.0750359, 0.101147, 0.15148, 0.251329, 0.400287, 0.548909", \
            "0.0568835, 0.0927395, 0.126681, 0.180585, 0.279367, 0.427779, 0.576178", \
            "0.072255, 0.123583, 0.17165, 0.247963, 0.367798, 0.51624, 0.662991", \
            "0.0840007, 0.152624, 0.2163, 0.315994, 0.471038, 0.657692, 0.815912", \
            "0.0908247, 0.183011, 0.268357, 0.401027, 0.604481, 0.845854, 1.05083" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1");
          values ( \
            "0.019377, 0.0457821, 0.0790052, 0.145623, 0.27885, 0.478739, 0.678622", \
            "0.0223703, 0.0457872, 0.079027, 0.145618, 0.278861, 0.478733, 0.678624", \
            "0.0325787, 0.0540184, 0.0822451, 0.145588, 0.278861, 0.478732, 0.678625", \
            "0.0469957, 0.0752759, 0.10275, 0.156431, 0.279723, 0.478736, 0.678624", \
            "0.0814739, 0.12216, 0.159756, 0.22093, 0.325179, 0.496808, 0.683235", \
            "0.127591, 0.184015, 0.233855, 0.311008, 0.434898, 0.591663, 0.753106", \
            "0.203726, 0.283867, 0.353417, 0.457171, 0.613763, 0.804876, 0.97287" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1");
          values ( \
            "0.050592, 0.0531719, 0.0544856, 0.0554786, 0.0560967, 0.0563937, 0.0565191", \
            "0.0503752, 0.0518387, 0.0530841, 0.0543886, 0.0554136, 0.0559713, 0.0562188", \
            "0.0533749, 0.0530488, 0.0533669, 0.054117, 0.055011, 0.0556215, 0.0559185", \
            "0.0614292, 0.0591957, 0.0578876, 0.0568979, 0.0564729, 0.0564399, 0.0564828", \
            "0.0886047, 0.0836593, 0.0795861, 0.074514, 0.0692373, 0.0655215, 0.0635712", \
            "0.135907, 0.128897, 0.122421, 0.1132, 0.101719, 0.0917829, 0.0856878", \
            "0.232092, 0.222999, 0.214055, 0.200148, 0.180543, 0.161146, 0.147751" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.07, 0.1");
          values ( \
            "-0.0203198, -0.0176026, -0.0161652, -0.0150605, -0.0143633, -0.0140192, -0.0138696", \
            "-0.0207301, -0.0192731, -0.017768, -0.016188, -0.0149725, -0.0143213, -0.014034", \
            "-0.0180457, -0.0179571, -0.0173987, -0.0164026, -0.0153028, -0.0145722, -0.0142139", \
            "-0.0102045, -0.0119926, -0.0130062, -0.0136957, -0.0138671, -0.0137582, -0.0136518", \
            "0.016934, 0.0126584, 0.00897362, 0.0042532, -0.000713167, -0.0042501, -0.00613991", \
            "0.0643279, 0.0582598, 0.0524568, 0.043887, 0.0328437, 0.0231248, 0.0171022", \
            "0.160695, 0.152873, 0.144975, 0.132368, 0.113928, 0.0950486, 0.081806" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00624914;
      rise_capacitance : 0.00624867;
      fall_capacitance : 0.00624961;
      max_transition : 2;
    }
  }
  cell (hv_nand2_1) {
    area : 14.5152;
    cell_leakage_power : 0.347522;
    leakage_power () {
      value : 0.022761;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.0627472;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.0566062;
      when : "A&!B";
    }
    leakage_power () {
      value : 1.24797;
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
            "0.0314074, 0.042306, 0.0549575, 0.0789513, 0.125397, 0.194158, 0.26266", \
            "0.0411165, 0.0514158, 0.0638139, 0.0879101, 0.134669, 0.203717, 0.272375", \
            "0.0493592, 0.064585, 0.0798711, 0.103995, 0.150649, 0.219787, 0.288529", \
            "0.0594391, 0.0798332, 0.10034, 0.133354, 0.184072, 0.252944, 0.321573", \
            "0.0751309, 0.105504, 0.135909, 0.184753, 0.260594, 0.350123, 0.424135", \
            "0.0857355, 0.127072, 0.168416, 0.23476, 0.337377, 0.457649, 0.557998", \
            "0.0885618, 0.144758, 0.201073, 0.291462, 0.431211, 0.594649, 0.730112" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0200571, 0.0329506, 0.0489484, 0.081223, 0.145743, 0.242571, 0.339398", \
            "0.0233155, 0.0338572, 0.0489443, 0.08123, 0.145731, 0.242572, 0.339398", \
            "0.0344366, 0.0452794, 0.0567807, 0.0840065, 0.145738, 0.242561, 0.339394", \
            "0.0494402, 0.064272, 0.0796801, 0.104674, 0.156278, 0.244488, 0.339389", \
            "0.0869272, 0.109254, 0.130994, 0.165998, 0.22366, 0.296584, 0.374333", \
            "0.136538, 0.16903, 0.200016, 0.247789, 0.320623, 0.410072, 0.488591", \
            "0.217429, 0.265086, 0.310448, 0.379608, 0.481025, 0.596452, 0.693528" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0487103, 0.0675707, 0.0898636, 0.132264, 0.214178, 0.335248, 0.455751", \
            "0.053728, 0.0716528, 0.0935087, 0.136066, 0.218715, 0.340482, 0.46137", \
            "0.064631, 0.0846259, 0.105347, 0.146769, 0.228897, 0.350745, 0.471811", \
            "0.0794795, 0.104103, 0.129929, 0.17419, 0.254166, 0.374737, 0.495308", \
            "0.112579, 0.146249, 0.181017, 0.239424, 0.336411, 0.459334, 0.57694", \
            "0.153609, 0.198037, 0.243304, 0.317769, 0.438194, 0.588823, 0.721654", \
            "0.217257, 0.276654, 0.336885, 0.435005, 0.590502, 0.779284, 0.9426" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0354181, 0.0576369, 0.0852947, 0.140692, 0.251462, 0.417575, 0.58368", \
            "0.0357763, 0.0576394, 0.0853084, 0.140696, 0.251462, 0.417575, 0.58368", \
            "0.0459167, 0.0634183, 0.0878658, 0.140716, 0.251454, 0.417571, 0.583686", \
            "0.0587538, 0.0821824, 0.106114, 0.151906, 0.253657, 0.417573, 0.583678", \
            "0.0912712, 0.120329, 0.151143, 0.205391, 0.299698, 0.442081, 0.594378", \
            "0.137174, 0.17537, 0.213708, 0.277437, 0.386234, 0.532068, 0.668686", \
            "0.212861, 0.265457, 0.317174, 0.399774, 0.530782, 0.696902, 0.849373" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0559455, 0.0581513, 0.0596947, 0.06118, 0.0622294, 0.0627429, 0.0629541", \
            "0.0555852, 0.0569827, 0.0582678, 0.059864, 0.0613579, 0.0622578, 0.0626769", \
            "0.0573883, 0.0577503, 0.0583456, 0.0594125, 0.0607408, 0.0617265, 0.0622413", \
            "0.0635814, 0.0627228, 0.0622126, 0.0619093, 0.0620707, 0.0624558, 0.0627363", \
            "0.0863451, 0.0838484, 0.0814829, 0.0782222, 0.0745556, 0.0718047, 0.07029", \
            "0.126773, 0.123174, 0.119443, 0.113553, 0.105416, 0.0978384, 0.0929412", \
            "0.209324, 0.204695, 0.199697, 0.191275, 0.178164, 0.163921, 0.153529" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "-0.019179, -0.0172081, -0.0155327, -0.0139353, -0.0127986, -0.0121933, -0.0119235", \
            "-0.0201991, -0.0187733, -0.0175204, -0.0158569, -0.0141424, -0.0130337, -0.0124999", \
            "-0.0181507, -0.017954, -0.01752, -0.0165881, -0.0151712, -0.0139397, -0.0132416", \
            "-0.0115781, -0.0123842, -0.0129975, -0.0135544, -0.0136699, -0.0133242, -0.0129684", \
            "0.0115809, 0.00955472, 0.00753756, 0.0045179, 0.0006665, -0.00253661, -0.00436055", \
            "0.0522172, 0.0493343, 0.0462947, 0.0413424, 0.0340157, 0.0264953, 0.0212726", \
            "0.134959, 0.131241, 0.127203, 0.120327, 0.109347, 0.0967857, 0.0870302" \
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
            "0.0399346, 0.050132, 0.0622525, 0.0857357, 0.131849, 0.200489, 0.268956", \
            "0.0490578, 0.059198, 0.0713847, 0.0949851, 0.141247, 0.209993, 0.278511", \
            "0.0630442, 0.0753745, 0.088147, 0.111527, 0.15768, 0.226377, 0.294887", \
            "0.0807768, 0.0969955, 0.114406, 0.143942, 0.191859, 0.260177, 0.328464", \
            "0.11536, 0.138614, 0.163634, 0.206146, 0.275708, 0.360832, 0.43255", \
            "0.153794, 0.18467, 0.217935, 0.274345, 0.366174, 0.478236, 0.574131", \
            "0.208324, 0.249478, 0.293863, 0.369146, 0.491445, 0.639997, 0.766223" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0326424, 0.0454569, 0.0615819, 0.0938086, 0.158353, 0.255172, 0.35202", \
            "0.0340183, 0.0455929, 0.0614487, 0.0937765, 0.158353, 0.255176, 0.352021", \
            "0.045962, 0.0548221, 0.0677653, 0.0961235, 0.158318, 0.255184, 0.352013", \
            "0.0643282, 0.077145, 0.0911512, 0.114922, 0.168043, 0.256979, 0.352019", \
            "0.108682, 0.12719, 0.146369, 0.178868, 0.234141, 0.30697, 0.385704", \
            "0.1684, 0.194794, 0.221456, 0.264397, 0.333068, 0.420073, 0.49736", \
            "0.267484, 0.306409, 0.345237, 0.406473, 0.499248, 0.608434, 0.70277" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0576615, 0.07662, 0.0987976, 0.140873, 0.22243, 0.343308, 0.463723", \
            "0.0600859, 0.0783122, 0.100358, 0.142967, 0.225546, 0.347201, 0.46802", \
            "0.065251, 0.0846715, 0.106165, 0.148021, 0.230456, 0.352433, 0.473538", \
            "0.0734443, 0.0956822, 0.119859, 0.163696, 0.244604, 0.365551, 0.486284", \
            "0.0919149, 0.12104, 0.151769, 0.204356, 0.294971, 0.41817, 0.536072", \
            "0.110502, 0.148306, 0.187764, 0.253678, 0.361901, 0.500403, 0.627341", \
            "0.129742, 0.179613, 0.231642, 0.317873, 0.456295, 0.626029, 0.77424" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0354566, 0.0576385, 0.0853041, 0.140699, 0.251456, 0.417565, 0.583685", \
            "0.0361523, 0.0577541, 0.0853519, 0.140705, 0.251454, 0.417572, 0.583684", \
            "0.0442848, 0.0626218, 0.0879002, 0.140992, 0.251453, 0.41757, 0.583679", \
            "0.0612241, 0.0796089, 0.102939, 0.15029, 0.254308, 0.417588, 0.583683", \
            "0.103053, 0.124507, 0.149346, 0.19684, 0.290712, 0.43795, 0.594032", \
            "0.15924, 0.186644, 0.216972, 0.270636, 0.367806, 0.509457, 0.651097", \
            "0.250773, 0.287766, 0.328071, 0.396843, 0.511348, 0.661264, 0.804025" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0743632, 0.0747829, 0.0750776, 0.075368, 0.0755838, 0.0756987, 0.0757515", \
            "0.0732811, 0.0737019, 0.0740715, 0.0745061, 0.0749169, 0.0751674, 0.0752862", \
            "0.0746671, 0.0745516, 0.0745714, 0.0746955, 0.0748971, 0.0750618, 0.0751542", \
            "0.0808431, 0.0798527, 0.0790297, 0.0780651, 0.0771916, 0.0766326, 0.0763521", \
            "0.105202, 0.102744, 0.100256, 0.0965514, 0.0919274, 0.0880638, 0.0857637", \
            "0.149616, 0.1461, 0.14228, 0.135984, 0.126783, 0.117711, 0.111659", \
            "0.241183, 0.236679, 0.231605, 0.222753, 0.208477, 0.192357, 0.180196" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "-0.0184301, -0.0163656, -0.0147778, -0.0134186, -0.0125424, -0.0120799, -0.0118704", \
            "-0.0200924, -0.0187879, -0.01745, -0.0156758, -0.0139441, -0.0128928, -0.0124097", \
            "-0.0194756, -0.0189308, -0.0182284, -0.0170198, -0.015389, -0.0140647, -0.0133395", \
            "-0.0132957, -0.0138846, -0.0142635, -0.0144809, -0.0142373, -0.0136698, -0.0132186", \
            "0.0118763, 0.00976071, 0.00767299, 0.00461521, 0.000839906, -0.00223736, -0.00399346", \
            "0.0570887, 0.0539979, 0.05072, 0.0453783, 0.0375477, 0.0296463, 0.024217", \
            "0.149424, 0.145422, 0.141036, 0.133531, 0.121522, 0.107837, 0.0972922" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00651688;
      rise_capacitance : 0.00651591;
      fall_capacitance : 0.00651785;
      max_transition : 2;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00608211;
      rise_capacitance : 0.00608682;
      fall_capacitance : 0.00607739;
      max_transition : 2;
    }
  }
  cell (hv_aoi21_1) {
    area : 19.3536;
    cell_leakage_power : 0.403607;
    leakage_power () {
      value : 0.0733765;
      when : "!A1&!A2&!B1";
    }
    leakage_power () {
      value : 0.624885;
      when : "!A1&!A2&B1";
    }
    leakage_power () {
      value : 0.113346;
      when : "!A1&A2&!B1";
    }
    leakage_power () {
      value : 0.624888;
      when : "!A1&A2&B1";
    }
    leakage_power () {
      value : 0.107209;
      when : "A1&!A2&!B1";
    }
    leakage_power () {
      value : 0.624885;
      when : "A1&!A2&B1";
    }
    leakage_power () {
      value : 0.549856;
      when : "A1&A2&!B1";
    }
    leakage_power () {
      value : 0.510408;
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
            "0.0743244, 0.0967247, 0.12162, 0.167993, 0.258149, 0.391977, 0.5254", \
            "0.0805065, 0.101795, 0.126677, 0.174066, 0.265352, 0.39992, 0.533698", \
            "0.0882741, 0.10961, 0.134178, 0.181581, 0.273567, 0.408878, 0.543083", \
            "0.0957339, 0.120433, 0.148031, 0.197073, 0.288278, 0.423542, 0.557917", \
            "0.110064, 0.142727, 0.17699, 0.235474, 0.337008, 0.474247, 0.606728", \
            "0.124973, 0.16718, 0.210961, 0.283874, 0.403374, 0.556638, 0.698202", \
            "0.139201, 0.194741, 0.252242, 0.347068, 0.498966, 0.685286, 0.848065" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0470296, 0.071736, 0.102815, 0.164898, 0.288778, 0.474348, 0.65985", \
            "0.0475782, 0.0719224, 0.102895, 0.164897, 0.288776, 0.474357, 0.659847", \
            "0.0535065, 0.0748774, 0.103904, 0.165071, 0.288783, 0.474356, 0.659849", \
            "0.0713559, 0.0921283, 0.117056, 0.172403, 0.289984, 0.474366, 0.659844", \
            "0.122901, 0.142651, 0.16783, 0.219725, 0.323779, 0.491656, 0.667862", \
            "0.197687, 0.221509, 0.249994, 0.303325, 0.406174, 0.562645, 0.72119", \
            "0.315006, 0.347125, 0.384786, 0.452335, 0.569091, 0.726633, 0.88213" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0911709, 0.109832, 0.131975, 0.174535, 0.257061, 0.37881, 0.499747", \
            "0.0949762, 0.1138, 0.136133, 0.178964, 0.261781, 0.383727, 0.504761", \
            "0.105981, 0.124476, 0.146655, 0.189393, 0.272231, 0.394256, 0.515347", \
            "0.131063, 0.151051, 0.173284, 0.214832, 0.29674, 0.418152, 0.53894", \
            "0.180666, 0.206997, 0.236505, 0.288956, 0.379645, 0.499506, 0.618171", \
            "0.238016, 0.271368, 0.308535, 0.374002, 0.486082, 0.630811, 0.760071", \
            "0.321411, 0.364677, 0.41277, 0.496901, 0.63895, 0.818993, 0.978038" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.075503, 0.0982133, 0.12626, 0.181957, 0.292904, 0.459124, 0.625283", \
            "0.0753622, 0.0981311, 0.126256, 0.181949, 0.292906, 0.459124, 0.625283", \
            "0.0763137, 0.0981698, 0.125802, 0.181899, 0.2929, 0.459116, 0.625281", \
            "0.0945118, 0.112643, 0.136633, 0.186854, 0.293183, 0.459113, 0.625281", \
            "0.139701, 0.164811, 0.192554, 0.242738, 0.333203, 0.478545, 0.633032", \
            "0.205272, 0.237363, 0.271386, 0.329999, 0.432044, 0.569995, 0.706241", \
            "0.315232, 0.359473, 0.405326, 0.481068, 0.603945, 0.761391, 0.906383" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0822247, 0.0849024, 0.086508, 0.087663, 0.0884411, 0.0888168, 0.0889762", \
            "0.0805243, 0.0824834, 0.0840912, 0.0858755, 0.087379, 0.0882355, 0.0886192", \
            "0.0796067, 0.0807895, 0.08204, 0.0838309, 0.0857795, 0.0871059, 0.0877603", \
            "0.0823632, 0.0824537, 0.0827805, 0.083592, 0.0849571, 0.0862295, 0.0869829", \
            "0.100668, 0.0988526, 0.0972404, 0.0951937, 0.0931598, 0.0918859, 0.0913062", \
            "0.139019, 0.135758, 0.132411, 0.127266, 0.120458, 0.114373, 0.110553", \
            "0.219492, 0.215113, 0.210339, 0.202277, 0.189852, 0.176652, 0.167185" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.000248566, 0.000444714, 0.000584634, 0.00072158, 0.000818072, 0.000865248, 0.000885944", \
            "-0.00160631, -0.00135189, -0.00111325, -0.000804402, -0.000494473, -0.000291208, -0.000190796", \
            "-0.00222505, -0.00211547, -0.00195707, -0.00167855, -0.00132887, -0.00106388, -0.000923891", \
            "0.0011059, 0.000675034, 0.000325828, -6.22744e-05, -0.000379877, -0.000547185, -0.000615127", \
            "0.019614, 0.0180005, 0.0163388, 0.0138256, 0.0106285, 0.00791947, 0.00629974", \
            "0.0567145, 0.054119, 0.0512473, 0.0464439, 0.0393469, 0.0322851, 0.0275273", \
            "0.135545, 0.132031, 0.127993, 0.120829, 0.109103, 0.0957838, 0.085737" \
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
            "0.0965908, 0.115563, 0.138586, 0.183819, 0.273271, 0.406807, 0.540121", \
            "0.102784, 0.122112, 0.145466, 0.191098, 0.280932, 0.4147, 0.548128", \
            "0.111472, 0.130847, 0.154323, 0.200204, 0.290419, 0.424491, 0.558081", \
            "0.123587, 0.145359, 0.170742, 0.216667, 0.306452, 0.440384, 0.573954", \
            "0.153415, 0.179684, 0.209243, 0.262601, 0.359538, 0.493459, 0.624985", \
            "0.195651, 0.228233, 0.264402, 0.328014, 0.437694, 0.584177, 0.72217", \
            "0.261598, 0.303542, 0.349848, 0.430294, 0.565447, 0.737411, 0.891396" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0711626, 0.0960029, 0.127053, 0.1891, 0.312977, 0.498561, 0.684069", \
            "0.0713639, 0.0960458, 0.127079, 0.189097, 0.312974, 0.498567, 0.684062", \
            "0.074198, 0.0972694, 0.127583, 0.189194, 0.312972, 0.498564, 0.684069", \
            "0.0908151, 0.110918, 0.137976, 0.195078, 0.313809, 0.498575, 0.684066", \
            "0.14156, 0.162109, 0.18778, 0.239921, 0.344737, 0.514486, 0.691429", \
            "0.219944, 0.243609, 0.271381, 0.323707, 0.426199, 0.581671, 0.742041", \
            "0.349363, 0.380657, 0.416331, 0.480025, 0.591556, 0.746241, 0.900681" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.101556, 0.120145, 0.142231, 0.184725, 0.267196, 0.388915, 0.509838", \
            "0.10367, 0.12254, 0.144908, 0.187754, 0.270562, 0.392493, 0.513517", \
            "0.108853, 0.12754, 0.149903, 0.192869, 0.275919, 0.398067, 0.519216", \
            "0.122209, 0.141833, 0.164672, 0.206962, 0.289297, 0.411035, 0.53199", \
            "0.149977, 0.17395, 0.201143, 0.250324, 0.338409, 0.460068, 0.579004", \
            "0.178191, 0.2079, 0.241375, 0.300925, 0.404026, 0.54, 0.665943", \
            "0.207856, 0.245894, 0.288677, 0.364239, 0.49292, 0.657227, 0.803464" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0754727, 0.0982038, 0.126251, 0.181955, 0.292903, 0.459124, 0.625284", \
            "0.0753687, 0.0981377, 0.126238, 0.181928, 0.29291, 0.459124, 0.625279", \
            "0.076637, 0.0986233, 0.126066, 0.181849, 0.292896, 0.45912, 0.625284", \
            "0.0918573, 0.110917, 0.135515, 0.187007, 0.294028, 0.459112, 0.625281", \
            "0.14173, 0.162257, 0.186483, 0.233253, 0.32643, 0.476263, 0.633692", \
            "0.215076, 0.240297, 0.268391, 0.318996, 0.412498, 0.550294, 0.690775", \
            "0.338533, 0.372974, 0.410352, 0.47437, 0.5818, 0.724414, 0.861641" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.102435, 0.102704, 0.10288, 0.103048, 0.103172, 0.103238, 0.103268", \
            "0.100755, 0.101237, 0.101622, 0.102047, 0.102415, 0.102633, 0.102733", \
            "0.0995653, 0.100011, 0.100442, 0.101019, 0.101623, 0.102032, 0.102234", \
            "0.10133, 0.101228, 0.101226, 0.101352, 0.101642, 0.101938, 0.102117", \
            "0.119976, 0.118178, 0.116452, 0.114043, 0.111257, 0.109083, 0.107847", \
            "0.161917, 0.158691, 0.15523, 0.149647, 0.141806, 0.134432, 0.129649", \
            "0.251076, 0.246743, 0.241856, 0.233349, 0.21972, 0.204575, 0.193383" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.000512175, 0.000636523, 0.000718713, 0.000794375, 0.000839974, 0.00085891, 0.000867015", \
            "-0.00194174, -0.00159323, -0.00129268, -0.000928327, -0.000578659, -0.000355665, -0.000247654", \
            "-0.00310872, -0.00281602, -0.00251005, -0.00207254, -0.00158836, -0.00124665, -0.00107052", \
            "-0.000448154, -0.000687691, -0.000852375, -0.00098611, -0.00102585, -0.000996829, -0.000964268", \
            "0.0189191, 0.0173263, 0.0157171, 0.0133299, 0.0103407, 0.00781314, 0.00628765", \
            "0.0598759, 0.0570778, 0.0540134, 0.0489575, 0.0416137, 0.0343906, 0.0295353", \
            "0.147726, 0.143835, 0.139382, 0.131533, 0.118831, 0.104589, 0.0939315" \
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
            "0.0729253, 0.0931001, 0.117184, 0.163652, 0.254229, 0.388435, 0.522065", \
            "0.0783349, 0.0981134, 0.122128, 0.168869, 0.260076, 0.394867, 0.528829", \
            "0.0931518, 0.111909, 0.135162, 0.181188, 0.272081, 0.406982, 0.541113", \
            "0.119987, 0.142361, 0.167409, 0.211567, 0.300632, 0.434416, 0.568104", \
            "0.182324, 0.211069, 0.243088, 0.300041, 0.39871, 0.529071, 0.659882", \
            "0.266593, 0.303638, 0.34426, 0.414773, 0.534596, 0.689899, 0.827614", \
            "0.407337, 0.456439, 0.510021, 0.60195, 0.753882, 0.944142, 1.11254" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0706892, 0.0957565, 0.126962, 0.18908, 0.312979, 0.498563, 0.684067", \
            "0.0704362, 0.095626, 0.126904, 0.189066, 0.312978, 0.498567, 0.684066", \
            "0.0743333, 0.0970041, 0.126535, 0.188979, 0.312974, 0.498564, 0.684063", \
            "0.0936713, 0.112887, 0.139119, 0.194529, 0.312769, 0.498564, 0.684062", \
            "0.124169, 0.152414, 0.185196, 0.244866, 0.347431, 0.513167, 0.688077", \
            "0.17634, 0.209837, 0.246404, 0.311926, 0.431127, 0.588373, 0.746762", \
            "0.263816, 0.30839, 0.355387, 0.434654, 0.568139, 0.748075, 0.915646" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0372045, 0.0490218, 0.0631411, 0.0898387, 0.141313, 0.216931, 0.291688", \
            "0.0455314, 0.0568912, 0.0706328, 0.0973508, 0.149157, 0.225141, 0.3001", \
            "0.0550335, 0.069455, 0.0845294, 0.110679, 0.162339, 0.23839, 0.313439", \
            "0.0628723, 0.0824145, 0.102898, 0.136527, 0.190282, 0.265891, 0.340761", \
            "0.0699597, 0.0979936, 0.127597, 0.176762, 0.255001, 0.348566, 0.427293", \
            "0.0652598, 0.101351, 0.14007, 0.205003, 0.30882, 0.433132, 0.537986", \
            "0.0312287, 0.0856242, 0.140531, 0.229308, 0.367914, 0.531952, 0.669463" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0333179, 0.0467718, 0.0635572, 0.0969349, 0.163609, 0.263566, 0.363532", \
            "0.0347736, 0.0468983, 0.0635188, 0.0969338, 0.163589, 0.263579, 0.363535", \
            "0.0477929, 0.0563469, 0.0693639, 0.0987797, 0.163597, 0.263578, 0.363535", \
            "0.0687356, 0.0803693, 0.0938095, 0.118019, 0.17264, 0.265015, 0.363534", \
            "0.119438, 0.136057, 0.154352, 0.186566, 0.242121, 0.316585, 0.397401", \
            "0.187021, 0.210358, 0.235648, 0.27832, 0.348034, 0.43638, 0.515482", \
            "0.295307, 0.329376, 0.366043, 0.426942, 0.522593, 0.636204, 0.733492" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "0.0774101, 0.078438, 0.0792703, 0.0802095, 0.0810269, 0.0815067, 0.0817278", \
            "0.0758393, 0.0766197, 0.077418, 0.0785416, 0.0797702, 0.0806289, 0.0810612", \
            "0.0767012, 0.0769091, 0.0772431, 0.0779166, 0.0789518, 0.0798798, 0.080421", \
            "0.0817502, 0.0811945, 0.0807503, 0.0803101, 0.0801563, 0.0803682, 0.0806289", \
            "0.101963, 0.100296, 0.0986113, 0.0960432, 0.0926798, 0.0897963, 0.0881232", \
            "0.139244, 0.136595, 0.133789, 0.129263, 0.122625, 0.115794, 0.111019", \
            "0.217408, 0.213135, 0.209085, 0.202219, 0.191542, 0.179685, 0.17059" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.0005, 0.0025, 0.005, 0.01, 0.02, 0.035, 0.05");
          values ( \
            "-0.0171208, -0.0150123, -0.0133923, -0.0116951, -0.010416, -0.00977407, -0.00950535", \
            "-0.0168475, -0.015491, -0.0141682, -0.0124432, -0.010745, -0.00968052, -0.0091778", \
            "-0.0151248, -0.014528, -0.0137859, -0.0125674, -0.0110494, -0.00989716, -0.00928703", \
            "-0.00993208, -0.0102549, -0.0103731, -0.0102417, -0.00970745, -0.00908038, -0.00867656", \
            "0.0136359, 0.0115442, 0.00949638, 0.00653707, 0.00296914, 0.000123052, -0.00113969", \
            "0.0560795, 0.0530016, 0.0497501, 0.0444909, 0.0369108, 0.0294468, 0.0244153", \
            "0.142852, 0.138868, 0.134505, 0.127042, 0.115163, 0.101808, 0.0916991" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00626727;
      rise_capacitance : 0.00626661;
      fall_capacitance : 0.00626794;
      max_transition : 2;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.00611248;
      rise_capacitance : 0.00611755;
      fall_capacitance : 0.00610742;
      max_transition : 2;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.00650714;
      rise_capacitance : 0.00650727;
      fall_capacitance : 0.006507;
      max_transition : 2;
    }
  }
  cell (hv_buf_2) {
    area : 19.3536;
    cell_leakage_power : 1.02448;
    leakage_power () {
      value : 1.31072;
      when : "!A";
    }
    leakage_power () {
      value : 0.738227;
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
            "0.128248, 0.156732, 0.184573, 0.233706, 0.326587, 0.463964, 0.600924", \
            "0.134901, 0.163347, 0.191136, 0.240252, 0.333135, 0.470527, 0.607491", \
            "0.148546, 0.1769, 0.204587, 0.253629, 0.346533, 0.483965, 0.620954", \
            "0.177508, 0.20569, 0.233133, 0.281925, 0.374677, 0.512104, 0.649113", \
            "0.234025, 0.265499, 0.294848, 0.344718, 0.437845, 0.575049, 0.711928", \
            "0.292416, 0.327611, 0.35978, 0.41211, 0.505795, 0.643059, 0.780147", \
            "0.364573, 0.405122, 0.441534, 0.499278, 0.596919, 0.736235, 0.874089" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.02, 0.04, 0.08, 0.14, 0.2");
          values ( \
            "0.0316844, 0.0567706, 0.0860878, 0.146774, 0.273111, 0.465927, 0.659494", \
            "0.0317001, 0.0567843, 0.086067, 0.146797, 0.27311, 0.465928, 0.659496", \
            "0.0318151, 0.0568416, 0.0861291, 0.146835, 0.273118, 0.465926, 0.659496", \
            "0.0333036, 0.0580083, 0.0869499, 0.147199, 0.273212, 0.465949, 0.659497", \
            "0.0411991, 0.0669475, 0.0948826, 0.152493, 0.27563, 0.466859, 0.659762", \
            "0.0506416, 0.0779564, 0.106207, 0.161251, 0.280321, 0.469605, 0.661775", \
            "0.0645908, 0.0948047, 0.124821, 0.17941, 0.294123, 0.478945, 0.668828" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.02, 0.04, 0.08, 0.14, 0.2");
          values ( \
            "0.125477, 0.155581, 0.185401, 0.238573, 0.339321, 0.488397, 0.637034", \
            "0.134243, 0.16428, 0.194049, 0.247203, 0.34797, 0.497063, 0.645707", \
            "0.15077, 0.180639, 0.210275, 0.263362, 0.364158, 0.513306, 0.661986", \
            "0.184479, 0.213991, 0.243277, 0.296032, 0.396659, 0.545805, 0.694514", \
            "0.254462, 0.286966, 0.317907, 0.371521, 0.472365, 0.621092, 0.769621", \
            "0.335304, 0.371198, 0.404721, 0.460089, 0.560911, 0.709607, 0.858435", \
            "0.451451, 0.492363, 0.529891, 0.590317, 0.694379, 0.844267, 0.99297" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.02, 0.04, 0.08, 0.14, 0.2");
          values ( \
            "0.0294963, 0.0556358, 0.085936, 0.148615, 0.278857, 0.477737, 0.677469", \
            "0.0294482, 0.0556425, 0.0859404, 0.148645, 0.278856, 0.477733, 0.677472", \
            "0.0294863, 0.0557814, 0.0860525, 0.148681, 0.278866, 0.477742, 0.677469", \
            "0.0307931, 0.0568526, 0.0868668, 0.149106, 0.278972, 0.47776, 0.677475", \
            "0.0386409, 0.0657298, 0.0947711, 0.15453, 0.281467, 0.478562, 0.677625", \
            "0.0478197, 0.0768157, 0.10585, 0.162711, 0.285879, 0.481385, 0.679742", \
            "0.0619195, 0.0940751, 0.12498, 0.181013, 0.299223, 0.489682, 0.685668" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.02, 0.04, 0.08, 0.14, 0.2");
          values ( \
            "0.0836474, 0.0827406, 0.0839074, 0.0858858, 0.0877668, 0.0888624, 0.0893607", \
            "0.0819472, 0.0809988, 0.082071, 0.0840081, 0.0859254, 0.0870474, 0.0875523", \
            "0.0825026, 0.0813433, 0.0821565, 0.083919, 0.0858858, 0.0871299, 0.0877107", \
            "0.0901359, 0.0876444, 0.0874252, 0.0882981, 0.0898821, 0.0911328, 0.0917763", \
            "0.123442, 0.117402, 0.114939, 0.113371, 0.113101, 0.113583, 0.114015", \
            "0.18215, 0.172385, 0.167623, 0.16332, 0.160337, 0.159159, 0.158878", \
            "0.299663, 0.285272, 0.277088, 0.269065, 0.261901, 0.257591, 0.255674" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2");
          index_2 ("0.002, 0.01, 0.02, 0.04, 0.08, 0.14, 0.2");
          values ( \
            "0.150527, 0.150543, 0.152088, 0.154409, 0.156575, 0.157835, 0.158411", \
            "0.148924, 0.148847, 0.150299, 0.152591, 0.15481, 0.15612, 0.156716", \
            "0.14895, 0.148557, 0.149744, 0.151905, 0.154213, 0.15567, 0.156353", \
            "0.156368, 0.154558, 0.154661, 0.155911, 0.157874, 0.159374, 0.160152", \
            "0.188415, 0.183457, 0.181278, 0.179987, 0.180027, 0.180756, 0.181325", \
            "0.245668, 0.237626, 0.233174, 0.229019, 0.226168, 0.22513, 0.224944", \
            "0.361518, 0.349744, 0.342259, 0.3343, 0.327, 0.322584, 0.320622" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00658245;
      rise_capacitance : 0.00658212;
      fall_capacitance : 0.00658279;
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
