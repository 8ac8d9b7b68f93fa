  cell (sg13g2_ebufn_2) {
    area : 18.144;
    cell_footprint : "ebufn";
    pin (Z) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      three_state : "TE_B";
      max_capacitance : 0.6;
      capacitance : 0.00451926;
      rise_capacitance : 0.0042023;
      fall_capacitance : 0.00483622;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_11x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.063108, 0.082615, 0.100412, 0.134517, 0.201062, 0.290896, 0.439007, 0.686776, 1.09952, 1.78733", \
            "0.08244, 0.101796, 0.119477, 0.153632, 0.220348, 0.310273, 0.458468, 0.706219, 1.11896, 1.80678", \
            "0.0962244, 0.115773, 0.133328, 0.167392, 0.234165, 0.324219, 0.472534, 0.72056, 1.13379, 1.82225", \
            "0.118129, 0.138012, 0.155434, 0.189329, 0.256065, 0.346161, 0.494481, 0.742326, 1.15511, 1.84293", \
            "0.151021, 0.172571, 0.189998, 0.223444, 0.289866, 0.379939, 0.528354, 0.77641, 1.18946, 1.87763", \
            "0.176217, 0.199343, 0.217153, 0.250395, 0.316455, 0.406306, 0.554645, 0.802528, 1.2152, 1.9027", \
            "0.197153, 0.221872, 0.240235, 0.273419, 0.339108, 0.428801, 0.576994, 0.824938, 1.23777, 1.92548", \
            "0.231224, 0.258582, 0.278499, 0.312235, 0.377311, 0.466629, 0.614592, 0.862405, 1.27539, 1.96376", \
            "0.259483, 0.288764, 0.310093, 0.344972, 0.409793, 0.4987, 0.646428, 0.894043, 1.30687, 1.99505", \
            "0.306763, 0.338471, 0.362226, 0.399853, 0.465066, 0.553511, 0.700858, 0.948136, 1.36054, 2.0481", \
            "0.346141, 0.380105, 0.405779, 0.445988, 0.512585, 0.600736, 0.747913, 0.994946, 1.40707, 2.09414" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_11x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0207092, 0.0427428, 0.0654969, 0.111325, 0.20304, 0.327956, 0.534558, 0.880447, 1.45697, 2.41777", \
            "0.0224728, 0.0436139, 0.0660413, 0.111631, 0.203174, 0.328007, 0.534547, 0.880444, 1.45697, 2.41782", \
            "0.0243223, 0.0445385, 0.0665392, 0.111887, 0.203388, 0.328166, 0.534637, 0.880479, 1.45698, 2.41776", \
            "0.0268093, 0.0461307, 0.0675298, 0.112444, 0.203748, 0.328446, 0.53486, 0.8806, 1.45699, 2.41783", \
            "0.032794, 0.0504792, 0.0700906, 0.113548, 0.204267, 0.328904, 0.535246, 0.880887, 1.4572, 2.41785", \
            "0.0376664, 0.0549718, 0.0733229, 0.115037, 0.204898, 0.329316, 0.535552, 0.881183, 1.45739, 2.41798", \
            "0.0424056, 0.0596757, 0.0767893, 0.116879, 0.205554, 0.329691, 0.535859, 0.881393, 1.45758, 2.41811", \
            "0.0505813, 0.0684652, 0.0845979, 0.12161, 0.207321, 0.330676, 0.536445, 0.881814, 1.45786, 2.41843", \
            "0.0571573, 0.0758713, 0.0917907, 0.126836, 0.209775, 0.331811, 0.53723, 0.882287, 1.4582, 2.41858", \
            "0.0692085, 0.0888642, 0.105211, 0.137844, 0.215906, 0.33505, 0.539239, 0.883598, 1.45892, 2.41911", \
            "0.080721, 0.100617, 0.118302, 0.148991, 0.222929, 0.339419, 0.541926, 0.885266, 1.45984, 2.41955" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_11x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0616674, 0.0782009, 0.0916017, 0.116203, 0.163525, 0.227231, 0.332208, 0.507731, 0.800132, 1.28738", \
            "0.0793277, 0.0960206, 0.109518, 0.13429, 0.181797, 0.245571, 0.35062, 0.526285, 0.818713, 1.30597", \
            "0.0934615, 0.110257, 0.123806, 0.148655, 0.196223, 0.260109, 0.365181, 0.54079, 0.833141, 1.3204", \
            "0.115396, 0.132943, 0.146666, 0.171561, 0.21916, 0.283106, 0.388267, 0.563946, 0.856436, 1.34377", \
            "0.147252, 0.166423, 0.18062, 0.205649, 0.253199, 0.317133, 0.422268, 0.597987, 0.890549, 1.37799", \
            "0.170566, 0.191285, 0.206153, 0.23154, 0.278959, 0.3427, 0.447811, 0.623348, 0.915682, 1.40282", \
            "0.189282, 0.211421, 0.226971, 0.252822, 0.300173, 0.363777, 0.468731, 0.644268, 0.936684, 1.42362", \
            "0.21854, 0.242918, 0.260021, 0.287192, 0.334716, 0.397965, 0.502699, 0.678118, 0.970573, 1.45821", \
            "0.241508, 0.267559, 0.286043, 0.314706, 0.362838, 0.425868, 0.530321, 0.705561, 0.997852, 1.48507", \
            "0.276938, 0.305614, 0.326196, 0.357709, 0.407962, 0.471121, 0.575195, 0.749988, 1.04182, 1.52835", \
            "0.30384, 0.334472, 0.356788, 0.391244, 0.443982, 0.507814, 0.612006, 0.786828, 1.07849, 1.56518" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_11x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0160276, 0.0304222, 0.0452817, 0.0756667, 0.137336, 0.221686, 0.361274, 0.59501, 0.984561, 1.63381", \
            "0.0174534, 0.0314859, 0.0460629, 0.0761628, 0.137571, 0.221777, 0.361282, 0.595014, 0.984517, 1.6338", \
            "0.0186525, 0.0324102, 0.0467553, 0.0765686, 0.137847, 0.221982, 0.361449, 0.595052, 0.98456, 1.63375", \
            "0.0218172, 0.034838, 0.0485013, 0.0775859, 0.138303, 0.222339, 0.361734, 0.595252, 0.984663, 1.63378", \
            "0.0278686, 0.0399689, 0.0525074, 0.0800387, 0.139581, 0.223071, 0.362224, 0.595586, 0.984938, 1.63394", \
            "0.0332129, 0.0451951, 0.0568636, 0.08284, 0.140931, 0.223922, 0.362778, 0.596013, 0.985124, 1.63417", \
            "0.0380527, 0.0501311, 0.0612125, 0.0858296, 0.142514, 0.224706, 0.363284, 0.596443, 0.985452, 1.63438", \
            "0.0465069, 0.0592483, 0.069976, 0.0924631, 0.146029, 0.226578, 0.364408, 0.597288, 0.986038, 1.63474", \
            "0.0538272, 0.0670029, 0.0775833, 0.0993529, 0.150147, 0.228882, 0.365675, 0.598065, 0.986678, 1.63518", \
            "0.0669952, 0.0807406, 0.0921391, 0.112932, 0.159364, 0.234787, 0.368884, 0.599988, 0.987955, 1.63599", \
            "0.0789329, 0.0931192, 0.104746, 0.125843, 0.170362, 0.241659, 0.373471, 0.602703, 0.989775, 1.63678" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        sdf_edges : start_edge;
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1_14x18) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0283993, 0.0398493, 0.0512993, 0.0668993, 0.0824993, 0.108299, 0.134099, 0.155699, 0.177299, 0.220499, 0.256499, 0.292499, 0.328499, 0.364499, 0.604499");
          values ( \
            "0.0386039, 0.0474632, 0.0549871, 0.0691751, 0.0829748, 0.0965884, 0.115033, 0.133426, 0.16377, 0.194083, 0.219428, 0.244795, 0.295486, 0.337712, 0.379957, 0.422168, 0.464425, 0.745987", \
            "0.0483977, 0.05758, 0.0654164, 0.0796181, 0.0934079, 0.107052, 0.125557, 0.143994, 0.174424, 0.204805, 0.230209, 0.255621, 0.306404, 0.34866, 0.390933, 0.43323, 0.475524, 0.757329", \
            "0.0560279, 0.064737, 0.0727971, 0.0870634, 0.100723, 0.114308, 0.132758, 0.151201, 0.181623, 0.212003, 0.237395, 0.262813, 0.31358, 0.355932, 0.398262, 0.440493, 0.48276, 0.76468", \
            "0.0674224, 0.0754496, 0.0830714, 0.0978746, 0.111556, 0.124958, 0.143212, 0.161494, 0.191736, 0.222005, 0.247389, 0.272768, 0.323513, 0.365805, 0.408067, 0.450395, 0.492636, 0.774472", \
            "0.083016, 0.0911797, 0.0983421, 0.112318, 0.126399, 0.139889, 0.157886, 0.175939, 0.205933, 0.236018, 0.261271, 0.286638, 0.337257, 0.379484, 0.421694, 0.463991, 0.506222, 0.787948", \
            "0.0941301, 0.102672, 0.109863, 0.123324, 0.136839, 0.150496, 0.168625, 0.186487, 0.216207, 0.246041, 0.271044, 0.296213, 0.346605, 0.388612, 0.430794, 0.472977, 0.515177, 0.796782", \
            "0.103147, 0.111838, 0.119308, 0.132636, 0.145638, 0.158944, 0.177166, 0.195025, 0.224426, 0.254005, 0.278944, 0.303866, 0.354175, 0.396056, 0.438173, 0.480282, 0.522409, 0.803763", \
            "0.11039, 0.119577, 0.127179, 0.140595, 0.153363, 0.16625, 0.184221, 0.202143, 0.23136, 0.26071, 0.285511, 0.310348, 0.360331, 0.40212, 0.444096, 0.486004, 0.528249, 0.809261", \
            "0.116475, 0.126036, 0.133815, 0.147676, 0.160264, 0.172899, 0.190508, 0.20834, 0.237565, 0.266828, 0.291392, 0.316156, 0.365964, 0.4077, 0.449542, 0.491549, 0.533637, 0.814539", \
            "0.126655, 0.136647, 0.14474, 0.159076, 0.172229, 0.184583, 0.201626, 0.219091, 0.248314, 0.277379, 0.301828, 0.326397, 0.37578, 0.417486, 0.458829, 0.500729, 0.542338, 0.823121", \
            "0.13472, 0.145257, 0.153839, 0.168427, 0.1817, 0.194311, 0.211133, 0.228128, 0.256963, 0.285992, 0.310247, 0.334607, 0.383612, 0.425083, 0.466303, 0.507844, 0.550029, 0.82918", \
            "0.141367, 0.152353, 0.16113, 0.176642, 0.18982, 0.202654, 0.219483, 0.236163, 0.264415, 0.293246, 0.317464, 0.341678, 0.390317, 0.431379, 0.472602, 0.51398, 0.555329, 0.834205", \
            "0.147324, 0.158278, 0.166816, 0.182775, 0.197134, 0.21003, 0.226745, 0.24332, 0.27111, 0.29958, 0.323737, 0.347878, 0.396228, 0.437098, 0.478067, 0.519156, 0.56067, 0.838582", \
            "0.152385, 0.162606, 0.172172, 0.189084, 0.202732, 0.215948, 0.233072, 0.249766, 0.277245, 0.305351, 0.329259, 0.353356, 0.401479, 0.44215, 0.482811, 0.523897, 0.565336, 0.842472" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_14x18) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0283993, 0.0398493, 0.0512993, 0.0668993, 0.0824993, 0.108299, 0.134099, 0.155699, 0.177299, 0.220499, 0.256499, 0.292499, 0.328499, 0.364499, 0.604499");
          values ( \
            "0.0209042, 0.0429878, 0.0656991, 0.111375, 0.157179, 0.203038, 0.265505, 0.32796, 0.431259, 0.534559, 0.621036, 0.707514, 0.880469, 1.02459, 1.16871, 1.31283, 1.45695, 2.41782", \
            "0.0234728, 0.0463209, 0.0692429, 0.114575, 0.159514, 0.204717, 0.266511, 0.328494, 0.431522, 0.534552, 0.621031, 0.70751, 0.880467, 1.0246, 1.16872, 1.31285, 1.45698, 2.41776", \
            "0.0271086, 0.0502605, 0.0732802, 0.118588, 0.163708, 0.208549, 0.269682, 0.331137, 0.433388, 0.535641, 0.621845, 0.708049, 0.880456, 1.02458, 1.16871, 1.31284, 1.45697, 2.41779", \
            "0.0352822, 0.0597265, 0.0826572, 0.127408, 0.172215, 0.217051, 0.27816, 0.339321, 0.440366, 0.541413, 0.626855, 0.712297, 0.883181, 1.02665, 1.17013, 1.3136, 1.45707, 2.41783", \
            "0.0525209, 0.080134, 0.103767, 0.148667, 0.192087, 0.236034, 0.29645, 0.357133, 0.457856, 0.558581, 0.643034, 0.727488, 0.896394, 1.0384, 1.18041, 1.32242, 1.46443, 2.41882", \
            "0.069423, 0.100367, 0.12574, 0.171107, 0.214977, 0.258058, 0.317032, 0.376839, 0.47685, 0.576863, 0.661189, 0.745514, 0.914165, 1.05501, 1.19585, 1.3367, 1.47754, 2.42614", \
            "0.0858497, 0.120158, 0.147092, 0.194446, 0.238152, 0.281535, 0.339897, 0.398388, 0.497273, 0.596159, 0.680133, 0.764106, 0.932053, 1.07261, 1.21318, 1.35374, 1.4943, 2.43756", \
            "0.10154, 0.138905, 0.167851, 0.217062, 0.261844, 0.305187, 0.363652, 0.42208, 0.519673, 0.617266, 0.700717, 0.784167, 0.951067, 1.09137, 1.23168, 1.37199, 1.5123, 2.45263", \
            "0.11723, 0.157651, 0.18861, 0.239677, 0.285536, 0.328838, 0.387408, 0.445772, 0.542072, 0.638374, 0.721301, 0.804227, 0.97008, 1.11013, 1.25019, 1.39024, 1.5303, 2.4677", \
            "0.146617, 0.193279, 0.227972, 0.283569, 0.331722, 0.376981, 0.435635, 0.49373, 0.589396, 0.685063, 0.76657, 0.848077, 1.01109, 1.15027, 1.28944, 1.42861, 1.56779, 2.50367", \
            "0.175075, 0.227502, 0.265755, 0.326032, 0.376706, 0.423482, 0.484379, 0.542448, 0.638084, 0.733722, 0.813977, 0.894231, 1.05474, 1.19267, 1.33061, 1.46854, 1.60648, 2.5395", \
            "0.202954, 0.260496, 0.30208, 0.366999, 0.420829, 0.469329, 0.531699, 0.591479, 0.686922, 0.782367, 0.862088, 0.941809, 1.10125, 1.23773, 1.37421, 1.51069, 1.64717, 2.57693", \
            "0.230155, 0.292675, 0.337801, 0.406796, 0.463614, 0.514132, 0.578232, 0.639497, 0.735402, 0.831308, 0.910979, 0.990649, 1.14999, 1.28492, 1.41986, 1.55479, 1.68972, 2.61514", \
            "0.256848, 0.323997, 0.372249, 0.445432, 0.505272, 0.558342, 0.624046, 0.686346, 0.783496, 0.880647, 0.96028, 1.03991, 1.19918, 1.33285, 1.46652, 1.60019, 1.73386, 2.65395" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_14x18) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0283993, 0.0398493, 0.0512993, 0.0668993, 0.0824993, 0.108299, 0.134099, 0.155699, 0.177299, 0.220499, 0.256499, 0.292499, 0.328499, 0.364499, 0.604499");
          values ( \
            "0.0171088, 0.0270927, 0.0354358, 0.0515757, 0.0668682, 0.0817423, 0.101806, 0.121809, 0.154832, 0.187801, 0.215395, 0.242986, 0.298143, 0.344122, 0.390067, 0.436034, 0.481946, 0.78831", \
            "0.00617378, 0.0166009, 0.0255279, 0.0417826, 0.0570609, 0.072528, 0.0929747, 0.113238, 0.14653, 0.179659, 0.207355, 0.234956, 0.290084, 0.336057, 0.381987, 0.427936, 0.473908, 0.780207", \
            "-0.00336164, 0.00772934, 0.0169843, 0.0334797, 0.049013, 0.0640887, 0.0846263, 0.105005, 0.138386, 0.171588, 0.199323, 0.227041, 0.282359, 0.328391, 0.37438, 0.420333, 0.466264, 0.77254", \
            "-0.0229853, -0.010319, 0.000223991, 0.0181287, 0.034176, 0.0494325, 0.0697232, 0.089818, 0.123252, 0.156323, 0.18405, 0.211789, 0.26704, 0.313117, 0.359147, 0.405191, 0.451167, 0.757618", \
            "-0.0640502, -0.0492376, -0.0367234, -0.0152486, 0.00338657, 0.0202994, 0.0418876, 0.0624597, 0.0954449, 0.128155, 0.155648, 0.183153, 0.237987, 0.283779, 0.329645, 0.375552, 0.421473, 0.727676", \
            "-0.106104, -0.0899521, -0.0760025, -0.0518934, -0.0309127, -0.0118981, 0.0118467, 0.0340116, 0.0686491, 0.101786, 0.129017, 0.156271, 0.210671, 0.256151, 0.301698, 0.347233, 0.392838, 0.698284", \
            "-0.148497, -0.131436, -0.116433, -0.0902653, -0.0674177, -0.0466477, -0.020665, 0.0033057, 0.0401017, 0.0747776, 0.102844, 0.130253, 0.184573, 0.229702, 0.274815, 0.320105, 0.365539, 0.669557", \
            "-0.191044, -0.17327, -0.157535, -0.129763, -0.105236, -0.0829915, -0.0551895, -0.0294177, 0.00972575, 0.0461511, 0.0753927, 0.10374, 0.158737, 0.203976, 0.248978, 0.293921, 0.338965, 0.641634", \
            "-0.233808, -0.215454, -0.199062, -0.169942, -0.144056, -0.120565, -0.0911087, -0.0638132, -0.0223586, 0.016022, 0.0463954, 0.0758237, 0.132509, 0.178187, 0.223419, 0.268376, 0.313256, 0.614352", \
            "-0.319328, -0.300282, -0.282894, -0.251643, -0.223645, -0.197961, -0.165685, -0.135895, -0.0903372, -0.0482238, -0.0152131, 0.0164499, 0.076685, 0.124769, 0.171422, 0.217114, 0.262388, 0.561485", \
            "-0.405259, -0.385449, -0.367322, -0.33453, -0.304807, -0.277419, -0.242864, -0.210863, -0.161906, -0.116849, -0.0812607, -0.047285, 0.016885, 0.0673811, 0.116344, 0.163866, 0.210315, 0.510453", \
            "-0.491141, -0.470948, -0.452246, -0.418072, -0.386958, -0.358199, -0.321865, -0.287919, -0.236205, -0.188253, -0.150454, -0.114327, -0.0465212, 0.00693547, 0.0579487, 0.107428, 0.155731, 0.460093", \
            "-0.576985, -0.556388, -0.537338, -0.502217, -0.470079, -0.440139, -0.402137, -0.366648, -0.31205, -0.261779, -0.222066, -0.184039, -0.112719, -0.0567219, -0.00305681, 0.0482756, 0.0982633, 0.409403", \
            "-0.662976, -0.642242, -0.622799, -0.586623, -0.553401, -0.522506, -0.483038, -0.446244, -0.38942, -0.33698, -0.295582, -0.255876, -0.181257, -0.122723, -0.0669265, -0.0131298, 0.0386489, 0.357688" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_14x18) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0283993, 0.0398493, 0.0512993, 0.0668993, 0.0824993, 0.108299, 0.134099, 0.155699, 0.177299, 0.220499, 0.256499, 0.292499, 0.328499, 0.364499, 0.604499");
          values ( \
            "0.0140722, 0.030108, 0.0452766, 0.0757345, 0.106479, 0.137353, 0.179492, 0.221695, 0.291481, 0.361268, 0.419702, 0.478135, 0.595002, 0.692386, 0.789771, 0.887155, 0.984539, 1.63379", \
            "0.0144054, 0.0303902, 0.0455259, 0.0759238, 0.106629, 0.137463, 0.179593, 0.221748, 0.291508, 0.361268, 0.419704, 0.478139, 0.59501, 0.692384, 0.789759, 0.887133, 0.984507, 1.63381", \
            "0.0149453, 0.0307673, 0.0457709, 0.0760563, 0.106708, 0.13754, 0.179669, 0.221831, 0.291596, 0.361361, 0.419779, 0.478198, 0.595035, 0.692418, 0.789801, 0.887184, 0.984567, 1.6338", \
            "0.0161199, 0.0315899, 0.0464103, 0.0764877, 0.106998, 0.137752, 0.179792, 0.221939, 0.291708, 0.361477, 0.419893, 0.478309, 0.59514, 0.692511, 0.789882, 0.887253, 0.984624, 1.63374", \
            "0.018434, 0.0336603, 0.0480403, 0.0774177, 0.107619, 0.138172, 0.180108, 0.222155, 0.291906, 0.361657, 0.420059, 0.478461, 0.595264, 0.692617, 0.789971, 0.887324, 0.984678, 1.63388", \
            "0.0208909, 0.0357576, 0.0499848, 0.0786129, 0.108326, 0.13862, 0.180342, 0.222376, 0.292094, 0.361813, 0.420202, 0.47859, 0.595367, 0.692717, 0.790067, 0.887416, 0.984766, 1.63394", \
            "0.0229097, 0.0381671, 0.0518939, 0.0798667, 0.109218, 0.139254, 0.180649, 0.22259, 0.29223, 0.361871, 0.420274, 0.478678, 0.595485, 0.692836, 0.790187, 0.887538, 0.984889, 1.63404", \
            "0.0250308, 0.0403102, 0.0538578, 0.0814086, 0.110213, 0.140002, 0.181155, 0.222932, 0.292486, 0.36204, 0.420438, 0.478836, 0.595631, 0.692976, 0.790322, 0.887667, 0.985012, 1.63415", \
            "0.0271519, 0.0424532, 0.0558217, 0.0829506, 0.111208, 0.140749, 0.181662, 0.223273, 0.292741, 0.36221, 0.420602, 0.478994, 0.595777, 0.693117, 0.790456, 0.887796, 0.985136, 1.63426", \
            "0.0308501, 0.0464016, 0.0599028, 0.0859062, 0.11393, 0.14274, 0.183023, 0.224147, 0.29335, 0.362553, 0.420904, 0.479255, 0.595956, 0.693302, 0.790647, 0.887992, 0.985338, 1.63429", \
            "0.0340496, 0.0500126, 0.0635807, 0.0894047, 0.116514, 0.144811, 0.184774, 0.225395, 0.294271, 0.363147, 0.421443, 0.47974, 0.596333, 0.693597, 0.790862, 0.888126, 0.985391, 1.63453", \
            "0.0374037, 0.0534959, 0.0675974, 0.0928681, 0.119593, 0.147344, 0.186877, 0.226814, 0.295386, 0.363959, 0.422135, 0.480311, 0.596662, 0.693927, 0.791192, 0.888457, 0.985722, 1.63459", \
            "0.0404374, 0.0574796, 0.070486, 0.0966513, 0.1225, 0.149853, 0.189183, 0.228942, 0.297046, 0.365151, 0.42325, 0.481348, 0.597545, 0.694658, 0.791772, 0.888885, 0.985998, 1.63482", \
            "0.0433091, 0.0605971, 0.0741489, 0.0998276, 0.126183, 0.152911, 0.191009, 0.230722, 0.298534, 0.366346, 0.424296, 0.482246, 0.598146, 0.69525, 0.792354, 0.889458, 0.986562, 1.63507" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        sdf_edges : start_edge;
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1_15x19) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.35185, 2.5074");
          index_2 ("0.0054993, 0.00621492, 0.00693055, 0.00764617, 0.0083618, 0.00979305, 0.0112243, 0.0140868, 0.0169493, 0.0226743, 0.0283993, 0.0398493, 0.0512993, 0.0668993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0335543, 0.0359482, 0.0382448, 0.0404903, 0.0427027, 0.047067, 0.0513711, 0.0598307, 0.0681711, 0.0847336, 0.10123, 0.134148, 0.167015, 0.211764, 0.256496, 0.404413, 0.652027, 1.0647, 1.75247", \
            "0.0453958, 0.0481414, 0.0507249, 0.0532083, 0.0556369, 0.0603941, 0.0650648, 0.0742064, 0.0831401, 0.100568, 0.117706, 0.151363, 0.184474, 0.229291, 0.27406, 0.42204, 0.669696, 1.08238, 1.77017", \
            "0.0533633, 0.0565004, 0.0594506, 0.0622774, 0.0650378, 0.0703949, 0.0755688, 0.0854543, 0.0948812, 0.113184, 0.131016, 0.165715, 0.199794, 0.245514, 0.290659, 0.438778, 0.686517, 1.09926, 1.78707", \
            "0.0636402, 0.0677252, 0.0715235, 0.0751207, 0.0785722, 0.0851538, 0.0913681, 0.102941, 0.113837, 0.134362, 0.153641, 0.190328, 0.225993, 0.273359, 0.320017, 0.47117, 0.7194, 1.1323, 1.82019", \
            "0.0724816, 0.0784727, 0.0840135, 0.0891708, 0.094048, 0.103184, 0.111645, 0.127057, 0.141087, 0.166389, 0.189226, 0.231403, 0.270662, 0.321192, 0.370453, 0.527863, 0.783046, 1.19802, 1.88627", \
            "0.0726819, 0.0804192, 0.087597, 0.094264, 0.100508, 0.112101, 0.122797, 0.142056, 0.159218, 0.18949, 0.216454, 0.264228, 0.307507, 0.362797, 0.414977, 0.578311, 0.839728, 1.26232, 1.95208", \
            "0.0676129, 0.0770082, 0.0857269, 0.0938573, 0.101452, 0.115342, 0.128083, 0.150983, 0.171275, 0.206622, 0.237401, 0.291413, 0.339075, 0.398419, 0.454363, 0.624403, 0.892316, 1.32171, 2.01751", \
            "0.0473413, 0.0597842, 0.0712999, 0.0820728, 0.0921752, 0.110719, 0.127367, 0.157025, 0.183067, 0.228094, 0.266816, 0.33261, 0.389479, 0.45855, 0.521133, 0.707995, 0.988225, 1.43031, 2.14151", \
            "0.0336069, 0.0474861, 0.0603462, 0.0723305, 0.0835742, 0.104261, 0.122883, 0.155781, 0.184616, 0.234151, 0.27665, 0.348493, 0.409718, 0.483648, 0.550337, 0.744921, 1.03307, 1.4817, 2.19921", \
            "0.0179476, 0.0333803, 0.0475168, 0.0606547, 0.0730018, 0.0957067, 0.11624, 0.152303, 0.183868, 0.237841, 0.283966, 0.361716, 0.427478, 0.506028, 0.576705, 0.77943, 1.0766, 1.53095, 2.2547", \
            "-0.0173942, 0.000482561, 0.0171541, 0.032612, 0.0470773, 0.0736348, 0.0976872, 0.139982, 0.176785, 0.239481, 0.292568, 0.381649, 0.45644, 0.54436, 0.622529, 0.843041, 1.15713, 1.62462, 2.3614", \
            "-0.0577357, -0.0370811, -0.0180315, -0.000490275, 0.0160412, 0.0463088, 0.0736468, 0.121907, 0.163671, 0.234778, 0.294712, 0.394484, 0.478033, 0.575582, 0.661053, 0.899859, 1.2301, 1.71397, 2.46378", \
            "-0.101884, -0.0786035, -0.0572511, -0.037511, -0.0190533, 0.0147744, 0.0453204, 0.099161, 0.145825, 0.224951, 0.291563, 0.401845, 0.493666, 0.600574, 0.693809, 0.950046, 1.29752, 1.79977, 2.56111", \
            "-0.125028, -0.100725, -0.0782153, -0.0573929, -0.0379083, -0.00229941, 0.0297815, 0.0863193, 0.135418, 0.218456, 0.28834, 0.403747, 0.499595, 0.611087, 0.708064, 0.973005, 1.32958, 1.84056, 2.60829", \
            "-0.14926, -0.123332, -0.0997401, -0.0779375, -0.0575402, -0.0201339, 0.0134365, 0.0726245, 0.124081, 0.210953, 0.283983, 0.404649, 0.504401, 0.620359, 0.721148, 0.994774, 1.36071, 1.88, 2.65468" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_15x19) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.35185, 2.5074");
          index_2 ("0.0054993, 0.00621492, 0.00693055, 0.00764617, 0.0083618, 0.00979305, 0.0112243, 0.0140868, 0.0169493, 0.0226743, 0.0283993, 0.0398493, 0.0512993, 0.0668993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0209042, 0.0236096, 0.0263704, 0.0291153, 0.0318522, 0.0373894, 0.0429878, 0.0543126, 0.0656991, 0.088529, 0.111375, 0.157179, 0.203038, 0.265505, 0.32796, 0.534559, 0.880469, 1.45695, 2.41782", \
            "0.0234728, 0.0263328, 0.0291935, 0.0320634, 0.0349264, 0.0406437, 0.0463209, 0.0577691, 0.0692429, 0.0920482, 0.114575, 0.159514, 0.204717, 0.266511, 0.328494, 0.534552, 0.880467, 1.45698, 2.41776", \
            "0.0271086, 0.0300653, 0.0330437, 0.0359819, 0.0388571, 0.0445295, 0.0502605, 0.0617934, 0.0732802, 0.0959689, 0.118588, 0.163708, 0.208549, 0.269682, 0.331137, 0.535641, 0.880456, 1.45697, 2.41779", \
            "0.0352822, 0.0384805, 0.0416493, 0.0447291, 0.0477716, 0.0537818, 0.0597265, 0.0713559, 0.0826572, 0.104992, 0.127408, 0.172215, 0.217051, 0.27816, 0.339321, 0.541413, 0.883181, 1.45707, 2.41783", \
            "0.0525209, 0.0562909, 0.0599672, 0.0635819, 0.0670309, 0.0737069, 0.080134, 0.0922056, 0.103767, 0.126467, 0.148667, 0.192087, 0.236034, 0.29645, 0.357133, 0.558581, 0.896394, 1.46443, 2.41882", \
            "0.069423, 0.0737947, 0.0780132, 0.0821395, 0.086053, 0.0934021, 0.100367, 0.11339, 0.12574, 0.148959, 0.171107, 0.214977, 0.258058, 0.317032, 0.376839, 0.576863, 0.914165, 1.47754, 2.42614", \
            "0.0858497, 0.0906897, 0.095378, 0.0999604, 0.104306, 0.11253, 0.120158, 0.134107, 0.147092, 0.171564, 0.194446, 0.238152, 0.281535, 0.339897, 0.398388, 0.596159, 0.932053, 1.4943, 2.43756", \
            "0.11723, 0.123045, 0.128623, 0.133987, 0.139124, 0.148731, 0.157651, 0.173869, 0.18861, 0.21509, 0.239677, 0.285536, 0.328838, 0.387408, 0.445772, 0.638374, 0.97008, 1.5303, 2.4677", \
            "0.132094, 0.138629, 0.144647, 0.150356, 0.155836, 0.166132, 0.175643, 0.192943, 0.208558, 0.236465, 0.261689, 0.308844, 0.353191, 0.411332, 0.469709, 0.661153, 0.990061, 1.54888, 2.48541", \
            "0.146617, 0.153837, 0.160388, 0.166425, 0.172216, 0.183163, 0.193279, 0.211599, 0.227972, 0.25727, 0.283569, 0.331722, 0.376981, 0.435635, 0.49373, 0.685063, 1.01109, 1.56779, 2.50367", \
            "0.175075, 0.183212, 0.190768, 0.197714, 0.204028, 0.216202, 0.227502, 0.247594, 0.265755, 0.297681, 0.326032, 0.376706, 0.423482, 0.484379, 0.542448, 0.733722, 1.05474, 1.60648, 2.5395", \
            "0.202954, 0.211669, 0.219915, 0.227733, 0.235087, 0.248282, 0.260496, 0.282796, 0.30208, 0.336586, 0.366999, 0.420829, 0.469329, 0.531699, 0.591479, 0.782367, 1.10125, 1.64717, 2.57693", \
            "0.230155, 0.2396, 0.248439, 0.25685, 0.265006, 0.279448, 0.292675, 0.316561, 0.337801, 0.374365, 0.406796, 0.463614, 0.514132, 0.578232, 0.639497, 0.831308, 1.14999, 1.68972, 2.61514", \
            "0.243634, 0.253403, 0.262528, 0.271239, 0.279596, 0.294808, 0.308412, 0.333191, 0.355157, 0.392821, 0.426295, 0.484477, 0.536362, 0.601341, 0.66315, 0.855856, 1.17467, 1.7116, 2.63455", \
            "0.256848, 0.267047, 0.276519, 0.285396, 0.29411, 0.309963, 0.323997, 0.349466, 0.372249, 0.411277, 0.445432, 0.505272, 0.558342, 0.624046, 0.686346, 0.880647, 1.19918, 1.73386, 2.65395" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_15x19) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.35185, 2.5074");
          index_2 ("0.0054993, 0.00621492, 0.00693055, 0.00764617, 0.0083618, 0.00979305, 0.0112243, 0.0140868, 0.0169493, 0.0226743, 0.0283993, 0.0398493, 0.0512993, 0.0668993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0505127, 0.0526899, 0.0547226, 0.0566582, 0.0585187, 0.0620537, 0.0654443, 0.0719053, 0.0781387, 0.0902483, 0.102131, 0.12564, 0.149019, 0.180799, 0.21253, 0.317378, 0.492828, 0.785177, 1.27239", \
            "0.0655281, 0.0677568, 0.0698324, 0.0718018, 0.073688, 0.0772811, 0.0807029, 0.0872387, 0.0935117, 0.105672, 0.117592, 0.141152, 0.164564, 0.196365, 0.228107, 0.332966, 0.508424, 0.800772, 1.28798", \
            "0.0767149, 0.079017, 0.0811551, 0.0831734, 0.0851059, 0.0887697, 0.0922333, 0.0988334, 0.105148, 0.117366, 0.129315, 0.152903, 0.176328, 0.208147, 0.239908, 0.344817, 0.520283, 0.812632, 1.29984", \
            "0.0933203, 0.0957727, 0.0980313, 0.10015, 0.102163, 0.10596, 0.109539, 0.116299, 0.122728, 0.13509, 0.147118, 0.170794, 0.194251, 0.226096, 0.257878, 0.362831, 0.538362, 0.830734, 1.31794", \
            "0.115859, 0.118652, 0.12118, 0.123534, 0.125736, 0.129866, 0.133714, 0.140853, 0.147543, 0.16022, 0.17242, 0.19625, 0.219787, 0.251709, 0.283561, 0.388572, 0.564156, 0.856583, 1.34384", \
            "0.131764, 0.134855, 0.137659, 0.140219, 0.142632, 0.147097, 0.151222, 0.15877, 0.165738, 0.178772, 0.191157, 0.215153, 0.238771, 0.270744, 0.302606, 0.407736, 0.583342, 0.875811, 1.36311", \
            "0.144076, 0.14753, 0.150534, 0.153347, 0.155959, 0.160713, 0.165066, 0.173038, 0.180324, 0.193747, 0.206365, 0.230574, 0.254272, 0.286293, 0.318194, 0.42337, 0.599067, 0.891565, 1.37888", \
            "0.162917, 0.166783, 0.1703, 0.173465, 0.17634, 0.181811, 0.186584, 0.19534, 0.203227, 0.217453, 0.230586, 0.255328, 0.279263, 0.311406, 0.343368, 0.448638, 0.62441, 0.917046, 1.40439", \
            "0.170376, 0.174439, 0.178201, 0.181535, 0.184607, 0.190195, 0.195369, 0.204385, 0.212563, 0.227236, 0.240652, 0.265709, 0.289789, 0.322025, 0.354034, 0.459415, 0.635248, 0.92796, 1.41536", \
            "0.176895, 0.181133, 0.184962, 0.188612, 0.191946, 0.197798, 0.20316, 0.212542, 0.220961, 0.236026, 0.249735, 0.275118, 0.299339, 0.331697, 0.363783, 0.469222, 0.645085, 0.937755, 1.42518", \
            "0.187629, 0.192537, 0.196702, 0.200427, 0.204213, 0.210549, 0.216435, 0.226462, 0.235491, 0.251466, 0.265671, 0.291736, 0.316353, 0.348943, 0.381181, 0.486842, 0.662827, 0.955547, 1.44301", \
            "0.196391, 0.201729, 0.206219, 0.210298, 0.21407, 0.220953, 0.227105, 0.237983, 0.247573, 0.264351, 0.279264, 0.306131, 0.331135, 0.364075, 0.396468, 0.502471, 0.67862, 0.971412, 1.45903", \
            "0.203664, 0.209058, 0.213854, 0.218613, 0.222605, 0.229846, 0.236472, 0.247995, 0.258139, 0.275536, 0.290994, 0.318746, 0.34424, 0.377507, 0.410111, 0.516486, 0.693035, 0.985827, 1.47334", \
            "0.206721, 0.212197, 0.217505, 0.221877, 0.226109, 0.233826, 0.240376, 0.252177, 0.262653, 0.280692, 0.296459, 0.324501, 0.350232, 0.383644, 0.416397, 0.52302, 0.699645, 0.99257, 1.48015", \
            "0.209496, 0.215375, 0.220631, 0.2254, 0.229626, 0.237479, 0.244458, 0.256408, 0.266811, 0.285474, 0.301463, 0.329877, 0.355922, 0.389592, 0.422406, 0.529229, 0.706018, 0.999043, 1.48663" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_15x19) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.35185, 2.5074");
          index_2 ("0.0054993, 0.00621492, 0.00693055, 0.00764617, 0.0083618, 0.00979305, 0.0112243, 0.0140868, 0.0169493, 0.0226743, 0.0283993, 0.0398493, 0.0512993, 0.0668993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0140722, 0.0162581, 0.018333, 0.0203779, 0.0223712, 0.0262639, 0.030108, 0.0377128, 0.0452766, 0.0604561, 0.0757345, 0.106479, 0.137353, 0.179492, 0.221695, 0.361268, 0.595002, 0.984539, 1.63379", \
            "0.0144054, 0.0165581, 0.0186347, 0.0206772, 0.0226835, 0.0265472, 0.0303902, 0.0379755, 0.0455259, 0.060674, 0.0759238, 0.106629, 0.137463, 0.179593, 0.221748, 0.361268, 0.59501, 0.984507, 1.63381", \
            "0.0149453, 0.0170973, 0.0191582, 0.021162, 0.0231067, 0.0269899, 0.0307673, 0.0382539, 0.0457709, 0.0608599, 0.0760563, 0.106708, 0.13754, 0.179669, 0.221831, 0.361361, 0.595035, 0.984567, 1.6338", \
            "0.0161199, 0.0181533, 0.020211, 0.0222099, 0.0240872, 0.0278744, 0.0315899, 0.0390294, 0.0464103, 0.0613959, 0.0764877, 0.106998, 0.137752, 0.179792, 0.221939, 0.361477, 0.59514, 0.984624, 1.63374", \
            "0.018434, 0.0206865, 0.0226133, 0.0244685, 0.0264353, 0.0300512, 0.0336603, 0.0408575, 0.0480403, 0.0626003, 0.0774177, 0.107619, 0.138172, 0.180108, 0.222155, 0.361657, 0.595264, 0.984678, 1.63388", \
            "0.0208909, 0.0230286, 0.0250722, 0.0269354, 0.028709, 0.0323246, 0.0357576, 0.042922, 0.0499848, 0.0641218, 0.0786129, 0.108326, 0.13862, 0.180342, 0.222376, 0.361813, 0.595367, 0.984766, 1.63394", \
            "0.0229097, 0.0252245, 0.0273184, 0.0291252, 0.0311485, 0.034793, 0.0381671, 0.0450574, 0.0518939, 0.0658099, 0.0798667, 0.109218, 0.139254, 0.180649, 0.22259, 0.361871, 0.595485, 0.984889, 1.63404", \
            "0.0271519, 0.0290656, 0.0311383, 0.0331437, 0.0351002, 0.0385969, 0.0424532, 0.0492559, 0.0558217, 0.0691214, 0.0829506, 0.111208, 0.140749, 0.181662, 0.223273, 0.36221, 0.595777, 0.985136, 1.63426", \
            "0.0289251, 0.0311212, 0.0330917, 0.0350572, 0.0368753, 0.0405543, 0.0440581, 0.0510974, 0.0577447, 0.0709728, 0.0845828, 0.112663, 0.141594, 0.182319, 0.223643, 0.362366, 0.595781, 0.98527, 1.63418", \
            "0.0308501, 0.0329836, 0.0349118, 0.0367389, 0.0388004, 0.042467, 0.0464016, 0.0532402, 0.0599028, 0.0728563, 0.0859062, 0.11393, 0.14274, 0.183023, 0.224147, 0.362553, 0.595956, 0.985338, 1.63429", \
            "0.0340496, 0.0365941, 0.0387386, 0.0406769, 0.0428186, 0.0465892, 0.0500126, 0.0567872, 0.0635807, 0.0764703, 0.0894047, 0.116514, 0.144811, 0.184774, 0.225395, 0.363147, 0.596333, 0.985391, 1.63453", \
            "0.0374037, 0.0398882, 0.0420981, 0.0441066, 0.0460079, 0.0498846, 0.0534959, 0.0608742, 0.0675974, 0.0798884, 0.0928681, 0.119593, 0.147344, 0.186877, 0.226814, 0.363959, 0.596662, 0.985722, 1.63459", \
            "0.0404374, 0.0427442, 0.0448807, 0.0474112, 0.0495799, 0.0535793, 0.0574796, 0.0642858, 0.070486, 0.0841487, 0.0966513, 0.1225, 0.149853, 0.189183, 0.228942, 0.365151, 0.597545, 0.985998, 1.63482", \
            "0.0419565, 0.0442456, 0.0468362, 0.0488292, 0.050811, 0.0552586, 0.0589929, 0.0661963, 0.0719821, 0.0849892, 0.0983173, 0.124091, 0.151307, 0.189822, 0.229868, 0.366005, 0.597943, 0.98637, 1.63491", \
            "0.0433091, 0.0458529, 0.0483431, 0.0504895, 0.0527362, 0.0568771, 0.0605971, 0.0671124, 0.0741489, 0.0865472, 0.0998276, 0.126183, 0.152911, 0.191009, 0.230722, 0.366346, 0.598146, 0.986562, 1.63507" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00226222;
      rise_capacitance : 0.00229687;
      fall_capacitance : 0.00222758;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      driver_waveform_rise : "rageta_driver_rise";
      driver_waveform_fall : "rageta_driver_fall";
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00503337;
      rise_capacitance : 0.00554407;
      fall_capacitance : 0.00452268;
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
