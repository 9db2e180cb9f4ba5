* kaoina chopped offset, one mismatch sample, and its drift to 125 C at the cold corners
.include ../cells/kaoina.spice

* Sparse rather than KLU. KLU reuses the pivot order of its last full factorization and
* catches only an exactly zero pivot. At the clock generator's edges that order went
* singular, a Newton update ran past 1e10 V, and the NaN that followed stopped the run.
* Every source starts at 0 V, so the operating point where Sparse met singular pivots is not
* solved here. Trapezoidal steps with some damping, because gear stopped on the same edges.
.options method=trap xmu=0.45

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
ib ibias 0 pwl(0 0 20u 0 40u 2u)
rib ibias 0 100meg

cl out 0 5p

* chop clock, 400 kHz unless a row or make target sets it, and CHOP high from power-up
.param duty=0.5 clock_period=2.5u
vclk clock_source 0 pulse(0 {vdd} 20u 5n 5n {duty*clock_period - 5n} {clock_period})
rclk clock_source clk 1k
vchop chop_source 0 pwl(0 0 20u {vdd})
rchop chop_source chop 1k

xdut vdd 0 inp inn ref ibias out clk chop kaoina

.control
save v(out) v(ref) v(xdut.xcore.p1) v(xdut.xcore.p2) i(vdd)
let cold = $temp

* offset over ten chop periods once the loops have settled
* The window starts on a CLK rising edge, so it holds whole periods of both phases.
* A meas whose window lies past the last point keeps its old value, so each one is
* preset and the end time checked.
tran 2n 100u 0 20n
let stop_time = time[length(time) - 1]
let output = v(out) - v(ref)
let mean_out = 1e30
let high_out = 1e30
let low_out = 1e30
let p1_mean = 1e30
let p2_mean = 1e30
let idd = 1e30
meas tran mean_out avg output from=50.0025u to=100.0025u > /dev/null
meas tran high_out max output from=50.0025u to=100.0025u > /dev/null
meas tran low_out min output from=50.0025u to=100.0025u > /dev/null
meas tran p1_mean avg v(xdut.xcore.p1) from=50.0025u to=100.0025u > /dev/null
meas tran p2_mean avg v(xdut.xcore.p2) from=50.0025u to=100.0025u > /dev/null
meas tran idd avg i(vdd) from=50.0025u to=100.0025u > /dev/null
let offset_cold = 1e6 * mean_out / 100
let ripple = 1e3 * (high_out - low_out)
let p1_share = p1_mean / (p1_mean + p2_mean)

let cold_ok = 0
if stop_time < 99.99u | mean_out > 1e29 | high_out > 1e29 | low_out > 1e29 | p1_mean > 1e29
  echo "chop_offset: transient stopped at $&stop_time s or a measure failed"
else
  * A clock that never left phase 1 would pass as a plain unchopped offset.
  if p1_share < 0.4 | p1_share > 0.6
    echo "chop_offset: phase 1 holds $&p1_share of the window, so the amplifier is not chopping"
  else
    let cold_ok = 1
    echo "offset_uv = $&offset_cold"
    echo "ripple_mv = $&ripple"
    echo "phase1_share = $&p1_share"
    if idd < 1e29
      let idd_ua = -1e6 * idd
      echo "idd_ua = $&idd_ua"
    else
      echo "chop_offset: mean supply current not measured"
    end
  end
end

* drift, the same sample rerun at 125 C, as a magnitude
* Vectors belong to the plot of their run, so the first offset and temperature are kept
* in variables across the second transient.
set first_offset = "$&offset_cold"
set first_temp = "$&cold"
let draw = @n.xdut.xa3.xm1.nsg13_hv_pmos[delvto]
set first_draw = "$&draw"
if cold < 0 & cold_ok > 0
  option temp=125
  tran 2n 100u 0 20n
  let stop_time = time[length(time) - 1]
  let output = v(out) - v(ref)
  let mean_hot = 1e30
  meas tran mean_hot avg output from=50.0025u to=100.0025u > /dev/null
  let offset_hot = 1e6 * mean_hot / 100
  * One device's mismatch draw, read at both temperatures, shows that the rerun kept
  * the sample.
  let draw_change = abs(@n.xdut.xa3.xm1.nsg13_hv_pmos[delvto] - ($first_draw))
  if stop_time < 99.99u | mean_hot > 1e29
    echo "chop_offset: transient at 125 C stopped at $&stop_time s or its measure failed"
  else
    if draw_change > 1e-9
      echo "chop_offset: the sample's mismatch draw changed at 125 C"
    else
      let drift = abs(offset_hot - ($first_offset)) / (125 - ($first_temp))
      echo "offset_hot_uv = $&offset_hot"
      echo "drift_uv_per_c = $&drift"
    end
  end
end
.endc

.end
