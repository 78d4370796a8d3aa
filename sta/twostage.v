// The clock gate ICGx1 driving the clock pins of four DFFHQNx2, each flop with its own D and QN
// port. Written in the mapped netlists' form, so rudas/twostage.py wires its ngspice run from it.
module twostage (clk, ena, se, d0, d1, d2, d3, qn0, qn1, qn2, qn3);
    input clk;
    input ena;
    input se;
    input d0;
    input d1;
    input d2;
    input d3;
    output qn0;
    output qn1;
    output qn2;
    output qn3;
    wire gclk;

    ICGx1_ASAP7_75t_R gate (.CLK(clk), .ENA(ena), .SE(se), .GCLK(gclk));

    DFFHQNx2_ASAP7_75t_R f0 (.CLK(gclk), .D(d0), .QN(qn0));
    DFFHQNx2_ASAP7_75t_R f1 (.CLK(gclk), .D(d1), .QN(qn1));
    DFFHQNx2_ASAP7_75t_R f2 (.CLK(gclk), .D(d2), .QN(qn2));
    DFFHQNx2_ASAP7_75t_R f3 (.CLK(gclk), .D(d3), .QN(qn3));
endmodule
