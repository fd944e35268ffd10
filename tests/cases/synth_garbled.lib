/* tests/test_synth.py: the cell and pin names of escarp's dlclkp_2 Liberty, no tables. */
library ("synth_case_dlclkp_2") {
  cell ("sky130_fd_sc_hd__dlclkp_2") {
    area : 18.768 ;
    clock_gating_integrated_cell : "latch_posedge" ;
    statetable ("CLK GATE", "M0") {
      table : "L L : - : L,