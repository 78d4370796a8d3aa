// sta/counter.v mapped onto our cells by hand, for tests/test_counter.py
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
    .CLK(gated_clock),
    .D(next[2]),
    .QN(stored[2])
  );
  DFFHQNx2_ASAP7_75t_R \count_reg[3] (
    .CLK(gated_clock),
    .D(next[3]),
    .QN(stored[3])
  );
  INVx1_ASAP7_75t_R out0 (
    .A(stored[0]),
    .Y(count[0])
  );
  INVx1_ASAP7_75t_R out1 (
    .A(stored[1]),
    .Y(count[1])
  );
  INVx1_ASAP7_75t_R out2 (
    .A(stored[2]),
    .Y(count[2])
  );
  INVx1_ASAP7_75t_R out3 (
    .A(stored[3]),
    .Y(count[3])
  );
  BUFx2_ASAP7_75t_R toggle (
    .A(stored[0]),
    .Y(next[0])
  );
  XOR2xp5_ASAP7_75t_R bit1 (
    .A(count[1]),
    .B(count[0]),
    .Y(next[1])
  );
  NOR2xp33_ASAP7_75t_R pair (
    .A(stored[0]),
    .B(stored[1]),
    .Y(low_pair)
  );
  XOR2xp5_ASAP7_75t_R bit2 (
    .A(count[2]),
    .B(low_pair),
    .Y(next[2])
  );
  NAND2xp5_ASAP7_75t_R three (
    .A(low_pair),
    .B(count[2]),
    .Y(low_three)
  );
  XNOR2xp5_ASAP7_75t_R bit3 (
    .A(count[3]),
    .B(low_three),
    .Y(next[3])
  );
endmodule
