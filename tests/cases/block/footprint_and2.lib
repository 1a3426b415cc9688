/* Hand-written for test_09_block: our cell given the kit's and2 footprint (the flow may swap it). */
library (zith_footprint_case) {
  cell (zith_th22_1) {
    cell_footprint : "and2" ;
    area : 10.0 ;
  }
}
