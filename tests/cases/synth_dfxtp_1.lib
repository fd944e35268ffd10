/* tests/test_synth.py: the cell and pin names of escarp's dfxtp_1 Liberty, no tables. */
library ("synth_case_dfxtp_1") {
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20.0192 ;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK" ;
      next_state : "D" ;
    }
    pin ("CLK") {
      direction : "input" ;
      clock : true ;
    }
    pin ("D") {
      direction : "input" ;
    }
    pin ("Q") {
      direction : "output" ;
      function : "IQ" ;
    }
  }
}
