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
            "0.0515259, 0.070344, 0.0886412, 0.124809, 0.196601, 0.296275, 0.460922, 0.73646, 1.19559, 1.96076", \
            "0.0596996, 0.0793223, 0.0982164, 0.13479, 0.206779, 0.306597, 0.47135, 0.746965, 1.20615, 1.97135", \
            "0.0667795, 0.0870318, 0.106352, 0.143856, 0.216344, 0.316273, 0.481118, 0.756813, 1.21604, 1.98128", \
            "0.0790921, 0.100519, 0.120767, 0.159532, 0.234156, 0.334867, 0.499891, 0.775718, 1.23505, 2.00035", \
            "0.0978983, 0.122915, 0.145453, 0.18659, 0.264503, 0.368742, 0.536055, 0.812179, 1.27172, 2.03714", \
            "0.112624, 0.141362, 0.166149, 0.210987, 0.291885, 0.398921, 0.570017, 0.848344, 1.30816, 2.07377", \
            "0.124596, 0.157213, 0.184496, 0.232564, 0.317316, 0.427281, 0.601293, 0.883795, 1.34441, 2.11022", \
            "0.143735, 0.183263, 0.215817, 0.270646, 0.364165, 0.479597, 0.659827, 0.949064, 1.41663, 2.18304", \
            "0.158814, 0.204833, 0.241905, 0.30391, 0.405309, 0.528618, 0.71402, 1.00949, 1.48492, 2.25562", \
            "0.183341, 0.239919, 0.285352, 0.359516, 0.47807, 0.614817, 0.814971, 1.12215, 1.6102, 2.39722", \
            "0.204822, 0.269448, 0.321625, 0.406755, 0.540526, 0.691319, 0.906336, 1.2263, 1.72738, 2.528", \
            "0.244232, 0.321082, 0.383485, 0.486193, 0.646356, 0.824386, 1.06691, 1.41906, 1.94334, 2.76955", \
            "0.280179, 0.367113, 0.437564, 0.553993, 0.736844, 0.937654, 1.20956, 1.58916, 2.14532, 2.99505" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_13x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0321388, 0.0564044, 0.0808225, 0.129984, 0.228462, 0.365612, 0.592422, 0.97219, 1.60513, 2.66004", \
            "0.0339167, 0.0583855, 0.082447, 0.13091, 0.228584, 0.365613, 0.592419, 0.972185, 1.60513, 2.66004", \
            "0.0353915, 0.0601949, 0.0846204, 0.132697, 0.229683, 0.365814, 0.592423, 0.972188, 1.60513, 2.66003", \
            "0.0391582, 0.0639293, 0.088216, 0.137089, 0.233257, 0.368155, 0.59299, 0.972189, 1.60514, 2.66003", \
            "0.0476135, 0.0725123, 0.0967995, 0.145328, 0.242011, 0.376069, 0.59831, 0.97396, 1.60514, 2.66003", \
            "0.0563874, 0.0822064, 0.106671, 0.15446, 0.250741, 0.385082, 0.606309, 0.979324, 1.60662, 2.66003", \
            "0.0654821, 0.0917363, 0.116771, 0.164396, 0.260253, 0.393864, 0.615835, 0.986322, 1.61077, 2.6602", \
            "0.0829405, 0.111524, 0.136897, 0.185924, 0.279869, 0.412853, 0.633613, 1.00437, 1.62324, 2.66588", \
            "0.0998408, 0.130329, 0.157356, 0.206754, 0.301871, 0.432491, 0.652331, 1.02265, 1.63947, 2.67657", \
            "0.13132, 0.165229, 0.195064, 0.248408, 0.345223, 0.47565, 0.691756, 1.05965, 1.67713, 2.70526", \
            "0.159897, 0.197183, 0.229533, 0.287118, 0.387657, 0.520347, 0.733615, 1.09886, 1.71343, 2.74166", \
            "0.208947, 0.252659, 0.290831, 0.356344, 0.468653, 0.605589, 0.82382, 1.1806, 1.79022, 2.81559", \
            "0.250876, 0.300526, 0.343842, 0.41806, 0.540892, 0.688628, 0.910206, 1.26954, 1.87043, 2.8909" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_13x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028211, 0.0363439, 0.043621, 0.0570229, 0.0821119, 0.116539, 0.173262, 0.268062, 0.425915, 0.688894", \
            "0.0364282, 0.046275, 0.0548113, 0.0703514, 0.0980878, 0.133628, 0.190365, 0.285158, 0.443005, 0.705963", \
            "0.0426106, 0.0539903, 0.0637941, 0.0808633, 0.111206, 0.149217, 0.207531, 0.302318, 0.460155, 0.723108", \
            "0.0530997, 0.0661945, 0.0777957, 0.0982131, 0.132585, 0.175103, 0.238597, 0.336692, 0.494531, 0.757455", \
            "0.0684324, 0.0857304, 0.0999155, 0.124109, 0.166106, 0.215551, 0.287814, 0.39652, 0.562315, 0.825735", \
            "0.0801459, 0.100653, 0.117754, 0.145957, 0.192572, 0.248878, 0.328234, 0.446343, 0.623123, 0.894354", \
            "0.0895095, 0.113081, 0.132431, 0.164826, 0.215856, 0.276969, 0.364235, 0.489578, 0.676631, 0.959147", \
            "0.10399, 0.133009, 0.156678, 0.195606, 0.257355, 0.325608, 0.424443, 0.565947, 0.769874, 1.07422", \
            "0.114993, 0.148458, 0.176023, 0.22098, 0.29172, 0.369221, 0.475794, 0.631415, 0.850738, 1.17477", \
            "0.131422, 0.171876, 0.205592, 0.261499, 0.347568, 0.442245, 0.566355, 0.740838, 0.992255, 1.34721", \
            "0.142842, 0.189568, 0.228164, 0.292757, 0.393401, 0.501701, 0.645377, 0.835941, 1.11054, 1.49928", \
            "0.157246, 0.214578, 0.261779, 0.340161, 0.464487, 0.598794, 0.773031, 1.00449, 1.31199, 1.75654", \
            "0.165058, 0.230771, 0.285646, 0.376055, 0.518949, 0.675683, 0.8775, 1.14394, 1.49083, 1.97253" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_13x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0176693, 0.0260369, 0.0340337, 0.0495705, 0.0814707, 0.127047, 0.203522, 0.331829, 0.545611, 0.901889", \
            "0.0219034, 0.0312404, 0.0398858, 0.056181, 0.0873325, 0.130738, 0.204838, 0.331854, 0.545605, 0.90188", \
            "0.0251888, 0.0354928, 0.0448164, 0.0621433, 0.0942161, 0.137267, 0.20911, 0.333453, 0.54562, 0.901907", \
            "0.0312604, 0.0426491, 0.0530805, 0.0720114, 0.106714, 0.151272, 0.222381, 0.34206, 0.548704, 0.901915", \
            "0.0432903, 0.0554965, 0.0667998, 0.0882111, 0.126322, 0.175502, 0.25012, 0.369515, 0.567438, 0.909559", \
            "0.0538418, 0.0683496, 0.0801074, 0.102211, 0.143551, 0.195031, 0.274801, 0.397664, 0.595116, 0.927656", \
            "0.063457, 0.0798381, 0.0932356, 0.11573, 0.15875, 0.213241, 0.296047, 0.423972, 0.624119, 0.952375", \
            "0.0808667, 0.100489, 0.116527, 0.143006, 0.186719, 0.245557, 0.333494, 0.470325, 0.679566, 1.01066", \
            "0.0962406, 0.119399, 0.137398, 0.167476, 0.214743, 0.274386, 0.368179, 0.509304, 0.729551, 1.06769", \
            "0.1235, 0.152512, 0.175176, 0.210897, 0.267838, 0.330526, 0.428508, 0.582249, 0.814139, 1.17353", \
            "0.148117, 0.181747, 0.208407, 0.250553, 0.314631, 0.386249, 0.484912, 0.646277, 0.889294, 1.26646", \
            "0.19212, 0.234278, 0.26722, 0.320068, 0.3987, 0.48402, 0.598389, 0.761562, 1.02655, 1.42257", \
            "0.230914, 0.281513, 0.320075, 0.381481, 0.47446, 0.571054, 0.701621, 0.875398, 1.14639, 1.56958" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_13x11) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0420036, 0.0521859, 0.061768, 0.0803778, 0.116869, 0.188921, 0.288732, 0.453462, 0.729056, 1.18822, 1.95341", \
            "0.0490576, 0.0599199, 0.0702835, 0.0900918, 0.127343, 0.199653, 0.299667, 0.464556, 0.740263, 1.19951, 1.96474", \
            "0.0554906, 0.0669943, 0.0779525, 0.0985404, 0.137518, 0.21068, 0.310805, 0.475809, 0.751603, 1.21091, 1.97618", \
            "0.0665642, 0.0798437, 0.0915833, 0.113785, 0.15504, 0.232084, 0.333374, 0.498499, 0.774415, 1.23381, 1.99914", \
            "0.0836156, 0.099721, 0.114134, 0.140085, 0.185184, 0.267754, 0.375379, 0.543946, 0.819966, 1.27945, 2.04485", \
            "0.0968652, 0.115958, 0.132638, 0.161721, 0.212185, 0.299415, 0.411518, 0.586897, 0.865935, 1.32545, 2.09087", \
            "0.108233, 0.12952, 0.148297, 0.180713, 0.235793, 0.328158, 0.444999, 0.625318, 0.911542, 1.37156, 2.13696", \
            "0.127328, 0.152552, 0.174558, 0.213033, 0.276378, 0.381126, 0.505248, 0.695157, 0.993391, 1.46419, 2.22956", \
            "0.143574, 0.171967, 0.196868, 0.240004, 0.311713, 0.426517, 0.560799, 0.758866, 1.06661, 1.55166, 2.32237", \
            "0.171382, 0.204775, 0.234205, 0.285457, 0.370101, 0.504708, 0.657969, 0.873696, 1.20046, 1.70631, 2.50491", \
            "0.19562, 0.232922, 0.265944, 0.323689, 0.419302, 0.571376, 0.740743, 0.978476, 1.32053, 1.84634, 2.66938", \
            "0.23751, 0.281547, 0.320279, 0.388255, 0.501728, 0.681728, 0.883392, 1.15499, 1.54061, 2.09974, 2.96212", \
            "0.274299, 0.323841, 0.367429, 0.443605, 0.571247, 0.774917, 1.00205, 1.30795, 1.7314, 2.32875, 3.2304" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_13x11) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0331595, 0.0449927, 0.0569201, 0.0810504, 0.129984, 0.228464, 0.365609, 0.592418, 0.972188, 1.60513, 2.66003", \
            "0.0360253, 0.0485945, 0.0607478, 0.0842693, 0.131879, 0.228735, 0.365613, 0.592423, 0.972185, 1.60513, 2.66003", \
            "0.0396042, 0.0516605, 0.0637582, 0.0882017, 0.135364, 0.230785, 0.36597, 0.592424, 0.972186, 1.60514, 2.66004", \
            "0.0466771, 0.0585601, 0.0709316, 0.0948845, 0.143105, 0.237502, 0.370251, 0.593338, 0.972193, 1.60514, 2.66002", \
            "0.0597615, 0.0731805, 0.0855321, 0.109099, 0.157182, 0.252788, 0.384564, 0.602943, 0.975044, 1.60514, 2.66004", \
            "0.0716861, 0.0858449, 0.099256, 0.124333, 0.171565, 0.267099, 0.400269, 0.617179, 0.984541, 1.6073, 2.66003", \
            "0.08191, 0.097949, 0.111904, 0.138389, 0.186407, 0.28195, 0.414511, 0.63379, 0.997104, 1.61433, 2.66013", \
            "0.0998581, 0.118624, 0.135279, 0.164005, 0.216259, 0.31109, 0.44397, 0.663282, 1.02851, 1.6367, 2.66912", \
            "0.115975, 0.136776, 0.155399, 0.187895, 0.243006, 0.341419, 0.473374, 0.692501, 1.06025, 1.66501, 2.68772", \
            "0.144398, 0.169084, 0.190676, 0.22874, 0.292528, 0.39939, 0.533073, 0.751887, 1.11841, 1.73045, 2.73836", \
            "0.169975, 0.197749, 0.222171, 0.264664, 0.336348, 0.451544, 0.593659, 0.810745, 1.17777, 1.78913, 2.80146", \
            "0.216776, 0.249335, 0.278024, 0.328393, 0.412005, 0.547431, 0.701851, 0.932698, 1.29578, 1.90704, 2.92666", \
            "0.260203, 0.296331, 0.328562, 0.385116, 0.479358, 0.630791, 0.801467, 1.04628, 1.41621, 2.02634, 3.04379" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_13x11) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0238557, 0.0283503, 0.0324503, 0.0398952, 0.0534025, 0.078395, 0.112629, 0.169181, 0.26384, 0.421576, 0.684461", \
            "0.0303323, 0.036114, 0.0412474, 0.0502119, 0.0661089, 0.0941426, 0.129787, 0.1864, 0.281062, 0.4388, 0.701684", \
            "0.0354838, 0.0419306, 0.0478118, 0.0583089, 0.0760571, 0.106872, 0.145141, 0.203594, 0.298256, 0.455999, 0.718875", \
            "0.0435702, 0.0517323, 0.0586375, 0.0708491, 0.0922188, 0.127525, 0.170485, 0.234323, 0.332625, 0.490389, 0.753248", \
            "0.0548353, 0.065629, 0.0749642, 0.090888, 0.116421, 0.159618, 0.2101, 0.282847, 0.392008, 0.558089, 0.821524", \
            "0.0627956, 0.0760775, 0.0872739, 0.106278, 0.136947, 0.184992, 0.242401, 0.322733, 0.441403, 0.618632, 0.89014", \
            "0.0688833, 0.0842275, 0.0972789, 0.119008, 0.154065, 0.207502, 0.26968, 0.358135, 0.484234, 0.671858, 0.954753", \
            "0.078004, 0.0965778, 0.112605, 0.139633, 0.181997, 0.2471, 0.317166, 0.41719, 0.559961, 0.764568, 1.06948", \
            "0.0844886, 0.105877, 0.124249, 0.155556, 0.205028, 0.279496, 0.359784, 0.46769, 0.624608, 0.845012, 1.16972", \
            "0.092584, 0.11899, 0.141471, 0.179513, 0.240761, 0.332225, 0.430075, 0.55708, 0.732813, 0.98562, 1.34154", \
            "0.09678, 0.127341, 0.153439, 0.197465, 0.267939, 0.375019, 0.487287, 0.634236, 0.827033, 1.10304, 1.49316", \
            "0.0986243, 0.135865, 0.167956, 0.222288, 0.308526, 0.440425, 0.580411, 0.758747, 0.993696, 1.30321, 1.74922", \
            "0.0952667, 0.137964, 0.174918, 0.237821, 0.338087, 0.489934, 0.653244, 0.86071, 1.13097, 1.48115, 1.96429" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_13x11) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0137798, 0.0180488, 0.0221772, 0.0302288, 0.0457253, 0.0774292, 0.122853, 0.199252, 0.327468, 0.541192, 0.897384", \
            "0.0175325, 0.0225364, 0.0271324, 0.0359194, 0.0522902, 0.0835124, 0.126712, 0.200636, 0.327499, 0.541196, 0.89737", \
            "0.0207709, 0.0261103, 0.0311598, 0.0406225, 0.0581586, 0.0903279, 0.133382, 0.205003, 0.329145, 0.541196, 0.897384", \
            "0.0274089, 0.0327609, 0.0382194, 0.0486541, 0.0676916, 0.102674, 0.147333, 0.218436, 0.337883, 0.544355, 0.897343", \
            "0.0392058, 0.045971, 0.0518679, 0.0624809, 0.083701, 0.121961, 0.171275, 0.246061, 0.365438, 0.563179, 0.905091", \
            "0.0495714, 0.0574299, 0.0644461, 0.0765343, 0.0977459, 0.139041, 0.190561, 0.270579, 0.393579, 0.591005, 0.923287", \
            "0.0589738, 0.0679091, 0.0756972, 0.0894224, 0.111796, 0.154149, 0.208809, 0.291594, 0.419737, 0.619983, 0.948081", \
            "0.0757265, 0.0869729, 0.0964272, 0.112324, 0.139236, 0.182418, 0.240882, 0.329085, 0.465815, 0.67531, 1.00638", \
            "0.0908402, 0.103889, 0.114974, 0.133399, 0.163482, 0.211114, 0.269718, 0.363482, 0.504646, 0.725215, 1.06339", \
            "0.118302, 0.134115, 0.147887, 0.17094, 0.206934, 0.263958, 0.326685, 0.423716, 0.577516, 0.809447, 1.16907", \
            "0.143173, 0.161841, 0.177499, 0.204251, 0.246732, 0.310555, 0.382421, 0.480413, 0.64136, 0.88456, 1.26186", \
            "0.187819, 0.211548, 0.231522, 0.264169, 0.31675, 0.395392, 0.480076, 0.594557, 0.756851, 1.02163, 1.41774", \
            "0.228437, 0.256357, 0.279868, 0.318744, 0.379362, 0.47155, 0.567597, 0.697874, 0.871514, 1.14145, 1.5647" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00258693;
      rise_capacitance : 0.0026768;
      fall_capacitance : 0.00249705;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      driver_waveform_rise : "rageta_driver_rise";
      driver_waveform_fall : "rageta_driver_fall";
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00256992;
      rise_capacitance : 0.00262733;
      fall_capacitance : 0.0025125;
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
