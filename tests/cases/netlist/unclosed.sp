* subcircuit never closed
.subckt TINY VSS VDD A Y
M0 Y A VSS VSS nmos_lvt L=2e-08 nfin=1
