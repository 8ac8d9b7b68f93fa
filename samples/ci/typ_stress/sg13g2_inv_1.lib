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
            "0.0231293, 0.0287493, 0.0339292, 0.0436088, 0.0614072, 0.0786069, 0.0957243, 0.143252, 0.221695, 0.352932, 0.57159, 0.935977", \
            "0.0302997, 0.0367561, 0.0426365, 0.0535328, 0.0732786, 0.0917778, 0.109485, 0.157178, 0.235699, 0.366987, 0.585679, 0.950088", \
            "0.035905, 0.0436477, 0.050293, 0.0619746, 0.0832384, 0.102841, 0.121646, 0.171092, 0.249714, 0.381054, 0.599775, 0.964203", \
            "0.0450748, 0.0546585, 0.0628184, 0.076991, 0.100548, 0.122155, 0.142403, 0.195621, 0.277634, 0.409198, 0.62798, 0.992442", \
            "0.0522024, 0.0637449, 0.073259, 0.0893654, 0.116063, 0.138957, 0.1607, 0.216654, 0.30269, 0.43707, 0.655981, 1.02048", \
            "0.0583157, 0.0713917, 0.0823206, 0.100291, 0.129875, 0.154662, 0.177351, 0.236214, 0.325211, 0.46422, 0.683946, 1.04851", \
            "0.0684779, 0.0843635, 0.0975114, 0.11945, 0.153767, 0.182774, 0.208429, 0.27151, 0.366294, 0.512664, 0.739946, 1.10478", \
            "0.0769414, 0.0952069, 0.110357, 0.135487, 0.174836, 0.206915, 0.235643, 0.303881, 0.403922, 0.555984, 0.791988, 1.16098", \
            "0.0910233, 0.113122, 0.131651, 0.162337, 0.210468, 0.249158, 0.282411, 0.362549, 0.471537, 0.635397, 0.884224, 1.27096", \
            "0.102887, 0.128032, 0.14926, 0.184733, 0.240143, 0.284996, 0.3234, 0.412648, 0.534129, 0.706653, 0.967339, 1.36946", \
            "0.12262, 0.152847, 0.178361, 0.221485, 0.289588, 0.344243, 0.391524, 0.499409, 0.641695, 0.836428, 1.11818, 1.54386", \
            "0.139212, 0.173617, 0.202775, 0.251926, 0.330451, 0.393874, 0.448208, 0.573471, 0.733994, 0.953308, 1.25345, 1.70341", \
            "0.16719, 0.208311, 0.243342, 0.302622, 0.397586, 0.475329, 0.542383, 0.695612, 0.893596, 1.15088, 1.50134, 1.98771", \
            "0.191172, 0.237709, 0.277421, 0.344937, 0.453286, 0.542466, 0.619932, 0.797742, 1.02648, 1.32267, 1.71494, 2.24694" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_14x12) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0144503, 0.0206885, 0.0266582, 0.0382241, 0.0616603, 0.0854598, 0.109541, 0.177414, 0.289947, 0.47837, 0.792417, 1.3158", \
            "0.0181355, 0.0243707, 0.0303926, 0.0425246, 0.0663046, 0.0892984, 0.112664, 0.178688, 0.289975, 0.478376, 0.792415, 1.31581", \
            "0.02215, 0.0281243, 0.0343161, 0.0464688, 0.0705251, 0.0943063, 0.117348, 0.182166, 0.291571, 0.478376, 0.792412, 1.31581", \
            "0.029056, 0.0360591, 0.042442, 0.0543026, 0.0786262, 0.102497, 0.126467, 0.191595, 0.29849, 0.481426, 0.792438, 1.31582", \
            "0.0355956, 0.0429923, 0.049924, 0.0625537, 0.0865594, 0.110742, 0.134522, 0.201028, 0.307544, 0.487926, 0.794758, 1.3158", \
            "0.0412923, 0.0497131, 0.0569146, 0.070451, 0.0944901, 0.118823, 0.14286, 0.209231, 0.317826, 0.495898, 0.799691, 1.3162", \
            "0.0514032, 0.0617394, 0.0702776, 0.084808, 0.11114, 0.134786, 0.158913, 0.225799, 0.335536, 0.51534, 0.81404, 1.32285", \
            "0.0605791, 0.0722333, 0.0821618, 0.0984462, 0.126339, 0.151613, 0.175127, 0.242491, 0.352077, 0.53514, 0.831414, 1.3349", \
            "0.0766389, 0.0910847, 0.102994, 0.123079, 0.154456, 0.182207, 0.208205, 0.274557, 0.38581, 0.569006, 0.872153, 1.36636", \
            "0.0909469, 0.107706, 0.121636, 0.144505, 0.180908, 0.21039, 0.2381, 0.308023, 0.418023, 0.602478, 0.908057, 1.40491", \
            "0.116657, 0.137087, 0.154276, 0.182562, 0.226882, 0.262829, 0.293504, 0.370811, 0.483693, 0.668963, 0.97505, 1.48367", \
            "0.140219, 0.16347, 0.183265, 0.216211, 0.267309, 0.30895, 0.344816, 0.427816, 0.549837, 0.733369, 1.04266, 1.55139", \
            "0.18353, 0.211574, 0.235204, 0.275587, 0.339, 0.389673, 0.433485, 0.534405, 0.667985, 0.867169, 1.17254, 1.68574", \
            "0.22424, 0.255839, 0.282847, 0.328875, 0.402315, 0.461484, 0.511787, 0.628499, 0.777988, 0.991309, 1.30404, 1.81939" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_14x12) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020989, 0.0257313, 0.0299752, 0.0376299, 0.0513291, 0.0640922, 0.0764292, 0.110667, 0.167226, 0.261886, 0.419619, 0.682505", \
            "0.0267153, 0.03277, 0.0381414, 0.0474642, 0.0636079, 0.078192, 0.0919201, 0.127716, 0.184361, 0.279028, 0.436773, 0.699658", \
            "0.0314952, 0.0382579, 0.0443013, 0.0551111, 0.0732989, 0.0893805, 0.104424, 0.142912, 0.201516, 0.296196, 0.453937, 0.716822", \
            "0.0385695, 0.0473917, 0.0547641, 0.0672104, 0.0889431, 0.107821, 0.124756, 0.167975, 0.232049, 0.330512, 0.488306, 0.751169", \
            "0.044072, 0.0543677, 0.0631029, 0.0776665, 0.101479, 0.122629, 0.141807, 0.18864, 0.257676, 0.361692, 0.522455, 0.785283", \
            "0.0484779, 0.0602897, 0.070077, 0.0866266, 0.112719, 0.135441, 0.156299, 0.207251, 0.280258, 0.389674, 0.555936, 0.819422", \
            "0.055339, 0.0698275, 0.0817706, 0.10146, 0.132891, 0.158266, 0.181396, 0.23917, 0.319941, 0.438882, 0.616356, 0.888027", \
            "0.0606744, 0.077275, 0.0911173, 0.113834, 0.149624, 0.17876, 0.203799, 0.26623, 0.355117, 0.481559, 0.66946, 0.952556", \
            "0.0687564, 0.0887382, 0.105601, 0.1337, 0.177103, 0.212398, 0.243005, 0.313527, 0.413836, 0.557065, 0.761963, 1.06713", \
            "0.0745225, 0.0975543, 0.116763, 0.149142, 0.19979, 0.24003, 0.275109, 0.35602, 0.464173, 0.621458, 0.842267, 1.16725", \
            "0.0819909, 0.110125, 0.133648, 0.172761, 0.235073, 0.285147, 0.327631, 0.425953, 0.553518, 0.729416, 0.982597, 1.33887", \
            "0.0863473, 0.118608, 0.145726, 0.190887, 0.262321, 0.320516, 0.370337, 0.483103, 0.630494, 0.823606, 1.09982, 1.49038", \
            "0.0897704, 0.128803, 0.161703, 0.216968, 0.303899, 0.374748, 0.436204, 0.576532, 0.75509, 0.99031, 1.29997, 1.74617", \
            "0.0890947, 0.133419, 0.171185, 0.234584, 0.335205, 0.416275, 0.486862, 0.650104, 0.857555, 1.12773, 1.47811, 1.96122" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_14x12) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011787, 0.0162056, 0.0203675, 0.0284442, 0.0439704, 0.0595827, 0.0755392, 0.12088, 0.197226, 0.325466, 0.539157, 0.895362", \
            "0.015267, 0.0204326, 0.025218, 0.034139, 0.0506086, 0.0663325, 0.0818421, 0.124917, 0.198705, 0.325496, 0.53917, 0.895365", \
            "0.0185047, 0.023969, 0.0291562, 0.0387345, 0.0564485, 0.0728522, 0.0887003, 0.131725, 0.203195, 0.327233, 0.539179, 0.895352", \
            "0.0250184, 0.0306517, 0.0360994, 0.0466987, 0.0659022, 0.083922, 0.101027, 0.145723, 0.216799, 0.336092, 0.542409, 0.895358", \
            "0.0306506, 0.0373286, 0.0429253, 0.053683, 0.0743192, 0.0930685, 0.111149, 0.15833, 0.23091, 0.349143, 0.550427, 0.897703", \
            "0.035767, 0.0432675, 0.0496451, 0.0605141, 0.0818141, 0.101739, 0.120264, 0.169611, 0.244476, 0.363815, 0.561454, 0.90318", \
            "0.0452146, 0.0539372, 0.0615393, 0.0743621, 0.095823, 0.117041, 0.137275, 0.188868, 0.268952, 0.391987, 0.589388, 0.921463", \
            "0.0535718, 0.0638205, 0.072161, 0.0867147, 0.109905, 0.131102, 0.152265, 0.207122, 0.289896, 0.418173, 0.618355, 0.94634", \
            "0.0684729, 0.0812355, 0.0916943, 0.108698, 0.136625, 0.159494, 0.180471, 0.239049, 0.327414, 0.46419, 0.673713, 1.00477", \
            "0.0820149, 0.0966444, 0.10886, 0.128794, 0.160098, 0.18635, 0.209033, 0.267778, 0.361767, 0.502981, 0.72362, 1.0618", \
            "0.106687, 0.124381, 0.139269, 0.164106, 0.202205, 0.233169, 0.260757, 0.324554, 0.421669, 0.575748, 0.807687, 1.16746", \
            "0.128864, 0.149723, 0.166739, 0.19528, 0.240181, 0.27534, 0.306168, 0.379509, 0.478261, 0.639379, 0.882924, 1.2602", \
            "0.169168, 0.195264, 0.216759, 0.251452, 0.306684, 0.350988, 0.38851, 0.475135, 0.59133, 0.75445, 1.01966, 1.416", \
            "0.206226, 0.236309, 0.261633, 0.302546, 0.365774, 0.417415, 0.461536, 0.560535, 0.693167, 0.868457, 1.13908, 1.56283" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00264693;
      rise_capacitance : 0.00270707;
      fall_capacitance : 0.0025868;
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
