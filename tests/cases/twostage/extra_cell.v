// twostage.v with a buffer on the gated clock
module twostage (clk, ena, se, d0, qn0);
    input clk;
    input ena;
    input se;
    input d0;
    output qn0;
    wire gclk;
    wire buffered;

    ICGx1_ASAP7_75t_R gate (.CLK(clk), .ENA(ena), .SE(se), .GCLK(gclk));
    BUFx2_ASAP7_75t_R buffer (.A(gclk), .Y(buffered));
    DFFHQNx2_ASAP7_75t_R f0 (.CLK(buffered), .D(d0), .QN(qn0));
endmodule
