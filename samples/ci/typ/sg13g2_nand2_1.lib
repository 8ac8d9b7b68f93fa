  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_footprint : "nand2";
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_12x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0244837, 0.0340778, 0.0428008, 0.0589709, 0.0745499, 0.0900593, 0.133126, 0.204215, 0.323157, 0.521345, 0.851619", \
            "0.0364605, 0.0491993, 0.0597379, 0.0790799, 0.0968788, 0.114013, 0.159267, 0.230677, 0.349728, 0.547967, 0.878273", \
            "0.0447822, 0.0603217, 0.0731788, 0.0947423, 0.114406, 0.132976, 0.181457, 0.2566, 0.376234, 0.574552, 0.904896", \
            "0.0561944, 0.0770512, 0.0934677, 0.120516, 0.143712, 0.164424, 0.218231, 0.299526, 0.426911, 0.627223, 0.957727", \
            "0.0643564, 0.0894802, 0.109314, 0.141039, 0.167798, 0.19182, 0.249889, 0.336875, 0.470522, 0.679141, 1.01069", \
            "0.0707081, 0.0995788, 0.122189, 0.158682, 0.188415, 0.215028, 0.279131, 0.370396, 0.50974, 0.725913, 1.06349", \
            "0.0804161, 0.11529, 0.142934, 0.187142, 0.223485, 0.254843, 0.32929, 0.431264, 0.581145, 0.808908, 1.16356", \
            "0.0876255, 0.127418, 0.159188, 0.210192, 0.251857, 0.288129, 0.371766, 0.485896, 0.644872, 0.884481, 1.25207", \
            "0.0976315, 0.145715, 0.18404, 0.246351, 0.297366, 0.34139, 0.443748, 0.576922, 0.760884, 1.01892, 1.40971", \
            "0.104103, 0.159048, 0.202957, 0.274292, 0.333223, 0.384245, 0.501947, 0.654948, 0.859825, 1.14057, 1.55298", \
            "0.111253, 0.177269, 0.230363, 0.316691, 0.388201, 0.450683, 0.595163, 0.782362, 1.02668, 1.35572, 1.80711", \
            "0.113598, 0.188758, 0.249349, 0.348283, 0.430112, 0.501749, 0.668652, 0.88465, 1.16778, 1.53591, 2.03947" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_12x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0167921, 0.0278916, 0.0385105, 0.0600305, 0.0818289, 0.103853, 0.165932, 0.269046, 0.441692, 0.729431, 1.20899", \
            "0.0247427, 0.0354927, 0.0465731, 0.0684419, 0.090348, 0.111708, 0.171053, 0.271186, 0.441779, 0.729417, 1.209", \
            "0.0320745, 0.0439152, 0.0545346, 0.0766112, 0.0983108, 0.120163, 0.180414, 0.278284, 0.445692, 0.729711, 1.20899", \
            "0.0451521, 0.0588041, 0.0709189, 0.0928448, 0.114543, 0.136577, 0.197048, 0.297017, 0.460607, 0.738546, 1.21026", \
            "0.0561619, 0.0725492, 0.0856449, 0.109539, 0.131274, 0.152775, 0.213699, 0.313665, 0.479921, 0.753157, 1.2186", \
            "0.0660849, 0.0846043, 0.0996179, 0.124783, 0.148108, 0.169737, 0.23004, 0.330207, 0.497569, 0.771114, 1.23154", \
            "0.0835703, 0.106147, 0.124112, 0.153535, 0.178642, 0.202475, 0.263436, 0.363591, 0.530924, 0.809398, 1.26381", \
            "0.0992905, 0.125403, 0.145902, 0.17958, 0.207327, 0.232441, 0.297513, 0.396471, 0.564567, 0.843095, 1.30243", \
            "0.127523, 0.159399, 0.184679, 0.225143, 0.258829, 0.288479, 0.359234, 0.464791, 0.630538, 0.910013, 1.37409", \
            "0.153151, 0.189793, 0.218961, 0.265987, 0.304237, 0.33809, 0.416905, 0.529135, 0.697784, 0.977031, 1.44118", \
            "0.199832, 0.24477, 0.280242, 0.337906, 0.384995, 0.425505, 0.521098, 0.647217, 0.831747, 1.10958, 1.57609", \
            "0.243297, 0.294652, 0.335394, 0.401861, 0.456449, 0.503775, 0.612785, 0.757465, 0.953981, 1.24691, 1.7076" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_12x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033729, 0.047318, 0.0596009, 0.0828527, 0.105779, 0.128627, 0.192115, 0.29696, 0.472408, 0.764747, 1.25195", \
            "0.0457179, 0.0633352, 0.0785082, 0.106119, 0.131569, 0.15586, 0.220509, 0.325433, 0.500935, 0.79332, 1.28054", \
            "0.0548919, 0.0745973, 0.0922244, 0.123165, 0.151234, 0.177819, 0.246963, 0.354138, 0.529629, 0.821993, 1.30921", \
            "0.0684056, 0.0930498, 0.11325, 0.149503, 0.182211, 0.212187, 0.289073, 0.405377, 0.586712, 0.879135, 1.36625", \
            "0.079143, 0.107568, 0.131222, 0.170847, 0.206774, 0.240233, 0.323713, 0.44817, 0.638889, 0.936727, 1.4237", \
            "0.0880175, 0.119882, 0.146193, 0.19028, 0.228252, 0.264015, 0.354404, 0.485323, 0.685007, 0.992333, 1.48127", \
            "0.10273, 0.140648, 0.171372, 0.222996, 0.266946, 0.305929, 0.405615, 0.550976, 0.765383, 1.09149, 1.59623", \
            "0.115121, 0.157751, 0.192651, 0.250212, 0.299566, 0.343477, 0.449795, 0.606692, 0.835199, 1.17832, 1.70198", \
            "0.136061, 0.18599, 0.227401, 0.29603, 0.35349, 0.405099, 0.528711, 0.700565, 0.956557, 1.32736, 1.88747", \
            "0.15356, 0.209795, 0.256172, 0.333857, 0.399141, 0.456581, 0.595444, 0.783404, 1.05783, 1.45892, 2.04864", \
            "0.182756, 0.249894, 0.304427, 0.395943, 0.473838, 0.542772, 0.705408, 0.927931, 1.23241, 1.67911, 2.32698", \
            "0.207188, 0.283329, 0.34513, 0.447773, 0.53542, 0.613515, 0.798256, 1.04688, 1.38887, 1.86535, 2.56906" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_12x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022554, 0.037248, 0.0515177, 0.0808376, 0.110671, 0.140754, 0.225137, 0.364713, 0.598427, 0.987957, 1.63717", \
            "0.0302299, 0.0467306, 0.062221, 0.0915345, 0.120233, 0.148619, 0.229059, 0.365664, 0.598439, 0.987963, 1.63717", \
            "0.0365, 0.0543353, 0.0706347, 0.101995, 0.13157, 0.160428, 0.239709, 0.372149, 0.600325, 0.987959, 1.63717", \
            "0.0485823, 0.0672019, 0.0852191, 0.118818, 0.150421, 0.181416, 0.2633, 0.394477, 0.614778, 0.992961, 1.63715", \
            "0.0587417, 0.0799772, 0.0980342, 0.133618, 0.167, 0.198604, 0.284646, 0.418422, 0.637238, 1.00692, 1.64153", \
            "0.0678084, 0.0914154, 0.110932, 0.146821, 0.181915, 0.215172, 0.302976, 0.441072, 0.661559, 1.02679, 1.6519", \
            "0.0843224, 0.11137, 0.13433, 0.172702, 0.208548, 0.244068, 0.336876, 0.480967, 0.709039, 1.07463, 1.68551", \
            "0.0990456, 0.129535, 0.154605, 0.197722, 0.234443, 0.270259, 0.367685, 0.515414, 0.752143, 1.12323, 1.73025", \
            "0.125392, 0.161717, 0.191115, 0.240689, 0.283814, 0.322161, 0.421744, 0.580754, 0.825099, 1.21424, 1.82793", \
            "0.149595, 0.190371, 0.223776, 0.278733, 0.326561, 0.369787, 0.4737, 0.637524, 0.893404, 1.29401, 1.92371", \
            "0.194924, 0.242159, 0.281725, 0.347476, 0.402257, 0.451775, 0.573597, 0.742246, 1.01468, 1.4325, 2.09471", \
            "0.236903, 0.290067, 0.334025, 0.408325, 0.470776, 0.52584, 0.660187, 0.846049, 1.12162, 1.56318, 2.23925" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_12x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0292131, 0.0384029, 0.0469014, 0.0628942, 0.0940574, 0.137198, 0.208361, 0.327371, 0.525604, 0.855921", \
            "0.0434378, 0.0548321, 0.0650729, 0.0838988, 0.118489, 0.163473, 0.234845, 0.353915, 0.552185, 0.882518", \
            "0.0537146, 0.0676385, 0.0795662, 0.100325, 0.137926, 0.186095, 0.260933, 0.380471, 0.578801, 0.909153", \
            "0.0688227, 0.0869459, 0.101846, 0.127622, 0.170252, 0.223514, 0.30437, 0.431401, 0.631533, 0.962006", \
            "0.080041, 0.101754, 0.11973, 0.149432, 0.198559, 0.255729, 0.342099, 0.475336, 0.683581, 1.01501", \
            "0.0890041, 0.113831, 0.13436, 0.168354, 0.222732, 0.285384, 0.376044, 0.514801, 0.730568, 1.06785", \
            "0.102938, 0.1332, 0.158093, 0.199307, 0.26395, 0.336915, 0.437478, 0.586728, 0.81393, 1.16818", \
            "0.113745, 0.148314, 0.177024, 0.224369, 0.298941, 0.380416, 0.492959, 0.650879, 0.889782, 1.25693", \
            "0.130001, 0.171573, 0.206376, 0.264364, 0.354979, 0.454428, 0.585466, 0.767722, 1.02485, 1.41495", \
            "0.14188, 0.189411, 0.229047, 0.295594, 0.400312, 0.514613, 0.66466, 0.86773, 1.14694, 1.55861", \
            "0.158377, 0.215687, 0.263433, 0.343625, 0.471364, 0.61122, 0.794866, 1.03617, 1.36336, 1.81339", \
            "0.169348, 0.234261, 0.288882, 0.380576, 0.526573, 0.688122, 0.899558, 1.17912, 1.54469, 2.0464" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_12x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207841, 0.0318256, 0.0425232, 0.0642218, 0.10824, 0.17045, 0.273647, 0.446382, 0.734209, 1.21389", \
            "0.0276939, 0.03926, 0.0504099, 0.0725836, 0.115823, 0.175401, 0.275698, 0.446474, 0.734223, 1.2139", \
            "0.0351142, 0.0469282, 0.0581297, 0.0804973, 0.124392, 0.184628, 0.282708, 0.450299, 0.734464, 1.21389", \
            "0.0482713, 0.0618512, 0.0741409, 0.0962777, 0.140599, 0.201334, 0.30139, 0.465102, 0.743225, 1.21514", \
            "0.0596533, 0.0754995, 0.0886988, 0.112848, 0.156579, 0.217837, 0.318051, 0.484345, 0.757812, 1.22343", \
            "0.0698314, 0.0879442, 0.102533, 0.128028, 0.173168, 0.234094, 0.334538, 0.502097, 0.775637, 1.23627", \
            "0.0877735, 0.109778, 0.127562, 0.156515, 0.205919, 0.267073, 0.367785, 0.535376, 0.813989, 1.26854", \
            "0.103595, 0.129249, 0.149511, 0.182855, 0.235715, 0.301009, 0.400505, 0.56892, 0.847678, 1.3071", \
            "0.131226, 0.163138, 0.18833, 0.228561, 0.291614, 0.362681, 0.468366, 0.634781, 0.914543, 1.37874", \
            "0.155849, 0.192828, 0.222272, 0.269188, 0.341379, 0.420022, 0.532706, 0.70165, 0.981535, 1.44583", \
            "0.2001, 0.245502, 0.281611, 0.34019, 0.428436, 0.524323, 0.650421, 0.835539, 1.11362, 1.5806", \
            "0.239699, 0.292703, 0.33482, 0.402472, 0.505746, 0.615487, 0.760406, 0.95748, 1.25062, 1.71209" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_12x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0392914, 0.0519558, 0.0638844, 0.0869569, 0.132654, 0.196111, 0.300941, 0.476389, 0.768724, 1.25592", \
            "0.0526925, 0.0678681, 0.0815513, 0.107325, 0.155567, 0.219925, 0.324934, 0.500497, 0.792907, 1.28016", \
            "0.0627186, 0.0795183, 0.0949152, 0.122962, 0.174341, 0.241574, 0.34828, 0.524023, 0.816545, 1.30386", \
            "0.0780994, 0.0986876, 0.116087, 0.147982, 0.205161, 0.27743, 0.390039, 0.570018, 0.863113, 1.35063", \
            "0.0897149, 0.11394, 0.134311, 0.169046, 0.230995, 0.308326, 0.426218, 0.612322, 0.909534, 1.39738", \
            "0.0991184, 0.126692, 0.149601, 0.188328, 0.253735, 0.335913, 0.458644, 0.65065, 0.953998, 1.44396", \
            "0.113803, 0.147911, 0.175215, 0.220928, 0.294877, 0.38382, 0.517227, 0.719343, 1.03508, 1.53596", \
            "0.125631, 0.165019, 0.196719, 0.248325, 0.33155, 0.426623, 0.568148, 0.781298, 1.1081, 1.6215", \
            "0.145749, 0.192988, 0.231574, 0.294534, 0.392713, 0.503777, 0.65766, 0.89013, 1.23783, 1.77524", \
            "0.163281, 0.216789, 0.26054, 0.332729, 0.444648, 0.569321, 0.739092, 0.98483, 1.35483, 1.9125", \
            "0.193644, 0.257894, 0.309753, 0.395921, 0.531852, 0.679698, 0.879801, 1.15441, 1.55627, 2.15903", \
            "0.219545, 0.292744, 0.352069, 0.449259, 0.604003, 0.773878, 0.998306, 1.3068, 1.73428, 2.37533" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_12x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0211558, 0.0359501, 0.0506953, 0.0804856, 0.140736, 0.225137, 0.364716, 0.598437, 0.987956, 1.63717", \
            "0.0261193, 0.0419298, 0.0571968, 0.0868631, 0.145416, 0.227534, 0.365339, 0.598439, 0.987964, 1.63717", \
            "0.0300822, 0.0469176, 0.0629346, 0.0936673, 0.152793, 0.234072, 0.369406, 0.599723, 0.987964, 1.63717", \
            "0.0392657, 0.0563931, 0.0730745, 0.105177, 0.166676, 0.24916, 0.383269, 0.60891, 0.991402, 1.6372", \
            "0.0483052, 0.0665802, 0.0830888, 0.115943, 0.178582, 0.263401, 0.398833, 0.622938, 1.00034, 1.64025", \
            "0.0570177, 0.0765552, 0.0937375, 0.126372, 0.190412, 0.275928, 0.41381, 0.638481, 1.01291, 1.64713", \
            "0.0736727, 0.0952655, 0.114229, 0.147974, 0.212502, 0.300293, 0.440787, 0.669719, 1.04313, 1.66865", \
            "0.0891251, 0.112754, 0.133111, 0.169521, 0.233935, 0.323288, 0.465383, 0.698742, 1.075, 1.69678", \
            "0.117096, 0.144571, 0.167854, 0.208332, 0.278513, 0.366789, 0.513464, 0.749289, 1.13565, 1.75975", \
            "0.141883, 0.172739, 0.199007, 0.243631, 0.319755, 0.411472, 0.557945, 0.799466, 1.18948, 1.8231", \
            "0.185526, 0.221872, 0.253424, 0.307027, 0.393612, 0.497007, 0.646057, 0.891586, 1.29001, 1.93803", \
            "0.224673, 0.265922, 0.301765, 0.362549, 0.46072, 0.573354, 0.735088, 0.979037, 1.38634, 2.03872" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00262847;
      rise_capacitance : 0.00268417;
      fall_capacitance : 0.00257278;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      driver_waveform_rise : "rageta_driver_rise";
      driver_waveform_fall : "rageta_driver_fall";
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00261965;
      rise_capacitance : 0.00263545;
      fall_capacitance : 0.00260385;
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
