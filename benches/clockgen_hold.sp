* kaoina clock generator: phases held by a nodeset on HALF with the clock stopped
.include ../cells/clockgen.spice

vdd vdd 0 {vdd}

* four copies with CHOP high, CLK held low or high
* Each copy is set by a nodeset on its HALF alone.
xlow1 vdd 0 0 vdd low1_p1 low1_p1b low1_p2 low1_p2b low1_half clockgen
xlow2 vdd 0 0 vdd low2_p1 low2_p1b low2_p2 low2_p2b low2_half clockgen
xhigh1 vdd 0 vdd vdd high1_p1 high1_p1b high1_p2 high1_p2b high1_half clockgen
xhigh2 vdd 0 vdd vdd high2_p1 high2_p1b high2_p2 high2_p2b high2_half clockgen
.nodeset v(low1_half)=0 v(low2_half)={vdd} v(high1_half)=0 v(high2_half)={vdd}

.control
* Phase 1 must come with HALF low and phase 2 with HALF high.
op

let supply = v(vdd)
let top = 0.9 * supply
let bottom = 0.1 * supply
let held_ok = 1
if v(low1_p1) lt top | v(low1_p1b) gt bottom | v(low1_p2) gt bottom | v(low1_p2b) lt top
  let held_ok = 0
  echo "clockgen: HALF low with CLK low does not hold phase 1"
end
if v(high1_p1) lt top | v(high1_p1b) gt bottom | v(high1_p2) gt bottom | v(high1_p2b) lt top
  let held_ok = 0
  echo "clockgen: HALF low with CLK high does not hold phase 1"
end
if v(low2_p2) lt top | v(low2_p2b) gt bottom | v(low2_p1) gt bottom | v(low2_p1b) lt top
  let held_ok = 0
  echo "clockgen: HALF high with CLK low does not hold phase 2"
end
if v(high2_p2) lt top | v(high2_p2b) gt bottom | v(high2_p1) gt bottom | v(high2_p1b) lt top
  let held_ok = 0
  echo "clockgen: HALF high with CLK high does not hold phase 2"
end

let held_low1 = v(low1_half)
let held_low2 = v(low2_half)
let held_high1 = v(high1_half)
let held_high2 = v(high2_half)
echo "half_op_v: clock low $&held_low1 $&held_low2, clock high $&held_high1 $&held_high2"
echo "nodeset_hold = $&held_ok"
.endc

.end
