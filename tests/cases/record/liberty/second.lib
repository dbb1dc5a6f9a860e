/*
 * Second file of the record tests
 */
library ("xd_second") {
  time_unit : "1ns" ;
  cell ("second") {
    area : 2.5 ;
  }
}
