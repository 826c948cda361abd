* device line too short
.subckt TINY VSS VDD A Y
M0 Y A VSS
.ends
