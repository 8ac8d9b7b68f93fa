  cell (sg13g2_buf_1) {
    area : 7.2576;
    cell_footprint : "buf";
    pin (X) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_10x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0533382, 0.0727412, 0.0904286, 0.124937, 0.172542, 0.251018, 0.382266, 0.60093, 0.965325", \
            "0.07111, 0.0907417, 0.108488, 0.143128, 0.190838, 0.269368, 0.400648, 0.619426, 0.98415", \
            "0.0836384, 0.10364, 0.121404, 0.156032, 0.203787, 0.282402, 0.413742, 0.632512, 0.997139", \
            "0.103662, 0.124216, 0.141941, 0.176561, 0.224343, 0.302971, 0.434355, 0.653086, 1.01766", \
            "0.132, 0.15465, 0.172552, 0.207026, 0.254645, 0.333246, 0.464629, 0.683369, 1.04778", \
            "0.168929, 0.195882, 0.214723, 0.249091, 0.296471, 0.374916, 0.506114, 0.724835, 1.08938", \
            "0.193861, 0.224505, 0.244815, 0.279633, 0.326784, 0.404977, 0.536119, 0.754644, 1.11912", \
            "0.213208, 0.246792, 0.268616, 0.304253, 0.351372, 0.429381, 0.560341, 0.778838, 1.14298", \
            "0.241931, 0.280705, 0.305549, 0.343464, 0.390882, 0.46873, 0.599527, 0.817764, 1.18167", \
            "0.262609, 0.305607, 0.33327, 0.374264, 0.422525, 0.500518, 0.631502, 0.849828, 1.21384" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_10x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155419, 0.0387498, 0.0628598, 0.111544, 0.179552, 0.292061, 0.480478, 0.794515, 1.3179", \
            "0.0173301, 0.0396048, 0.0634229, 0.111938, 0.179781, 0.292176, 0.480506, 0.794495, 1.3179", \
            "0.018752, 0.0404374, 0.0639453, 0.112253, 0.18005, 0.292395, 0.480629, 0.794555, 1.31791", \
            "0.021531, 0.0417607, 0.0647246, 0.112739, 0.180444, 0.292756, 0.480919, 0.794751, 1.31798", \
            "0.027188, 0.0456114, 0.0670204, 0.113755, 0.181076, 0.293215, 0.481395, 0.795116, 1.31825", \
            "0.037097, 0.0538656, 0.0726739, 0.116542, 0.182589, 0.294218, 0.482105, 0.795645, 1.31873", \
            "0.0446355, 0.0620268, 0.0792131, 0.120158, 0.18444, 0.295296, 0.48283, 0.79619, 1.31902", \
            "0.0514047, 0.0694433, 0.0855407, 0.12424, 0.186827, 0.296528, 0.483622, 0.796758, 1.3195", \
            "0.0640699, 0.0822792, 0.0984172, 0.133255, 0.192229, 0.299618, 0.485646, 0.798192, 1.32041", \
            "0.074738, 0.0960572, 0.111382, 0.143997, 0.199322, 0.304081, 0.488466, 0.800049, 1.32154" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_10x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0569108, 0.0731645, 0.0865048, 0.111713, 0.146174, 0.202859, 0.297588, 0.455361, 0.718277", \
            "0.0751816, 0.0918934, 0.105439, 0.130846, 0.165437, 0.222179, 0.316938, 0.474781, 0.737787", \
            "0.0900514, 0.107075, 0.120756, 0.146276, 0.180891, 0.237714, 0.332533, 0.49027, 0.753131", \
            "0.113348, 0.13148, 0.145484, 0.171152, 0.205792, 0.262665, 0.357503, 0.515408, 0.778363", \
            "0.148284, 0.168626, 0.183226, 0.209162, 0.243894, 0.300815, 0.39562, 0.55351, 0.816668", \
            "0.196957, 0.221403, 0.237563, 0.264415, 0.299182, 0.355918, 0.450621, 0.608411, 0.871144", \
            "0.233025, 0.261154, 0.278983, 0.307175, 0.342185, 0.398752, 0.493372, 0.651068, 0.914016", \
            "0.262902, 0.294033, 0.313486, 0.343243, 0.378849, 0.435381, 0.529793, 0.68743, 0.950241", \
            "0.312735, 0.348446, 0.370843, 0.403934, 0.441182, 0.498223, 0.59265, 0.750053, 1.01266", \
            "0.354337, 0.393984, 0.419145, 0.45515, 0.494594, 0.552649, 0.647373, 0.804939, 1.06728" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_10x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014436, 0.0300273, 0.0459354, 0.0785043, 0.124511, 0.200962, 0.329158, 0.542832, 0.89902", \
            "0.0158141, 0.0311011, 0.0467477, 0.0790668, 0.124869, 0.201156, 0.329207, 0.542852, 0.899027", \
            "0.0171382, 0.0319504, 0.0474023, 0.0794749, 0.125179, 0.201421, 0.329429, 0.542951, 0.899024", \
            "0.0201844, 0.0343147, 0.0490872, 0.0804212, 0.125747, 0.201801, 0.329792, 0.543179, 0.899202", \
            "0.0262099, 0.0390422, 0.052655, 0.0826367, 0.127189, 0.202729, 0.330393, 0.543652, 0.899525", \
            "0.0361591, 0.048492, 0.0604475, 0.0877632, 0.13025, 0.20457, 0.331636, 0.544616, 0.900205", \
            "0.0448613, 0.0575246, 0.0685906, 0.0934568, 0.133842, 0.206487, 0.332813, 0.545553, 0.900924", \
            "0.0518695, 0.0654457, 0.0763, 0.0996889, 0.138026, 0.208885, 0.334128, 0.546477, 0.901643", \
            "0.0643799, 0.0792619, 0.0905401, 0.111949, 0.147335, 0.214925, 0.337611, 0.548646, 0.902962", \
            "0.0755391, 0.0918428, 0.103777, 0.12453, 0.157586, 0.222024, 0.342061, 0.551567, 0.904882" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00188251;
      rise_capacitance : 0.00190758;
      fall_capacitance : 0.00185743;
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
