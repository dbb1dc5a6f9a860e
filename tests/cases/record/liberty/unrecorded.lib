/*
 * File that no record of the record tests names
 */
library ("xd_unrecorded") {
  time_unit : "1ns" ;
}
