* kaoina chopped op-amp, A1 and A2: opamp's devices and sizes with an input and a mirror chopper
.include chopper.spice

.subckt chopamp VDD VSS INP INN OUT VBP VBC P1 P1B P2 P2B

* input chopper
* The signal is chopped here and demodulated at the mirror, while the pair's and the
* mirror's offsets pass only the mirror chopper and leave at the chop frequency.
xin INP INN gate2 gate1 P1 P1B P2 P2B VDD VSS chopper

* mirror chopper
* In phase 1 M3 is the diode and M4 drives first, as in opamp, in phase 2 the other way round.
xmirror left right mir first P1 P2 VSS mirror_chopper

* input pair, weak inversion
* W*L of 800 um^2 keeps flicker noise and offset in budget, gm/ID of 22.6 gives gm1 56 uS
* 36 fingers of 9.87 um, so the finger width falls on the 10 nm grid
xm1 left gate1 tail VDD sg13_hv_pmos w=355.32u l=2.25u ng=36
xm2 right gate2 tail VDD sg13_hv_pmos w=355.32u l=2.25u ng=36

* mirror load
* Sized so that mir sits at M6's gate voltage (within 0.1 mV at typ), because at unequal
* drain voltages the pair's output conductances differ and turn the common mode into a
* differential current that no tail can stop. L of 12 um and 700 um^2 hold the flicker
* noise and offset; a longer mirror's pole costs A1 and A2 their phase margin.
xm3 left mir VSS VSS sg13_hv_nmos w=58.14u l=12u ng=6
xm4 right mir VSS VSS sg13_hv_nmos w=58.14u l=12u ng=6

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

.ends chopamp
