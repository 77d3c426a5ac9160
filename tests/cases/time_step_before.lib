/* A two-by-two library of one inverter for the time step study's comparison tests. */
library (time_step_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (case_inv) {
    area : 4.8384;
    cell_leakage_power : 64.0;
    leakage_power () {
      when : "!A";
      value : 40.0;
    }
    leakage_power () {
      when : "A";
      value : 88.0;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.1");
          values ("0.020, 0.300", "0.060, 0.400");
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.1");
          values ("0.018, 0.250", "0.050, 0.350");
        }
        rise_transition (delay) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.1");
          values ("0.010, 0.500", "0.080, 0.520");
        }
        fall_transition (delay) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.1");
          values ("0.009, 0.400", "0.070, 0.420");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.1");
          values ("0.0040, 0.0050", "0.0060, 0.0100");
        }
        fall_power (energy) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.1");
          values ("0.0001, -0.0002", "0.0030, 0.0080");
        }
      }
    }
  }
}
