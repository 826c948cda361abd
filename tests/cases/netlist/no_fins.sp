* device without nfin
.subckt TINY VSS VDD A Y
M0 Y A VSS VSS nmos_lvt L=2e-08 nfin=1
M1 Y A VDD VDD pmos_lvt L=2e-08 W=8.1e-08
.ends
