.subckt three_winding P1 P2 S VSS
L1 P1 VSS 1n
L2 P2 VSS 1n
LS S VSS 1n
K1S L1 LS 0.75
K2S L2 LS 0.75
K12 L1 L2 0.0
.ends three_winding
