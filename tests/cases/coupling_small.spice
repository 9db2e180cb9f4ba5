* core, extracted by Magic
.subckt core VDD VSS INP INN FBP FBN
X0 xa1_left p1 xa1_mir VSS sg13_hv_nmos w=2u l=0.45u
X1 xa1_right p2 xa1_first VSS sg13_hv_nmos w=2u l=0.45u
X2 xa2_left p1b xa2_mir VSS sg13_hv_nmos w=2u l=0.45u
X3 xa2_right p2b xa2_first VSS sg13_hv_nmos w=2u l=0.45u
X4 xa1_gate1 p1 INP VSS sg13_hv_nmos w=2u l=0.45u
X5 xa1_gate2 p1 FBP VSS sg13_hv_nmos w=2u l=0.45u
X6 xa2_gate1 p2 INN VSS sg13_hv_nmos w=2u l=0.45u
X7 xa2_gate2 p2 FBN VSS sg13_hv_nmos w=2u l=0.45u
Cw0 p2 xa1_left 2.5e-15
Cw1 xa1_left p2 0.1f
Cw2 xa1_right P2 2e-16
Cw3 p1 INN 1.7e-15
Cw4 INP p1 0.2f
Cw5 xa2_gate1 p1b 0.3f
Cw6 p1 VSS 2.0e-14
Cw7 p1 p1 1e-15
.ends core
