/* A statetable with an edge, which the cell models leave out, for tests/test_counter.py */
library (counter_cases) {
  cell (ICG_case) {
    pin (GCLK) { direction : output; state_function : "(CLK * IQ)"; }
    pin (ENA) { direction : input; }
    pin (CLK) { direction : input; }
    pin (IQ) { direction : internal; internal_node : "IQ"; }
    statetable ("CLK ENA", "IQ") {
      table : "R L : - : L, R H : - : H, H - : - : N";
    }
  }
}
