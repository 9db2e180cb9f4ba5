* kaoina bridge front end, top level
.include core.spice
.include opamp.spice
.include network.spice

.subckt kaoina VDD VSS INP INN REF IBIAS OUT CLK CHOP
xcore VDD VSS IBIAS INP INN FBP FBN OUTP OUTN VBP VBC CLK CHOP core
xa3 VDD VSS DIFP DIFN OUT VBP VBC opamp
xnetwork OUTP OUTN FBP FBN DIFP DIFN OUT REF VSS network
xroutes VSS OUTP OUTN FBP FBN DIFP DIFN OUT VBP VBC routes
.ends kaoina

* Wire loads outside the drawn core, estimated
* The core carries its own once extracted. A3 stays a schematic and shares the op-amp
* cell with the core, so its estimates sit on its pins here rather than in the cell.
.subckt routes VSS OUTP OUTN FBP FBN DIFP DIFN OUT VBP VBC
xcw1 OUTP VSS cparasitic c=10f
xcw2 OUTN VSS cparasitic c=10f
xcw3 FBP VSS cparasitic c=10f
xcw4 FBN VSS cparasitic c=10f
xcw5 DIFP VSS cparasitic c=15f
xcw6 DIFN VSS cparasitic c=15f
xcw7 OUT VSS cparasitic c=15f
xcw8 VBP VSS cparasitic c=20f
xcw9 VBC VSS cparasitic c=20f
.ends routes
