* kaoina core: input op-amps A1 and A2 with the bias
.include opamp.spice
.include bias.spice

.subckt core VDD VSS IBIAS INP INN FBP FBN OUTP OUTN VBP VBC
xa1 VDD VSS INP FBP OUTP VBP VBC opamp
xa2 VDD VSS INN FBN OUTN VBP VBC opamp
xbias VDD VSS IBIAS VBP VBC bias
.ends core
