* small two-amplifier core in the style of cells/core.spice
.subckt half VDD VSS INP INN OUT VB
xm1 mir INN tail VDD sg13_hv_pmos w=20u l=2u ng=4
xm2 OUT INP tail VDD sg13_hv_pmos w=20u l=2u ng=4
xm3 mir mir VSS VSS sg13_hv_nmos w=4u l=8u
xm4 OUT mir VSS VSS sg13_hv_nmos w=4u l=8u
xm5a tail VB VDD VDD sg13_hv_pmos w=5u l=5u ng=2
xm5b tail VB VDD VDD sg13_hv_pmos w=5u l=5u ng=2
xrz OUT zero VSS rppd w=1u l=20u
xcc zero VSS cap_cmim w=20u l=20u
xcw OUT VSS cparasitic c=5f
.ends half

.subckt core VDD VSS INP INN OUTP OUTN VB
xa1 VDD VSS INP OUTN OUTP VB half
xa2 VDD VSS INN OUTP OUTN VB
+ half
.ends core
