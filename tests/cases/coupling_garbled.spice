* core, extracted by Magic
.subckt core VDD VSS
Cw0 p1 xa1_left two_femto
.ends core
