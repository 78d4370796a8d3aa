/* A flop with an asynchronous clear, which the cell models leave out, for tests/test_counter.py */
library (counter_cases) {
  cell (DFFRx1_case) {
    pin (QN) { direction : output; function : "IQN"; }
    pin (CLK) { direction : input; }
    pin (D) { direction : input; }
    pin (RESETN) { direction : input; }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
      preset : "!RESETN";
    }
  }
}
