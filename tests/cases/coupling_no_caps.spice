* core, extracted by Magic
.subckt core VDD VSS
X0 xa1_left p1 xa1_mir VSS sg13_hv_nmos w=2u l=0.45u
.ends core
