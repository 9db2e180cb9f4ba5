* kaoina bridge front end, top level
.include core.spice
.include network.spice

.subckt kaoina VDD VSS INP INN REF IBIAS OUT
xcore VDD VSS IBIAS INP INN FBP FBN OUTP OUTN VBP VBC core
xa3 VDD VSS DIFP DIFN OUT VBP VBC opamp
xnetwork OUTP OUTN FBP FBN DIFP DIFN OUT REF VSS network
.ends kaoina
