  cell (sg13g2_ebufn_2) {
    area : 18.144;
    cell_footprint : "ebufn";
    pin (Z) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      three_state : "TE_B";
      max_capacitance : 0.6;
      capacitance : 0.004466;
      rise_capacitance : 0.00418807;
      fall_capacitance : 0.00474393;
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
            "0.0658533, 0.0874535, 0.107246, 0.145183, 0.219193, 0.319122, 0.483883, 0.759519, 1.2187, 1.98388", \
            "0.0854142, 0.106745, 0.126429, 0.164451, 0.238665, 0.338711, 0.503568, 0.779181, 1.23832, 2.00352", \
            "0.0993557, 0.120739, 0.140267, 0.178215, 0.25253, 0.35272, 0.51771, 0.793635, 1.25333, 2.01919", \
            "0.121291, 0.142811, 0.162185, 0.199984, 0.274286, 0.374545, 0.539568, 0.815293, 1.27452, 2.03976", \
            "0.153929, 0.176729, 0.195916, 0.233236, 0.307308, 0.407602, 0.572761, 0.848754, 1.30827, 2.07386", \
            "0.178177, 0.202439, 0.221781, 0.258815, 0.332523, 0.432626, 0.59774, 0.873572, 1.33271, 2.09759", \
            "0.197628, 0.223528, 0.243241, 0.280054, 0.353428, 0.453347, 0.618358, 0.894286, 1.35368, 2.11887", \
            "0.227789, 0.256556, 0.277599, 0.314503, 0.387118, 0.486717, 0.651509, 0.927315, 1.38684, 2.15266", \
            "0.251387, 0.282306, 0.304756, 0.342318, 0.414448, 0.513603, 0.678164, 0.953757, 1.41315, 2.17868", \
            "0.288018, 0.321964, 0.34681, 0.386566, 0.458326, 0.556823, 0.72085, 0.996026, 1.45485, 2.21959", \
            "0.31532, 0.351932, 0.379063, 0.421376, 0.493728, 0.591647, 0.755295, 1.03022, 1.48896, 2.25367" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_11x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0219727, 0.0464934, 0.0715766, 0.121939, 0.222633, 0.359804, 0.586626, 0.966409, 1.59937, 2.65424", \
            "0.0234933, 0.0472259, 0.0720596, 0.122205, 0.222759, 0.35983, 0.586624, 0.966409, 1.59933, 2.6543", \
            "0.0251553, 0.0479996, 0.0724895, 0.122463, 0.222971, 0.359979, 0.586686, 0.966412, 1.59936, 2.65428", \
            "0.0274653, 0.0493255, 0.0733284, 0.122976, 0.223314, 0.36027, 0.586907, 0.966517, 1.59937, 2.65424", \
            "0.0334584, 0.0530391, 0.0753696, 0.123905, 0.223878, 0.360751, 0.587309, 0.966767, 1.59953, 2.65436", \
            "0.0386094, 0.0571434, 0.0780289, 0.125162, 0.224413, 0.361122, 0.587584, 0.967101, 1.59974, 2.65447", \
            "0.0434343, 0.0616161, 0.0811762, 0.126651, 0.225037, 0.361557, 0.587894, 0.967315, 1.59996, 2.65461", \
            "0.0519717, 0.0702518, 0.088129, 0.130552, 0.226531, 0.362412, 0.58849, 0.967772, 1.6003, 2.65487", \
            "0.0592158, 0.0781472, 0.0953539, 0.13494, 0.228407, 0.363384, 0.589157, 0.968251, 1.60059, 2.65504", \
            "0.0714644, 0.0915268, 0.108829, 0.14509, 0.233303, 0.365722, 0.590745, 0.969224, 1.60125, 2.65547", \
            "0.0836643, 0.103758, 0.121625, 0.155485, 0.239161, 0.368915, 0.592743, 0.970524, 1.60197, 2.65595" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_11x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0660143, 0.0826883, 0.0961151, 0.120712, 0.168007, 0.231699, 0.336669, 0.512202, 0.804604, 1.29185", \
            "0.0856628, 0.102526, 0.116073, 0.14084, 0.188295, 0.252027, 0.357034, 0.532688, 0.825039, 1.31229", \
            "0.101516, 0.118589, 0.132213, 0.157054, 0.204579, 0.268428, 0.373459, 0.549001, 0.841435, 1.32873", \
            "0.12731, 0.145158, 0.158956, 0.183831, 0.231406, 0.2953, 0.400449, 0.576137, 0.868748, 1.35625", \
            "0.166467, 0.185993, 0.200285, 0.225408, 0.272956, 0.336781, 0.441866, 0.617487, 0.909855, 1.39697", \
            "0.196518, 0.217892, 0.233005, 0.258539, 0.305916, 0.369644, 0.474699, 0.650295, 0.942816, 1.43032", \
            "0.221683, 0.244575, 0.260481, 0.286564, 0.333939, 0.397438, 0.502356, 0.677811, 0.970074, 1.45703", \
            "0.263042, 0.28861, 0.306197, 0.333667, 0.381259, 0.444419, 0.549017, 0.724311, 1.01652, 1.50358", \
            "0.297214, 0.324871, 0.343959, 0.373157, 0.421449, 0.48433, 0.588598, 0.763708, 1.05594, 1.54325", \
            "0.353831, 0.384616, 0.406184, 0.438737, 0.489348, 0.552219, 0.655887, 0.830534, 1.12237, 1.60948", \
            "0.401562, 0.434402, 0.458034, 0.493342, 0.546912, 0.61049, 0.713923, 0.888235, 1.17967, 1.66604" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_11x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0283993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0167536, 0.0311268, 0.0459033, 0.076221, 0.13781, 0.22215, 0.361717, 0.595449, 0.985005, 1.63423", \
            "0.0183419, 0.0322551, 0.0467515, 0.076736, 0.138028, 0.222242, 0.361717, 0.595443, 0.985002, 1.63427", \
            "0.0195443, 0.0332497, 0.0475063, 0.0771771, 0.138339, 0.222465, 0.361896, 0.595464, 0.985003, 1.63422", \
            "0.0229303, 0.0357482, 0.049242, 0.0781602, 0.1388, 0.222819, 0.362151, 0.595711, 0.985086, 1.63423", \
            "0.0291035, 0.0409643, 0.0533103, 0.0807278, 0.140111, 0.223559, 0.36264, 0.59611, 0.985392, 1.63443", \
            "0.0348837, 0.0466526, 0.0580241, 0.0837703, 0.141578, 0.224361, 0.363205, 0.596489, 0.985626, 1.63456", \
            "0.0398853, 0.0517336, 0.062735, 0.0871664, 0.143243, 0.225277, 0.363765, 0.596884, 0.985921, 1.63483", \
            "0.0493572, 0.061252, 0.0716348, 0.0940984, 0.146941, 0.227172, 0.364906, 0.597677, 0.986546, 1.63511", \
            "0.057355, 0.0700795, 0.0807525, 0.101401, 0.151482, 0.22962, 0.366042, 0.598434, 0.98709, 1.63553", \
            "0.0711838, 0.085437, 0.0962778, 0.116323, 0.161385, 0.235106, 0.369059, 0.600064, 0.988326, 1.63639", \
            "0.0835957, 0.0973344, 0.109277, 0.129812, 0.172836, 0.242311, 0.37324, 0.602343, 0.989603, 1.63726" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        sdf_edges : start_edge;
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1_14x20) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0283993, 0.0398493, 0.0512993, 0.0668993, 0.0824993, 0.108299, 0.134099, 0.155699, 0.177299, 0.220499, 0.256499, 0.292499, 0.328499, 0.364499, 0.424499, 0.484499, 0.604499");
          values ( \
            "0.0387495, 0.047619, 0.0551607, 0.069379, 0.083201, 0.0968414, 0.115321, 0.133743, 0.164083, 0.194408, 0.219774, 0.245159, 0.295869, 0.338129, 0.380393, 0.422627, 0.464896, 0.535268, 0.60572, 0.746508", \
            "0.0485477, 0.0577486, 0.065597, 0.0798227, 0.0936406, 0.107292, 0.125828, 0.144293, 0.174727, 0.205097, 0.230543, 0.255953, 0.306729, 0.349024, 0.391322, 0.433597, 0.475835, 0.546337, 0.616767, 0.757697", \
            "0.0560299, 0.0647495, 0.0728238, 0.0871131, 0.100795, 0.114389, 0.132862, 0.151385, 0.181835, 0.212232, 0.237598, 0.263044, 0.31384, 0.356146, 0.398467, 0.440769, 0.483056, 0.553518, 0.624001, 0.764874", \
            "0.0668561, 0.074867, 0.082484, 0.0973155, 0.111019, 0.124435, 0.142692, 0.160986, 0.19126, 0.221516, 0.246912, 0.272303, 0.32307, 0.365332, 0.40758, 0.449897, 0.492157, 0.562619, 0.63308, 0.774031", \
            "0.0804443, 0.0886612, 0.0958639, 0.109804, 0.123904, 0.137436, 0.155453, 0.173525, 0.20353, 0.233637, 0.25896, 0.284259, 0.33481, 0.377038, 0.419263, 0.461547, 0.503806, 0.57421, 0.644639, 0.78558", \
            "0.0892435, 0.097715, 0.104998, 0.118413, 0.131879, 0.145564, 0.163742, 0.181622, 0.21133, 0.241129, 0.266261, 0.291454, 0.341646, 0.383816, 0.425922, 0.468188, 0.510328, 0.580695, 0.651106, 0.791921", \
            "0.0953152, 0.10419, 0.111646, 0.124972, 0.13798, 0.151241, 0.169488, 0.187375, 0.21675, 0.246372, 0.271252, 0.296233, 0.346403, 0.388274, 0.43021, 0.472446, 0.514389, 0.584865, 0.655231, 0.795933", \
            "0.0994908, 0.108727, 0.116397, 0.130049, 0.142789, 0.15565, 0.173603, 0.191567, 0.220814, 0.250223, 0.274993, 0.299861, 0.349966, 0.391715, 0.433557, 0.475456, 0.517507, 0.587876, 0.65832, 0.798807", \
            "0.102733, 0.111957, 0.120023, 0.133917, 0.14671, 0.159322, 0.176935, 0.194814, 0.224156, 0.253352, 0.278046, 0.302804, 0.352828, 0.394504, 0.436629, 0.478526, 0.520276, 0.590258, 0.660523, 0.801132", \
            "0.106308, 0.116013, 0.124553, 0.138997, 0.151928, 0.164477, 0.181561, 0.198982, 0.228317, 0.257434, 0.281872, 0.306385, 0.355953, 0.397419, 0.439132, 0.480783, 0.522582, 0.5924, 0.662658, 0.80303", \
            "0.107615, 0.118038, 0.126376, 0.141546, 0.155021, 0.167482, 0.184333, 0.201342, 0.230138, 0.259288, 0.283594, 0.307967, 0.357165, 0.398377, 0.440059, 0.481293, 0.523081, 0.592829, 0.662835, 0.802958", \
            "0.107227, 0.118433, 0.12677, 0.142377, 0.156327, 0.168895, 0.185689, 0.202452, 0.230708, 0.25963, 0.283937, 0.30818, 0.356899, 0.397909, 0.439271, 0.480621, 0.52264, 0.591638, 0.661915, 0.801682", \
            "0.106006, 0.117022, 0.125819, 0.142046, 0.156079, 0.16891, 0.185905, 0.202629, 0.230478, 0.25897, 0.283168, 0.307378, 0.35586, 0.396775, 0.437746, 0.478932, 0.520459, 0.589662, 0.659797, 0.798933", \
            "0.104471, 0.114336, 0.123878, 0.140703, 0.154615, 0.168061, 0.18552, 0.201985, 0.229511, 0.257577, 0.281579, 0.305762, 0.35409, 0.394822, 0.435488, 0.476617, 0.517852, 0.58692, 0.656302, 0.795473" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_14x20) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0283993, 0.0398493, 0.0512993, 0.0668993, 0.0824993, 0.108299, 0.134099, 0.155699, 0.177299, 0.220499, 0.256499, 0.292499, 0.328499, 0.364499, 0.424499, 0.484499, 0.604499");
          values ( \
            "0.0223662, 0.0467077, 0.0717285, 0.121945, 0.17229, 0.222641, 0.291221, 0.359805, 0.473208, 0.586612, 0.681562, 0.776511, 0.96641, 1.12465, 1.28288, 1.44112, 1.59936, 1.86309, 2.12683, 2.6543", \
            "0.0247443, 0.0499951, 0.0753591, 0.124916, 0.174359, 0.224038, 0.291939, 0.360096, 0.473356, 0.586618, 0.681563, 0.776507, 0.966396, 1.12463, 1.28286, 1.4411, 1.59933, 1.86306, 2.12679, 2.65425", \
            "0.0280369, 0.0537586, 0.0791178, 0.129089, 0.178606, 0.227688, 0.29493, 0.362524, 0.474904, 0.587286, 0.682061, 0.776836, 0.966386, 1.12462, 1.28286, 1.44109, 1.59933, 1.86307, 2.12681, 2.65429", \
            "0.0353559, 0.0624992, 0.087713, 0.137595, 0.186942, 0.236381, 0.303689, 0.370534, 0.481624, 0.592715, 0.686608, 0.780501, 0.968287, 1.12606, 1.28383, 1.44161, 1.59938, 1.86311, 2.12684, 2.65431", \
            "0.0512922, 0.0814194, 0.107701, 0.157207, 0.205712, 0.254755, 0.32149, 0.388387, 0.499302, 0.610218, 0.702862, 0.795507, 0.980795, 1.13689, 1.29298, 1.44907, 1.60516, 1.8675, 2.12984, 2.65452", \
            "0.0671917, 0.100815, 0.128562, 0.178805, 0.227292, 0.274912, 0.340985, 0.407508, 0.517827, 0.628148, 0.720825, 0.813502, 0.998856, 1.15356, 1.30827, 1.46297, 1.61768, 1.87833, 2.13898, 2.66028", \
            "0.0825191, 0.119679, 0.149263, 0.200545, 0.249522, 0.297577, 0.36202, 0.427561, 0.537314, 0.647068, 0.739586, 0.832104, 1.01714, 1.17135, 1.32556, 1.47976, 1.63397, 1.89323, 2.15249, 2.67101", \
            "0.0972945, 0.137895, 0.169198, 0.222696, 0.27196, 0.320144, 0.385, 0.449851, 0.558473, 0.667096, 0.759273, 0.85145, 1.03581, 1.19004, 1.34428, 1.49852, 1.65276, 1.91093, 2.16909, 2.68542", \
            "0.11207, 0.15611, 0.189132, 0.244847, 0.294399, 0.342711, 0.40798, 0.472141, 0.579631, 0.687123, 0.77896, 0.870797, 1.05447, 1.20874, 1.36301, 1.51728, 1.67155, 1.92862, 2.18569, 2.69984", \
            "0.140596, 0.190599, 0.227736, 0.287338, 0.33983, 0.388535, 0.453626, 0.518678, 0.624501, 0.730325, 0.821261, 0.912197, 1.09407, 1.2476, 1.40112, 1.55465, 1.70818, 1.96521, 2.22224, 2.7363", \
            "0.167688, 0.223691, 0.264554, 0.328612, 0.383723, 0.434722, 0.500039, 0.564779, 0.670933, 0.777089, 0.866594, 0.9561, 1.13511, 1.28791, 1.44072, 1.59352, 1.74633, 2.00327, 2.26021, 2.77408", \
            "0.193951, 0.255783, 0.300075, 0.369011, 0.426403, 0.479445, 0.546956, 0.611386, 0.717894, 0.824403, 0.912865, 1.00133, 1.17825, 1.33015, 1.48206, 1.63396, 1.78587, 2.04201, 2.29816, 2.81045", \
            "0.219517, 0.287161, 0.334751, 0.408273, 0.468365, 0.522952, 0.592819, 0.658682, 0.764934, 0.871188, 0.959296, 1.0474, 1.22362, 1.37435, 1.52508, 1.6758, 1.82653, 2.08195, 2.33738, 2.84822", \
            "0.244568, 0.317379, 0.368511, 0.446381, 0.509706, 0.565733, 0.637624, 0.705406, 0.811676, 0.917947, 1.00625, 1.09455, 1.27116, 1.42034, 1.56951, 1.71869, 1.86786, 2.12256, 2.37726, 2.88666" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_14x20) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0283993, 0.0398493, 0.0512993, 0.0668993, 0.0824993, 0.108299, 0.134099, 0.155699, 0.177299, 0.220499, 0.256499, 0.292499, 0.328499, 0.364499, 0.424499, 0.484499, 0.604499");
          values ( \
            "0.0170624, 0.0271756, 0.035644, 0.0520131, 0.0675184, 0.0826028, 0.102947, 0.12323, 0.156705, 0.190147, 0.218117, 0.246092, 0.30202, 0.348598, 0.395206, 0.441778, 0.488368, 0.566005, 0.643642, 0.798912", \
            "0.00408856, 0.0147614, 0.0239042, 0.0405522, 0.0560637, 0.0717668, 0.0925319, 0.113084, 0.146849, 0.180439, 0.208519, 0.236501, 0.292397, 0.339001, 0.385554, 0.432137, 0.478758, 0.556394, 0.634039, 0.789301", \
            "-0.00723375, 0.00414593, 0.0135383, 0.0303484, 0.0462357, 0.0616411, 0.0824923, 0.103198, 0.137094, 0.17076, 0.198906, 0.227007, 0.283109, 0.329782, 0.376408, 0.422974, 0.469569, 0.547164, 0.624808, 0.780099", \
            "-0.03039, -0.0173035, -0.00657237, 0.0115907, 0.0278891, 0.0433929, 0.064118, 0.0845353, 0.118622, 0.152234, 0.180375, 0.208538, 0.264608, 0.311338, 0.358036, 0.404726, 0.451365, 0.529088, 0.606781, 0.762065", \
            "-0.0787417, -0.0632608, -0.0502729, -0.028422, -0.00955377, 0.00760689, 0.0293963, 0.0502742, 0.0838101, 0.117052, 0.145076, 0.173054, 0.228919, 0.275427, 0.321983, 0.368608, 0.415236, 0.492841, 0.570507, 0.72583", \
            "-0.128139, -0.111187, -0.0966484, -0.0718424, -0.0504852, -0.0312154, -0.00712248, 0.0152175, 0.050198, 0.0838563, 0.111522, 0.139129, 0.194627, 0.240895, 0.287303, 0.333601, 0.379986, 0.45736, 0.534955, 0.690038", \
            "-0.177932, -0.159939, -0.144316, -0.117196, -0.0936996, -0.0725789, -0.0462869, -0.0220875, 0.0151196, 0.0501448, 0.0785487, 0.106414, 0.161461, 0.207455, 0.253414, 0.299528, 0.345752, 0.422852, 0.500032, 0.654756", \
            "-0.228002, -0.209146, -0.192656, -0.16367, -0.138461, -0.115634, -0.0874553, -0.0613929, -0.0217834, 0.0150621, 0.0444659, 0.0731598, 0.128989, 0.174757, 0.220573, 0.266386, 0.312251, 0.38899, 0.465972, 0.620052", \
            "-0.27817, -0.258635, -0.241454, -0.21098, -0.184301, -0.160013, -0.129937, -0.102417, -0.0604129, -0.0215995, 0.00915208, 0.038784, 0.0960125, 0.142368, 0.188132, 0.233854, 0.279525, 0.3558, 0.432323, 0.586091", \
            "-0.378673, -0.358304, -0.339862, -0.307223, -0.278048, -0.251516, -0.21825, -0.187722, -0.1416, -0.0990724, -0.065583, -0.0336371, 0.0271558, 0.0756313, 0.122853, 0.169168, 0.214998, 0.290993, 0.366935, 0.519281", \
            "-0.479301, -0.458254, -0.439126, -0.404644, -0.373528, -0.345197, -0.309515, -0.276532, -0.226488, -0.180761, -0.144805, -0.110445, -0.0456726, 0.00550763, 0.0546801, 0.102666, 0.14968, 0.226612, 0.302702, 0.454371", \
            "-0.580208, -0.558686, -0.538889, -0.50283, -0.470244, -0.440395, -0.402633, -0.367582, -0.314371, -0.265422, -0.227232, -0.190758, -0.122109, -0.0682073, -0.0164993, 0.0333954, 0.0819646, 0.160947, 0.238155, 0.390231", \
            "-0.681156, -0.65922, -0.63879, -0.601518, -0.567887, -0.536667, -0.497032, -0.460174, -0.404262, -0.352716, -0.312061, -0.273772, -0.201455, -0.144843, -0.0907402, -0.0385738, 0.0117925, 0.0931223, 0.172191, 0.326155", \
            "-0.782133, -0.759821, -0.738901, -0.700727, -0.665972, -0.633597, -0.592444, -0.554215, -0.495642, -0.441553, -0.39926, -0.358724, -0.283197, -0.22404, -0.167581, -0.113322, -0.0609506, 0.0231493, 0.104293, 0.261062" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_14x20) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0054993, 0.0112243, 0.0169493, 0.0283993, 0.0398493, 0.0512993, 0.0668993, 0.0824993, 0.108299, 0.134099, 0.155699, 0.177299, 0.220499, 0.256499, 0.292499, 0.328499, 0.364499, 0.424499, 0.484499, 0.604499");
          values ( \
            "0.0145863, 0.0306619, 0.045837, 0.0762704, 0.10698, 0.137834, 0.179974, 0.22215, 0.291932, 0.361715, 0.420152, 0.478589, 0.595462, 0.692849, 0.790237, 0.887624, 0.985011, 1.14731, 1.30962, 1.63422", \
            "0.0149924, 0.0310054, 0.0461099, 0.0764628, 0.107114, 0.137954, 0.180061, 0.22221, 0.291978, 0.361747, 0.420177, 0.478608, 0.595468, 0.692844, 0.790221, 0.887598, 0.984974, 1.14728, 1.30958, 1.63419", \
            "0.0155211, 0.0313119, 0.0463204, 0.0766007, 0.107211, 0.138043, 0.18015, 0.222276, 0.292048, 0.361821, 0.420241, 0.478662, 0.595502, 0.69288, 0.790258, 0.887635, 0.985013, 1.14732, 1.30963, 1.63425", \
            "0.0166711, 0.0322312, 0.0470717, 0.0769977, 0.107497, 0.138216, 0.180227, 0.222379, 0.292158, 0.361937, 0.42035, 0.478763, 0.595589, 0.692955, 0.790321, 0.887687, 0.985053, 1.14735, 1.30965, 1.63424", \
            "0.0191109, 0.0343731, 0.0487375, 0.0780586, 0.108152, 0.138631, 0.180557, 0.222622, 0.292354, 0.362087, 0.420481, 0.478874, 0.595661, 0.693038, 0.790415, 0.887791, 0.985168, 1.14747, 1.30977, 1.63437", \
            "0.0218302, 0.0368541, 0.0506933, 0.0792545, 0.108891, 0.1392, 0.180848, 0.222876, 0.292555, 0.362234, 0.420643, 0.479051, 0.595868, 0.693206, 0.790545, 0.887884, 0.985222, 1.14753, 1.30984, 1.63445", \
            "0.0240015, 0.0391154, 0.0527438, 0.0806715, 0.109871, 0.139733, 0.181205, 0.223046, 0.292709, 0.362372, 0.420771, 0.479169, 0.595966, 0.693325, 0.790685, 0.888044, 0.985404, 1.14769, 1.30997, 1.63453", \
            "0.0262587, 0.0414912, 0.0549963, 0.0821917, 0.111, 0.140598, 0.18174, 0.223341, 0.292915, 0.362489, 0.420886, 0.479284, 0.596078, 0.693426, 0.790773, 0.888121, 0.985468, 1.14775, 1.31004, 1.63462", \
            "0.0285158, 0.043867, 0.0572488, 0.0837118, 0.112129, 0.141463, 0.182276, 0.223636, 0.293121, 0.362606, 0.421002, 0.479399, 0.596191, 0.693526, 0.790862, 0.888197, 0.985532, 1.14782, 1.31012, 1.6347", \
            "0.0319343, 0.0482168, 0.0612389, 0.0872687, 0.114826, 0.143376, 0.18355, 0.224626, 0.29375, 0.362874, 0.421254, 0.479633, 0.596393, 0.69374, 0.791087, 0.888434, 0.985781, 1.14803, 1.31027, 1.63476", \
            "0.0357065, 0.0514352, 0.0649962, 0.0910817, 0.117666, 0.145888, 0.185278, 0.22587, 0.294679, 0.363489, 0.42173, 0.479971, 0.596454, 0.693809, 0.791165, 0.88852, 0.985876, 1.14813, 1.31038, 1.63489", \
            "0.0392315, 0.0551778, 0.0689217, 0.0945649, 0.120617, 0.148259, 0.187491, 0.227195, 0.295628, 0.364062, 0.422288, 0.480514, 0.596965, 0.694233, 0.791501, 0.888769, 0.986037, 1.14829, 1.31054, 1.63504", \
            "0.0425659, 0.0593574, 0.0716982, 0.0987048, 0.12386, 0.150302, 0.189443, 0.229011, 0.297055, 0.3651, 0.423154, 0.481209, 0.597317, 0.69454, 0.791763, 0.888986, 0.986209, 1.14846, 1.31071, 1.63522", \
            "0.0453659, 0.0626462, 0.0763139, 0.101842, 0.126821, 0.153722, 0.191687, 0.230604, 0.298273, 0.365942, 0.423955, 0.481967, 0.597992, 0.695175, 0.792358, 0.889541, 0.986724, 1.1489, 1.31108, 1.63544" \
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
            "0.0371312, 0.0397256, 0.0422352, 0.0447038, 0.0471391, 0.051953, 0.0566975, 0.0660329, 0.075282, 0.0936824, 0.112019, 0.148622, 0.185177, 0.234953, 0.284715, 0.449263, 0.724737, 1.18383, 1.94898", \
            "0.0512349, 0.0541123, 0.0568775, 0.0595747, 0.0622392, 0.0674778, 0.0726278, 0.0827003, 0.0925267, 0.111814, 0.130768, 0.167986, 0.204652, 0.254485, 0.304279, 0.468879, 0.74439, 1.2035, 1.96867", \
            "0.0614764, 0.0647782, 0.0679229, 0.0709688, 0.0739496, 0.0797349, 0.0853026, 0.0959681, 0.106338, 0.126539, 0.146173, 0.184579, 0.222282, 0.272848, 0.322792, 0.487505, 0.763084, 1.22224, 1.98742", \
            "0.0765336, 0.0807121, 0.084635, 0.0883783, 0.0919888, 0.0988615, 0.105404, 0.117834, 0.129616, 0.151758, 0.172664, 0.213204, 0.252516, 0.304923, 0.356601, 0.523758, 0.799589, 1.25889, 2.02415", \
            "0.0951496, 0.101139, 0.106678, 0.111888, 0.116859, 0.12623, 0.134979, 0.151051, 0.165723, 0.19227, 0.216852, 0.262485, 0.304861, 0.360589, 0.415015, 0.589018, 0.871388, 1.33178, 2.09735", \
            "0.105081, 0.112829, 0.119979, 0.126659, 0.132991, 0.144824, 0.155706, 0.175332, 0.193031, 0.22468, 0.252914, 0.303655, 0.350568, 0.410282, 0.466927, 0.647407, 0.936639, 1.40411, 2.17031", \
            "0.109767, 0.119143, 0.127813, 0.135871, 0.143461, 0.157615, 0.17061, 0.193903, 0.214581, 0.250927, 0.283119, 0.339703, 0.390305, 0.454646, 0.515111, 0.701211, 0.996929, 1.47235, 2.24296", \
            "0.108957, 0.121393, 0.132916, 0.143633, 0.153647, 0.17201, 0.188857, 0.218977, 0.245505, 0.29143, 0.330971, 0.399331, 0.458929, 0.531415, 0.598676, 0.800811, 1.10883, 1.59728, 2.38442", \
            "0.104895, 0.118771, 0.1316, 0.143583, 0.154801, 0.175285, 0.193918, 0.227187, 0.256489, 0.307065, 0.350384, 0.424284, 0.488364, 0.565848, 0.636136, 0.846657, 1.16107, 1.65626, 2.45079", \
            "0.0989442, 0.114206, 0.128348, 0.141534, 0.1539, 0.176496, 0.196909, 0.233249, 0.26519, 0.320214, 0.367304, 0.446801, 0.515155, 0.597532, 0.671618, 0.889737, 1.21175, 1.71378, 2.51481", \
            "0.0826131, 0.100588, 0.117176, 0.132606, 0.147135, 0.173768, 0.197731, 0.240136, 0.277129, 0.340675, 0.394864, 0.485831, 0.56249, 0.654134, 0.736075, 0.969646, 1.30952, 1.82321, 2.63726", \
            "0.061315, 0.0819756, 0.100984, 0.11863, 0.135171, 0.165553, 0.193007, 0.241232, 0.283281, 0.354889, 0.415848, 0.517777, 0.603105, 0.703477, 0.792863, 1.04343, 1.4002, 1.92727, 2.75499", \
            "0.0363824, 0.0594903, 0.0807645, 0.100544, 0.11908, 0.15303, 0.183765, 0.237677, 0.284597, 0.364245, 0.431539, 0.544026, 0.637831, 0.747233, 0.843616, 1.11227, 1.48451, 2.02779, 2.86887", \
            "0.0226989, 0.0469812, 0.0693604, 0.0901884, 0.109702, 0.14543, 0.177704, 0.234441, 0.283686, 0.367253, 0.437731, 0.555313, 0.653272, 0.767287, 0.867125, 1.14455, 1.52476, 2.07703, 2.92401", \
            "0.00810138, 0.0336823, 0.0572293, 0.0790804, 0.0995334, 0.137006, 0.170832, 0.230345, 0.281892, 0.369359, 0.442945, 0.565543, 0.667628, 0.786198, 0.889461, 1.17557, 1.56392, 2.12562, 2.97816" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_15x19) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.35185, 2.5074");
          index_2 ("0.0054993, 0.00621492, 0.00693055, 0.00764617, 0.0083618, 0.00979305, 0.0112243, 0.0140868, 0.0169493, 0.0226743, 0.0283993, 0.0398493, 0.0512993, 0.0668993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0223662, 0.0253828, 0.0283829, 0.0313871, 0.0344192, 0.04053, 0.0467077, 0.0591968, 0.0717285, 0.09682, 0.121945, 0.17229, 0.222641, 0.291221, 0.359805, 0.586612, 0.96641, 1.59936, 2.6543", \
            "0.0247443, 0.0279164, 0.0311031, 0.0342617, 0.0374157, 0.0436792, 0.0499951, 0.0627222, 0.0753591, 0.100299, 0.124916, 0.174359, 0.224038, 0.291939, 0.360096, 0.586618, 0.966396, 1.59933, 2.65425", \
            "0.0280369, 0.0313256, 0.0345569, 0.0377357, 0.0409343, 0.0473345, 0.0537586, 0.066516, 0.0791178, 0.104151, 0.129089, 0.178606, 0.227688, 0.29493, 0.362524, 0.587286, 0.966386, 1.59933, 2.65429", \
            "0.0353559, 0.0388668, 0.0423395, 0.0458252, 0.0492536, 0.0559446, 0.0624992, 0.075217, 0.087713, 0.11275, 0.137595, 0.186942, 0.236381, 0.303689, 0.370534, 0.592715, 0.968287, 1.59938, 2.65431", \
            "0.0512922, 0.0555041, 0.0595763, 0.0634448, 0.0672897, 0.0745262, 0.0814194, 0.0947114, 0.107701, 0.132946, 0.157207, 0.205712, 0.254755, 0.32149, 0.388387, 0.610218, 0.980795, 1.60516, 2.65452", \
            "0.0671917, 0.0719887, 0.0765868, 0.0809636, 0.0851926, 0.0932218, 0.100815, 0.115124, 0.128562, 0.153913, 0.178805, 0.227292, 0.274912, 0.340985, 0.407508, 0.628148, 0.998856, 1.61768, 2.66028", \
            "0.0825191, 0.0880012, 0.0931282, 0.0981049, 0.102731, 0.111508, 0.119679, 0.134958, 0.149263, 0.175737, 0.200545, 0.249522, 0.297577, 0.36202, 0.427561, 0.647068, 1.01714, 1.63397, 2.67101", \
            "0.11207, 0.118481, 0.124702, 0.130627, 0.136149, 0.146533, 0.15611, 0.173429, 0.189132, 0.218071, 0.244847, 0.294399, 0.342711, 0.40798, 0.472141, 0.687123, 1.05447, 1.67155, 2.69984", \
            "0.126477, 0.133366, 0.139962, 0.146184, 0.152212, 0.163313, 0.173583, 0.192067, 0.208586, 0.238544, 0.266311, 0.31726, 0.365381, 0.430697, 0.495612, 0.708243, 1.07406, 1.68953, 2.71746", \
            "0.140596, 0.147867, 0.154904, 0.161634, 0.167866, 0.179694, 0.190599, 0.210165, 0.227736, 0.258847, 0.287338, 0.33983, 0.388535, 0.453626, 0.518678, 0.730325, 1.09407, 1.70818, 2.7363", \
            "0.167688, 0.176266, 0.184113, 0.191566, 0.198646, 0.211631, 0.223691, 0.245394, 0.264554, 0.298446, 0.328612, 0.383723, 0.434722, 0.500039, 0.564779, 0.777089, 1.13511, 1.74633, 2.77408", \
            "0.193951, 0.203685, 0.212291, 0.220409, 0.228257, 0.242804, 0.255783, 0.279349, 0.300075, 0.336802, 0.369011, 0.426403, 0.479445, 0.546956, 0.611386, 0.824403, 1.17825, 1.78587, 2.81045", \
            "0.219517, 0.229954, 0.239773, 0.248774, 0.257154, 0.272702, 0.287161, 0.312295, 0.334751, 0.373884, 0.408273, 0.468365, 0.522952, 0.592819, 0.658682, 0.871188, 1.22362, 1.82653, 2.84822", \
            "0.232078, 0.243128, 0.253395, 0.262592, 0.271342, 0.287514, 0.302258, 0.328414, 0.351819, 0.392095, 0.427517, 0.489159, 0.544531, 0.615424, 0.682241, 0.894388, 1.24716, 1.84696, 2.86722", \
            "0.244568, 0.255904, 0.266393, 0.276444, 0.285425, 0.302167, 0.317379, 0.344746, 0.368511, 0.410151, 0.446381, 0.509706, 0.565733, 0.637624, 0.705406, 0.917947, 1.27116, 1.86786, 2.88666" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_15x19) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.35185, 2.5074");
          index_2 ("0.0054993, 0.00621492, 0.00693055, 0.00764617, 0.0083618, 0.00979305, 0.0112243, 0.0140868, 0.0169493, 0.0226743, 0.0283993, 0.0398493, 0.0512993, 0.0668993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0538693, 0.0560595, 0.0581144, 0.060069, 0.0619408, 0.0655099, 0.0689131, 0.0754207, 0.0816854, 0.0938304, 0.105732, 0.12927, 0.15266, 0.184442, 0.216181, 0.321031, 0.496488, 0.788835, 1.27605", \
            "0.0707237, 0.0729719, 0.0750632, 0.0770537, 0.0789584, 0.0825866, 0.0860405, 0.0926123, 0.0989188, 0.111123, 0.123065, 0.146648, 0.170075, 0.201883, 0.233626, 0.338493, 0.513953, 0.806306, 1.2935", \
            "0.0839319, 0.0862536, 0.0884053, 0.0904356, 0.0923753, 0.0960587, 0.0995492, 0.106186, 0.112535, 0.124795, 0.136767, 0.160376, 0.183817, 0.215634, 0.247403, 0.352317, 0.527786, 0.820134, 1.30736", \
            "0.104288, 0.106746, 0.109016, 0.111148, 0.113179, 0.117009, 0.120619, 0.127429, 0.1339, 0.14631, 0.158376, 0.182057, 0.205523, 0.237385, 0.269173, 0.37412, 0.549662, 0.842016, 1.32923", \
            "0.133837, 0.136662, 0.139217, 0.141594, 0.143834, 0.148004, 0.151896, 0.159106, 0.165853, 0.178593, 0.190829, 0.214684, 0.238248, 0.270187, 0.302035, 0.407062, 0.582662, 0.875105, 1.36236", \
            "0.156191, 0.159327, 0.162169, 0.16476, 0.167193, 0.171717, 0.17588, 0.183506, 0.190552, 0.203677, 0.216117, 0.240179, 0.263816, 0.295797, 0.327648, 0.432814, 0.608408, 0.900889, 1.38819", \
            "0.174538, 0.177998, 0.181058, 0.183938, 0.186576, 0.19142, 0.195866, 0.203961, 0.211314, 0.22484, 0.237535, 0.261824, 0.285541, 0.31758, 0.349477, 0.454623, 0.630325, 0.922815, 1.4101", \
            "0.204484, 0.208449, 0.21204, 0.215376, 0.218357, 0.223873, 0.228813, 0.237709, 0.245693, 0.260148, 0.273387, 0.298267, 0.322205, 0.354373, 0.386326, 0.491598, 0.667376, 0.959994, 1.44734", \
            "0.217401, 0.221589, 0.225312, 0.228876, 0.23193, 0.237833, 0.242936, 0.252284, 0.260597, 0.275463, 0.289024, 0.314239, 0.338325, 0.370569, 0.402567, 0.507873, 0.683703, 0.976347, 1.46374", \
            "0.229275, 0.233696, 0.237601, 0.241348, 0.244578, 0.250617, 0.25607, 0.265801, 0.27439, 0.289726, 0.303598, 0.329134, 0.353422, 0.385755, 0.417789, 0.523202, 0.699028, 0.99169, 1.47913", \
            "0.250913, 0.255748, 0.260086, 0.263945, 0.267576, 0.274026, 0.279921, 0.290366, 0.299533, 0.315711, 0.330196, 0.356524, 0.381208, 0.413808, 0.44601, 0.551558, 0.727506, 1.0203, 1.50778", \
            "0.270018, 0.27519, 0.279725, 0.284015, 0.28796, 0.294919, 0.301545, 0.312542, 0.322123, 0.339109, 0.354274, 0.381349, 0.406484, 0.439393, 0.471727, 0.577589, 0.753583, 1.04637, 1.53399", \
            "0.287349, 0.292825, 0.297881, 0.302658, 0.306745, 0.314315, 0.320973, 0.332822, 0.343034, 0.360754, 0.376369, 0.404307, 0.429909, 0.463117, 0.495633, 0.601688, 0.777919, 1.0708, 1.55841", \
            "0.295527, 0.301257, 0.306487, 0.31099, 0.31557, 0.323145, 0.329932, 0.341955, 0.352567, 0.370891, 0.3869, 0.415145, 0.441003, 0.474508, 0.507077, 0.61328, 0.789616, 1.08253, 1.57011", \
            "0.303355, 0.309442, 0.314779, 0.319537, 0.323991, 0.331877, 0.339108, 0.351161, 0.361943, 0.380707, 0.397111, 0.425708, 0.451811, 0.485496, 0.518177, 0.624586, 0.801099, 1.094, 1.58168" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_15x19) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.35185, 2.5074");
          index_2 ("0.0054993, 0.00621492, 0.00693055, 0.00764617, 0.0083618, 0.00979305, 0.0112243, 0.0140868, 0.0169493, 0.0226743, 0.0283993, 0.0398493, 0.0512993, 0.0668993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499");
          values ( \
            "0.0145863, 0.016764, 0.0188824, 0.0209295, 0.0229223, 0.0268405, 0.0306619, 0.0382796, 0.045837, 0.061005, 0.0762704, 0.10698, 0.137834, 0.179974, 0.22215, 0.361715, 0.595462, 0.985011, 1.63422", \
            "0.0149924, 0.0171435, 0.019262, 0.0212994, 0.0232666, 0.0271599, 0.0310054, 0.0385577, 0.0461099, 0.0612186, 0.0764628, 0.107114, 0.137954, 0.180061, 0.22221, 0.361747, 0.595468, 0.984974, 1.63419", \
            "0.0155211, 0.0176262, 0.0197399, 0.0217077, 0.023657, 0.0275312, 0.0313119, 0.0388323, 0.0463204, 0.0614017, 0.0766007, 0.107211, 0.138043, 0.18015, 0.222276, 0.361821, 0.595502, 0.985013, 1.63425", \
            "0.0166711, 0.0187592, 0.0207483, 0.022758, 0.0246815, 0.0284752, 0.0322312, 0.039636, 0.0470717, 0.0619578, 0.0769977, 0.107497, 0.138216, 0.180227, 0.222379, 0.361937, 0.595589, 0.985053, 1.63424", \
            "0.0191109, 0.0214515, 0.0233201, 0.0252023, 0.0271635, 0.0307588, 0.0343731, 0.0416214, 0.0487375, 0.0632738, 0.0780586, 0.108152, 0.138631, 0.180557, 0.222622, 0.362087, 0.595661, 0.985168, 1.63437", \
            "0.0218302, 0.0238237, 0.025822, 0.0278154, 0.0297324, 0.0333053, 0.0368541, 0.043679, 0.0506933, 0.0648931, 0.0792545, 0.108891, 0.1392, 0.180848, 0.222876, 0.362234, 0.595868, 0.985222, 1.63445", \
            "0.0240015, 0.0263105, 0.0284129, 0.0302835, 0.0321741, 0.0358008, 0.0391154, 0.0459995, 0.0527438, 0.0666361, 0.0806715, 0.109871, 0.139733, 0.181205, 0.223046, 0.362372, 0.595966, 0.985404, 1.63453", \
            "0.0285158, 0.0305991, 0.0323376, 0.0344923, 0.036528, 0.0401783, 0.043867, 0.0507346, 0.0572488, 0.0705732, 0.0837118, 0.112129, 0.141463, 0.182276, 0.223636, 0.362606, 0.596191, 0.985532, 1.6347", \
            "0.0303442, 0.0322653, 0.0346291, 0.036396, 0.0386983, 0.0420416, 0.0460499, 0.0526551, 0.0593204, 0.072463, 0.0856484, 0.113259, 0.142378, 0.182837, 0.224202, 0.362747, 0.596292, 0.985639, 1.63472", \
            "0.0319343, 0.0344809, 0.0365526, 0.0383807, 0.0402414, 0.0443269, 0.0482168, 0.0545731, 0.0612389, 0.0744319, 0.0872687, 0.114826, 0.143376, 0.18355, 0.224626, 0.362874, 0.596393, 0.985781, 1.63476", \
            "0.0357065, 0.0381337, 0.0403333, 0.0421989, 0.044524, 0.0480859, 0.0514352, 0.0584354, 0.0649962, 0.0775334, 0.0910817, 0.117666, 0.145888, 0.185278, 0.22587, 0.363489, 0.596454, 0.985876, 1.63489", \
            "0.0392315, 0.0414302, 0.0434797, 0.0456321, 0.0478602, 0.0514585, 0.0551778, 0.0626461, 0.0689217, 0.0819297, 0.0945649, 0.120617, 0.148259, 0.187491, 0.227195, 0.364062, 0.596965, 0.986037, 1.63504", \
            "0.0425659, 0.0447599, 0.046756, 0.0493631, 0.051531, 0.0555721, 0.0593574, 0.0659634, 0.0716982, 0.0846744, 0.0987048, 0.12386, 0.150302, 0.189443, 0.229011, 0.3651, 0.597317, 0.986209, 1.63522", \
            "0.044058, 0.046251, 0.0487487, 0.0506466, 0.0530704, 0.0572735, 0.0611208, 0.0680393, 0.0740778, 0.0874827, 0.0999052, 0.125048, 0.151751, 0.19016, 0.229708, 0.365558, 0.597741, 0.986555, 1.6351", \
            "0.0453659, 0.0478891, 0.0503686, 0.0526072, 0.0548054, 0.0585447, 0.0626462, 0.0700123, 0.0763139, 0.0886991, 0.101842, 0.126821, 0.153722, 0.191687, 0.230604, 0.365942, 0.597992, 0.986724, 1.63544" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0022463;
      rise_capacitance : 0.00228742;
      fall_capacitance : 0.00220518;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      driver_waveform_rise : "rageta_driver_rise";
      driver_waveform_fall : "rageta_driver_fall";
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00492579;
      rise_capacitance : 0.0055137;
      fall_capacitance : 0.00433788;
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
