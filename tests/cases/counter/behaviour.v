// The counter's RTL where its mapped netlist belongs, for tests/test_counter.py
module counter(clk, enable, test_enable, count);
  input clk;
  input enable;
  input test_enable;
  output [3:0] count;
  reg [3:0] count;
  always @(posedge clk)
    if (enable)
      count <= count + 4'd1;
endmodule
