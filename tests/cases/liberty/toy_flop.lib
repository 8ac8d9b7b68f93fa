/* Hand-written flip-flop library for the cell writer tests, not taken from any kit.
   Every table value is 7.77, so a number the writer left behind shows. */
library (toy_flop) {
  comment : "toy flip-flop";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 1.5;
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
  operating_conditions (toy_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : toy_typ;
  lu_table_template (SETUP_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.4, 1.5");
    index_2 ("0.02, 0.4, 1.5");
  }
  lu_table_template (DELAY_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4, 1.5");
    index_2 ("0.002, 0.1");
  }
  lu_table_template (PULSE_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.4, 1.5");
  }
  power_lut_template (ENERGY_3x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4, 1.5");
    index_2 ("0.002, 0.1");
  }
  cell (toy_dfrbp) {
    area : 40;
    cell_footprint : "dfrbp";
    cell_leakage_power : 7.77;
    leakage_power () {
      value : 7.77;
      when : "!CLK&!D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (DELAY_3x2) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.002, 0.1");
          values ("7.77, 7.77", "7.77, 7.77", "7.77, 7.77");
        }
        rise_transition (DELAY_3x2) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.002, 0.1");
          values ("7.77, 7.77", "7.77, 7.77", "7.77, 7.77");
        }
        cell_fall (DELAY_3x2) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.002, 0.1");
          values ("7.77, 7.77", "7.77, 7.77", "7.77, 7.77");
        }
        fall_transition (DELAY_3x2) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.002, 0.1");
          values ("7.77, 7.77", "7.77, 7.77", "7.77, 7.77");
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_edges : start_edge;
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (DELAY_3x2) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.002, 0.1");
          values ("7.77, 7.77", "7.77, 7.77", "7.77, 7.77");
        }
        fall_transition (DELAY_3x2) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.002, 0.1");
          values ("7.77, 7.77", "7.77, 7.77", "7.77, 7.77");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (ENERGY_3x2) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.002, 0.1");
          values ("7.77, 7.77", "7.77, 7.77", "7.77, 7.77");
        }
        fall_power (ENERGY_3x2) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.002, 0.1");
          values ("7.77, 7.77", "7.77, 7.77", "7.77, 7.77");
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (DELAY_3x2) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.002, 0.1");
          values ("7.77, 7.77", "7.77, 7.77", "7.77, 7.77");
        }
        rise_transition (DELAY_3x2) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.002, 0.1");
          values ("7.77, 7.77", "7.77, 7.77", "7.77, 7.77");
        }
        cell_fall (DELAY_3x2) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.002, 0.1");
          values ("7.77, 7.77", "7.77, 7.77", "7.77, 7.77");
        }
        fall_transition (DELAY_3x2) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.002, 0.1");
          values ("7.77, 7.77", "7.77, 7.77", "7.77, 7.77");
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_edges : start_edge;
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (DELAY_3x2) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.002, 0.1");
          values ("7.77, 7.77", "7.77, 7.77", "7.77, 7.77");
        }
        rise_transition (DELAY_3x2) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.002, 0.1");
          values ("7.77, 7.77", "7.77, 7.77", "7.77, 7.77");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.5;
      capacitance : 7.77;
      rise_capacitance : 7.77;
      rise_capacitance_range (7.77, 7.77);
      fall_capacitance : 7.77;
      fall_capacitance_range (7.77, 7.77);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (PULSE_3) {
          index_1 ("0.02, 0.4, 1.5");
          values ("7.77, 7.77, 7.77");
        }
        fall_constraint (PULSE_3) {
          index_1 ("0.02, 0.4, 1.5");
          values ("7.77, 7.77, 7.77");
        }
      }
      internal_power () {
        when : "!D";
        rise_power (ENERGY_3x2) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.002, 0.1");
          values ("7.77, 7.77", "7.77, 7.77", "7.77, 7.77");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1.5;
      capacitance : 7.77;
      rise_capacitance : 7.77;
      fall_capacitance : 7.77;
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : hold_rising;
        rise_constraint (SETUP_3x3) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.02, 0.4, 1.5");
          values ("7.77, 7.77, 7.77", "7.77, 7.77, 7.77", "7.77, 7.77, 7.77");
        }
        fall_constraint (SETUP_3x3) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.02, 0.4, 1.5");
          values ("7.77, 7.77, 7.77", "7.77, 7.77, 7.77", "7.77, 7.77, 7.77");
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        rise_constraint (SETUP_3x3) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.02, 0.4, 1.5");
          values ("7.77, 7.77, 7.77", "7.77, 7.77, 7.77", "7.77, 7.77, 7.77");
        }
        fall_constraint (SETUP_3x3) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.02, 0.4, 1.5");
          values ("7.77, 7.77, 7.77", "7.77, 7.77, 7.77", "7.77, 7.77, 7.77");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 1.5;
      capacitance : 7.77;
      rise_capacitance : 7.77;
      fall_capacitance : 7.77;
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : recovery_rising;
        rise_constraint (SETUP_3x3) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.02, 0.4, 1.5");
          values ("7.77, 7.77, 7.77", "7.77, 7.77, 7.77", "7.77, 7.77, 7.77");
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : removal_rising;
        rise_constraint (SETUP_3x3) {
          index_1 ("0.02, 0.4, 1.5");
          index_2 ("0.02, 0.4, 1.5");
          values ("7.77, 7.77, 7.77", "7.77, 7.77, 7.77", "7.77, 7.77, 7.77");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (PULSE_3) {
          index_1 ("0.02, 0.4, 1.5");
          values ("7.77, 7.77, 7.77");
        }
      }
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
