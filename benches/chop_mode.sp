* kaoina mode change: CHOP raised and lowered while the 1 kHz signal runs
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

* differential signal, no tone
vsp inp bp sin(0 5m 1k)
vsn inn bn sin(0 -5m 1k)

* reference and bias current
vref refs 0 pwl(0 0 20u {vdd/2})
rref refs ref 100
* The bench current rises only after the supply: an ideal sink would pull IBIAS far
* below ground through its 100 MOhm while the diode is still off.
ib ibias 0 pwl(0 0 20u 0 40u 2u)
rib ibias 0 100meg

cl out 0 5p

* chop clock at 400 kHz, CHOP raised at 400 us and lowered at 1.2 ms with 5 ns edges
vclk clock_source 0 pulse(0 {vdd} 20u 5n 5n 1.245u 2.5u)
vchop chop_source 0 pwl(0 0 400u 0 400.005u {vdd} 1200u {vdd} 1200.005u 0)
rclk clock_source clk 1k
rchop chop_source chop 1k

xdut vdd 0 inp inn ref ibias out clk chop kaoina

.control
save v(out) v(ref) v(inp) v(inn) v(chop)
tran 5n 2m 0 10n

let output = v(out) - v(ref)
let input = v(inp) - v(inn)
let mode = v(chop)
set wr_singlescale
set wr_vecnames
wrdata mode_waves.txt output input mode
.endc

.end
