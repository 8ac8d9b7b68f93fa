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
            "0.0514407, 0.0691902, 0.0852373, 0.116518, 0.159673, 0.230803, 0.349771, 0.547976, 0.878252", \
            "0.068946, 0.0870399, 0.103134, 0.134526, 0.177767, 0.248961, 0.367955, 0.566271, 0.896905", \
            "0.0813787, 0.0999323, 0.116053, 0.147435, 0.190722, 0.261967, 0.381017, 0.579309, 0.909812", \
            "0.101372, 0.12068, 0.1368, 0.168148, 0.211443, 0.282697, 0.401764, 0.600002, 0.930474", \
            "0.130237, 0.151925, 0.168368, 0.199598, 0.242705, 0.313913, 0.432982, 0.631221, 0.961514", \
            "0.170083, 0.196204, 0.213948, 0.245286, 0.288166, 0.359198, 0.478084, 0.676267, 1.00667", \
            "0.199354, 0.229019, 0.248431, 0.280626, 0.323377, 0.39422, 0.513034, 0.711086, 1.0414", \
            "0.223619, 0.256007, 0.277147, 0.31053, 0.353423, 0.424227, 0.542917, 0.740938, 1.07107", \
            "0.263787, 0.300771, 0.324714, 0.361024, 0.404791, 0.475732, 0.594556, 0.792512, 1.12236", \
            "0.296671, 0.337431, 0.364292, 0.403813, 0.448905, 0.520338, 0.639712, 0.838152, 1.16814" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_10x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147422, 0.0357061, 0.0577013, 0.102252, 0.164546, 0.267633, 0.440257, 0.727998, 1.20754", \
            "0.0167302, 0.036678, 0.0583133, 0.102657, 0.164795, 0.267759, 0.440305, 0.727999, 1.20756", \
            "0.0183044, 0.0376375, 0.0588825, 0.102963, 0.165052, 0.267981, 0.440443, 0.728056, 1.20755", \
            "0.0213, 0.0391728, 0.059805, 0.103496, 0.165447, 0.268322, 0.44071, 0.728231, 1.20765", \
            "0.0270231, 0.0434844, 0.0624807, 0.104651, 0.166091, 0.268778, 0.441139, 0.728597, 1.20785", \
            "0.0365463, 0.0523124, 0.0687063, 0.107867, 0.167728, 0.269766, 0.441883, 0.72913, 1.20833", \
            "0.0440795, 0.0606515, 0.0759325, 0.112309, 0.170053, 0.271011, 0.442637, 0.729706, 1.20865", \
            "0.0498061, 0.0679063, 0.0829528, 0.116808, 0.172912, 0.272631, 0.443682, 0.730372, 1.20917", \
            "0.0609764, 0.0810182, 0.0957345, 0.127147, 0.179922, 0.276765, 0.44645, 0.732284, 1.21013", \
            "0.0719031, 0.0930653, 0.108861, 0.138428, 0.187686, 0.282031, 0.4502, 0.73506, 1.2118" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_10x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0532971, 0.0693824, 0.0826757, 0.107861, 0.142323, 0.199012, 0.293753, 0.451535, 0.714438", \
            "0.0697157, 0.0861909, 0.099684, 0.125067, 0.159666, 0.216424, 0.311176, 0.469002, 0.731982", \
            "0.0826841, 0.099509, 0.113115, 0.138615, 0.173245, 0.230083, 0.324944, 0.482758, 0.745701", \
            "0.102316, 0.120082, 0.13399, 0.159689, 0.194341, 0.251214, 0.346059, 0.503914, 0.766786", \
            "0.129964, 0.149836, 0.164337, 0.190264, 0.224979, 0.28194, 0.376786, 0.53466, 0.797681", \
            "0.16571, 0.189422, 0.205366, 0.232055, 0.266812, 0.323607, 0.418425, 0.576371, 0.839321", \
            "0.190189, 0.217081, 0.234614, 0.26253, 0.297593, 0.354264, 0.448964, 0.606765, 0.869837", \
            "0.209354, 0.23871, 0.257798, 0.287102, 0.322704, 0.379485, 0.474088, 0.631786, 0.894596", \
            "0.238105, 0.272009, 0.29379, 0.32603, 0.363218, 0.42069, 0.515621, 0.673444, 0.936025", \
            "0.259738, 0.296629, 0.320933, 0.356461, 0.395803, 0.454374, 0.550065, 0.708565, 0.971491" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_10x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0140394, 0.0296865, 0.0456347, 0.0782684, 0.124309, 0.20078, 0.32898, 0.542671, 0.898843", \
            "0.0152876, 0.0306594, 0.0463944, 0.0788114, 0.124669, 0.200979, 0.329038, 0.542656, 0.898842", \
            "0.0167754, 0.031547, 0.0470246, 0.0791913, 0.124967, 0.201251, 0.32926, 0.54277, 0.89883", \
            "0.0195437, 0.0337514, 0.0487143, 0.0801756, 0.125598, 0.201616, 0.329618, 0.543008, 0.899031", \
            "0.0253481, 0.0383581, 0.0521073, 0.0823048, 0.126981, 0.202548, 0.330261, 0.543466, 0.899359", \
            "0.0349122, 0.0473225, 0.0595404, 0.0869756, 0.129819, 0.204306, 0.331559, 0.544528, 0.900129", \
            "0.042359, 0.0553545, 0.0669338, 0.0925532, 0.133264, 0.206295, 0.332644, 0.545365, 0.900757", \
            "0.048782, 0.0626514, 0.0740571, 0.0982067, 0.137443, 0.208761, 0.334212, 0.546317, 0.901494", \
            "0.0610032, 0.0761562, 0.0878422, 0.110081, 0.146547, 0.21481, 0.338106, 0.549001, 0.902948", \
            "0.0722736, 0.0891297, 0.100373, 0.121707, 0.156817, 0.222009, 0.343648, 0.55278, 0.905441" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0018973;
      rise_capacitance : 0.00191788;
      fall_capacitance : 0.00187672;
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
