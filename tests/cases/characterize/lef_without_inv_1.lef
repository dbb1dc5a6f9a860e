# Cell LEF case that holds sky130_fd_sc_hd__inv_12 and no inv_1
MACRO sky130_fd_sc_hd__inv_12
  CLASS CORE ;
  SIZE 5.980 BY 2.720 ;
END sky130_fd_sc_hd__inv_12
