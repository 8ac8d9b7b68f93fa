  cell (sg13g2_nor2_1) {
    area : 7.2576;
    cell_footprint : "nor2";
    pin (Y) {
      direction : "output";
      function : "!(A+B)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_13x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0465883, 0.0636388, 0.0800892, 0.112601, 0.177133, 0.26673, 0.414722, 0.662397, 1.07509, 1.76288", \
            "0.0537675, 0.07148, 0.0885681, 0.121652, 0.186368, 0.276094, 0.424187, 0.671932, 1.08468, 1.77249", \
            "0.0598102, 0.078175, 0.0956409, 0.129528, 0.194984, 0.284815, 0.432997, 0.680804, 1.0936, 1.78144", \
            "0.0697919, 0.089706, 0.107985, 0.143135, 0.210525, 0.301525, 0.449881, 0.697824, 1.11071, 1.79861", \
            "0.0842734, 0.107692, 0.128504, 0.166312, 0.23688, 0.330965, 0.482262, 0.730686, 1.14378, 1.83182", \
            "0.0945415, 0.121975, 0.145151, 0.186511, 0.260332, 0.357301, 0.511766, 0.763253, 1.17665, 1.86486", \
            "0.102448, 0.133458, 0.159419, 0.203985, 0.282277, 0.381657, 0.538981, 0.794251, 1.20935, 1.89778", \
            "0.113995, 0.151757, 0.182454, 0.23431, 0.320638, 0.426883, 0.589797, 0.851075, 1.2737, 1.96353", \
            "0.122691, 0.166053, 0.201199, 0.259384, 0.354237, 0.467696, 0.63656, 0.904, 1.33324, 2.02897", \
            "0.136747, 0.188673, 0.230934, 0.30054, 0.411384, 0.538404, 0.722638, 1.00128, 1.4426, 2.15343", \
            "0.148802, 0.207454, 0.255149, 0.33413, 0.458828, 0.600145, 0.797822, 1.09178, 1.54456, 2.2674", \
            "0.169033, 0.238553, 0.29511, 0.388673, 0.537304, 0.702572, 0.92942, 1.25236, 1.73164, 2.47897", \
            "0.184819, 0.263517, 0.327614, 0.433369, 0.6014, 0.788186, 1.04082, 1.39271, 1.90392, 2.67365" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_13x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0297737, 0.0518118, 0.0740142, 0.118669, 0.208358, 0.333272, 0.539852, 0.885751, 1.46224, 2.42304", \
            "0.031436, 0.0538021, 0.0757308, 0.119823, 0.208649, 0.333275, 0.539849, 0.885752, 1.46223, 2.42304", \
            "0.0331779, 0.0554666, 0.0778003, 0.121718, 0.209907, 0.333705, 0.539853, 0.885753, 1.46224, 2.42306", \
            "0.0372811, 0.0595671, 0.0816487, 0.1258, 0.213685, 0.336317, 0.540828, 0.885745, 1.46224, 2.42305", \
            "0.0463844, 0.0691428, 0.0907075, 0.134593, 0.222154, 0.344517, 0.546543, 0.888371, 1.4623, 2.42306", \
            "0.056068, 0.0790335, 0.101358, 0.144233, 0.231262, 0.353069, 0.554892, 0.894069, 1.46476, 2.42305", \
            "0.0654207, 0.0894963, 0.111724, 0.155266, 0.240893, 0.362143, 0.563713, 0.901482, 1.46955, 2.424", \
            "0.0836102, 0.109474, 0.13307, 0.176925, 0.26219, 0.38151, 0.581805, 0.919306, 1.4826, 2.43127", \
            "0.100763, 0.128263, 0.153188, 0.198639, 0.284798, 0.402356, 0.600907, 0.937033, 1.49939, 2.44263", \
            "0.131678, 0.162739, 0.190031, 0.239744, 0.328621, 0.44765, 0.641865, 0.974643, 1.53519, 2.47264", \
            "0.158668, 0.193003, 0.223382, 0.276747, 0.371415, 0.491921, 0.686362, 1.01453, 1.57223, 2.50872", \
            "0.204908, 0.245452, 0.281159, 0.343183, 0.448485, 0.578019, 0.776527, 1.10076, 1.64999, 2.58109", \
            "0.245868, 0.291525, 0.331635, 0.401653, 0.517705, 0.657196, 0.863185, 1.19223, 1.73335, 2.65702" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_13x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0283839, 0.0365136, 0.0437886, 0.0571847, 0.082266, 0.116685, 0.173397, 0.268184, 0.42602, 0.688984", \
            "0.0366152, 0.046441, 0.0549781, 0.0705134, 0.0982398, 0.133769, 0.190496, 0.285277, 0.44311, 0.706053", \
            "0.0428316, 0.0541808, 0.0639695, 0.0810298, 0.111361, 0.14936, 0.20766, 0.302436, 0.46026, 0.723198", \
            "0.0534609, 0.0664631, 0.0780283, 0.0984103, 0.132755, 0.175256, 0.238733, 0.336811, 0.494636, 0.757546", \
            "0.06931, 0.0863258, 0.100356, 0.124446, 0.166351, 0.215746, 0.287977, 0.396655, 0.562427, 0.825829", \
            "0.0817422, 0.101747, 0.118597, 0.146515, 0.192955, 0.249158, 0.328444, 0.446507, 0.623252, 0.894457", \
            "0.0920319, 0.114807, 0.133787, 0.165735, 0.216421, 0.277372, 0.364516, 0.489784, 0.676785, 0.959265", \
            "0.108602, 0.136459, 0.159352, 0.197457, 0.258465, 0.326349, 0.424947, 0.566278, 0.77011, 1.07439", \
            "0.122045, 0.153908, 0.180416, 0.224041, 0.293635, 0.370428, 0.476606, 0.631943, 0.851078, 1.175", \
            "0.143892, 0.181992, 0.214154, 0.267867, 0.35162, 0.444912, 0.567989, 0.74192, 0.992932, 1.34763", \
            "0.161453, 0.204928, 0.241442, 0.303186, 0.400319, 0.506339, 0.64828, 0.837748, 1.1117, 1.49998", \
            "0.188816, 0.241691, 0.285819, 0.359836, 0.478762, 0.608741, 0.779504, 1.00846, 1.31448, 1.75809", \
            "0.210494, 0.270841, 0.321505, 0.406139, 0.541993, 0.692574, 0.888704, 1.15103, 1.49503, 1.97526" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_13x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0179687, 0.0263273, 0.0343194, 0.0498639, 0.0817806, 0.127372, 0.203858, 0.332176, 0.545963, 0.902247", \
            "0.0222839, 0.0316029, 0.0402332, 0.0565061, 0.0876555, 0.131064, 0.205176, 0.332203, 0.545965, 0.902244", \
            "0.0256544, 0.03591, 0.0452191, 0.0625161, 0.0945587, 0.137599, 0.209452, 0.3338, 0.545979, 0.902266", \
            "0.0317936, 0.0431533, 0.0535416, 0.072439, 0.107102, 0.151634, 0.222731, 0.34241, 0.549057, 0.902277", \
            "0.0438483, 0.0559985, 0.067309, 0.0886881, 0.126755, 0.17591, 0.250494, 0.36987, 0.567795, 0.90992", \
            "0.0543165, 0.0687251, 0.0804436, 0.102636, 0.143976, 0.195446, 0.27519, 0.398037, 0.595475, 0.928014", \
            "0.0637902, 0.0801095, 0.0934737, 0.116004, 0.159117, 0.213619, 0.296443, 0.424345, 0.62448, 0.952731", \
            "0.0809867, 0.100329, 0.116335, 0.142835, 0.18679, 0.245807, 0.333804, 0.47068, 0.679915, 1.01101", \
            "0.0961073, 0.118845, 0.136651, 0.166857, 0.214247, 0.274365, 0.368349, 0.509604, 0.729879, 1.06803", \
            "0.123002, 0.151285, 0.173546, 0.209104, 0.266389, 0.329523, 0.428181, 0.582251, 0.814352, 1.1738", \
            "0.147316, 0.180045, 0.206079, 0.247611, 0.31201, 0.384047, 0.483616, 0.645787, 0.889243, 1.26661", \
            "0.191808, 0.231624, 0.26371, 0.315535, 0.393306, 0.479434, 0.59452, 0.759498, 1.02563, 1.42234", \
            "0.231912, 0.278928, 0.315501, 0.375662, 0.466957, 0.563721, 0.695383, 0.870893, 1.14427, 1.56856" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_13x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0380513, 0.0560747, 0.0727944, 0.10559, 0.170351, 0.260067, 0.408137, 0.655858, 1.06859, 1.75639", \
            "0.0443099, 0.0636155, 0.0816034, 0.115488, 0.180481, 0.270374, 0.418582, 0.666403, 1.0792, 1.76705", \
            "0.0501317, 0.0704147, 0.0891726, 0.124545, 0.190862, 0.280858, 0.429165, 0.677061, 1.08991, 1.77779", \
            "0.0591454, 0.0826225, 0.102677, 0.140273, 0.210163, 0.302066, 0.4505, 0.698499, 1.11142, 1.79935", \
            "0.0726057, 0.101298, 0.125371, 0.167006, 0.242193, 0.339702, 0.492995, 0.741292, 1.15429, 1.84226", \
            "0.0827057, 0.116207, 0.143463, 0.190375, 0.270139, 0.372176, 0.531314, 0.784417, 1.1975, 1.88548", \
            "0.0909344, 0.128347, 0.159011, 0.210094, 0.295846, 0.401949, 0.565582, 0.825658, 1.24079, 1.92877", \
            "0.104338, 0.148331, 0.184138, 0.243974, 0.341031, 0.4555, 0.628365, 0.898694, 1.32679, 2.0157", \
            "0.115317, 0.164528, 0.204815, 0.271829, 0.379029, 0.504358, 0.684589, 0.964503, 1.4048, 2.10274", \
            "0.133201, 0.190672, 0.238083, 0.317012, 0.443388, 0.58567, 0.787053, 1.08353, 1.54302, 2.26836", \
            "0.147597, 0.212026, 0.265033, 0.353817, 0.495598, 0.655158, 0.87528, 1.19041, 1.66924, 2.41519", \
            "0.170508, 0.246469, 0.308709, 0.412917, 0.58049, 0.768614, 1.02334, 1.38154, 1.89337, 2.67849", \
            "0.188915, 0.274121, 0.344083, 0.46084, 0.649212, 0.860674, 1.1481, 1.54131, 2.09827, 2.91635" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_13x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030867, 0.0524282, 0.0743135, 0.118679, 0.208359, 0.333274, 0.539855, 0.885751, 1.46223, 2.42306", \
            "0.0337012, 0.0560761, 0.07778, 0.120977, 0.20892, 0.333275, 0.539854, 0.885752, 1.46224, 2.42305", \
            "0.0371488, 0.0591802, 0.0812595, 0.124648, 0.211302, 0.33404, 0.53985, 0.885743, 1.46224, 2.42306", \
            "0.0448025, 0.0662603, 0.0882066, 0.131756, 0.218341, 0.338905, 0.541502, 0.885749, 1.46224, 2.42305", \
            "0.057358, 0.0813189, 0.102797, 0.146168, 0.232808, 0.353619, 0.552008, 0.890143, 1.46226, 2.42305", \
            "0.0683951, 0.0945271, 0.117911, 0.160839, 0.247295, 0.368015, 0.566845, 0.900622, 1.46623, 2.42305", \
            "0.0779871, 0.107039, 0.131422, 0.176284, 0.262021, 0.382418, 0.582323, 0.913818, 1.47472, 2.42416", \
            "0.0952399, 0.128664, 0.156696, 0.204957, 0.292153, 0.412001, 0.611022, 0.945146, 1.49829, 2.43657", \
            "0.110536, 0.147748, 0.178809, 0.231096, 0.323019, 0.441789, 0.640458, 0.974078, 1.52788, 2.4572", \
            "0.138046, 0.181575, 0.217477, 0.278484, 0.378609, 0.50336, 0.699902, 1.0326, 1.58896, 2.51039", \
            "0.16308, 0.211694, 0.251974, 0.319434, 0.429678, 0.561666, 0.760747, 1.09198, 1.64703, 2.57326", \
            "0.209587, 0.265767, 0.312882, 0.392, 0.520255, 0.666983, 0.881693, 1.21227, 1.76521, 2.69069", \
            "0.25254, 0.31545, 0.367819, 0.456286, 0.598775, 0.763135, 0.991313, 1.33579, 1.88459, 2.80826" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_13x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0237928, 0.0324371, 0.039914, 0.0534515, 0.0784659, 0.112713, 0.169272, 0.263937, 0.421676, 0.684563", \
            "0.030245, 0.0411863, 0.0501846, 0.066123, 0.0941912, 0.129853, 0.186479, 0.28115, 0.438894, 0.701781", \
            "0.0354278, 0.0477402, 0.0582589, 0.0760482, 0.106905, 0.145196, 0.203663, 0.298338, 0.456088, 0.718969", \
            "0.0436661, 0.0586261, 0.070817, 0.0921986, 0.12754, 0.170527, 0.234384, 0.332697, 0.490472, 0.753337", \
            "0.0555255, 0.0752883, 0.0910651, 0.116497, 0.159664, 0.21015, 0.282911, 0.392081, 0.558169, 0.821611", \
            "0.0643402, 0.0881385, 0.106852, 0.137244, 0.185144, 0.242508, 0.322824, 0.441493, 0.618721, 0.890229", \
            "0.0714368, 0.0988741, 0.120109, 0.154704, 0.207823, 0.269889, 0.358282, 0.484354, 0.671965, 0.954853", \
            "0.0828139, 0.116053, 0.142186, 0.18361, 0.247968, 0.317686, 0.417528, 0.560187, 0.764739, 1.06962", \
            "0.0918995, 0.129795, 0.159911, 0.20792, 0.281163, 0.36076, 0.468313, 0.625008, 0.84528, 1.16991", \
            "0.105712, 0.151687, 0.188025, 0.246974, 0.336008, 0.432474, 0.558491, 0.73373, 0.986196, 1.34192", \
            "0.115876, 0.168952, 0.210524, 0.278155, 0.381675, 0.49162, 0.636883, 0.828653, 1.10407, 1.4938", \
            "0.13035, 0.194972, 0.24592, 0.327539, 0.454257, 0.589932, 0.764872, 0.997377, 1.30551, 1.75067", \
            "0.139969, 0.214181, 0.272814, 0.367083, 0.512026, 0.669457, 0.871291, 1.13772, 1.48509, 1.96685" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_13x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0138024, 0.0221814, 0.0302243, 0.0457134, 0.0774206, 0.122851, 0.199251, 0.327467, 0.541192, 0.897384", \
            "0.0175754, 0.027157, 0.0359299, 0.0522855, 0.0834996, 0.1267, 0.20063, 0.327498, 0.541195, 0.89737", \
            "0.020812, 0.0311949, 0.0406439, 0.0581627, 0.090317, 0.133367, 0.204992, 0.329141, 0.541196, 0.897384", \
            "0.0273815, 0.0382387, 0.0486764, 0.0677014, 0.102667, 0.147317, 0.218418, 0.337869, 0.544349, 0.897342", \
            "0.0389294, 0.0516904, 0.0623891, 0.0836661, 0.12194, 0.171252, 0.246035, 0.365416, 0.563163, 0.905083", \
            "0.0489831, 0.0640089, 0.0761784, 0.0975611, 0.138953, 0.190512, 0.270538, 0.393545, 0.590979, 0.923272", \
            "0.0582186, 0.0749965, 0.0887876, 0.111359, 0.153954, 0.208698, 0.291528, 0.419684, 0.619948, 0.948058", \
            "0.0746077, 0.0950984, 0.111147, 0.13821, 0.181795, 0.240548, 0.328903, 0.46571, 0.675239, 1.00633", \
            "0.0894466, 0.113255, 0.13154, 0.161866, 0.209874, 0.269061, 0.363087, 0.504445, 0.725093, 1.06332", \
            "0.116497, 0.145498, 0.168274, 0.204129, 0.261597, 0.324899, 0.422749, 0.576977, 0.809184, 1.1689", \
            "0.14153, 0.174584, 0.200992, 0.242927, 0.307028, 0.3795, 0.478485, 0.640326, 0.884009, 1.26155", \
            "0.186728, 0.227836, 0.259629, 0.311411, 0.389391, 0.474718, 0.59022, 0.754164, 1.02013, 1.417", \
            "0.228017, 0.276792, 0.313592, 0.37281, 0.463695, 0.559699, 0.690873, 0.866329, 1.13866, 1.56313" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00260496;
      rise_capacitance : 0.00268578;
      fall_capacitance : 0.00252413;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      driver_waveform_rise : "rageta_driver_rise";
      driver_waveform_fall : "rageta_driver_fall";
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0025807;
      rise_capacitance : 0.0026333;
      fall_capacitance : 0.0025281;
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
