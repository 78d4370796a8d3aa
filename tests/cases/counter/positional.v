// A mapped counter whose clock gate is connected by position, for tests/test_counter.py
module counter(clk, enable, test_enable, count);
  input clk;
  input enable;
  input test_enable;
  output [3:0] count;
  wire gated_clock;
  ICGx1_ASAP7_75t_R gate (clk, enable, test_enable, gated_clock);
endmodule
