* kaoina choppers: A to Y and B to Z in phase 1, crossed in phase 2

.subckt chopper A B Y Z P1 P1B P2 P2B VDD VSS

* Transmission gates, because the inputs sit at VDD/2 with the tone and at 1.6 V, ss and
* 3.0 V the NMOS half has little overdrive. 2.8 kOhm at slow_hot and 1.6 V (1.6 kOhm at
* slow_cold), well inside the 5 kOhm that the noise and the loop allow, and no wider,
* because the charge that each edge injects grows with the gate area.
xp1a A P1B Y VDD sg13_hv_pmos w=4u l=0.45u
xn1a A P1 Y VSS sg13_hv_nmos w=2u l=0.45u
xp1b B P1B Z VDD sg13_hv_pmos w=4u l=0.45u
xn1b B P1 Z VSS sg13_hv_nmos w=2u l=0.45u

xp2a A P2B Z VDD sg13_hv_pmos w=4u l=0.45u
xn2a A P2 Z VSS sg13_hv_nmos w=2u l=0.45u
xp2b B P2B Y VDD sg13_hv_pmos w=4u l=0.45u
xn2b B P2 Y VSS sg13_hv_nmos w=2u l=0.45u

.ends chopper

.subckt mirror_chopper A B Y Z P1 P2 VSS

* NMOS alone, because the mirror drains sit near 0.65 V with more than 1 V of overdrive.
* Neither switch carries DC current, since Y and Z feed only gates and Cc.
xn1a A P1 Y VSS sg13_hv_nmos w=2u l=0.45u
xn1b B P1 Z VSS sg13_hv_nmos w=2u l=0.45u

xn2a A P2 Z VSS sg13_hv_nmos w=2u l=0.45u
xn2b B P2 Y VSS sg13_hv_nmos w=2u l=0.45u

.ends mirror_chopper
