* Made-up cell in the form of the ASAP7 extracted netlists: a parasitic
* subcircuit, resistors, capacitors and device cards with layout fields

.subckt PM_INVz_ASAP7_75t_R%A vss 5 3 1
c1 1 vss 0.002f $X=0.081 $Y=0.135
r1 5 1 8.6 $w=1.3e-08 $l=3.7e-08 $layer=M1
+ $X=0.083 $Y=0.137
r2 1 3 6.7 $w=2e-08 $layer=Gate_1
.ends

.subckt PM_INVz_ASAP7_75t_R%Y vss 4 2 3
c1 2 vss 0.003f $X=0.05 $Y=0.05
r1 4 2 0.2 $w=8.1e-08 $l=1.7e-08 $layer=N_src_drn
r2 2 3 0.3 $w=5.4e-08 $l=1.7e-08 $layer=P_src_drn
.ends

.subckt PM_UNUSED_ASAP7_75t_R%X vss 2 1
r1 2 1 1.0
.ends

*
.subckt INVz_ASAP7_75t_R VSS VDD A Y
*
* VSS VSS
* VDD VDD
*
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08
+ nfin=2 $X=0.071 $Y=0.189
x_PM_INVz_ASAP7_75t_R%A vss A N_M0_g N_M1_g
+ PM_INVz_ASAP7_75t_R%A
cc_1 N_M0_g N_M0_d 0.001f $X=0.1 $Y=0.1
x_PM_INVz_ASAP7_75t_R%Y vss Y N_M0_d N_M1_d PM_INVz_ASAP7_75t_R%Y
.ends
*
