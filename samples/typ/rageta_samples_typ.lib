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
    index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  lu_table_template (TIMING_DELAY_7x7ds1_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  lu_table_template (TIMING_DELAY_7x7ds1_7x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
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
            "-0.0456925, -0.00584877, 0.0238387, 0.0582137", \
            "-0.151552, -0.131239, -0.102724, -0.0683488", \
            "-0.211318, -0.21913, -0.193349, -0.159755", \
            "-0.264052, -0.305068, -0.286708, -0.255458" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0224125, 0.069775, 0.131884, 0.200244", \
            "-0.161475, -0.0829594, -0.0231937, 0.0455563", \
            "-0.248194, -0.201709, -0.150537, -0.0853031", \
            "-0.332569, -0.326709, -0.2896, -0.232569" \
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
            "0.117456, 0.0522215, 0.0139403, -0.0266847", \
            "0.279175, 0.197143, 0.15144, 0.106909", \
            "0.404956, 0.310425, 0.256909, 0.20769", \
            "0.53894, 0.43269, 0.371362, 0.317065" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.117268, -0.000310375, -0.0753104, -0.154217", \
            "0.294612, 0.178987, 0.100862, 0.0188303", \
            "0.441487, 0.327815, 0.251643, 0.170002", \
            "0.608283, 0.490705, 0.41883, 0.339924" \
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
            "0.125963, 0.061119, 0.0228378, -0.0177872", \
            "0.279869, 0.203307, 0.161119, 0.118932", \
            "0.415025, 0.328697, 0.28065, 0.234166", \
            "0.582213, 0.48651, 0.432213, 0.381822" \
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
            "-0.103479, -0.0491824, -0.0155886, 0.0219114", \
            "-0.250745, -0.187464, -0.151917, -0.113635", \
            "-0.374573, -0.305432, -0.267151, -0.227698", \
            "-0.522229, -0.452307, -0.412464, -0.372229" \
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
