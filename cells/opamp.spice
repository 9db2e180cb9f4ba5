* kaoina two-stage Miller op-amp, used as A1, A2 and A3

.subckt opamp VDD VSS INP INN OUT VBP VBC

* input pair, weak inversion
* W*L of 810 um^2 keeps flicker and offset in budget, W/L of 111 gives gm/ID near 22 at 2.5 uA
xm1 mir INN tail VDD sg13_hv_pmos w=300u l=2.7u ng=30
xm2 first INP tail VDD sg13_hv_pmos w=300u l=2.7u ng=30

* mirror load
* L of 20 um and 300 um^2 keep its flicker noise and offset small; its pole sits near 1.5 MHz
xm3 mir mir VSS VSS sg13_hv_nmos w=15u l=20u
xm4 first mir VSS VSS sg13_hv_nmos w=15u l=20u

* tail source, five 1 uA units on VBP
xm5a source VBP VDD VDD sg13_hv_pmos w=10u l=10u
xm5b source VBP VDD VDD sg13_hv_pmos w=10u l=10u
xm5c source VBP VDD VDD sg13_hv_pmos w=10u l=10u
xm5d source VBP VDD VDD sg13_hv_pmos w=10u l=10u
xm5e source VBP VDD VDD sg13_hv_pmos w=10u l=10u

* tail cascode
* Wide and short so that it stays in weak inversion and needs about 0.1 V. Its small drain
* junction is all the tail node sees of the current source.
xm5cas tail VBC source VDD sg13_hv_pmos w=50u l=1u ng=5

* second stage
* sized on its own for gm6 near 215 uS at 10 uA, not to the mirror's gate voltage
xm6 OUT first VSS VSS sg13_hv_nmos w=80u l=1u ng=8

* second-stage load, ten 1 uA units on VBP
xm7a OUT VBP VDD VDD sg13_hv_pmos w=10u l=10u
xm7b OUT VBP VDD VDD sg13_hv_pmos w=10u l=10u
xm7c OUT VBP VDD VDD sg13_hv_pmos w=10u l=10u
xm7d OUT VBP VDD VDD sg13_hv_pmos w=10u l=10u
xm7e OUT VBP VDD VDD sg13_hv_pmos w=10u l=10u
xm7f OUT VBP VDD VDD sg13_hv_pmos w=10u l=10u
xm7g OUT VBP VDD VDD sg13_hv_pmos w=10u l=10u
xm7h OUT VBP VDD VDD sg13_hv_pmos w=10u l=10u
xm7i OUT VBP VDD VDD sg13_hv_pmos w=10u l=10u
xm7j OUT VBP VDD VDD sg13_hv_pmos w=10u l=10u

* compensation
* Rz of 15.6 kOhm is 2.4/gm6 at typ, so the zero stays in the left half plane at fast_hot with bcs
xrz first zero VSS rppd w=1u l=60u
* Cc of 6 pF sets the unity-gain frequency near 1.3 MHz; bottom plate on OUT
xcc zero OUT cap_cmim w=63u l=63u

* wire loads, estimated until the core is drawn
xcw1 tail VSS cparasitic c=10f
xcw2 source VSS cparasitic c=5f
xcw3 mir VSS cparasitic c=10f
xcw4 first VSS cparasitic c=10f
xcw5 OUT VSS cparasitic c=10f

.ends opamp
