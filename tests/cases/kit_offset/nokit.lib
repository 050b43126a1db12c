/* Made-up kit Liberty for the kit-offset tests: one inverting cell, 2 by 3 tables whose values all differ. */
library (nokit) {
  cell ("sky130_fd_sc_hd__nokit_1") {
    pin ("A") { direction : "input"; }
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise ("del_1_2_3") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.1, 0.2, 0.4", "0.15, 0.26, 0.47");
        }
        cell_fall ("del_1_2_3") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.08, 0.17, 0.33", "0.12, 0.21, 0.39");
        }
        rise_transition ("del_1_2_3") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.05, 0.19, 0.52", "0.07, 0.22, 0.55");
        }
        fall_transition ("del_1_2_3") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ("0.04, 0.13, 0.36", "0.06, 0.16, 0.38");
        }
      }
    }
  }
}
