* kaoina chopped DC steps: the offset bench's bridge with +-2.5 mV in series with each output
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

* +5 mV differential to 111 us, then -5 mV
vsp inp bp pwl(0 2.5m 111u 2.5m 111.01u -2.5m)
vsn inn bn pwl(0 -2.5m 111u -2.5m 111.01u 2.5m)

* reference and bias current
vref refs 0 pwl(0 0 20u {vdd/2})
rref refs ref 100
ib ibias 0 pwl(0 0 20u 0 40u 2u)
rib ibias 0 100meg

cl out 0 5p

* chop clock, 400 kHz, and CHOP high from power-up
.param duty=0.5 clock_period=2.5u
vclk clock_source 0 pulse(0 {vdd} 20u 5n 5n {duty*clock_period - 5n} {clock_period})
rclk clock_source clk 1k
vchop chop_source 0 pwl(0 0 20u {vdd})
rchop chop_source chop 1k

xdut vdd 0 inp inn ref ibias out clk chop kaoina

.control
save v(out) v(ref)
tran 2n 211u 0 20n
let stop_time = time[length(time) - 1]
let output = v(out) - v(ref)
let high_out = 1e30
let low_out = 1e30
meas tran high_out avg output from=60.0025u to=110.0025u > /dev/null
meas tran low_out avg output from=160.0025u to=210.0025u > /dev/null
if stop_time < 210.99u | high_out > 1e29 | low_out > 1e29
  echo "chop_steps: transient stopped at $&stop_time s or a measure failed"
else
  let gain = (high_out - low_out) / 10m
  let end_us = 1e6 * stop_time
  echo "end_us = $&end_us"
  echo "step_gain = $&gain"
end
.endc

.end
