  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_footprint : "inv";
    pin (Y) {
      direction : "output";
      function : "!(A)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_14x12) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0210497, 0.026239, 0.0309453, 0.0398171, 0.056176, 0.0717708, 0.0872853, 0.130365, 0.201464, 0.320415, 0.518601, 0.84888", \
            "0.0272197, 0.0334149, 0.0387437, 0.0487295, 0.0668108, 0.0837922, 0.100047, 0.143485, 0.214664, 0.333665, 0.531879, 0.862171", \
            "0.0319433, 0.0391444, 0.0454569, 0.0562875, 0.0758155, 0.0937352, 0.11095, 0.156381, 0.227862, 0.346917, 0.545166, 0.875481", \
            "0.039061, 0.0483341, 0.0559764, 0.0692751, 0.0912883, 0.111049, 0.129735, 0.178368, 0.253692, 0.373409, 0.571745, 0.902085", \
            "0.0444364, 0.0553518, 0.064525, 0.0796996, 0.104886, 0.126142, 0.145996, 0.197426, 0.276184, 0.399576, 0.598094, 0.928506", \
            "0.0487638, 0.0611839, 0.0715577, 0.0888752, 0.116527, 0.140092, 0.160982, 0.214935, 0.296409, 0.423974, 0.624399, 0.95491", \
            "0.0556401, 0.0706438, 0.0831558, 0.103939, 0.13671, 0.163797, 0.188083, 0.246484, 0.333646, 0.467448, 0.676251, 1.00787", \
            "0.0610573, 0.0781379, 0.0924697, 0.116261, 0.153889, 0.18419, 0.211041, 0.275649, 0.367063, 0.506597, 0.722939, 1.06066", \
            "0.0694415, 0.0898431, 0.107121, 0.136117, 0.181664, 0.218705, 0.250539, 0.325464, 0.427896, 0.57788, 0.805807, 1.16062", \
            "0.0757397, 0.0989518, 0.118598, 0.151753, 0.204271, 0.246667, 0.283439, 0.367778, 0.48233, 0.641557, 0.881341, 1.24906", \
            "0.0847693, 0.112603, 0.13624, 0.176053, 0.239843, 0.291721, 0.336281, 0.439461, 0.573183, 0.757513, 1.01569, 1.40664", \
            "0.091038, 0.122641, 0.1495, 0.194873, 0.267711, 0.327439, 0.379049, 0.497538, 0.651217, 0.856372, 1.13742, 1.54987", \
            "0.0989011, 0.136442, 0.168592, 0.223164, 0.310842, 0.383004, 0.445852, 0.591008, 0.778725, 1.02342, 1.35259, 1.80409", \
            "0.103242, 0.145577, 0.181839, 0.243881, 0.343892, 0.426135, 0.497994, 0.665278, 0.881532, 1.16484, 1.53302, 2.03664" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_14x12) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135386, 0.019153, 0.0247207, 0.0354449, 0.0568424, 0.0785876, 0.100567, 0.162585, 0.265689, 0.438335, 0.726054, 1.20561", \
            "0.0173842, 0.0229198, 0.0285212, 0.0394359, 0.0613904, 0.0826073, 0.103903, 0.164285, 0.26588, 0.438336, 0.726071, 1.20564", \
            "0.0213229, 0.0270099, 0.0323766, 0.0435358, 0.06533, 0.0872368, 0.108692, 0.167895, 0.26795, 0.438462, 0.726074, 1.20561", \
            "0.0283494, 0.0346777, 0.0407031, 0.0515568, 0.0735706, 0.095268, 0.117087, 0.177365, 0.275154, 0.442452, 0.726363, 1.20561", \
            "0.03446, 0.0417219, 0.0480303, 0.059931, 0.0815212, 0.103545, 0.125247, 0.185833, 0.284442, 0.449306, 0.729674, 1.20565", \
            "0.0398028, 0.0481682, 0.0550702, 0.0675191, 0.0899152, 0.111523, 0.133545, 0.194007, 0.293945, 0.457529, 0.735331, 1.20695", \
            "0.0495949, 0.0594329, 0.06786, 0.0818523, 0.106258, 0.128353, 0.149792, 0.210728, 0.310617, 0.476905, 0.750056, 1.2154", \
            "0.0582102, 0.0695818, 0.0790381, 0.0951596, 0.121162, 0.144828, 0.166798, 0.227013, 0.327227, 0.494478, 0.768045, 1.22836", \
            "0.0735305, 0.0874311, 0.0990406, 0.118284, 0.149203, 0.174781, 0.198943, 0.260439, 0.360559, 0.527883, 0.806322, 1.26075", \
            "0.0874186, 0.10334, 0.116719, 0.138854, 0.174128, 0.202974, 0.228445, 0.294208, 0.393422, 0.561544, 0.840034, 1.29946", \
            "0.112506, 0.131704, 0.147859, 0.1751, 0.217802, 0.252741, 0.283171, 0.355056, 0.461509, 0.627444, 0.906961, 1.37103", \
            "0.13553, 0.157523, 0.175963, 0.207163, 0.256667, 0.296447, 0.33129, 0.411882, 0.525159, 0.694518, 0.973929, 1.43811", \
            "0.177896, 0.204438, 0.226772, 0.26448, 0.324805, 0.373685, 0.415698, 0.513728, 0.641826, 0.827636, 1.10621, 1.5729", \
            "0.217775, 0.247479, 0.273229, 0.316413, 0.385343, 0.441892, 0.490906, 0.602729, 0.750072, 0.94848, 1.24298, 1.70424" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_14x12) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0208545, 0.0256228, 0.0298897, 0.0375804, 0.0513157, 0.0640958, 0.0764427, 0.110693, 0.167261, 0.261926, 0.419664, 0.682551", \
            "0.0265843, 0.0326308, 0.0380125, 0.0473684, 0.063553, 0.0781625, 0.0919059, 0.127724, 0.184387, 0.27906, 0.436813, 0.6997", \
            "0.0314227, 0.0381521, 0.0441825, 0.055, 0.0732246, 0.0893297, 0.104391, 0.142906, 0.20153, 0.296222, 0.453971, 0.716861", \
            "0.038727, 0.0474362, 0.0547535, 0.0671525, 0.0888713, 0.107759, 0.124709, 0.167954, 0.232051, 0.330533, 0.488337, 0.751204", \
            "0.0445758, 0.0546598, 0.0632827, 0.0777262, 0.101464, 0.122596, 0.141773, 0.18862, 0.257675, 0.361707, 0.522487, 0.785318", \
            "0.0494243, 0.0609006, 0.0705148, 0.0868609, 0.112799, 0.135469, 0.156306, 0.207248, 0.28026, 0.389691, 0.555964, 0.81947", \
            "0.0573857, 0.0713088, 0.0828917, 0.102185, 0.133261, 0.15849, 0.181552, 0.239245, 0.319982, 0.438916, 0.61639, 0.888069", \
            "0.0639413, 0.079816, 0.0931584, 0.115196, 0.150415, 0.179279, 0.20417, 0.266436, 0.355227, 0.481626, 0.669515, 0.952606", \
            "0.0748326, 0.0937172, 0.109819, 0.13681, 0.17905, 0.213781, 0.244043, 0.314123, 0.414186, 0.557263, 0.762083, 1.06722", \
            "0.0836913, 0.105196, 0.123447, 0.154372, 0.203259, 0.24257, 0.277075, 0.357166, 0.46487, 0.621866, 0.842507, 1.1674", \
            "0.0978859, 0.123953, 0.14588, 0.18285, 0.242451, 0.290744, 0.332061, 0.428787, 0.555158, 0.730443, 0.983204, 1.33922", \
            "0.10921, 0.139029, 0.164168, 0.206303, 0.274262, 0.330065, 0.378079, 0.488166, 0.63358, 0.825464, 1.10097, 1.49104", \
            "0.12728, 0.163072, 0.193373, 0.244556, 0.325998, 0.393475, 0.452249, 0.587553, 0.762176, 0.994569, 1.30259, 1.74778", \
            "0.141604, 0.182123, 0.216853, 0.27532, 0.368755, 0.44525, 0.512413, 0.66877, 0.869767, 1.13554, 1.48265, 1.96413" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_14x12) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0118329, 0.0162468, 0.0203931, 0.0284576, 0.0439735, 0.0595821, 0.0755377, 0.120879, 0.197226, 0.325466, 0.539157, 0.895362", \
            "0.0153393, 0.0204833, 0.0252719, 0.0341804, 0.0506289, 0.0663408, 0.0818459, 0.124915, 0.198702, 0.325496, 0.539171, 0.895365", \
            "0.0185673, 0.0240369, 0.029219, 0.03878, 0.0564828, 0.072873, 0.0887128, 0.131726, 0.203193, 0.327231, 0.539179, 0.895352", \
            "0.0249618, 0.030647, 0.0361235, 0.0467405, 0.0659402, 0.0839508, 0.101048, 0.145732, 0.216798, 0.336089, 0.542407, 0.895358", \
            "0.0304253, 0.0371869, 0.0428283, 0.0536587, 0.074334, 0.093087, 0.111166, 0.158339, 0.230911, 0.349139, 0.550423, 0.897701", \
            "0.0353961, 0.042971, 0.0493975, 0.0603618, 0.0817747, 0.101728, 0.120263, 0.169613, 0.244476, 0.36381, 0.561448, 0.903175", \
            "0.0445229, 0.0532999, 0.0609461, 0.0738756, 0.0955751, 0.116903, 0.137187, 0.188834, 0.268935, 0.391974, 0.589378, 0.921456", \
            "0.0526207, 0.0628144, 0.0712141, 0.0859043, 0.109342, 0.130758, 0.15202, 0.207004, 0.289846, 0.418144, 0.618336, 0.946329", \
            "0.0671372, 0.0796619, 0.0900256, 0.107063, 0.135364, 0.158446, 0.179712, 0.238662, 0.327225, 0.464097, 0.673664, 1.00475", \
            "0.0803236, 0.0946599, 0.106635, 0.126486, 0.158101, 0.184547, 0.207569, 0.266936, 0.361332, 0.50278, 0.723512, 1.06175", \
            "0.10474, 0.121725, 0.136302, 0.160665, 0.198572, 0.229973, 0.257825, 0.322368, 0.420503, 0.575142, 0.807414, 1.1673", \
            "0.127237, 0.146476, 0.163101, 0.191108, 0.235272, 0.270457, 0.301762, 0.375846, 0.475892, 0.638133, 0.882266, 1.25989", \
            "0.168529, 0.192661, 0.212531, 0.24585, 0.299862, 0.343676, 0.380944, 0.468546, 0.586114, 0.751307, 1.01795, 1.41517", \
            "0.207217, 0.234901, 0.25802, 0.2958, 0.35766, 0.408333, 0.451784, 0.550629, 0.684664, 0.862321, 1.13582, 1.56105" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00266107;
      rise_capacitance : 0.00271262;
      fall_capacitance : 0.00260953;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      driver_waveform_rise : "rageta_driver_rise";
      driver_waveform_fall : "rageta_driver_fall";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
