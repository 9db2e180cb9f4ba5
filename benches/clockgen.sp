* kaoina clock generator: phases, dead times and supply current
.include ../cells/clockgen.spice

* ngspice stops now and then with 'timestep too small' on CLK a few ns into one of its
* edges, in about one run of ten, whatever the method. Damped trapezoidal steps with a
* 0.5 ns limit run all five corners here, and the planted chopped fault's too, and
* reltol stays at 1e-4 because 1e-3 doubled the fast corners' current.
.options method=trap xmu=0.4

.param duty=0.5
.param chop_on=8u

vdd vdd 0 {vdd}

* clock and mode pins, each through 1 kOhm
vclk clk_source 0 pulse(0 {vdd} 0 5n 5n {duty*2.5u - 5n} 2.5u)
rclk clk_source clk 1k
vchop chop_source 0 pwl(0 0 {chop_on} 0 {chop_on + 5n} {vdd})
rchop chop_source chop 1k

xdut vdd 0 clk chop p1 p1b p2 p2b half clockgen

* phase lines of the drawn core
* Wiring from the extraction, with the couplings between the lines kept as such, and 33 fF
* of switch gates on each line. P1 and P1B share 102 fF, and since they switch together
* each edge moves twice the supply across it.
xc1 p1 0 cparasitic c=182f
xc1b p1b 0 cparasitic c=128f
xc2 p2 0 cparasitic c=153f
xc2b p2b 0 cparasitic c=171f
xc11b p1 p1b cparasitic c=102f
xc22b p2 p2b cparasitic c=71f
xc12b p1 p2b cparasitic c=6f
xc21b p2 p1b cparasitic c=15f
xc1b2b p1b p2b cparasitic c=9f
xc12 p1 p2 cparasitic c=2f

* start in phase 1 with HALF low
.nodeset v(half)=0

.control
set filetype=ascii

save v(vdd) v(clk) v(chop) v(half) v(p1) v(p1b) v(p2) v(p2b) i(vdd)
tran 0.1n 44u 0 0.5n

let stop_time = time[length(time) - 1]
if stop_time lt 43.9u
  echo "clockgen: transient stopped at $&stop_time s"
  quit
end
let supply = v(vdd)[0]
let level = supply / 2
let top = 0.9 * supply
let bottom = 0.1 * supply

* phase 1 held while CHOP is low
meas tran p1_low_min min v(p1) from=0.5u to=7.5u > /dev/null
meas tran p1b_low_max max v(p1b) from=0.5u to=7.5u > /dev/null
meas tran p2_low_max max v(p2) from=0.5u to=7.5u > /dev/null
meas tran p2b_low_min min v(p2b) from=0.5u to=7.5u > /dev/null
meas tran half_low_min min v(half) from=0.5u to=7.5u > /dev/null
meas tran half_low_max max v(half) from=0.5u to=7.5u > /dev/null
let held_phase = 1
if p1_low_min lt top | p1b_low_max gt bottom | p2_low_max gt bottom | p2b_low_min lt top
  let held_phase = 0
end
* the divider stands still meanwhile, since CHOP also gates the clock input
if half_low_max gt bottom
  echo "clockgen: HALF moved while CHOP was low"
  let held_phase = 0
end
echo "held_phase = $&held_phase"

* overlap
let lower = (v(p1) lt v(p2)) * v(p1) + (v(p1) ge v(p2)) * v(p2)
let overlap_v = vecmax(lower)
echo "overlap_v = $&overlap_v"

* share of phase 2 with CHOP high, over twelve CLK periods
let p2_high = v(p2) gt level
let phase2_share = -1
meas tran phase2_share avg p2_high from=12.5u to=42.5u > /dev/null
if phase2_share ge 0
  echo "phase2_share = $&phase2_share"
else
  echo "clockgen: phase 2 share not measured"
end

* edge times at VDD/2, from t0 on
* Each array holds five crossings, so that a pairing shifted by one still has four.
let t0 = 12u
let p1_fall = vector(5)
let p1_rise = vector(5)
let p2_fall = vector(5)
let p2_rise = vector(5)
let missing = 0
let k = 0
while k lt 5
  let n = k + 1
  let crossing = -1
  meas tran crossing when v(p1)=$&level fall=$&n td=$&t0 > /dev/null
  let p1_fall[$&k] = crossing
  let missing = missing + (crossing lt 0)
  let crossing = -1
  meas tran crossing when v(p1)=$&level rise=$&n td=$&t0 > /dev/null
  let p1_rise[$&k] = crossing
  let missing = missing + (crossing lt 0)
  let crossing = -1
  meas tran crossing when v(p2)=$&level fall=$&n td=$&t0 > /dev/null
  let p2_fall[$&k] = crossing
  let missing = missing + (crossing lt 0)
  let crossing = -1
  meas tran crossing when v(p2)=$&level rise=$&n td=$&t0 > /dev/null
  let p2_rise[$&k] = crossing
  let missing = missing + (crossing lt 0)
  let k = k + 1
end
if missing gt 0
  echo "clockgen: $&missing phase edges missing after t0, no timing figures"
  quit
end

* pair each edge with the next edge of the other kind
let shift_rise = p2_rise[0] lt p1_fall[0]
let shift_fall = p1_rise[0] lt p2_fall[0]
let shift_one = p1_fall[0] lt p1_rise[0]
let shift_two = p2_fall[0] lt p2_rise[0]
let dead_rise = vector(4)
let dead_fall = vector(4)
let high_one = vector(4)
let high_two = vector(4)
let k = 0
while k lt 4
  let j = k + shift_rise
  let dead_rise[$&k] = p2_rise[$&j] - p1_fall[$&k]
  let j = k + shift_fall
  let dead_fall[$&k] = p1_rise[$&j] - p2_fall[$&k]
  let j = k + shift_one
  let high_one[$&k] = p1_fall[$&j] - p1_rise[$&k]
  let j = k + shift_two
  let high_two[$&k] = p2_fall[$&j] - p2_rise[$&k]
  let k = k + 1
end
let dead_rise_ns = 1e9 * mean(dead_rise)
let dead_fall_ns = 1e9 * mean(dead_fall)
let dead_min_ns = 1e9 * vecmin(dead_rise)
if vecmin(dead_fall) lt vecmin(dead_rise)
  let dead_min_ns = 1e9 * vecmin(dead_fall)
end
let dead_difference_ns = dead_rise_ns - dead_fall_ns
let phase_imbalance_ns = 1e9 * (mean(high_one) - mean(high_two))
let p1_high_us = 1e6 * mean(high_one)
let p2_high_us = 1e6 * mean(high_two)
echo "dead_rise_ns = $&dead_rise_ns"
echo "dead_fall_ns = $&dead_fall_ns"
echo "dead_min_ns = $&dead_min_ns"
echo "dead_difference_ns = $&dead_difference_ns"
echo "phase_imbalance_ns = $&phase_imbalance_ns"
echo "p1_high_us = $&p1_high_us"
echo "p2_high_us = $&p2_high_us"

* switch edges, 10 to 90 %, first full cycle after t0
let edge_max_ns = 0
let edges_ok = 1
foreach line p1 p1b p2 p2b
  let edge = -1
  meas tran edge trig v($line) val=$&bottom rise=1 td=$&t0 targ v($line) val=$&top rise=1 td=$&t0 > /dev/null
  if edge gt 0
    if 1e9 * edge gt edge_max_ns
      let edge_max_ns = 1e9 * edge
    end
  else
    let edges_ok = 0
  end
  let edge = -1
  meas tran edge trig v($line) val=$&top fall=1 td=$&t0 targ v($line) val=$&bottom fall=1 td=$&t0 > /dev/null
  if edge gt 0
    if 1e9 * edge gt edge_max_ns
      let edge_max_ns = 1e9 * edge
    end
  else
    let edges_ok = 0
  end
end
if edges_ok gt 0
  echo "edge_max_ns = $&edge_max_ns"
else
  echo "clockgen: a switch edge was not measured"
end

* mean supply current over four chop periods
let idd = 1e30
let stop = t0 + 8 * 2.5u
meas tran idd avg i(vdd) from=$&t0 to=$&stop > /dev/null
if idd lt 1e29
  let idd_ua = -1e6 * idd
  echo "idd_ua = $&idd_ua"
else
  echo "clockgen: mean supply current not measured"
end
.endc

.end
