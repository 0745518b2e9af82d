library (cases) {
  cell (inv) {
    area : 1.0;
    pin (Y) { function : "!A"; }
  }
  cell ("dff_reset") {
    area : 5.0;
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
  }
  cell (latch_gate) {
    area : 3.0;
    latch (IQ,IQN) {
      enable : "!CLK";
    }
  }
  cell (dff_scan) {
    area : 7.0;
    test_cell () {
      ff (IQ,IQN) {
        next_state : "D";
      }
    }
    ff (IQ,IQN) {
      next_state : "(D&!SE)|(SCD&SE)";
      clocked_on : "CLK";
    }
  }
}
