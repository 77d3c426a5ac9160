/* sg13g2_nand2_1 with the arc from A only */
library (nokit_cases) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_nand2_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.3294, 0.6408");
          index_2 ("0.001, 0.3");
          values ("0.05, 0.95", "0.07, 0.97");
        }
        cell_fall (delay_template) {
          index_1 ("0.3294, 0.6408");
          index_2 ("0.001, 0.3");
          values ("0.04, 1.24", "0.06, 1.26");
        }
      }
    }
  }
}
