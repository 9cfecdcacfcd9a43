* extracted inverter in the layout of the kit's standard-cell netlist, values typed for the known answers
* Design:	INVx1_case
* Program:	"Calibre xACT 3D"

* Start of included file INVx1_case.pex.sp.pex

.subckt PM_INVx1_case%A vss 5 3 4 1
c1 1 vss 0.02f $X=0.072 $Y=0.135
c2 3 vss 0.03f $X=0.081 $Y=0.0245
r1 1 3 10.0 $w=2.1e-08 $l=4.3e-08 $layer=Gate_1 $thickness=5.6e-08 $X=0.135
+ $Y=0.2025 $X2=0.135 $Y2=0.1595
r2 1 4 10.0 $w=2.1e-08 $l=4.3e-08 $layer=Gate_1
r3 5 1 12.5 $layer=M1
.ends

.subckt PM_INVx1_case%Y vss 9 4 6 2
c1 2 vss 0.01f $X=0.108 $Y=0.0675
c2 4 vss 0.015f $X=0.108 $Y=0.2025
c3 6 vss 500a
r1 9 2 0.5 $w=1.3e-08 $l=1.35e-08 $layer=M1
+ $X=0.1 $Y=0.2 $X2=0.11 $Y2=0.2
r2 2 4 0.2 $layer=P_src_drn
r3 2 6 0.2 $layer=N_src_drn
.ends

* End of included file INVx1_case.pex.sp.pex

.subckt INVx1_case VSS VDD A Y
*
* VSS VSS
* VDD VDD
* A A
* Y Y
*
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.162

* Start of included file INVx1_case.pex.sp.pxi
x_PM_INVx1_case%A vss A N_M0_g N_M1_g N_A_1
+ PM_INVx1_case%A
x_PM_INVx1_case%Y vss Y N_M0_d N_M1_d N_Y_2
+ PM_INVx1_case%Y
cc_1 N_Y_2 N_A_1 0.04f $X=0.0935 $Y=0.0675
cc_2 N_M0_d N_M0_g 0.002f
cc_3 N_A_1 VDD 0.1f
cc_4 N_Y_2 N_M1_d 0.3f
* End of included file INVx1_case.pex.sp.pxi
.ends
*
