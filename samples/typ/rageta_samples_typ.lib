/* rageta typ: tables, capacitances and netlists from ngspice runs on the kit's cell netlists at typ.
*/
library (rageta_samples_typ) {
  comment : "rageta rageta_samples_typ, characterised with ngspice on the kit's cell netlists";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (TIMING_DELAY_7x7ds1_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1_7x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  lu_table_template (TIMING_DELAY_7x7ds1_7x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  lu_table_template (rageta_driver_waveform) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.0186, 2.5074");
    index_2 ("0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 1");
  }
  normalized_driver_waveform (rageta_driver_waveform) {
    driver_waveform_name : "rageta_driver_rise";
    index_1 ("0.0186, 2.5074");
    index_2 ("0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.0015377, 0.00307542, 0.00580437, 0.00834394, 0.0108617, 0.0135008, 0.0163903, 0.0198035, 0.0244044, 0.0358255, 0.0488453, 0.0619963, 0.0708097, 0.0796231", \
      "0, 0.207292, 0.414586, 0.782467, 1.12482, 1.46423, 1.81999, 2.20952, 2.66963, 3.28987, 4.82951, 6.58467, 8.3575, 9.5456, 10.7337" \
    );
  }
  normalized_driver_waveform (rageta_driver_waveform) {
    driver_waveform_name : "rageta_driver_fall";
    index_1 ("0.0186, 2.5074");
    index_2 ("0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 1");
    values ( \
      "0, 0.00180165, 0.00360328, 0.00680159, 0.0097403, 0.0126281, 0.0155315, 0.0185066, 0.021681, 0.0254016, 0.0315688, 0.0416662, 0.0565134, 0.0637314, 0.0709495", \
      "0, 0.242874, 0.485746, 0.916899, 1.31306, 1.70235, 2.09375, 2.4948, 2.92274, 3.4243, 4.25568, 5.61687, 7.61838, 8.5914, 9.56444" \
    );
  }
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_footprint : "dfrbp";
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.188244, 0.206645, 0.222665, 0.254052, 0.29736, 0.368578, 0.487626, 0.685791, 1.01621", \
            "0.223451, 0.241823, 0.257843, 0.289223, 0.332534, 0.403691, 0.522689, 0.721133, 1.05145", \
            "0.246699, 0.265099, 0.281119, 0.312499, 0.355864, 0.427052, 0.545957, 0.744321, 1.07475", \
            "0.283167, 0.301538, 0.317549, 0.348931, 0.392209, 0.463438, 0.582568, 0.780918, 1.1112", \
            "0.336388, 0.354793, 0.370791, 0.402152, 0.445504, 0.516736, 0.635913, 0.834036, 1.16425", \
            "0.412084, 0.430514, 0.446513, 0.477876, 0.521207, 0.592417, 0.711634, 0.910483, 1.24072", \
            "0.517466, 0.536117, 0.552071, 0.583426, 0.626725, 0.697914, 0.816949, 1.0152, 1.34608" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0190265, 0.0374441, 0.0585924, 0.1025, 0.164727, 0.267634, 0.439951, 0.727831, 1.20803", \
            "0.0190454, 0.0373603, 0.0586421, 0.102507, 0.164915, 0.267582, 0.439964, 0.728271, 1.20726", \
            "0.018956, 0.0373849, 0.0584694, 0.102947, 0.164677, 0.267459, 0.440205, 0.727828, 1.20827", \
            "0.0190289, 0.0373934, 0.058437, 0.102577, 0.164842, 0.267811, 0.439974, 0.727747, 1.2073", \
            "0.0190956, 0.0374024, 0.0585487, 0.102958, 0.165203, 0.268469, 0.440807, 0.727992, 1.20852", \
            "0.0192684, 0.037538, 0.0586817, 0.103056, 0.165213, 0.267516, 0.443024, 0.730678, 1.20879", \
            "0.019873, 0.0379373, 0.0587731, 0.102758, 0.164995, 0.26749, 0.443775, 0.73233, 1.2128" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.167354, 0.18357, 0.196984, 0.222323, 0.256853, 0.313566, 0.408353, 0.566184, 0.829116", \
            "0.201868, 0.218073, 0.23148, 0.256818, 0.291366, 0.348025, 0.442795, 0.600762, 0.863726", \
            "0.224618, 0.240827, 0.254242, 0.279587, 0.31414, 0.370901, 0.465537, 0.623301, 0.886389", \
            "0.259632, 0.275842, 0.289258, 0.314591, 0.349138, 0.405808, 0.500754, 0.65836, 0.921297", \
            "0.308878, 0.325103, 0.338519, 0.36385, 0.398388, 0.455113, 0.550069, 0.707935, 0.970799", \
            "0.374355, 0.390577, 0.403991, 0.429308, 0.463856, 0.52056, 0.615592, 0.773102, 1.03678", \
            "0.461114, 0.477322, 0.490732, 0.516047, 0.550608, 0.60737, 0.702164, 0.859809, 1.12421" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0150461, 0.0300492, 0.0458031, 0.0782378, 0.124201, 0.20033, 0.328725, 0.542797, 0.899146", \
            "0.0150813, 0.0301143, 0.0456815, 0.0780648, 0.124028, 0.200251, 0.328593, 0.542331, 0.898869", \
            "0.0151073, 0.0301147, 0.0458076, 0.0781672, 0.124426, 0.200425, 0.328277, 0.542894, 0.899509", \
            "0.0150527, 0.0301761, 0.0458118, 0.0784668, 0.12424, 0.200704, 0.329086, 0.542169, 0.898881", \
            "0.0150513, 0.0301737, 0.0458116, 0.078452, 0.125011, 0.201062, 0.329571, 0.543885, 0.899907", \
            "0.0150156, 0.030053, 0.0456764, 0.0784568, 0.124352, 0.201788, 0.328869, 0.543869, 0.899159", \
            "0.0151006, 0.0300732, 0.0456784, 0.0784206, 0.123995, 0.202502, 0.328843, 0.547764, 0.899814" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_edges : start_edge;
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.243638, 0.274321, 0.299856, 0.334494, 0.391246, 0.486085, 0.643808, 0.90693", \
            "0.278782, 0.309472, 0.335006, 0.369675, 0.426408, 0.521221, 0.678915, 0.941977", \
            "0.311015, 0.340643, 0.366034, 0.400619, 0.457421, 0.552363, 0.710471, 0.973461", \
            "0.366103, 0.395748, 0.421149, 0.455789, 0.512789, 0.607702, 0.765474, 1.02851", \
            "0.450029, 0.479676, 0.505094, 0.539752, 0.596578, 0.691772, 0.849676, 1.11313", \
            "0.569532, 0.59922, 0.624662, 0.659321, 0.716165, 0.811408, 0.969476, 1.23257", \
            "0.731385, 0.76109, 0.786548, 0.821209, 0.878206, 0.973442, 1.13159, 1.3948" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0177543, 0.0470349, 0.0791165, 0.124706, 0.200834, 0.328826, 0.542688, 0.899541", \
            "0.0177556, 0.0471956, 0.0793597, 0.124638, 0.201028, 0.329016, 0.543034, 0.899563", \
            "0.0177137, 0.0470685, 0.0790266, 0.12438, 0.201128, 0.328961, 0.543052, 0.899684", \
            "0.0177343, 0.0470983, 0.0792245, 0.124878, 0.201377, 0.328983, 0.543025, 0.899987", \
            "0.0177509, 0.0473885, 0.0792569, 0.124986, 0.202234, 0.330433, 0.543344, 0.89996", \
            "0.0177185, 0.0474591, 0.0792797, 0.124949, 0.202539, 0.331226, 0.545563, 0.901949", \
            "0.0178876, 0.0472106, 0.0793018, 0.125249, 0.20126, 0.331945, 0.544631, 0.905768" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12977, 0.144403, 0.15637, 0.176557, 0.211642, 0.256078, 0.327663, 0.446908, 0.645354, 0.975715", \
            "0.164275, 0.178916, 0.190874, 0.211049, 0.24613, 0.290572, 0.362072, 0.481432, 0.679868, 1.0104", \
            "0.187051, 0.201667, 0.213629, 0.233819, 0.268889, 0.313314, 0.384888, 0.50412, 0.702417, 1.03315", \
            "0.222049, 0.236676, 0.248645, 0.268828, 0.303899, 0.348318, 0.419897, 0.539036, 0.737466, 1.06784", \
            "0.271259, 0.285929, 0.297891, 0.318078, 0.353149, 0.397582, 0.469265, 0.58841, 0.7867, 1.11722", \
            "0.336822, 0.351415, 0.363353, 0.383512, 0.418584, 0.463027, 0.534667, 0.654165, 0.852247, 1.18348", \
            "0.423704, 0.438198, 0.450063, 0.470134, 0.5051, 0.549472, 0.621191, 0.740655, 0.938792, 1.26966" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248673, 0.0374973, 0.0485954, 0.0698536, 0.110821, 0.169513, 0.270015, 0.441564, 0.729655, 1.20961", \
            "0.0249329, 0.0374204, 0.0486268, 0.0698459, 0.11065, 0.169461, 0.270002, 0.441986, 0.729603, 1.20945", \
            "0.0249059, 0.0375336, 0.0485713, 0.0698423, 0.110713, 0.169891, 0.269825, 0.441704, 0.729827, 1.20988", \
            "0.0248874, 0.0375454, 0.0485618, 0.0698723, 0.110957, 0.169925, 0.270669, 0.441826, 0.729842, 1.20997", \
            "0.02483, 0.0375353, 0.0486185, 0.0698911, 0.110967, 0.170357, 0.271108, 0.442563, 0.72972, 1.2097", \
            "0.0246823, 0.0374654, 0.0485618, 0.0698595, 0.110732, 0.170003, 0.270576, 0.444171, 0.72964, 1.21012", \
            "0.0248587, 0.0374365, 0.0483636, 0.0696021, 0.11071, 0.170017, 0.27215, 0.442151, 0.735786, 1.21375" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.143558, 0.161538, 0.175633, 0.198141, 0.233035, 0.272601, 0.332002, 0.427716, 0.585902, 0.849075", \
            "0.178703, 0.196698, 0.210766, 0.233292, 0.268205, 0.307782, 0.367171, 0.462961, 0.620962, 0.884273", \
            "0.201953, 0.21996, 0.234036, 0.25654, 0.291469, 0.33106, 0.39048, 0.486202, 0.644271, 0.90735", \
            "0.238488, 0.256372, 0.270419, 0.292912, 0.327868, 0.36749, 0.426914, 0.522673, 0.680811, 0.943912", \
            "0.291648, 0.309512, 0.323553, 0.346047, 0.381028, 0.420701, 0.480187, 0.576015, 0.734358, 0.99751", \
            "0.366597, 0.38482, 0.398964, 0.421571, 0.456671, 0.496397, 0.555926, 0.651794, 0.809807, 1.07339", \
            "0.469073, 0.488839, 0.503657, 0.526954, 0.562553, 0.602481, 0.662146, 0.758052, 0.916211, 1.18012" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0315506, 0.0446584, 0.0549895, 0.0722889, 0.101354, 0.141457, 0.211456, 0.335096, 0.546909, 0.90295", \
            "0.0316174, 0.0448286, 0.0550633, 0.0723733, 0.101379, 0.141664, 0.211585, 0.335161, 0.547073, 0.903136", \
            "0.0317981, 0.0447492, 0.0551211, 0.0724366, 0.101429, 0.141985, 0.211676, 0.334826, 0.547151, 0.903194", \
            "0.0317869, 0.044966, 0.0552352, 0.0725274, 0.102064, 0.141898, 0.212114, 0.335412, 0.547312, 0.90256", \
            "0.0323114, 0.0453101, 0.055538, 0.0726906, 0.101738, 0.141634, 0.211955, 0.335158, 0.548143, 0.902314", \
            "0.0342853, 0.0468029, 0.0568295, 0.0736096, 0.102314, 0.142122, 0.212451, 0.335057, 0.548074, 0.9028", \
            "0.0393639, 0.0514244, 0.0608477, 0.0766203, 0.104625, 0.143435, 0.212169, 0.337017, 0.55459, 0.903401" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_edges : start_edge;
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.196602, 0.215723, 0.230533, 0.254295, 0.292953, 0.339351, 0.411897, 0.531461, 0.730021, 1.0607", \
            "0.240555, 0.25486, 0.266466, 0.289439, 0.328083, 0.374513, 0.447019, 0.56662, 0.765031, 1.09562", \
            "0.273867, 0.288249, 0.299838, 0.319409, 0.35387, 0.400242, 0.472762, 0.592307, 0.791052, 1.1217", \
            "0.32886, 0.343272, 0.354885, 0.374467, 0.408869, 0.453157, 0.525106, 0.64429, 0.84289, 1.17352", \
            "0.412553, 0.427076, 0.438752, 0.458368, 0.492777, 0.537055, 0.60901, 0.728678, 0.926832, 1.25757", \
            "0.531531, 0.546348, 0.558117, 0.577836, 0.612294, 0.656614, 0.728716, 0.848242, 1.04708, 1.37814", \
            "0.692427, 0.707774, 0.719783, 0.739684, 0.774209, 0.818524, 0.890526, 1.01007, 1.20895, 1.5402" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0356889, 0.0497058, 0.0612524, 0.0818309, 0.120725, 0.177001, 0.275115, 0.445094, 0.732388, 1.21124", \
            "0.0356, 0.0497324, 0.0612376, 0.0817627, 0.120903, 0.177233, 0.275225, 0.445288, 0.7324, 1.21174", \
            "0.0357187, 0.0497672, 0.0611883, 0.0818652, 0.121029, 0.17734, 0.275281, 0.445442, 0.732469, 1.21236", \
            "0.0357673, 0.0497837, 0.0612501, 0.0819065, 0.120769, 0.177519, 0.275345, 0.444864, 0.732195, 1.2118", \
            "0.0359353, 0.0499576, 0.0613885, 0.0820044, 0.121092, 0.177794, 0.276341, 0.445103, 0.732951, 1.21128", \
            "0.0362571, 0.0503855, 0.0616633, 0.0822394, 0.121364, 0.177057, 0.276163, 0.447922, 0.734017, 1.21265", \
            "0.037636, 0.0513172, 0.062325, 0.0826342, 0.121398, 0.177287, 0.276079, 0.453097, 0.734209, 1.21551" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00276986;
      rise_capacitance : 0.00280815;
      fall_capacitance : 0.00273158;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      driver_waveform_rise : "rageta_driver_rise";
      driver_waveform_fall : "rageta_driver_fall";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.115363, 0.289972, 0.440753, 0.600519");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.132635, 0.249823, 0.342401, 0.427948");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.00121667;
      rise_capacitance : 0.00117852;
      fall_capacitance : 0.00125482;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      driver_waveform_rise : "rageta_driver_rise";
      driver_waveform_fall : "rageta_driver_fall";
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0460831, -0.0070392, 0.0228105, 0.0569013", \
            "-0.152333, -0.13282, -0.104143, -0.0700518", \
            "-0.212489, -0.221102, -0.194768, -0.161067", \
            "-0.265614, -0.30782, -0.288518, -0.257552" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0204594, 0.0704179, 0.131997, 0.20066", \
            "-0.155616, -0.0815353, -0.0230815, 0.0459721", \
            "-0.236866, -0.199895, -0.150425, -0.0852779", \
            "-0.315772, -0.324113, -0.290269, -0.233715" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.120682, 0.0530703, 0.0136821, -0.027574", \
            "0.283182, 0.197992, 0.151182, 0.10602", \
            "0.410135, 0.311664, 0.25626, 0.20641", \
            "0.545682, 0.43432, 0.371104, 0.315785" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.117268, -0.00051385, -0.0757768, -0.154325", \
            "0.294221, 0.178392, 0.100395, 0.018331", \
            "0.441487, 0.327221, 0.251176, 0.169112", \
            "0.607893, 0.490111, 0.418364, 0.339425" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00383134;
      rise_capacitance : 0.00393965;
      fall_capacitance : 0.00372303;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      driver_waveform_rise : "rageta_driver_rise";
      driver_waveform_fall : "rageta_driver_fall";
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.129189, 0.0614911, 0.0224068, -0.0186976", \
            "0.283095, 0.204069, 0.160688, 0.11763", \
            "0.418642, 0.32946, 0.280219, 0.233255", \
            "0.58583, 0.487272, 0.432172, 0.380912" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.102307, -0.0479922, -0.0143008, 0.0233131", \
            "-0.248792, -0.185883, -0.150238, -0.112234", \
            "-0.372229, -0.303461, -0.265082, -0.225906", \
            "-0.518714, -0.449164, -0.410004, -0.369656" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.100128, 0.291535, 0.439972, 0.603644");
        }
      }
    }
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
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
  cell (sg13g2_dfrbp_2) {
    area : 54.432;
    cell_footprint : "dfrbp";
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.6;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.228358, 0.250947, 0.267818, 0.299874, 0.343206, 0.414365, 0.533427, 0.732211, 1.06296", \
            "0.263584, 0.286196, 0.303028, 0.33515, 0.378491, 0.449598, 0.568635, 0.767241, 1.09815", \
            "0.286854, 0.309454, 0.32632, 0.358437, 0.401677, 0.472821, 0.591885, 0.790949, 1.12164", \
            "0.323123, 0.345733, 0.362587, 0.394656, 0.438033, 0.509113, 0.628072, 0.826384, 1.15678", \
            "0.376056, 0.398674, 0.415497, 0.447642, 0.490962, 0.561997, 0.681116, 0.879398, 1.20977", \
            "0.45153, 0.474176, 0.491052, 0.523074, 0.566376, 0.637551, 0.756512, 0.955232, 1.28617", \
            "0.558242, 0.581018, 0.597884, 0.629932, 0.67322, 0.744361, 0.863313, 1.06193, 1.39236" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0202933, 0.038649, 0.0590034, 0.103416, 0.165096, 0.268085, 0.44089, 0.728137, 1.20975", \
            "0.0202175, 0.038437, 0.059034, 0.103553, 0.164943, 0.268238, 0.441275, 0.730079, 1.20924", \
            "0.0202963, 0.0384865, 0.0594033, 0.103009, 0.1652, 0.267333, 0.441278, 0.730415, 1.20869", \
            "0.020347, 0.038678, 0.0589082, 0.103204, 0.165033, 0.26777, 0.440086, 0.728233, 1.21155", \
            "0.0203836, 0.0387324, 0.0592986, 0.103466, 0.164819, 0.268264, 0.441974, 0.728278, 1.21011", \
            "0.0203775, 0.038747, 0.0589745, 0.103568, 0.164772, 0.267463, 0.444333, 0.730935, 1.20874", \
            "0.0207298, 0.0388142, 0.0595221, 0.10357, 0.164759, 0.268016, 0.444862, 0.728643, 1.21051" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.195101, 0.215209, 0.229889, 0.256398, 0.291157, 0.348014, 0.442948, 0.600944, 0.864575", \
            "0.229658, 0.249766, 0.264449, 0.290972, 0.325685, 0.382624, 0.477494, 0.635673, 0.899271", \
            "0.252476, 0.272584, 0.287252, 0.313766, 0.348499, 0.405406, 0.500226, 0.658009, 0.921918", \
            "0.287611, 0.307714, 0.322391, 0.348915, 0.383652, 0.44048, 0.5353, 0.69332, 0.956086", \
            "0.337101, 0.357213, 0.371877, 0.398404, 0.433173, 0.490041, 0.58501, 0.742723, 1.00574", \
            "0.402989, 0.423105, 0.437771, 0.464279, 0.499036, 0.555943, 0.650809, 0.808557, 1.07273", \
            "0.489931, 0.510034, 0.524702, 0.551201, 0.585992, 0.64287, 0.737905, 0.895465, 1.15985" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0169238, 0.0325817, 0.0480475, 0.0806315, 0.125722, 0.202385, 0.331046, 0.544978, 0.903696", \
            "0.0168948, 0.0326241, 0.048072, 0.080311, 0.125773, 0.202874, 0.331687, 0.546868, 0.905418", \
            "0.0168691, 0.0324707, 0.0480024, 0.0808475, 0.126247, 0.20274, 0.329744, 0.544935, 0.905064", \
            "0.0169028, 0.0325935, 0.0482104, 0.080494, 0.126304, 0.203451, 0.330811, 0.543901, 0.9014", \
            "0.0169254, 0.0325704, 0.0482963, 0.0805803, 0.126515, 0.204444, 0.330417, 0.548123, 0.904895", \
            "0.0169232, 0.0326663, 0.0481962, 0.080672, 0.126307, 0.203944, 0.330921, 0.546888, 0.901745", \
            "0.0168266, 0.0324684, 0.04815, 0.0806682, 0.126328, 0.204496, 0.330342, 0.547727, 0.902477" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_edges : start_edge;
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.28945, 0.352457, 0.387253, 0.444163, 0.539041, 0.697126, 0.96016", \
            "0.324699, 0.387711, 0.422518, 0.47943, 0.574299, 0.732125, 0.9953", \
            "0.350519, 0.413598, 0.448389, 0.5053, 0.600187, 0.758138, 1.02125", \
            "0.394662, 0.456114, 0.491058, 0.548079, 0.643288, 0.801042, 1.06427", \
            "0.47878, 0.540272, 0.575235, 0.632267, 0.727465, 0.885527, 1.1499", \
            "0.598762, 0.660331, 0.695327, 0.752362, 0.847659, 1.00597, 1.26952", \
            "0.761742, 0.823356, 0.858292, 0.915536, 1.01088, 1.16911, 1.43246" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0200447, 0.0819596, 0.126406, 0.202767, 0.33168, 0.54666, 0.904245", \
            "0.0200151, 0.0820663, 0.126376, 0.203174, 0.332008, 0.545779, 0.902393", \
            "0.0199388, 0.0813669, 0.126239, 0.202756, 0.332319, 0.546186, 0.905217", \
            "0.0200303, 0.0816709, 0.126722, 0.203637, 0.331156, 0.545428, 0.905315", \
            "0.020073, 0.0813677, 0.126531, 0.203732, 0.330593, 0.548385, 0.902761", \
            "0.0201406, 0.0817661, 0.12639, 0.203041, 0.334364, 0.54567, 0.9068", \
            "0.0200249, 0.0819549, 0.126443, 0.203825, 0.33428, 0.546321, 0.913568" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      min_capacitance : 0.001;
      max_capacitance : 0.6;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.131341, 0.148788, 0.161829, 0.183448, 0.220256, 0.265734, 0.337679, 0.457423, 0.655354, 0.987091", \
            "0.165917, 0.183387, 0.19639, 0.218011, 0.254808, 0.300267, 0.372251, 0.491597, 0.690736, 1.02094", \
            "0.18867, 0.206185, 0.219202, 0.240815, 0.277615, 0.323078, 0.395025, 0.514394, 0.712913, 1.04458", \
            "0.223803, 0.241313, 0.254327, 0.275949, 0.312742, 0.35821, 0.43019, 0.549622, 0.748055, 1.07824", \
            "0.273289, 0.290776, 0.303793, 0.325412, 0.362211, 0.407676, 0.479679, 0.599395, 0.797378, 1.12872", \
            "0.339256, 0.356643, 0.369658, 0.391281, 0.428072, 0.473552, 0.545494, 0.665321, 0.863434, 1.19539", \
            "0.426447, 0.44381, 0.456715, 0.478261, 0.514947, 0.560399, 0.632338, 0.752091, 0.950168, 1.28242" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0235591, 0.0369279, 0.0486281, 0.0704958, 0.113204, 0.172027, 0.272504, 0.443788, 0.732098, 1.21026", \
            "0.0237409, 0.0369743, 0.0486082, 0.070446, 0.113261, 0.172578, 0.272104, 0.443, 0.732066, 1.21354", \
            "0.0237161, 0.0370001, 0.0486036, 0.0704587, 0.113123, 0.172243, 0.271671, 0.443009, 0.732501, 1.21324", \
            "0.0237307, 0.0369083, 0.0486394, 0.0705168, 0.113201, 0.17267, 0.273382, 0.442557, 0.730172, 1.21369", \
            "0.0235402, 0.0368121, 0.0486185, 0.0705527, 0.113259, 0.172286, 0.27331, 0.443876, 0.730068, 1.21131", \
            "0.0236199, 0.0367627, 0.0484991, 0.0705014, 0.11328, 0.172245, 0.273371, 0.444884, 0.733471, 1.21617", \
            "0.0236152, 0.0367267, 0.0484565, 0.0703466, 0.113103, 0.172204, 0.272435, 0.445809, 0.737532, 1.21942" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.150496, 0.171531, 0.1869, 0.211113, 0.248958, 0.290899, 0.351866, 0.448449, 0.606927, 0.87085", \
            "0.18574, 0.206689, 0.222094, 0.246306, 0.284186, 0.326141, 0.387135, 0.483644, 0.642271, 0.906244", \
            "0.209031, 0.230018, 0.24534, 0.269544, 0.307431, 0.349398, 0.410373, 0.506996, 0.665318, 0.929167", \
            "0.245324, 0.266312, 0.281639, 0.305825, 0.343717, 0.385699, 0.446686, 0.543326, 0.701671, 0.964948", \
            "0.298275, 0.319225, 0.334551, 0.358703, 0.396612, 0.438622, 0.499702, 0.596217, 0.754656, 1.01785", \
            "0.373314, 0.394412, 0.409787, 0.433993, 0.471951, 0.514003, 0.575099, 0.671734, 0.830251, 1.09458", \
            "0.476904, 0.499156, 0.515093, 0.539766, 0.5781, 0.620326, 0.681547, 0.77825, 0.936703, 1.20054" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0317069, 0.0457088, 0.0569591, 0.0759668, 0.108343, 0.149915, 0.219059, 0.341685, 0.552295, 0.908187", \
            "0.0317241, 0.0456876, 0.0569154, 0.0760084, 0.108479, 0.149655, 0.218648, 0.340623, 0.553249, 0.910884", \
            "0.031825, 0.0458984, 0.0569692, 0.0760234, 0.108495, 0.150128, 0.218288, 0.340866, 0.552032, 0.908232", \
            "0.0320243, 0.0458617, 0.0569611, 0.0761489, 0.10837, 0.150147, 0.21903, 0.340923, 0.550328, 0.909345", \
            "0.0320804, 0.0461511, 0.0573321, 0.076263, 0.108576, 0.150148, 0.219291, 0.340129, 0.552107, 0.908966", \
            "0.0332343, 0.047278, 0.0582028, 0.0769256, 0.108982, 0.150082, 0.218538, 0.341398, 0.556197, 0.907259", \
            "0.0379952, 0.0513425, 0.0619505, 0.0794002, 0.110612, 0.151032, 0.219946, 0.341383, 0.557005, 0.908579" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_edges : start_edge;
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1_7x11) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.206281, 0.218985, 0.229105, 0.245566, 0.271424, 0.312748, 0.361325, 0.435004, 0.555017, 0.754333, 1.0856", \
            "0.243077, 0.254282, 0.264346, 0.280822, 0.306668, 0.347984, 0.396564, 0.470266, 0.590273, 0.789426, 1.12087", \
            "0.276614, 0.286242, 0.293935, 0.306715, 0.332569, 0.373854, 0.422442, 0.496164, 0.61633, 0.814801, 1.14572", \
            "0.331712, 0.341338, 0.349038, 0.361751, 0.382803, 0.418895, 0.464229, 0.536348, 0.656285, 0.854466, 1.1859", \
            "0.415537, 0.425259, 0.432982, 0.445754, 0.46684, 0.502942, 0.548309, 0.620481, 0.740551, 0.938644, 1.27112", \
            "0.534977, 0.544905, 0.55271, 0.565514, 0.586675, 0.622854, 0.668242, 0.740466, 0.860101, 1.05939, 1.39052", \
            "0.69674, 0.706881, 0.714917, 0.728033, 0.749347, 0.785563, 0.83095, 0.90321, 1.02335, 1.22192, 1.55358" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_7x11) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0357833, 0.0440849, 0.0511767, 0.0635939, 0.0853353, 0.127009, 0.183764, 0.281162, 0.449831, 0.736545, 1.21437", \
            "0.0356542, 0.0441796, 0.0513151, 0.0635474, 0.0854782, 0.127025, 0.183913, 0.281454, 0.449978, 0.737031, 1.21619", \
            "0.0357207, 0.044303, 0.05154, 0.0639267, 0.0854269, 0.126948, 0.183467, 0.280342, 0.450201, 0.735432, 1.21711", \
            "0.0359202, 0.0442924, 0.0516194, 0.0639555, 0.0854726, 0.127091, 0.184378, 0.282018, 0.448867, 0.737215, 1.21716", \
            "0.0361135, 0.0446094, 0.0517196, 0.0641243, 0.0857633, 0.127075, 0.184485, 0.28207, 0.449343, 0.737986, 1.21395", \
            "0.0363343, 0.0448653, 0.051918, 0.0640844, 0.085975, 0.127235, 0.18396, 0.280491, 0.449895, 0.73915, 1.21827", \
            "0.0371426, 0.045337, 0.05251, 0.0643841, 0.0860964, 0.127375, 0.184391, 0.282769, 0.454939, 0.737846, 1.21693" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00276947;
      rise_capacitance : 0.00280778;
      fall_capacitance : 0.00273116;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      driver_waveform_rise : "rageta_driver_rise";
      driver_waveform_fall : "rageta_driver_fall";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.147638, 0.297638, 0.453498, 0.623029");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.129511, 0.250214, 0.343182, 0.428729");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.00121667;
      rise_capacitance : 0.00117867;
      fall_capacitance : 0.00125468;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      driver_waveform_rise : "rageta_driver_rise";
      driver_waveform_fall : "rageta_driver_fall";
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0456925, -0.00586732, 0.0238198, 0.0580372", \
            "-0.151552, -0.131258, -0.102743, -0.0685253", \
            "-0.211318, -0.219149, -0.193368, -0.159541", \
            "-0.264833, -0.305086, -0.286727, -0.255635" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0224125, 0.0696366, 0.131834, 0.200269", \
            "-0.161475, -0.0827071, -0.0232439, 0.0459721", \
            "-0.248194, -0.201457, -0.150588, -0.0852779", \
            "-0.332178, -0.326457, -0.28965, -0.232544" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.117456, 0.0522891, 0.0139101, -0.0267927", \
            "0.279175, 0.197211, 0.15141, 0.107192", \
            "0.404956, 0.310492, 0.256879, 0.207582", \
            "0.53894, 0.432367, 0.371332, 0.316957" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.117268, -0.000123225, -0.0753862, -0.15397", \
            "0.294611, 0.178783, 0.100786, 0.0186862", \
            "0.441487, 0.328002, 0.251958, 0.169858", \
            "0.608283, 0.490892, 0.419145, 0.340171" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0038313;
      rise_capacitance : 0.00393959;
      fall_capacitance : 0.00372302;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      driver_waveform_rise : "rageta_driver_rise";
      driver_waveform_fall : "rageta_driver_fall";
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.125963, 0.0609485, 0.0227974, -0.0179164", \
            "0.279869, 0.203527, 0.161079, 0.118802", \
            "0.415025, 0.328527, 0.28061, 0.234427", \
            "0.582213, 0.48673, 0.432172, 0.381693" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.103479, -0.0491641, -0.0154726, 0.0217506", \
            "-0.250745, -0.187445, -0.151801, -0.113796", \
            "-0.374573, -0.305805, -0.267426, -0.227859", \
            "-0.522229, -0.452289, -0.412738, -0.371999" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.111145, 0.293957, 0.443176, 0.609582");
        }
      }
    }
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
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
}
