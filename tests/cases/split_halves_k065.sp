.subckt split A B C D
L1 A X 1n
L2 X B 1n
L3 C Y 1n
L4 Y D 1n
K12 L1 L2 0.5
K34 L3 L4 0.5
K13 L1 L3 0.65
K14 L1 L4 0.65
K23 L2 L3 0.65
K24 L2 L4 0.65
.ends
