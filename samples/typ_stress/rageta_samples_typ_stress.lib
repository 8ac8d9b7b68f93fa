/* rageta typ_stress: tables, capacitances and netlists from ngspice runs on the kit's cell netlists at typ.
   Aged under mission profile stress: 10 years, active 398 K, standby 398 K, standby to active 9.
   Stress assumption: 50 mV after 10 years of DC stress at 398 K is a test assumption with no kit data behind it.
   Duty propagation is not built yet, so every input of every cell is at p1 = 0.5.
   PMOS shifts:
     sg13g2_dfrbp_1 XP11 gate clkpos duty 0.5 shift 44.337 mV
     sg13g2_dfrbp_1 XP12 gate net5 duty 0.75 shift 47.437 mV
     sg13g2_dfrbp_1 XP13 gate RESET_B duty 0.5 shift 44.337 mV
     sg13g2_dfrbp_1 XP14 gate net5 duty 0.75 shift 48.150 mV
     sg13g2_dfrbp_1 XP4 gate clkpos duty 0.5 shift 44.337 mV
     sg13g2_dfrbp_1 XP0 gate RESET_B duty 0.5 shift 44.337 mV
     sg13g2_dfrbp_1 XP1 gate D duty 0.5 shift 44.337 mV
     sg13g2_dfrbp_1 XP5 gate net4 duty 0.75 shift 47.437 mV
     sg13g2_dfrbp_1 XP6 gate clkneg duty 0.5 shift 44.337 mV
     sg13g2_dfrbp_1 XP7 gate RESET_B duty 0.5 shift 44.337 mV
     sg13g2_dfrbp_1 XP2 gate CLK duty 0.5 shift 45.004 mV
     sg13g2_dfrbp_1 XP3 gate clkneg duty 0.5 shift 45.004 mV
     sg13g2_dfrbp_1 XP8 gate net6 duty 0.25 shift 40.057 mV
     sg13g2_dfrbp_1 XP9 gate clkneg duty 0.5 shift 44.962 mV
     sg13g2_dfrbp_1 XP16 gate net1 duty 0.25 shift 40.094 mV
     sg13g2_dfrbp_1 XP10 gate net2 duty 0.25 shift 39.499 mV
     sg13g2_dfrbp_1 XP15 gate net5 duty 0.75 shift 48.150 mV
     sg13g2_dfrbp_2 XP11 gate clkpos duty 0.5 shift 44.337 mV
     sg13g2_dfrbp_2 XP12 gate net5 duty 0.75 shift 47.437 mV
     sg13g2_dfrbp_2 XP13 gate RESET_B duty 0.5 shift 44.337 mV
     sg13g2_dfrbp_2 XP14 gate net5 duty 0.75 shift 48.150 mV
     sg13g2_dfrbp_2 XP4 gate clkpos duty 0.5 shift 44.337 mV
     sg13g2_dfrbp_2 XP0 gate RESET_B duty 0.5 shift 44.337 mV
     sg13g2_dfrbp_2 XP1 gate D duty 0.5 shift 44.337 mV
     sg13g2_dfrbp_2 XP5 gate net4 duty 0.75 shift 47.437 mV
     sg13g2_dfrbp_2 XP6 gate clkneg duty 0.5 shift 44.337 mV
     sg13g2_dfrbp_2 XP7 gate RESET_B duty 0.5 shift 44.337 mV
     sg13g2_dfrbp_2 XP2 gate CLK duty 0.5 shift 45.004 mV
     sg13g2_dfrbp_2 XP3 gate clkneg duty 0.5 shift 45.004 mV
     sg13g2_dfrbp_2 XP8 gate net6 duty 0.25 shift 40.057 mV
     sg13g2_dfrbp_2 XP9 gate clkneg duty 0.5 shift 44.962 mV
     sg13g2_dfrbp_2 XP16 gate net1 duty 0.25 shift 40.094 mV
     sg13g2_dfrbp_2 XP10 gate net2 duty 0.25 shift 39.499 mV
     sg13g2_dfrbp_2 XP15 gate net5 duty 0.75 shift 48.106 mV
*/
library (rageta_samples_typ_stress) {
  comment : "rageta rageta_samples_typ_stress, characterised with ngspice on the kit's cell netlists";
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
            "0.19946, 0.219154, 0.236617, 0.270863, 0.318166, 0.395887, 0.525752, 0.742052, 1.1026", \
            "0.234857, 0.254582, 0.272013, 0.306295, 0.35351, 0.431295, 0.561155, 0.777538, 1.1379", \
            "0.258027, 0.277769, 0.295213, 0.32946, 0.376756, 0.454382, 0.584336, 0.800659, 1.16107", \
            "0.293755, 0.313447, 0.330907, 0.365172, 0.412429, 0.490178, 0.619957, 0.836426, 1.19659", \
            "0.34418, 0.363907, 0.381366, 0.415615, 0.462883, 0.540601, 0.67047, 0.886763, 1.24708", \
            "0.411291, 0.431036, 0.448462, 0.48273, 0.52991, 0.607619, 0.737548, 0.954613, 1.31472", \
            "0.495636, 0.515455, 0.532865, 0.567082, 0.61434, 0.69207, 0.821911, 1.03867, 1.39932" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0196648, 0.0398988, 0.0629743, 0.110893, 0.177808, 0.28898, 0.475704, 0.786277, 1.3053", \
            "0.019768, 0.0399485, 0.0630197, 0.110833, 0.177937, 0.28916, 0.475707, 0.786808, 1.3054", \
            "0.0197274, 0.039996, 0.0629363, 0.110839, 0.178046, 0.288914, 0.475863, 0.786981, 1.30552", \
            "0.0197197, 0.0399308, 0.0631272, 0.111256, 0.178563, 0.2892, 0.47552, 0.787098, 1.30562", \
            "0.019707, 0.0400588, 0.0629416, 0.11084, 0.178159, 0.289973, 0.476637, 0.786381, 1.30466", \
            "0.0197605, 0.0400449, 0.0631513, 0.110888, 0.177867, 0.28905, 0.477163, 0.788564, 1.30683", \
            "0.0204079, 0.0403587, 0.0633107, 0.110845, 0.178205, 0.289035, 0.482131, 0.787433, 1.30724" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17628, 0.192719, 0.206156, 0.231486, 0.266028, 0.322741, 0.41749, 0.575367, 0.838156", \
            "0.211016, 0.227439, 0.240878, 0.266208, 0.3007, 0.357399, 0.452235, 0.610104, 0.872918", \
            "0.233692, 0.250098, 0.263541, 0.288877, 0.323405, 0.380187, 0.474814, 0.632562, 0.895677", \
            "0.268162, 0.284562, 0.298005, 0.323336, 0.357876, 0.414559, 0.509491, 0.66706, 0.930048", \
            "0.314847, 0.331284, 0.344723, 0.370054, 0.404585, 0.461298, 0.556321, 0.713949, 0.977037", \
            "0.372211, 0.388605, 0.402047, 0.427338, 0.46192, 0.518599, 0.613648, 0.771102, 1.03456", \
            "0.43739, 0.453789, 0.467215, 0.492548, 0.527079, 0.583747, 0.678731, 0.836303, 1.09945" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0154674, 0.0305224, 0.0459866, 0.0782517, 0.124292, 0.200678, 0.328868, 0.542861, 0.89897", \
            "0.015507, 0.030488, 0.0460507, 0.0783476, 0.124252, 0.200436, 0.329061, 0.542776, 0.899401", \
            "0.0154497, 0.0305038, 0.0459806, 0.0782315, 0.124253, 0.200529, 0.328745, 0.542687, 0.899978", \
            "0.0154708, 0.0304733, 0.0459567, 0.0783522, 0.124051, 0.201245, 0.329213, 0.542761, 0.89859", \
            "0.0155245, 0.0304334, 0.045983, 0.0786292, 0.125023, 0.201939, 0.330622, 0.542655, 0.899715", \
            "0.0154674, 0.0303721, 0.0459441, 0.0782594, 0.124783, 0.203142, 0.329288, 0.545761, 0.899236", \
            "0.0155219, 0.0303997, 0.0460295, 0.078645, 0.125026, 0.200999, 0.328926, 0.550109, 0.900116" \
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
            "0.25563, 0.286615, 0.312134, 0.346724, 0.40345, 0.498272, 0.656114, 0.918997", \
            "0.296742, 0.326611, 0.351958, 0.386594, 0.443443, 0.538344, 0.696326, 0.959497", \
            "0.333879, 0.363757, 0.389116, 0.423755, 0.480547, 0.575398, 0.733433, 0.996692", \
            "0.396467, 0.426355, 0.451723, 0.486404, 0.543191, 0.63823, 0.796161, 1.0592", \
            "0.495146, 0.525032, 0.55041, 0.585059, 0.641956, 0.737098, 0.894833, 1.15822", \
            "0.642976, 0.672907, 0.698367, 0.733019, 0.789959, 0.88503, 1.04316, 1.30649", \
            "0.855276, 0.885321, 0.910773, 0.945447, 1.00242, 1.09742, 1.25586, 1.5192" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0181195, 0.0474346, 0.0790723, 0.124811, 0.200815, 0.328979, 0.543022, 0.899532", \
            "0.0180604, 0.0476011, 0.0791425, 0.124807, 0.201099, 0.329164, 0.543164, 0.89965", \
            "0.0181022, 0.0473553, 0.079405, 0.125125, 0.20095, 0.32937, 0.543137, 0.899736", \
            "0.0180766, 0.0476654, 0.0790862, 0.125056, 0.201624, 0.32927, 0.543235, 0.900178", \
            "0.0181219, 0.0473956, 0.0793763, 0.125465, 0.201678, 0.330175, 0.543865, 0.899801", \
            "0.0181622, 0.0474145, 0.0794901, 0.124782, 0.202774, 0.332285, 0.545821, 0.899306", \
            "0.0183009, 0.0475912, 0.0794383, 0.124669, 0.2018, 0.332853, 0.546569, 0.906463" \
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
            "0.137472, 0.15304, 0.165875, 0.187767, 0.226229, 0.275327, 0.354794, 0.487236, 0.707713, 1.07485", \
            "0.172207, 0.187773, 0.200597, 0.222484, 0.260931, 0.309976, 0.389431, 0.521959, 0.742254, 1.10947", \
            "0.194907, 0.210445, 0.223268, 0.245157, 0.283601, 0.332617, 0.412123, 0.544485, 0.764962, 1.1321", \
            "0.229338, 0.244894, 0.257729, 0.279615, 0.318053, 0.367088, 0.446501, 0.579007, 0.799624, 1.16651", \
            "0.27601, 0.291597, 0.304438, 0.326328, 0.364773, 0.413781, 0.493474, 0.626035, 0.846242, 1.2133", \
            "0.333417, 0.34891, 0.36174, 0.383613, 0.422071, 0.471142, 0.550532, 0.683373, 0.903837, 1.27141", \
            "0.398661, 0.414166, 0.426926, 0.448707, 0.487081, 0.536151, 0.615718, 0.74846, 0.968596, 1.33613" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257792, 0.0395764, 0.0518324, 0.0752436, 0.120444, 0.185377, 0.296025, 0.485185, 0.801242, 1.32806", \
            "0.0257874, 0.0395576, 0.0517585, 0.0752568, 0.12068, 0.185437, 0.296301, 0.484972, 0.801447, 1.328", \
            "0.0258422, 0.0395533, 0.0517533, 0.0752193, 0.120559, 0.18575, 0.296019, 0.485286, 0.801239, 1.3287", \
            "0.0257779, 0.0395849, 0.0517812, 0.0751617, 0.120573, 0.185811, 0.296632, 0.485051, 0.80123, 1.32857", \
            "0.0257783, 0.0395884, 0.0518159, 0.0752665, 0.120517, 0.185756, 0.296359, 0.485174, 0.801841, 1.32783", \
            "0.0257648, 0.0395291, 0.0518212, 0.0752853, 0.120734, 0.185936, 0.296651, 0.485398, 0.803298, 1.3303", \
            "0.0256222, 0.0393594, 0.0515996, 0.0750514, 0.120442, 0.186902, 0.298438, 0.489404, 0.802425, 1.3328" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15069, 0.169682, 0.184403, 0.207595, 0.243094, 0.283061, 0.342727, 0.438585, 0.596722, 0.859834", \
            "0.186112, 0.205049, 0.219781, 0.242975, 0.27851, 0.318491, 0.378176, 0.474063, 0.632078, 0.89521", \
            "0.209276, 0.228214, 0.242926, 0.266127, 0.301662, 0.341664, 0.401399, 0.497166, 0.655299, 0.918647", \
            "0.245001, 0.263899, 0.278579, 0.301779, 0.337345, 0.377376, 0.4371, 0.532978, 0.691148, 0.954135", \
            "0.295376, 0.314285, 0.328951, 0.352152, 0.387747, 0.42782, 0.487594, 0.583531, 0.741762, 1.00511", \
            "0.361833, 0.381064, 0.395826, 0.419116, 0.454812, 0.494926, 0.554743, 0.650713, 0.808763, 1.07233", \
            "0.443485, 0.464083, 0.479489, 0.503371, 0.539486, 0.579784, 0.639725, 0.735748, 0.893862, 1.1571" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0333713, 0.0468175, 0.0572421, 0.0745069, 0.103363, 0.143015, 0.212373, 0.335795, 0.547262, 0.902517", \
            "0.0335139, 0.0470103, 0.0573581, 0.0745569, 0.103297, 0.143305, 0.212713, 0.335983, 0.54749, 0.902986", \
            "0.0335199, 0.0470431, 0.0574227, 0.0746488, 0.103641, 0.14336, 0.212711, 0.335717, 0.547132, 0.902386", \
            "0.0335457, 0.0471167, 0.0575413, 0.0747364, 0.103614, 0.14314, 0.213324, 0.336494, 0.547547, 0.903035", \
            "0.0339692, 0.04739, 0.0577654, 0.0749236, 0.104051, 0.143358, 0.21299, 0.335827, 0.548571, 0.903146", \
            "0.0358435, 0.0487307, 0.0588487, 0.075582, 0.104425, 0.143611, 0.212885, 0.336211, 0.549207, 0.90308", \
            "0.0407034, 0.0529698, 0.0624551, 0.0782519, 0.105555, 0.144591, 0.214042, 0.336582, 0.551534, 0.904544" \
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
            "0.210248, 0.227517, 0.243143, 0.268494, 0.310299, 0.361165, 0.441459, 0.574232, 0.794851, 1.16204", \
            "0.258432, 0.273666, 0.286102, 0.307674, 0.34946, 0.400307, 0.480588, 0.613359, 0.834004, 1.20136", \
            "0.295585, 0.310808, 0.323241, 0.344469, 0.382183, 0.431224, 0.510721, 0.643412, 0.863896, 1.23121", \
            "0.358075, 0.373358, 0.385801, 0.407041, 0.444739, 0.493759, 0.573516, 0.706129, 0.926697, 1.29399", \
            "0.456577, 0.47194, 0.484421, 0.505675, 0.543392, 0.592444, 0.672175, 0.804988, 1.02576, 1.39301", \
            "0.603899, 0.619533, 0.632169, 0.653514, 0.691277, 0.740291, 0.820216, 0.953037, 1.17357, 1.54102", \
            "0.815066, 0.831373, 0.844264, 0.865791, 0.903663, 0.952724, 1.03235, 1.1654, 1.38605, 1.75407" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0366072, 0.0515387, 0.0640143, 0.0867494, 0.129849, 0.192409, 0.300912, 0.488284, 0.804162, 1.33129", \
            "0.0367873, 0.0515168, 0.0639646, 0.0867374, 0.130134, 0.192639, 0.301047, 0.4885, 0.804123, 1.33121", \
            "0.0368907, 0.0516334, 0.0641537, 0.0866569, 0.129848, 0.192401, 0.30112, 0.488763, 0.804462, 1.33063", \
            "0.036703, 0.0519594, 0.0643795, 0.086707, 0.130591, 0.193173, 0.300852, 0.488347, 0.804448, 1.33107", \
            "0.0371624, 0.0519268, 0.0642361, 0.0867938, 0.129967, 0.192765, 0.302297, 0.489003, 0.803936, 1.33177", \
            "0.0374247, 0.0523096, 0.0646654, 0.0870368, 0.130095, 0.193377, 0.303665, 0.488706, 0.805283, 1.33237", \
            "0.0386068, 0.0532407, 0.0652239, 0.0875687, 0.130408, 0.193483, 0.303517, 0.49066, 0.80817, 1.33215" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00273683;
      rise_capacitance : 0.00278628;
      fall_capacitance : 0.00268738;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      driver_waveform_rise : "rageta_driver_rise";
      driver_waveform_fall : "rageta_driver_fall";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.122003, 0.285675, 0.417706, 0.535284");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.140839, 0.295917, 0.439276, 0.601776");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0012025;
      rise_capacitance : 0.00117178;
      fall_capacitance : 0.00123322;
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
            "-0.0484269, -0.0148517, 0.0001543, 0.00690135", \
            "-0.157802, -0.138289, -0.123674, -0.117317", \
            "-0.209364, -0.217977, -0.205705, -0.199349", \
            "-0.240224, -0.286727, -0.279143, -0.274349" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0247563, 0.0637772, 0.114809, 0.159253", \
            "-0.181397, -0.110832, -0.0629252, -0.0180904", \
            "-0.288819, -0.25966, -0.221128, -0.1802", \
            "-0.40835, -0.429192, -0.406675, -0.375903" \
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
            "0.124588, 0.0628359, 0.0386821, 0.0251604", \
            "0.285135, 0.205805, 0.17462, 0.157192", \
            "0.406229, 0.312836, 0.272276, 0.249379", \
            "0.524979, 0.417914, 0.36876, 0.339223" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.128987, 0.0139393, -0.0499956, -0.104716", \
            "0.33133, 0.217846, 0.150786, 0.0929404", \
            "0.511408, 0.401049, 0.335942, 0.278097", \
            "0.727815, 0.613549, 0.553911, 0.49919" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00380771;
      rise_capacitance : 0.00391803;
      fall_capacitance : 0.00369739;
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
            "0.133095, 0.0712567, 0.0477974, 0.0344274", \
            "0.28622, 0.212663, 0.184907, 0.169584", \
            "0.413564, 0.328679, 0.294672, 0.275052", \
            "0.558486, 0.463054, 0.422016, 0.396927" \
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
            "-0.104651, -0.0569766, -0.0377383, -0.0282494", \
            "-0.250354, -0.192914, -0.172504, -0.162234", \
            "-0.364807, -0.300727, -0.277191, -0.265359", \
            "-0.488635, -0.42143, -0.395941, -0.382546" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.106378, 0.340753, 0.540753, 0.77591");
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
            "0.242263, 0.26608, 0.284313, 0.319391, 0.366624, 0.444223, 0.574223, 0.790768, 1.1519", \
            "0.277765, 0.301585, 0.319846, 0.354812, 0.402009, 0.479716, 0.609735, 0.826253, 1.1864", \
            "0.300915, 0.324757, 0.343016, 0.378067, 0.425295, 0.502899, 0.6327, 0.849401, 1.21052", \
            "0.336491, 0.360334, 0.378563, 0.413632, 0.460801, 0.538408, 0.668336, 0.884618, 1.24498", \
            "0.386601, 0.410453, 0.428674, 0.463729, 0.510959, 0.588532, 0.718594, 0.935208, 1.29532", \
            "0.453228, 0.477098, 0.495326, 0.530299, 0.577615, 0.655198, 0.785089, 1.00224, 1.36204", \
            "0.538189, 0.56215, 0.580401, 0.615402, 0.66262, 0.740224, 0.870032, 1.08681, 1.4471" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0208525, 0.040943, 0.0634864, 0.110986, 0.178224, 0.289737, 0.475667, 0.788494, 1.30801", \
            "0.0208383, 0.0409177, 0.0632909, 0.111378, 0.17782, 0.289756, 0.475912, 0.788401, 1.30806", \
            "0.0208512, 0.0409635, 0.0634449, 0.111529, 0.178203, 0.289368, 0.476355, 0.78819, 1.30695", \
            "0.0208693, 0.0407489, 0.0636153, 0.11153, 0.178167, 0.289493, 0.475864, 0.786924, 1.30698", \
            "0.0208683, 0.0407132, 0.0636657, 0.111695, 0.178203, 0.289004, 0.476362, 0.787904, 1.3051", \
            "0.0209541, 0.0410269, 0.0636559, 0.111375, 0.17819, 0.288884, 0.480215, 0.790714, 1.31077", \
            "0.0212207, 0.0411897, 0.0632494, 0.11174, 0.178226, 0.289046, 0.477067, 0.787504, 1.31352" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.205516, 0.226108, 0.240922, 0.26749, 0.302272, 0.359085, 0.454155, 0.612208, 0.875408", \
            "0.240287, 0.260872, 0.275679, 0.302262, 0.337019, 0.393905, 0.488941, 0.647055, 0.910334", \
            "0.263005, 0.283596, 0.298393, 0.325001, 0.359727, 0.416658, 0.511483, 0.669243, 0.933113", \
            "0.297574, 0.318161, 0.332972, 0.359546, 0.394309, 0.451188, 0.546302, 0.703995, 0.966727", \
            "0.344493, 0.365086, 0.379881, 0.406487, 0.441249, 0.498126, 0.593086, 0.750896, 1.01418", \
            "0.402202, 0.422781, 0.437569, 0.464156, 0.498949, 0.555791, 0.650854, 0.808517, 1.07238", \
            "0.467673, 0.488256, 0.503065, 0.529642, 0.564408, 0.621308, 0.716181, 0.873884, 1.13817" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0176324, 0.0332907, 0.0486521, 0.0812285, 0.126815, 0.203095, 0.33176, 0.547057, 0.905218", \
            "0.0176025, 0.0332454, 0.0485595, 0.0807113, 0.126909, 0.203439, 0.330858, 0.547229, 0.90541", \
            "0.0175977, 0.033272, 0.0488111, 0.0810902, 0.126715, 0.202045, 0.330957, 0.547304, 0.905261", \
            "0.0176041, 0.0332721, 0.0487266, 0.0807592, 0.126958, 0.203584, 0.330654, 0.54409, 0.904843", \
            "0.0176193, 0.0332261, 0.0488912, 0.0811448, 0.126853, 0.204333, 0.33063, 0.546931, 0.903947", \
            "0.017676, 0.0333246, 0.0488368, 0.0811248, 0.126853, 0.203997, 0.330636, 0.547527, 0.902397", \
            "0.0175821, 0.0332474, 0.0486069, 0.0812236, 0.126494, 0.204903, 0.3308, 0.549953, 0.901085" \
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
            "0.303129, 0.366858, 0.401714, 0.458581, 0.553339, 0.711703, 0.975227", \
            "0.34245, 0.406166, 0.441006, 0.497871, 0.59262, 0.750464, 1.01435", \
            "0.372192, 0.435878, 0.470744, 0.527564, 0.622508, 0.780538, 1.04432", \
            "0.426567, 0.488725, 0.5236, 0.580596, 0.675865, 0.833598, 1.09694", \
            "0.525415, 0.587601, 0.622511, 0.679605, 0.774636, 0.932612, 1.19725", \
            "0.673772, 0.735986, 0.770962, 0.828017, 0.923472, 1.08136, 1.34483", \
            "0.887327, 0.949647, 0.98456, 1.04178, 1.13727, 1.29557, 1.55913" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0207506, 0.0822291, 0.127018, 0.203429, 0.332136, 0.546883, 0.905422", \
            "0.020735, 0.0819626, 0.127113, 0.203489, 0.332401, 0.546718, 0.905606", \
            "0.0205787, 0.0823094, 0.126767, 0.203729, 0.332631, 0.546736, 0.905613", \
            "0.0207135, 0.0823467, 0.127116, 0.203175, 0.330605, 0.545015, 0.905159", \
            "0.0207412, 0.082191, 0.127163, 0.203894, 0.331147, 0.546019, 0.901086", \
            "0.0207782, 0.0821586, 0.127104, 0.203407, 0.334334, 0.547204, 0.902216", \
            "0.0208154, 0.0821834, 0.127039, 0.204178, 0.334209, 0.549029, 0.90734" \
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
            "0.139256, 0.157668, 0.171585, 0.19492, 0.235217, 0.285368, 0.365238, 0.497849, 0.718758, 1.08622", \
            "0.174043, 0.192445, 0.20634, 0.229672, 0.269977, 0.320102, 0.3999, 0.532447, 0.753561, 1.12036", \
            "0.196781, 0.215181, 0.229059, 0.25239, 0.292681, 0.342822, 0.422579, 0.555063, 0.77604, 1.14396", \
            "0.231308, 0.249761, 0.263668, 0.286979, 0.32725, 0.377388, 0.457156, 0.589734, 0.810601, 1.17725", \
            "0.278204, 0.296659, 0.310554, 0.333867, 0.374156, 0.424292, 0.504152, 0.637266, 0.85721, 1.22435", \
            "0.335965, 0.354308, 0.368219, 0.391526, 0.431833, 0.481976, 0.561831, 0.694927, 0.915091, 1.28386", \
            "0.401571, 0.41992, 0.433771, 0.457013, 0.497259, 0.547377, 0.627225, 0.760309, 0.980584, 1.34934" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0243273, 0.0385103, 0.0514172, 0.0756779, 0.122841, 0.188335, 0.29818, 0.487116, 0.803014, 1.33199", \
            "0.0241705, 0.0385952, 0.0513033, 0.0757105, 0.122961, 0.188405, 0.298389, 0.48727, 0.802373, 1.3318", \
            "0.0241816, 0.0386131, 0.0513873, 0.0756806, 0.12294, 0.187865, 0.298456, 0.487292, 0.80384, 1.33113", \
            "0.0243616, 0.038629, 0.0513959, 0.0757164, 0.122866, 0.188353, 0.298037, 0.485866, 0.80226, 1.33107", \
            "0.0242868, 0.0386128, 0.0514084, 0.0757299, 0.122836, 0.188451, 0.298164, 0.487466, 0.802672, 1.32856", \
            "0.0242569, 0.0384693, 0.0513377, 0.0757336, 0.122952, 0.188785, 0.298187, 0.490025, 0.804686, 1.33243", \
            "0.0240898, 0.0385108, 0.0513459, 0.0756451, 0.122846, 0.188765, 0.299365, 0.488967, 0.805048, 1.33328" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.157772, 0.1802, 0.196317, 0.221438, 0.260052, 0.302503, 0.363869, 0.460614, 0.619048, 0.883196", \
            "0.193224, 0.215644, 0.23177, 0.25689, 0.295538, 0.338, 0.39939, 0.496174, 0.654683, 0.918273", \
            "0.21642, 0.238836, 0.254932, 0.280037, 0.318697, 0.361176, 0.422596, 0.519347, 0.677745, 0.941989", \
            "0.252059, 0.274453, 0.290515, 0.315619, 0.35429, 0.396787, 0.458198, 0.555002, 0.713456, 0.976745", \
            "0.302187, 0.324583, 0.340611, 0.365702, 0.404396, 0.446923, 0.508348, 0.605182, 0.763545, 1.02772", \
            "0.368497, 0.390975, 0.407097, 0.432221, 0.47095, 0.513523, 0.574956, 0.671866, 0.830261, 1.09451", \
            "0.4505, 0.474343, 0.490926, 0.516479, 0.555534, 0.598243, 0.659816, 0.756626, 0.915253, 1.17891" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0336885, 0.0481017, 0.0595494, 0.0785985, 0.110775, 0.152052, 0.220338, 0.34244, 0.554072, 0.911148", \
            "0.034031, 0.0481992, 0.0595645, 0.0787442, 0.110796, 0.152338, 0.220401, 0.34312, 0.552935, 0.907859", \
            "0.0341037, 0.0482196, 0.0598419, 0.0787364, 0.110884, 0.151866, 0.219898, 0.342483, 0.554037, 0.911677", \
            "0.0339343, 0.0482544, 0.0597214, 0.0789072, 0.110878, 0.15223, 0.221014, 0.3436, 0.551022, 0.910049", \
            "0.0342825, 0.0485552, 0.0599477, 0.0790576, 0.111026, 0.151973, 0.220464, 0.34132, 0.555005, 0.912131", \
            "0.0355217, 0.0493255, 0.0605869, 0.0796176, 0.1113, 0.152814, 0.22073, 0.342485, 0.552421, 0.907574", \
            "0.0397049, 0.0529832, 0.0638998, 0.0816583, 0.112741, 0.153293, 0.220824, 0.343374, 0.557947, 0.908406" \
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
            "0.217305, 0.230764, 0.241369, 0.258706, 0.286122, 0.330761, 0.383855, 0.465174, 0.59857, 0.819687, 1.18738", \
            "0.261183, 0.271507, 0.280652, 0.297978, 0.325375, 0.370002, 0.423105, 0.504546, 0.637824, 0.858929, 1.22668", \
            "0.298465, 0.30869, 0.316798, 0.330347, 0.355215, 0.399823, 0.452884, 0.534199, 0.667511, 0.888679, 1.25564", \
            "0.36112, 0.371317, 0.379422, 0.392974, 0.415666, 0.455192, 0.505236, 0.585301, 0.717976, 0.938836, 1.30604", \
            "0.459724, 0.470023, 0.478152, 0.491747, 0.514461, 0.553975, 0.60409, 0.684156, 0.817445, 1.03775, 1.40519", \
            "0.60751, 0.617991, 0.626232, 0.639934, 0.66269, 0.702282, 0.752355, 0.832423, 0.965558, 1.18635, 1.5544", \
            "0.8198, 0.83067, 0.83904, 0.85291, 0.8759, 0.91558, 0.965645, 1.04571, 1.17898, 1.3997, 1.76854" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1_7x11) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.036516, 0.0453112, 0.0527255, 0.0660819, 0.0901651, 0.136179, 0.199649, 0.306797, 0.49276, 0.807651, 1.33676", \
            "0.036653, 0.0453636, 0.0526687, 0.0661953, 0.0900906, 0.136175, 0.199711, 0.306432, 0.492502, 0.807, 1.33693", \
            "0.036881, 0.0456268, 0.0527459, 0.0663582, 0.0900969, 0.136415, 0.199768, 0.307503, 0.49257, 0.808178, 1.33663", \
            "0.0369313, 0.0453303, 0.0531376, 0.0662375, 0.0904188, 0.136342, 0.199984, 0.306406, 0.491738, 0.809187, 1.33547", \
            "0.0368568, 0.0454592, 0.0529755, 0.066591, 0.090455, 0.136336, 0.199955, 0.307407, 0.494012, 0.80737, 1.33604", \
            "0.0373736, 0.0463866, 0.0538532, 0.0670905, 0.0904371, 0.136431, 0.199486, 0.308655, 0.493486, 0.808072, 1.33616", \
            "0.0383142, 0.0469173, 0.0546801, 0.0672139, 0.0911101, 0.136695, 0.199578, 0.308632, 0.492294, 0.815635, 1.33723" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00273646;
      rise_capacitance : 0.00278592;
      fall_capacitance : 0.002687;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      driver_waveform_rise : "rageta_driver_rise";
      driver_waveform_fall : "rageta_driver_fall";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.156623, 0.292169, 0.428107, 0.556232");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.137323, 0.296307, 0.440057, 0.602557");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.00120257;
      rise_capacitance : 0.00117193;
      fall_capacitance : 0.00123322;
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
            "-0.0480363, -0.0136798, 0.00155423, 0.00803725", \
            "-0.15663, -0.136727, -0.122274, -0.115791", \
            "-0.208193, -0.216024, -0.203915, -0.197822", \
            "-0.239443, -0.283602, -0.277352, -0.272432" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0271, 0.062996, 0.114256, 0.158863", \
            "-0.188428, -0.112785, -0.0634782, -0.018481", \
            "-0.3021, -0.262004, -0.221681, -0.1802", \
            "-0.4271, -0.432707, -0.406838, -0.37434" \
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
            "0.120972, 0.0620547, 0.0389101, 0.0263323", \
            "0.281128, 0.204633, 0.174848, 0.157973", \
            "0.400659, 0.310883, 0.272504, 0.250551", \
            "0.517456, 0.41557, 0.368988, 0.340395" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.129377, 0.0139393, -0.0496049, -0.104361", \
            "0.33094, 0.218627, 0.151176, 0.0932956", \
            "0.511799, 0.401439, 0.336723, 0.278843", \
            "0.728205, 0.614721, 0.554692, 0.499936" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00380768;
      rise_capacitance : 0.00391796;
      fall_capacitance : 0.0036974;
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
            "0.129478, 0.0707141, 0.048188, 0.0352086", \
            "0.282213, 0.21173, 0.185297, 0.170755", \
            "0.409557, 0.327355, 0.294672, 0.276224", \
            "0.554088, 0.46212, 0.421626, 0.397709" \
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
            "-0.105823, -0.0581484, -0.0393008, -0.0298119", \
            "-0.251917, -0.194477, -0.174066, -0.164187", \
            "-0.367542, -0.30268, -0.279145, -0.267703", \
            "-0.49176, -0.424555, -0.398676, -0.385281" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.117004, 0.342785, 0.544348, 0.78341");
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
