// A 4-bit counter whose enable gates its clock through the clock gate ICGx1. The gate's test enable
// is a port of its own, held low in use. The count has no reset, since DFFHQNx2 has none; it counts
// on from whatever state it powers up in.
module counter (
    input clk,
    input enable,
    input test_enable,
    output reg [3:0] count
);
    wire gated_clock;

    ICGx1_ASAP7_75t_R gate (.CLK(clk), .ENA(enable), .SE(test_enable), .GCLK(gated_clock));

    always @(posedge gated_clock)
        count <= count + 4'd1;
endmodule
