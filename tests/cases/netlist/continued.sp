* ports and parameters on continuation lines
.subckt TINY VSS VDD
+ A Y
M0 Y A VSS VSS nmos_lvt L=2e-08
+ nfin=1
M1 Y A VDD VDD pmos_lvt
+ L=2e-08 nfin=2
.ends
