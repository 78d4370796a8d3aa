// Derate design tests: one BUFx2 alone, for the non-positive aged delay of aged_negative.lib.
module top (b, z);
  input b;
  output z;
  BUFx2_ASAP7_75t_R buffer (.A(b), .Y(z));
endmodule
