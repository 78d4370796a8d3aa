// Derate design tests (tests/test_derate_design.py): one instance of each cell of
// tests/cases/derate/fresh.lib that the design derates are checked on.
module top (a, b, c, d, y, z, w);
  input a, b, c, d;
  output y, z, w;
  INVx1_ASAP7_75t_R inverter (.A(a), .Y(y));
  BUFx2_ASAP7_75t_R buffer (.A(b), .Y(z));
  NOR2xp33_ASAP7_75t_R nor (.A(c), .B(d), .Y(w));
endmodule
