.subckt NOR2xp33_ASAP7_75t_L VSS VDD A B Y
VTN0 N_M0_g N_M0_g_N0 0
N0 Y N_M0_g_N0 VSS VSS nmos_lvt L=2e-08 nfin=1
VTN1 N_M1_g_N1 N_M1_g 0
N1 VSS N_M1_g_N1 Y VSS nmos_lvt L=2e-08 nfin=1
VTN2 N_M2_g_N2 N_M2_g 0
N2 MID N_M2_g_N2 VDD VDD pmos_lvt L=2e-08 nfin=2

N3 Y N_M3_g_N3 MID VDD pmos_lvt L=2e-08 nfin=2
.ends
