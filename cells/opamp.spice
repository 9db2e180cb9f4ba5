* kaoina two-stage Miller op-amp, used as A1, A2 and A3

.subckt opamp VDD VSS INP INN OUT VBP VBC

* input pair, weak inversion
* W*L of 800 um^2 keeps flicker noise and offset in budget, gm/ID of 22.6 gives gm1 56 uS
* 36 fingers of 9.87 um, so the finger width falls on the 10 nm grid
xm1 mir INN tail VDD sg13_hv_pmos w=355.32u l=2.25u ng=36
xm2 first INP tail VDD sg13_hv_pmos w=355.32u l=2.25u ng=36

* mirror load
* Sized so that mir sits at M6's gate voltage (within 0.1 mV at typ), because at unequal
* drain voltages the pair's output conductances differ and turn the common mode into a
* differential current that no tail can stop. L of 12 um and 700 um^2 hold the flicker
* noise and offset; a longer mirror's pole costs A1 and A2 their phase margin.
xm3 mir mir VSS VSS sg13_hv_nmos w=58.14u l=12u ng=6
xm4 first mir VSS VSS sg13_hv_nmos w=58.14u l=12u ng=6

* tail source, five 1 uA units on VBP
* unit of 100 um^2 with Vdsat 0.15 V at slow_cold, shared with M7 and the bias
xm5a source VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2
xm5b source VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2
xm5c source VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2
xm5d source VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2
xm5e source VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2

* tail cascode
* Wide and short, gm/ID of 18, so that it needs about 0.15 V. Its small drain junction
* is all the tail node sees of the current source.
xm5cas tail VBC source VDD sg13_hv_pmos w=73.52u l=1u ng=8

* second stage
* sized on its own, gm/ID of 18 for gm6 near 180 uS at 10 uA, not to the mirror's gate voltage
xm6 OUT first VSS VSS sg13_hv_nmos w=36.52u l=1u ng=4

* second-stage load, ten 1 uA units on VBP
xm7a OUT VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2
xm7b OUT VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2
xm7c OUT VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2
xm7d OUT VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2
xm7e OUT VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2
xm7f OUT VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2
xm7g OUT VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2
xm7h OUT VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2
xm7i OUT VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2
xm7j OUT VBP VDD VDD sg13_hv_pmos w=13.18u l=7.6u ng=2

* compensation
* Rz of 15.6 kOhm is 2.8/gm6 at typ, twice the 1.4/gm6 floor, so the zero stays in the
* left half plane and still helps at fast_hot with bcs
xrz first zero VSS rppd w=1u l=60u
* Cc of 6 pF sets the unity-gain frequency near 1.3 MHz; bottom plate on OUT
xcc zero OUT cap_cmim w=63u l=63u

.ends opamp
