// A mapped counter cut off inside an instance, for tests/test_counter.py
module counter(clk, enable, test_enable, count);
  input clk;
  wire clk;
  input enable;
  wire enable;
  input test_enable;
  wire test_enable;
  output [3:0] count;
  wire [3:0] count;
  wire [3:0] stored;
  wire [3:0] next;
  wire gated_clock;
  wire low_pair;
  wire low_three;
  ICGx1_ASAP7_75t_R gate (
    .CLK(clk),
    .ENA(enable),
    .SE(test_enable),
    .GCLK(gated_clock)
  );
  DFFHQNx2_ASAP7_75t_R \count_reg[0] (
    .CLK(gated_clock),
    .D(next[0]),
    .QN(stored[0])
  );
  DFFHQNx2_ASAP7_75t_R \count_reg[1] (
    .CLK(gated_clock),
    .D(next[1]),
    .QN(stored[1])
  );
  DFFHQNx2_ASAP7_75t_R \count_reg[2] (
