/* A hand-written case for tests/checks/test_related_load_check.py: one paired cell whose
   cell_rise values are 100*i + 10*j + k + 1 (in ps, written in ns) at index (i, j, k). */
library (related_load_case) {
  nom_voltage : 1.8;
  nom_temperature : 25;
  cell (em_dcvs_xor2_1) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        related_output_pin : "XN";
        cell_rise ("emcasc_delay_7x7x3") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          index_3 ("0.0005, 0.035");
          values ("0.900, 0.900", "0.900, 0.900", "0.900, 0.900", "0.900, 0.900");
        }
      }
      timing () {
        related_pin : "B";
        related_output_pin : "XN";
        cell_rise ("emcasc_delay_7x7x3") {
          index_1 ("0.01, 0.1, 0.6");
          index_2 ("0.01, 0.02");
          index_3 ("0.0005, 0.01, 0.035");
          values ("0.001, 0.002, 0.003", \
                  "0.011, 0.012, 0.013", \
                  "0.101, 0.102, 0.103", \
                  "0.111, 0.112, 0.113", \
                  "0.201, 0.202, 0.203", \
                  "0.211, 0.212, 0.213");
        }
        cell_fall ("emcasc_delay_7x7x3") {
          index_1 ("0.01, 0.1, 0.6");
          index_2 ("0.01, 0.02");
          index_3 ("0.0005, 0.01, 0.035");
          values ("1, 1, 1", "1, 1, 1", "1, 1, 1", "1, 1, 1", "1, 1, 1", "1, 1, 1");
        }
      }
    }
  }
}
