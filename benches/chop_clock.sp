* kaoina chopper phases on the whole front end, then CHOP lowered and raised in each phase
.include ../cells/kaoina.spice

* KLU, with 1 fF from every node to ground. KLU reuses the pivot order of its last full
* factorization and catches only an exactly zero pivot, so at a clock edge a small pivot let a
* Newton update run past 1e10 V and the run stopped on the NaN that followed. The shunt puts
* C/h on every diagonal, which grows as a failed step is cut, and 1 fF is below the wiring of
* any drawn net. Sparse, which had run those cases, missed the operating point of some samples.
* Trapezoidal steps with some damping, because gear stopped on the clock generator's edges.
.options klu method=trap xmu=0.45 cshunt=1e-15

vdd vdd 0 {vdd}

* bridge at rest
vbr br 0 {vdd}
rb1 br inp 5k
rb2 inp 0 5k
rb3 br inn 5k
rb4 inn 0 5k

* reference and bias current
vref refs 0 {vdd/2}
rref refs ref 100
ib ibias 0 2u
rib ibias 0 100meg

cl out 0 5p

* CLK rises at 0.5 us and every 2.5 us after. CHOP rises at 0.3 us with CLK low, so chopping
* starts in phase 2 at 0.5 us, and two chop periods follow. Then CHOP is lowered in phase 2
* with CLK high (11.5 us), raised with CLK low, which starts phase 2 at the next CLK edge
* (13 us), lowered in phase 1 with CLK high (16.1 us) and raised with CLK high, which starts
* phase 2 at once (16.6 us).
vclk clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 1.245u 2.5u)
rclk clock_source clk 1k
vchop chop_source 0 pwl(0 0 0.3u 0 0.305u {vdd} 11.5u {vdd} 11.505u 0 12.3u 0 12.305u {vdd}
+ 16.1u {vdd} 16.105u 0 16.6u 0 16.605u {vdd})
rchop chop_source chop 1k

xdut vdd 0 inp inn ref ibias out clk chop kaoina

.control
save v(vdd) v(xdut.xcore.p1) v(xdut.xcore.p2)

* Chopping starts from the unchopped operating point, phase 1 held. A 5 ns step limit reads
* the same figures as 2 ns within 0.02 ns, in about 60 % of the time.
tran 1n 17.1u 0 5n
let stop_time = time[length(time) - 1]
if stop_time lt 17.09u
  echo "chop_clock: transient stopped at $&stop_time s"
  quit
end
let level = v(vdd)[0] / 2
let p1 = v(xdut.xcore.p1)
let p2 = v(xdut.xcore.p2)

* edges at VDD/2 while chopping, before the first mode change
* P1 falls and P2 rises at 0.5, 5.5 and 10.5 us, P2 falls and P1 rises at 3 and 8 us.
let t0 = 0.4u
let chopped_end = 11.45u
let p1_fall = vector(3)
let p2_rise = vector(3)
let p2_fall = vector(2)
let p1_rise = vector(2)
let missing = 0
let k = 0
while k lt 3
  let n = k + 1
  let crossing = 1
  meas tran crossing when p1=$&level fall=$&n td=$&t0 > /dev/null
  let p1_fall[$&k] = crossing
  let missing = missing + (crossing gt chopped_end)
  let crossing = 1
  meas tran crossing when p2=$&level rise=$&n td=$&t0 > /dev/null
  let p2_rise[$&k] = crossing
  let missing = missing + (crossing gt chopped_end)
  if k lt 2
    let crossing = 1
    meas tran crossing when p2=$&level fall=$&n td=$&t0 > /dev/null
    let p2_fall[$&k] = crossing
    let missing = missing + (crossing gt chopped_end)
    let crossing = 1
    meas tran crossing when p1=$&level rise=$&n td=$&t0 > /dev/null
    let p1_rise[$&k] = crossing
    let missing = missing + (crossing gt chopped_end)
  end
  let k = k + 1
end
if missing gt 0
  echo "chop_clock: $&missing phase edges missing while chopping, no timing figures"
  quit
end

let dead_rise = p2_rise - p1_fall
let dead_fall = p1_rise - p2_fall
let high_one = vector(2)
let high_two = vector(2)
let k = 0
while k lt 2
  let j = k + 1
  let high_one[$&k] = p1_fall[$&j] - p1_rise[$&k]
  let high_two[$&k] = p2_fall[$&k] - p2_rise[$&k]
  let k = k + 1
end
let dead_min_ns = 1e9 * vecmin(dead_rise)
if vecmin(dead_fall) lt vecmin(dead_rise)
  let dead_min_ns = 1e9 * vecmin(dead_fall)
end
let dead_rise_ns = 1e9 * mean(dead_rise)
let dead_fall_ns = 1e9 * mean(dead_fall)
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

* overlap while chopping and across the mode changes
let lower = (p1 lt p2) * p1 + (p1 ge p2) * p2
let overlap_v = -1
let mode_overlap_v = -1
meas tran overlap_v max lower from=0 to=$&chopped_end > /dev/null
meas tran mode_overlap_v max lower from=$&chopped_end to=17.1u > /dev/null
if overlap_v ge 0
  echo "overlap_v = $&overlap_v"
else
  echo "chop_clock: overlap not measured"
end

* Each mode change must have taken place, or the mode overlap would pass unseen.
let changed = 1
foreach spot 12.2u 16.5u
  let one = -10
  let two = -10
  meas tran one find p1 at=$spot > /dev/null
  meas tran two find p2 at=$spot > /dev/null
  if one lt 1.8 * level | two gt 0.2 * level | two lt -5
    echo "chop_clock: phase 1 not held with CHOP low at $spot s"
    let changed = 0
  end
end
foreach spot 15u 17.05u
  let one = -10
  let two = -10
  meas tran one find p1 at=$spot > /dev/null
  meas tran two find p2 at=$spot > /dev/null
  if one gt 0.2 * level | two lt 1.8 * level | one lt -5
    echo "chop_clock: phase 2 not reached after CHOP rose, at $spot s"
    let changed = 0
  end
end
if changed gt 0 & mode_overlap_v ge 0
  echo "mode_overlap_v = $&mode_overlap_v"
else
  echo "chop_clock: mode overlap not measured"
end
.endc

.end
