/*
 * First file of the record tests
 */
library ("xd_first") {
  time_unit : "1ns" ;
  cell ("first") {
    area : 1.25 ;
  }
}
