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
            "0.0268461, 0.037353, 0.0468607, 0.0644882, 0.081676, 0.0987839, 0.146299, 0.224728, 0.355959, 0.574614, 0.938994", \
            "0.0407626, 0.0541664, 0.0657549, 0.0867683, 0.106282, 0.124983, 0.174218, 0.252829, 0.384155, 0.602862, 0.967278", \
            "0.051039, 0.0674762, 0.0811003, 0.10434, 0.125807, 0.145928, 0.19899, 0.280795, 0.412318, 0.63109, 0.995537", \
            "0.0661495, 0.0880804, 0.105205, 0.134118, 0.158504, 0.181145, 0.239793, 0.328627, 0.467429, 0.687075, 1.05161", \
            "0.0778744, 0.104335, 0.12511, 0.158485, 0.187056, 0.21238, 0.275263, 0.369813, 0.516029, 0.743088, 1.10792", \
            "0.0875506, 0.117973, 0.141868, 0.17986, 0.211528, 0.239935, 0.30769, 0.407575, 0.559442, 0.795253, 1.16412", \
            "0.103441, 0.140712, 0.169777, 0.216427, 0.254271, 0.287141, 0.366691, 0.475303, 0.638982, 0.887636, 1.27417", \
            "0.116558, 0.159397, 0.193105, 0.246773, 0.290716, 0.328491, 0.417078, 0.537978, 0.710341, 0.970818, 1.37277", \
            "0.138121, 0.189834, 0.231085, 0.297163, 0.350785, 0.397378, 0.504171, 0.645929, 0.840126, 1.12179, 1.5473", \
            "0.155804, 0.214949, 0.262204, 0.338647, 0.400924, 0.454516, 0.578661, 0.738396, 0.957214, 1.25709, 1.70689", \
            "0.184638, 0.256117, 0.313256, 0.406182, 0.482813, 0.549171, 0.701164, 0.898255, 1.15494, 1.505, 1.99124", \
            "0.208264, 0.289793, 0.35529, 0.461632, 0.54983, 0.626621, 0.80328, 1.03114, 1.32664, 1.71865, 2.25035" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_12x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0181403, 0.0300846, 0.0416197, 0.0651428, 0.0890153, 0.113146, 0.181073, 0.293602, 0.482036, 0.796073, 1.31948", \
            "0.0256012, 0.0378267, 0.0498186, 0.0739937, 0.097644, 0.12064, 0.185601, 0.295116, 0.482026, 0.79608, 1.31947", \
            "0.0332394, 0.0457159, 0.0577473, 0.0819331, 0.105874, 0.129895, 0.194856, 0.301921, 0.484975, 0.796069, 1.31947", \
            "0.0466957, 0.0610053, 0.0740898, 0.0978238, 0.122208, 0.146126, 0.212589, 0.321104, 0.499301, 0.803226, 1.31981", \
            "0.0581487, 0.0748615, 0.0888856, 0.114578, 0.138119, 0.162285, 0.229079, 0.338896, 0.518584, 0.817458, 1.32642", \
            "0.0683839, 0.0877102, 0.10286, 0.13017, 0.154905, 0.178416, 0.24583, 0.355388, 0.538471, 0.834781, 1.33835", \
            "0.0866936, 0.110048, 0.128777, 0.158859, 0.186172, 0.211799, 0.27792, 0.38906, 0.572343, 0.875438, 1.36979", \
            "0.102991, 0.130045, 0.151453, 0.186003, 0.214794, 0.242177, 0.311386, 0.42145, 0.605752, 0.91144, 1.40818", \
            "0.131905, 0.165466, 0.191645, 0.233842, 0.268547, 0.298406, 0.374859, 0.487076, 0.672323, 0.978329, 1.48701", \
            "0.157999, 0.196808, 0.227492, 0.275913, 0.316062, 0.350894, 0.432572, 0.553744, 0.736834, 1.04603, 1.55471", \
            "0.206037, 0.252778, 0.290538, 0.350876, 0.3996, 0.442088, 0.540767, 0.673037, 0.871075, 1.17605, 1.68915", \
            "0.250122, 0.30378, 0.347092, 0.417199, 0.474315, 0.522994, 0.637022, 0.784208, 0.996102, 1.30791, 1.82299" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_12x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0339385, 0.047447, 0.0596774, 0.0828738, 0.105772, 0.128602, 0.192066, 0.296894, 0.472331, 0.764664, 1.25186", \
            "0.0459094, 0.063543, 0.078691, 0.106248, 0.131657, 0.155919, 0.220522, 0.32541, 0.500886, 0.793255, 1.28047", \
            "0.0548668, 0.0746979, 0.0923628, 0.1233, 0.151349, 0.17791, 0.247007, 0.354141, 0.529599, 0.821941, 1.30914", \
            "0.0676459, 0.0926928, 0.113068, 0.149465, 0.182227, 0.212221, 0.289108, 0.405387, 0.586695, 0.879093, 1.36619", \
            "0.0772985, 0.106491, 0.130513, 0.170473, 0.206547, 0.240087, 0.323657, 0.44814, 0.638855, 0.936679, 1.42364", \
            "0.0848779, 0.117918, 0.144773, 0.189461, 0.227681, 0.263593, 0.354187, 0.485207, 0.684929, 0.992263, 1.4812", \
            "0.0966567, 0.13635, 0.168175, 0.220877, 0.265437, 0.304757, 0.404892, 0.550568, 0.765139, 1.09133, 1.5961", \
            "0.105899, 0.150704, 0.187116, 0.246434, 0.296736, 0.341252, 0.44839, 0.605834, 0.834698, 1.17801, 1.70177", \
            "0.119837, 0.172906, 0.2164, 0.288039, 0.347298, 0.400028, 0.525461, 0.698458, 0.955263, 1.32658, 1.88698", \
            "0.129875, 0.190261, 0.239192, 0.320668, 0.38865, 0.447932, 0.589599, 0.779716, 1.05543, 1.45747, 2.04775", \
            "0.143464, 0.215975, 0.274468, 0.371086, 0.452837, 0.524835, 0.692852, 0.919626, 1.22712, 1.67569, 2.32492", \
            "0.151844, 0.23417, 0.300873, 0.410315, 0.502636, 0.584604, 0.777272, 1.03246, 1.37969, 1.85933, 2.56529" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_12x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0225143, 0.0372207, 0.0515073, 0.0808359, 0.110671, 0.140754, 0.225137, 0.364713, 0.598428, 0.987957, 1.63716", \
            "0.0301398, 0.0466558, 0.062158, 0.0914951, 0.120214, 0.148607, 0.229058, 0.365665, 0.598438, 0.987963, 1.63717", \
            "0.0364911, 0.0542793, 0.0705734, 0.101945, 0.131533, 0.160401, 0.239699, 0.372149, 0.600326, 0.987958, 1.63717", \
            "0.0489493, 0.0673903, 0.0853091, 0.11883, 0.150412, 0.1814, 0.263288, 0.394474, 0.61478, 0.992964, 1.63715", \
            "0.0594529, 0.080605, 0.0984445, 0.133805, 0.167101, 0.198664, 0.284665, 0.418431, 0.637245, 1.00693, 1.64153", \
            "0.068988, 0.0924542, 0.111804, 0.147292, 0.182205, 0.215382, 0.303053, 0.441113, 0.66158, 1.0268, 1.6519", \
            "0.0860031, 0.113178, 0.136018, 0.174004, 0.209449, 0.24471, 0.33723, 0.481121, 0.709123, 1.07466, 1.68553", \
            "0.100947, 0.132073, 0.157044, 0.199946, 0.236262, 0.271624, 0.368426, 0.515784, 0.75233, 1.12332, 1.73029", \
            "0.127841, 0.165057, 0.195096, 0.244444, 0.287448, 0.325412, 0.423715, 0.58189, 0.82563, 1.21452, 1.82807", \
            "0.152324, 0.19424, 0.228614, 0.284172, 0.331717, 0.37474, 0.477449, 0.639655, 0.894565, 1.29455, 1.92402", \
            "0.197173, 0.246947, 0.287666, 0.354956, 0.410745, 0.459958, 0.581063, 0.747602, 1.01771, 1.43414, 2.09552", \
            "0.237719, 0.295408, 0.340629, 0.41707, 0.481233, 0.537077, 0.670858, 0.855432, 1.12739, 1.56651, 2.24082" \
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
            "0.0321256, 0.0421446, 0.05139, 0.0688697, 0.103234, 0.150821, 0.229325, 0.360623, 0.579327, 0.943751", \
            "0.0482804, 0.0604785, 0.0716667, 0.0921159, 0.129889, 0.178826, 0.257448, 0.388791, 0.607522, 0.97196", \
            "0.0605149, 0.0753496, 0.0878563, 0.11053, 0.151406, 0.204079, 0.285518, 0.417008, 0.635782, 1.00023", \
            "0.0796123, 0.0984066, 0.114337, 0.141669, 0.187602, 0.245544, 0.333948, 0.472325, 0.691836, 1.05636", \
            "0.0944823, 0.117317, 0.135964, 0.167574, 0.219485, 0.281702, 0.375542, 0.521292, 0.747925, 1.1127", \
            "0.107009, 0.133137, 0.154696, 0.190073, 0.24815, 0.314586, 0.413753, 0.565019, 0.800347, 1.16894", \
            "0.127747, 0.159636, 0.18581, 0.229182, 0.297011, 0.374789, 0.482177, 0.645055, 0.893155, 1.2792", \
            "0.144838, 0.181626, 0.211882, 0.261807, 0.339694, 0.426374, 0.545403, 0.716939, 0.976649, 1.37807", \
            "0.17282, 0.217573, 0.254741, 0.315951, 0.411653, 0.515194, 0.655039, 0.847412, 1.12828, 1.55306", \
            "0.196236, 0.247233, 0.289978, 0.3609, 0.471296, 0.591796, 0.748769, 0.965552, 1.26409, 1.71301", \
            "0.234655, 0.296269, 0.34785, 0.434409, 0.570407, 0.717851, 0.91104, 1.16508, 1.51304, 1.99812", \
            "0.266463, 0.336946, 0.395991, 0.49482, 0.652016, 0.82296, 1.0465, 1.33814, 1.72796, 2.25773" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_12x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0224198, 0.0342919, 0.0460375, 0.0697584, 0.117983, 0.186036, 0.298668, 0.487201, 0.801348, 1.32487", \
            "0.0292199, 0.0419226, 0.0541554, 0.0785391, 0.125175, 0.19038, 0.300101, 0.48719, 0.801355, 1.32488", \
            "0.0366013, 0.0492724, 0.0619219, 0.0862865, 0.134557, 0.19948, 0.306808, 0.490054, 0.801364, 1.32488", \
            "0.0496579, 0.064459, 0.0774696, 0.101891, 0.150556, 0.217349, 0.325824, 0.504273, 0.808373, 1.32519", \
            "0.0617227, 0.0779706, 0.0923668, 0.117964, 0.166644, 0.233659, 0.343735, 0.523431, 0.82257, 1.33171", \
            "0.0723996, 0.090943, 0.106135, 0.1338, 0.182443, 0.250341, 0.360184, 0.543362, 0.839776, 1.34364", \
            "0.0912101, 0.114007, 0.132202, 0.162277, 0.215475, 0.282144, 0.393668, 0.577292, 0.880403, 1.37498", \
            "0.10797, 0.134193, 0.155324, 0.189234, 0.245888, 0.315119, 0.426044, 0.610635, 0.916468, 1.4133", \
            "0.136951, 0.169965, 0.195767, 0.237688, 0.301842, 0.378761, 0.491073, 0.677151, 0.98334, 1.49216", \
            "0.16256, 0.201183, 0.231671, 0.279972, 0.354442, 0.436276, 0.557623, 0.741287, 1.05089, 1.55984", \
            "0.208041, 0.256053, 0.294125, 0.354689, 0.445867, 0.544198, 0.676778, 0.874877, 1.18086, 1.69424", \
            "0.24954, 0.304722, 0.349205, 0.420142, 0.526358, 0.640593, 0.787638, 1.00013, 1.31232, 1.82803" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_12x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039438, 0.0520268, 0.0639143, 0.0869457, 0.13261, 0.196048, 0.300867, 0.476307, 0.768637, 1.25583", \
            "0.0529344, 0.068066, 0.0817071, 0.107422, 0.155599, 0.219917, 0.324897, 0.500439, 0.792836, 1.28008", \
            "0.0629545, 0.0797452, 0.095118, 0.123113, 0.174425, 0.241606, 0.348272, 0.523985, 0.816486, 1.30379", \
            "0.0782139, 0.0988382, 0.116248, 0.148141, 0.205281, 0.277505, 0.390067, 0.570007, 0.863074, 1.35057", \
            "0.0894917, 0.113868, 0.134308, 0.169101, 0.231074, 0.308391, 0.426251, 0.612319, 0.909502, 1.39733", \
            "0.0983164, 0.126234, 0.149302, 0.18819, 0.253703, 0.335918, 0.458649, 0.650637, 0.953962, 1.44391", \
            "0.111227, 0.146144, 0.173941, 0.220116, 0.294452, 0.383569, 0.517083, 0.719248, 1.035, 1.53589", \
            "0.120641, 0.161354, 0.193915, 0.246462, 0.33048, 0.425962, 0.567738, 0.781047, 1.10792, 1.62137", \
            "0.134515, 0.184284, 0.224496, 0.289597, 0.389675, 0.501831, 0.656425, 0.889347, 1.23734, 1.77491", \
            "0.144663, 0.20214, 0.248162, 0.323529, 0.438862, 0.565462, 0.736704, 0.983264, 1.35384, 1.91186", \
            "0.159855, 0.229566, 0.285387, 0.376381, 0.518356, 0.670583, 0.873836, 1.15067, 1.55381, 2.1575", \
            "0.170694, 0.250202, 0.314276, 0.418205, 0.580967, 0.75757, 0.987441, 1.29988, 1.72984, 2.37247" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_12x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0211405, 0.0359432, 0.0506934, 0.0804861, 0.140736, 0.225137, 0.364716, 0.598437, 0.987955, 1.63717", \
            "0.0260608, 0.041883, 0.0571626, 0.0868449, 0.145412, 0.227534, 0.36534, 0.598438, 0.987963, 1.63717", \
            "0.0299902, 0.04685, 0.0628819, 0.093633, 0.152778, 0.234067, 0.369406, 0.599724, 0.987963, 1.63717", \
            "0.039149, 0.0562999, 0.0729939, 0.105119, 0.166642, 0.249143, 0.383265, 0.60891, 0.991403, 1.6372", \
            "0.0482186, 0.0665364, 0.0830468, 0.115902, 0.17855, 0.263383, 0.398825, 0.622938, 1.00034, 1.64025", \
            "0.0569425, 0.0765948, 0.0937992, 0.126398, 0.190413, 0.275922, 0.413807, 0.638483, 1.01292, 1.64713", \
            "0.0737038, 0.095553, 0.114631, 0.148334, 0.212674, 0.300381, 0.440819, 0.669739, 1.04314, 1.66866", \
            "0.0892208, 0.113433, 0.133935, 0.170318, 0.234459, 0.323565, 0.465522, 0.698805, 1.07504, 1.6968", \
            "0.117801, 0.14604, 0.169739, 0.210234, 0.28007, 0.367826, 0.514007, 0.74955, 1.13577, 1.75981", \
            "0.143851, 0.175211, 0.201967, 0.246896, 0.322691, 0.413617, 0.559132, 0.800096, 1.18974, 1.82324", \
            "0.189602, 0.226885, 0.258798, 0.31282, 0.399238, 0.501916, 0.649692, 0.893474, 1.29095, 1.93846", \
            "0.229365, 0.272745, 0.308802, 0.370714, 0.469337, 0.580917, 0.741425, 0.982938, 1.3883, 2.03962" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00261434;
      rise_capacitance : 0.00267863;
      fall_capacitance : 0.00255005;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      driver_waveform_rise : "rageta_driver_rise";
      driver_waveform_fall : "rageta_driver_fall";
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00260574;
      rise_capacitance : 0.00263003;
      fall_capacitance : 0.00258145;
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
