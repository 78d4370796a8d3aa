* Inverter drawn in the kit's extracted style, input A on one parasitic net

.subckt PM_INVx1_CASE%A vss 5 1 2
c1 5 vss 0.01f
r1 5 6 1.2 $w=1.3e-08 $layer=M1
r2 6 7 0.8 $layer=M1
r3 6 1 2.5 $layer=Gate_1
r4 7 2 2.5 $layer=Gate_1
.ends

.subckt INVx1_CASE VSS VDD A Y
*
* A A
* Y Y
*
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.081 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
+ $X=0.081 $Y=0.189
x_PM_INVx1_CASE%A vss A N_M0_g N_M1_g PM_INVx1_CASE%A
cc_1 N_M0_g Y 0.02f
.ends
