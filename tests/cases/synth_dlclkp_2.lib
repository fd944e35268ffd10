/* tests/test_synth.py: the cell and pin names of escarp's dlclkp_2 Liberty, no tables. */
library ("synth_case_dlclkp_2") {
  cell ("sky130_fd_sc_hd__dlclkp_2") {
    area : 18.768 ;
    clock_gating_integrated_cell : "latch_posedge" ;
    statetable ("CLK GATE", "M0") {
      table : "L L : - : L,L H : - : H,H - : - : N" ;
    }
    pin ("CLK") {
      direction : "input" ;
      clock : true ;
      clock_gate_clock_pin : true ;
    }
    pin ("GATE") {
      direction : "input" ;
      clock_gate_enable_pin : true ;
    }
    pin ("GCLK") {
      direction : "output" ;
      clock_gate_out_pin : true ;
      state_function : "(CLK*M0)" ;
    }
    pin ("M0") {
      direction : "internal" ;
      internal_node : "M0" ;
    }
  }
}
