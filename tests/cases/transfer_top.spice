* top level for the small core, with one resistor outside it
.subckt kaoina VDD VSS INP INN REF IBIAS OUT
xcore VDD VSS INP INN OUTP OUTN IBIAS core
xr4 OUTP OUT VSS rppd w=1u l=20u
.ends kaoina
