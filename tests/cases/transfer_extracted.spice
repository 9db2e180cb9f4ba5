* core extracted flat: split fingers, drains and sources either way, dummies, wiring capacitance
.subckt core VDD VSS INP INN OUTP OUTN VB
X0 xa1_mir OUTN xa1_tail VDD sg13_hv_pmos w=10u l=2u ng=2 as=2.1p ad=1.9p
X1 xa1_tail OUTN xa1_mir VDD sg13_hv_pmos w=10u l=2u ng=2
X2 OUTP INP xa1_tail VDD sg13_hv_pmos w=10u l=2u ng=2
X3 xa1_tail INP OUTP VDD sg13_hv_pmos
+ w=10u l=2u ng=2
X4 xa1_mir xa1_mir VSS VSS sg13_hv_nmos w=4u l=8u
X5 OUTP xa1_mir VSS VSS sg13_hv_nmos w=4u l=8u
X6 xa1_tail VB VDD VDD sg13_hv_pmos w=2.5u l=5u
X7 VDD VB xa1_tail VDD sg13_hv_pmos w=2.5u l=5u
X8 xa1_tail VB VDD VDD sg13_hv_pmos w=2.5u l=5u
X9 xa1_tail VB VDD VDD sg13_hv_pmos w=2.5u l=5u
X10 OUTP xa1_zero VSS rppd w=1u l=20u
X11 xa1_zero VSS cap_cmim w=20u l=20u
X12 xa2_mir OUTP xa2_tail VDD sg13_hv_pmos w=20u l=2u ng=4
X13 OUTN INN xa2_tail VDD sg13_hv_pmos w=20u l=2u ng=4
X14 xa2_mir xa2_mir VSS VSS sg13_hv_nmos w=4u l=8u
X15 OUTN xa2_mir VSS VSS sg13_hv_nmos w=4u l=8u
X16 xa2_tail VB VDD VDD sg13_hv_pmos w=10u l=5u ng=4
X17 OUTN xa2_zero VSS rppd w=1u l=20u
X18 VSS xa2_zero cap_cmim w=20u l=20u
X19 VDD VDD VDD VDD sg13_hv_pmos w=2.5u l=5u
X20 VSS VSS VSS VSS sg13_hv_nmos w=4u l=8u
X21 VSS VSS VSS rppd w=1u l=20u
C0 xa1_mir VSS 1.52f
C1 OUTP VSS 2.07f
.ends core
