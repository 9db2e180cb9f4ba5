* kaoina chopped transient: power-up with the clock running, 1 kHz signal and 20 kHz tone
.include ../cells/kaoina.spice

* KLU, with 1 fF from every node to ground. KLU reuses the pivot order of its last full
* factorization and catches only an exactly zero pivot, so at a clock edge a small pivot let a
* Newton update run past 1e10 V and the run stopped on the NaN that followed. The shunt puts
* C/h on every diagonal, which grows as a failed step is cut, and 1 fF is below the wiring of
* any drawn net. Sparse, which had run those cases, missed the operating point of some samples.
* Trapezoidal steps with some damping, because gear stopped on the clock generator's edges.
.options klu method=trap xmu=0.45 cshunt=1e-15

* supply ramp
vdd vdd 0 pwl(0 0 20u {vdd})

* bridge, four 5 kOhm arms on their own source
vbr br 0 pwl(0 0 20u {vdd})
rb1 br bp 5k
rb2 bp 0 5k
rb3 br bn 5k
rb4 bn 0 5k

* common-mode tone and differential signal
* input_offset adds a DC input offset for the swing check at slow_cold
.param input_offset=0
vtp bp tp sin(0 100m 20k)
vtn bn tn sin(0 100m 20k)
vsp inp tp sin({input_offset/2} 5m 1k)
vsn inn tn sin({-input_offset/2} -5m 1k)

* reference and bias current
vref refs 0 pwl(0 0 20u {vdd/2})
rref refs ref 100
* The bench current rises only after the supply: an ideal sink would pull IBIAS far
* below ground through its 100 MOhm while the diode is still off.
ib ibias 0 pwl(0 0 20u 0 40u 2u)
rib ibias 0 100meg

cl out 0 5p

* chop clock, 400 kHz unless a make target sets it, and CHOP high from power-up
.param duty=0.5 clock_period=2.5u
vclk clock_source 0 pulse(0 {vdd} 20u 5n 5n {duty*clock_period - 5n} {clock_period})
vchop chop_source 0 pwl(0 0 20u {vdd})
rclk clock_source clk 1k
rchop chop_source chop 1k

xdut vdd 0 inp inn ref ibias out clk chop kaoina

.control
save v(out) v(ref) v(inp) v(inn) v(xdut.xcore.p1) v(xdut.xcore.p2)
tran 5n 1.25m 0 10n

* waveforms for the post script, from 250 us: one 1 kHz period, 20 tone periods and
* 200 chop periods
let output = v(out) - v(ref)
let input = v(inp) - v(inn)
let common = (v(inp) + v(inn)) / 2
let phase1 = v(xdut.xcore.p1)
let phase2 = v(xdut.xcore.p2)
set wr_singlescale
set wr_vecnames
wrdata tran_waves.txt output input common phase1 phase2
.endc

.end
