* kaoina bias: VBP from the bench current, VBC for the tail cascodes

.subckt bias VDD VSS IBIAS VBP VBC

* VBP diode, two units for the 2 uA bench current
xmbp1 IBIAS VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2
xmbp2 IBIAS VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2

* VBP filter
* One 20 kOhm unit into the 15 pF of unit gates puts a pole near 500 kHz, so the bench
* source's noise does not reach the tails.
xrf IBIAS VBP VSS rppd w=1u l=77.6u

* VBC branch, 1 uA
* one unit into a long NMOS mirror that sinks the VBC diode current, two fingers
* each so that the layout can draw the mirror as a common centroid
xmbu sink VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2
xmn1 sink sink VSS VSS sg13_hv_nmos w=5u l=20u ng=2
xmn2 VBC sink VSS VSS sg13_hv_nmos w=5u l=20u ng=2
* VBC 1.1 V below VDD at slow_cold splits the tail headroom left by A3's input at
* 1.68 V evenly between M5 and M5C
xmbc VBC VBC VDD VDD sg13_hv_pmos w=4.14u l=7.6u

.ends bias
