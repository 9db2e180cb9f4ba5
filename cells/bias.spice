* kaoina bias: VBP from the bench current, VBC for the tail cascodes

.subckt bias VDD VSS IBIAS VBP VBC

* VBP diode, two units for the 2 uA bench current
xmbp1 IBIAS VBP VDD VDD sg13_hv_pmos w=10u l=10u
xmbp2 IBIAS VBP VDD VDD sg13_hv_pmos w=10u l=10u

* VBP filter
* One 20 kOhm unit into the 15 pF of unit gates puts a pole near 500 kHz, so the bench
* source's noise does not reach the tails.
xrf IBIAS VBP VSS rppd w=1u l=77.6u

* VBC branch, 1 uA
xmbu sink VBP VDD VDD sg13_hv_pmos w=10u l=10u
xmn1 sink sink VSS VSS sg13_hv_nmos w=5u l=20u
xmn2 VBC sink VSS VSS sg13_hv_nmos w=5u l=20u
* W/L of 0.4 puts VBC about 1.1 V below VDD, leaving M5 0.25 V and M5C 0.14 V
* with A3's input at 1.68 V at slow_cold
xmbc VBC VBC VDD VDD sg13_hv_pmos w=4u l=10u

xcw1 VBP VSS cparasitic c=20f
xcw2 VBC VSS cparasitic c=20f

.ends bias
