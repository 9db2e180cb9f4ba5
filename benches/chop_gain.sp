* kaoina chopped gain from DC windows at plus and minus full scale, and 20 kHz tone rejection
.include ../cells/kaoina.spice

* KLU, with 1 fF from every node to ground. KLU reuses the pivot order of its last full
* factorization and catches only an exactly zero pivot, so at a clock edge a small pivot let a
* Newton update run past 1e10 V and the run stopped on the NaN that followed. The shunt puts
* C/h on every diagonal, which grows as a failed step is cut, and 1 fF is below the wiring of
* any drawn net. Sparse, which had run those cases, missed the operating point of some samples.
* Trapezoidal steps with some damping, because gear stopped on the clock generator's edges.
.options klu method=trap xmu=0.45 cshunt=1e-15

vdd vdd 0 {vdd}

* bridge, four 5 kOhm arms on their own source
vbr br 0 {vdd}
rb1 br bp 5k
rb2 bp 0 5k
rb3 br bn 5k
rb4 bn 0 5k

* common-mode tone
vtp bp tp sin(0 100m 20k)
vtn bn tn sin(0 100m 20k)

* differential input, +10 mV, then -10 mV from 100.1 us
vsp inp tp pwl(0 5m 100u 5m 100.1u -5m)
vsn inn tn pwl(0 -5m 100u -5m 100.1u 5m)

* reference and bias current
vref refs 0 {vdd/2}
rref refs ref 100
ib ibias 0 2u
rib ibias 0 100meg

cl out 0 5p

* chop clock at 400 kHz from 1 us
* The operating point is the unchopped one (CHOP low holds phase 1 and HALF), so the run
* starts settled and only the change to chopping has to settle before the first window.
vclk clock_source 0 pulse(0 {vdd} 1u 5n 5n 1.245u 2.5u)
rclk clock_source clk 1k
vchop chop_source 0 pwl(0 0 5n {vdd})
rchop chop_source chop 1k

xdut vdd 0 inp inn ref ibias out clk chop kaoina

.control
save v(out) v(ref) v(inp) v(inn) v(xdut.xcore.p1) v(xdut.xcore.p2)
tran 2n 190.2u 0 50n

* windows
* Plus full scale from 50 to 100 us, 49 us after chopping starts, and minus full scale from
* 140.1 to 190.1 us, 40 us after the input's step. Each holds one tone period and ten chop
* periods. Every meas is preset, since a failed one keeps its old value.
let stop_time = time[length(time) - 1]
let output = v(out) - v(ref)
let input = v(inp) - v(inn)
let common = (v(inp) + v(inn)) / 2
let angle = 2 * pi * 20e3 * time
let output_cos = output * cos(angle)
let output_sin = output * sin(angle)
let common_cos = common * cos(angle)
let common_sin = common * sin(angle)
let phase1 = v(xdut.xcore.p1)
let phase2 = v(xdut.xcore.p2)
let out_high = 1e30
let out_low = 1e30
let in_high = 1e30
let in_low = 1e30
let high_cos = 1e30
let high_sin = 1e30
let low_cos = 1e30
let low_sin = 1e30
let tone_cos = 1e30
let tone_sin = 1e30
let p1_mean = 1e30
let p2_mean = 1e30
meas tran out_high avg output from=50u to=100u > /dev/null
meas tran in_high avg input from=50u to=100u > /dev/null
meas tran high_cos integ output_cos from=50u to=100u > /dev/null
meas tran high_sin integ output_sin from=50u to=100u > /dev/null
meas tran tone_cos integ common_cos from=50u to=100u > /dev/null
meas tran tone_sin integ common_sin from=50u to=100u > /dev/null
meas tran p1_mean avg phase1 from=50u to=100u > /dev/null
meas tran p2_mean avg phase2 from=50u to=100u > /dev/null
meas tran out_low avg output from=140.1u to=190.1u > /dev/null
meas tran in_low avg input from=140.1u to=190.1u > /dev/null
meas tran low_cos integ output_cos from=140.1u to=190.1u > /dev/null
meas tran low_sin integ output_sin from=140.1u to=190.1u > /dev/null

* gain and rejection
* The rejection is the input tone times the chopped DC gain measured here, over the
* 20 kHz term at OUT, as the transient bench takes it with its 1 kHz gain. The rejection
* moves with the input level, since A1 and A2 sit apart by the signal, so the worse of
* the two full-scale windows is taken.
let missing = out_high gt 1e29 or in_high gt 1e29 or out_low gt 1e29 or in_low gt 1e29
let missing = missing or high_cos gt 1e29 or high_sin gt 1e29 or low_cos gt 1e29
let missing = missing or low_sin gt 1e29 or tone_cos gt 1e29 or tone_sin gt 1e29
let missing = missing or p1_mean gt 1e29 or p2_mean gt 1e29
if stop_time < 190.19u | missing
  echo "chop_gain: transient stopped at $&stop_time s or a measure failed"
else
  let gain = (out_high - out_low) / (in_high - in_low)
  let gain_db = 20 * log10(abs(gain))
  let tone_in = 2 / 50u * sqrt(tone_cos^2 + tone_sin^2)
  let residue_high = 2 / 50u * sqrt(high_cos^2 + high_sin^2)
  let residue_low = 2 / 50u * sqrt(low_cos^2 + low_sin^2)
  let p1_share = p1_mean / (p1_mean + p2_mean)
  * A clock that never left phase 1 would pass as the unchopped mode, an inverted or
  * dead amplifier as a low gain, and a tone that never reached the inputs as a perfect
  * rejection.
  if p1_share < 0.4 | p1_share > 0.6
    echo "chop_gain: phase 1 holds $&p1_share of the window, so the amplifier is not chopping"
  else
    if tone_in < 80m | tone_in > 120m | gain < 50
      echo "chop_gain: tone of $&tone_in V at the inputs or gain of $&gain, not the bench's"
    else
      let rejection_high = 20 * log10(tone_in * gain / residue_high)
      let rejection_low = 20 * log10(tone_in * gain / residue_low)
      let tone_rejection_db = min(rejection_high, rejection_low)
      echo "gain_db = $&gain_db"
      echo "tone_rejection_db = $&tone_rejection_db"
      echo "tone_rejection_plus_db = $&rejection_high"
      echo "tone_rejection_minus_db = $&rejection_low"
      echo "phase1_share = $&p1_share"
    end
  end
end
.endc

.end
