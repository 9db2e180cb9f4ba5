* kaoina core: chopped input op-amps A1 and A2, the bias and the clock generator
.include chopamp.spice
.include bias.spice
.include clockgen.spice

.subckt core VDD VSS IBIAS INP INN FBP FBN OUTP OUTN VBP VBC CLK CHOP
xa1 VDD VSS INP FBP OUTP VBP VBC P1 P1B P2 P2B chopamp
xa2 VDD VSS INN FBN OUTN VBP VBC P1 P1B P2 P2B chopamp
xbias VDD VSS IBIAS VBP VBC bias
xclock VDD VSS CLK CHOP P1 P1B P2 P2B HALF clockgen
.ends core
