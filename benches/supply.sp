* kaoina supply current after power-up
.include ../cells/kaoina.spice

* KLU, because Sparse meets singular pivots in the chopped front end's operating point, and
* trapezoidal steps with some damping, because gear stopped on the clock generator's edges
.options klu method=trap xmu=0.45

* supply ramp
vdd vdd 0 pwl(0 0 20u {vdd})

* bridge at rest, on its own source
vbr br 0 pwl(0 0 20u {vdd})
rb1 br inp 5k
rb2 inp 0 5k
rb3 br inn 5k
rb4 inn 0 5k

* reference and bias current
vref refs 0 pwl(0 0 20u {vdd/2})
rref refs ref 100
* The bench current rises only after the supply: an ideal sink would pull IBIAS far
* below ground through its 100 MOhm while the diode is still off.
ib ibias 0 pwl(0 0 20u 0 40u 2u)
rib ibias 0 100meg

cl out 0 5p

* chop clock at 400 kHz and the mode pin, which a row may raise
.param chop=0
vclk clock_source 0 pulse(0 {vdd} 20u 5n 5n 1.245u 2.5u)
vchop chop_source 0 pwl(0 0 20u {chop*vdd})
rclk clock_source clk 1k
rchop chop_source chop 1k

xdut vdd 0 inp inn ref ibias out clk chop kaoina

.control
save i(vdd)
tran 0.5u 300u 0 1u

* mean current once settled
* Read the current from a settled transient: an operating point that fails to converge
* falls back silently to a transient start-up. Meas output goes to /dev/null, where
* signoff cannot take it for a figure.
let stop_time = time[length(time) - 1]
let idd = 1e30
meas tran idd avg i(vdd) from=200u to=300u > /dev/null
if stop_time < 299.9u
  echo "supply: transient stopped at $&stop_time s"
else
  if idd < 1e29
    let idd_ua = -1e6 * idd
    echo "idd_ua = $&idd_ua"
  else
    echo "supply: mean supply current not measured"
  end
end
.endc

.end
