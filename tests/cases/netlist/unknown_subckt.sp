.subckt INVx1_CASE VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
x_PM_INVx1_CASE%A vss A N_M0_g N_M1_g PM_INVx1_CASE%A
.ends
